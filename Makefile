# turquoise-fold flow
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DESIGN = design/fc_ota.toml
CELLS = fc_pair fc_mirror

export PDK_ROOT
export PDK = ihp-sg13g2

.PHONY: all install cells layout gds update signoff test

all: install cells gds signoff

install:
	$(PYTHON) -m pip install --quiet -e .

cells:
	turquoise-fold netlist ota --design $(DESIGN) --out build/cells

layout:
	turquoise-fold layout ota --design $(DESIGN) --out build/layout

# Magic exits 0 even when a command in the script fails, so the GDS is removed first and checked after.
gds: layout
	mkdir -p build/gds
	for cell in $(CELLS); do \
	  rm -f build/gds/$$cell.gds; \
	  (cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/$$cell.tcl > $$cell.magic.log 2>&1); \
	  test -s build/gds/$$cell.gds || { echo "magic wrote no build/gds/$$cell.gds"; tail -20 build/gds/$$cell.magic.log; exit 1; }; \
	done

update: cells
	mkdir -p cells
	cp build/cells/*.spice cells/

signoff:
	signoff run signoff/fc_ota.toml

test:
	$(PYTHON) -m pip install --quiet -e ".[test]"
	$(PYTHON) -m pytest -q
