# turquoise-fold flow
PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# The flow acts on the committed design; DESIGN=build/design/fc_ota.toml takes the one that size wrote last.
DESIGN = design/fc_ota.toml
CELLS = fc_pair fc_mirror fc_fold fc_bias fc_clamp fc_ota

# The flow runs the package from this tree, so that a fault's copy builds with its own patched sources.
TF = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m turquoise_fold

export PDK = ihp-sg13g2
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all install lut size cells layout gds views picture datasheet drc lvs check-margin check-model check-ring check-rules check-headroom sim sim-post mc-long mc-long-post update signoff test

all: install lut size cells gds views check-ring check-rules check-headroom check-margin check-model signoff

install:
	$(PYTHON) -m pip install --quiet -e .

# The tables are swept again only when the sweep's code or the kit's models change, so that the tests and the
# flow share one sweep.
LUT_TABLES = $(foreach corner,typ ff ss sf fs,build/lut/$(corner).npz)
LUT_SOURCES = src/turquoise_fold/lut.py src/turquoise_fold/templates/lut.sp.j2 \
  $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib)

lut: $(LUT_TABLES)

$(LUT_TABLES) &: $(LUT_SOURCES)
	$(TF) lut --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --L 0.5,1,2,4,10 --W 2,2.5,5 --corners typ,ff,ss,sf,fs

# Sizing writes build/design and then runs its prediction check in ngspice.
size:
	$(TF) size ota --spec specs/fc_ota.toml --cl 1p

cells:
	$(TF) netlist ota --design $(DESIGN) --out build/cells

layout:
	$(TF) layout ota --design $(DESIGN) --out build/layout

# Magic exits 0 even when a command in the script fails, so the GDS is removed first and checked after.
gds: layout
	mkdir -p build/gds
	for cell in $(CELLS); do \
	  echo "gds: $$cell"; \
	  rm -f build/gds/$$cell.gds; \
	  (cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/$$cell.tcl > $$cell.magic.log 2>&1); \
	  test -s build/gds/$$cell.gds || { echo "magic wrote no build/gds/$$cell.gds"; tail -20 build/gds/$$cell.magic.log; exit 1; }; \
	done

# The symbol, the LEF, the netlist that the symbol includes and the Verilog-A model, from the design and its GDS
views: gds
	$(TF) views ota --design $(DESIGN)

# The committed Verilog-A model in the benches against the extracted block, at tt and 27 C
check-model: gds
	$(TF) check model --design $(DESIGN)

# doc/datasheet.md and its plots, after a full `signoff run`, which empties build/signoff first
datasheet:
	$(TF) datasheet --design $(DESIGN)

# The block's picture in doc/layout.md
picture: gds
	$(PYTHON) scripts/gds_picture.py build/gds/fc_ota.gds doc/layout/fc_ota.png --width 720

# The phase margin at ff and -40 C predicted from the extracted cells and the floorplan's routes
check-margin: cells gds
	$(TF) check margin --design $(DESIGN)

check-ring:
	$(TF) check ring --design $(DESIGN)

check-rules:
	$(TF) check rules

# Operating points of the schematic at the 15 points of the specification, through signoff sim
check-headroom: cells
	$(TF) check headroom

# The rows' benches at the 15 points, 40 mismatch samples for the offset
sim: cells
	$(TF) sim ota --design $(DESIGN) --corners all --mc 40 --seed 11

# The same on the extracted netlist of the laid-out block, which sim extracts where it is older than the GDS
sim-post: gds
	$(TF) sim ota --design $(DESIGN) --post-layout --corners all --mc 40 --seed 11

# 1000 offset samples at tt and 27 C, outside CI; the sigma goes to build/mc_long/summary.txt with the command
mc-long: cells
	mkdir -p build/mc_long
	$(TF) sim ota --design $(DESIGN) --bench offset --corners tt --temps 27 --mc 1000 --seed 1 --out build/mc_long \
	  > build/mc_long/summary.txt; status=$$?; cat build/mc_long/summary.txt; exit $$status

# The same on the extracted block
mc-long-post: gds
	mkdir -p build/mc_long_post
	$(TF) sim ota --design $(DESIGN) --post-layout --bench offset --corners tt --temps 27 --mc 1000 --seed 1 \
	  --out build/mc_long_post \
	  > build/mc_long_post/summary.txt; status=$$?; cat build/mc_long_post/summary.txt; exit $$status

update:
	mkdir -p design cells
	cp build/design/fc_ota.toml design/fc_ota.toml
	$(TF) netlist ota --design $(DESIGN) --out build/cells
	cp build/cells/*.spice cells/
	mkdir -p views
	$(TF) views ota --design $(DESIGN)
	cp build/views/fc_ota.sym build/views/fc_ota.lef build/views/fc_ota.spice build/views/fc_ota.va views/

signoff:
	signoff run signoff/fc_ota.toml

drc:
	signoff run signoff/fc_ota.toml --only drc

lvs: cells
	signoff run signoff/fc_ota.toml --only lvs

# The tests read the tables of make lut, and run on every core that the process may use.
CORES := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

test: install lut
	$(PYTHON) -m pip install --quiet -e ".[test]"
	$(PYTHON) -m pytest -q -n $(CORES)
