# Views of fc_ota

`turquoise-fold views ota` reads the design file, renders build/cells from it,
and takes the layout from build/gds/fc_ota.gds, running `make gds` with DESIGN
set to that file first where that GDS is missing or older than the design file.
It prints which design and which layout it read, and writes the views into
build/views. `make` builds them before the sign-off, and `make update` copies
them to views/, where signoff's [[rebuilt]] items hold them against the fresh
build.

| view | holds | checked by |
|---|---|---|
| views/fc_ota.sym | an xschem symbol of type subcircuit, INP and INN on the left, OUT on the right, VDD and IREF on top and VSS below, whose format string gives the pins in the order of the .subckt in cells/fc_ota.spice, with model=fc_ota as its default | tests/test_views.py |
| views/fc_ota.spice | the schematic netlists of the six cells in one file, which the symbol includes | [[rebuilt]] |
| views/fc_ota.lef | Magic's lef write of the laid-out top cell: CLASS BLOCK, a SIZE that covers the GDS's outline over every layer, the thick-oxide marker that Magic does not hold included, the six pins on Metal2 at the left edge, Metal1 to Metal3 obstructed over the whole cell except a window of 0.21 um around each pin, and no obstruction on Metal4 and above (design review S1) | signoff's lef check, tests/test_views.py, and a test that holds the SIZE against the outline of the block built from the committed design |
| views/fc_ota.va | a Verilog-A macromodel, from the template src/turquoise_fold/blocks/fc_ota/templates/fc_ota.va.j2 with its parameters fitted to the extracted block at tt and 27 C | `make check-model`, and tests/test_vamodel.py |

The tests use each view the way a user does. xschem netlists
tests/cases/views/buffer.sch, the unity-gain buffer with the symbol placed and
a label on each pin, in batch mode, and the instance line's nets must follow
the .subckt's port order. A symbol with its inputs swapped is the case that
must be caught. The loop bench then runs at tt and 27 C on the netlist that
xschem wrote and must give the same figures as the bench with its own
instance line. OpenROAD reads the LEF after the kit's technology LEF without a
warning, and the LEF check refuses a LEF with an obstruction on Metal4, one
whose Metal1 obstruction leaves a strip of the cell open, a garbled one, and
one whose SIZE leaves any side of the GDS's outline outside it.
`views ota` runs the same checks before it writes the LEF.

The loop bench at tt and 27 C on xschem's netlist, from
`pytest tests/test_views.py -s` on the committed views, beside the figures of
`signoff run signoff/fc_ota.toml` on the extracted block at the same point:

| | xschem's netlist, schematic | signoff, extracted block |
|---|---|---|
| DC gain (dB) | 79.93 | 79.93 |
| UGF (MHz) | 46.72 | 45.94 |
| phase margin (deg) | 70.13 | 69.26 |

The symbol's netlist is the schematic, so it carries no wiring.

The Verilog-A model has the block's ports: a differential input with an
offset parameter vos and the block's input capacitances, a transconductor
whose current saturates at the slew current of each edge and fades as the
output nears the rail that it drives towards, an output resistance and
capacitance that give the DC gain and the dominant pole, one inner node for
the non-dominant pole that sets the phase margin, a knee where the open-loop
gain has halved, and the supply current drawn from VDD in proportion to the
current into IREF. It carries no device noise. views ota fits its parameters
from its own `signoff sim` runs of the extracted block at tt and 27 C: the
loop bench into 1 pF and into a second load of 2 pF, so that the capacitance
at OUT follows, and the slew, supply, swing, amplifier and load benches, and
it prints each run's figures as its bench ends. The committed model therefore
depends only on the design and the layout. openvaf compiles it into
build/views/fc_ota.osdi. signoff's RC extraction splits the
wires into another network on every run of one GDS, so two fits differ a
little: the output capacitance, a small difference of two fitted ones, by 0.8 %
and every other parameter by 0.02 % at most between two runs of views ota. The
model can't be rebuilt byte for byte, and signoff/pending keeps its [[rebuilt]]
item open as a tool row. `make check-model` stands in and first holds every
parameter of the committed model within 5 % of the fit that views ota has just
made.

The input capacitances come from the amplifier bench, a non-inverting
amplifier of gain 2 with 100 kOhm resistors into the 1 pF load. At 1 MHz it
runs once with INP driven and once with a current injected into INN while INP
is held, and in each run the current into the block's INN is the injected one
less what RG and RF carry away. The run with INP held gives the capacitance at
INN, cin + cdiff, and the driven run adds the share that INP drives through
cdiff, the capacitance between the inputs. cdiff is mostly the input pair's
gate-source capacitances in series through the tail, which follows the mean of
the two inputs. In the amplifier the loop sees all of cin + cdiff at INN. A
single capacitance read at INN from the driven run alone holds only cin and the
share of cdiff that INP does not cancel, which grows with frequency as the loop
gain falls, so it understates what the loop sees. At INP the model carries the
same cin as at INN, which the bench does not measure. The loop bench's OUT
carries the inputs' capacitance as well, so the output capacitance is what the
two loads give less cin + cdiff. As a second method, half of Q2's gate-source
capacitance, intrinsic and overlap, at the schematic's operating point at tt
and 27 C is 41.0 fF, 6 % above the fitted cdiff of 38.6 fF, and
tests/test_vamodel.py holds the two within 10 %.

Near each rail the transconductor's current fades as tanh(distance to the rail
/ vsat), so the output stops short of the rail whatever the drive, open loop
too. Each vsat is fitted so that at the amplifier bench's driven limit the
full slew current, so faded, carries the load current that the bench prints
and the currents of the output resistance and the knee. The fade also lowers
the gain a little near the lower half-gain level, which accounts for most of
the 7.7 mV by which the model's lower swing limit lies above the block's at tt
and 27 C.

The block's current from VDD does not follow a moderate load. The PMOS sources
of the folded branches fix it, and a current sourced into OUT is taken from
the return to VSS, while a current sunk from OUT adds to that return. The load
bench shows this on the extracted block at tt and 27 C: VDD carries 115.449 uA
while the buffer sources 16.0 uA into 100 kOhm to VSS, and 115.451 uA while it
sinks 16.0 uA from 100 kOhm to VDD, against 115.445 uA at rest in the supply
bench. The model draws its supply current from VDD in the same way, whatever
the load. It does not follow the change of the block's supply current with the
output at a limit or with the input pair fully steered.

`make check-model` then compiles the committed model, runs the loop, slew,
supply, swing, amplifier and load benches on it in place of the block, and
holds each figure against the extracted block's at tt and 27 C. It fails on any
miss. The same model's error at ss and 125 C and at ff and -40 C is printed as
figures, not judged. `make check-model` on the committed model gave:

| figure | allowed | error at tt, 27 C | at ss, 125 C | at ff, -40 C |
|---|---|---|---|---|
| DC gain | 1 dB | -0.00 dB | +0.39 dB | -0.13 dB |
| UGF | 10 % | +0.1 % | +23.8 % | -13.3 % |
| phase margin | 3 deg | -0.01 deg | -0.64 deg | +0.62 deg |
| rising slew rate | 10 % | -0.7 % | +1.7 % | -2.3 % |
| falling slew rate | 10 % | -0.5 % | +0.1 % | -1.1 % |
| supply current | 5 % | -0.0 % | +0.9 % | -1.0 % |
| upper swing limit | 50 mV | -0.2 mV | +63.5 mV | -24.8 mV |
| lower swing limit | 50 mV | +7.7 mV | -99.6 mV | +65.0 mV |
| gain-of-2 bandwidth | 10 % | -0.0 % | +18.2 % | -9.6 % |
| gain-of-2 peaking | 0.5 dB | +0.10 dB | +0.95 dB | -0.63 dB |
| capacitance of INN to VSS | 10 % | +0.0 % | -0.9 % | +0.4 % |
| capacitance between the inputs | 10 % | +0.0 % | +9.9 % | -8.9 % |
| upper driven limit | 50 mV | -0.0 mV | +6.9 mV | -6.7 mV |
| lower driven limit | 50 mV | +0.0 mV | -15.3 mV | +18.7 mV |
| supply current, sourcing 16 uA | 5 % | -0.0 % | +0.9 % | -1.0 % |
| supply current, sinking 16 uA | 5 % | -0.0 % | +0.9 % | -1.0 % |

In the gain-of-2 amplifier at tt and 27 C the block's bandwidth is 42.49 MHz
with 1.91 dB of peaking, and the model's 42.47 MHz with 2.01 dB. With INP swept
from 0.25 to 3.05 V, the block's output spans 0.0633 to 3.2566 V and the
model's 0.0633 to 3.2566 V. The model holds no corner or temperature, so the
errors at ss and ff are the block's own spread, largest in the UGF, the
gain-of-2 bandwidth and peaking and the swing limits. To use the model in
ngspice, load the OSDI with `osdi build/views/fc_ota.osdi` in .spiceinit or a
control block, and instantiate it as
`N1 vdd vss inp inn out iref fc_ota_model` with
`.model fc_ota_model fc_ota_va`.

`make datasheet` writes doc/datasheet.md and its plots in doc/datasheet/ from
a full `signoff run`, whose spec/values.csv it copies beside them. It names
the run by commit, signoff version and date, and gives the pins, every row's
worst, typical and best figure over the 15 points on the extracted block with
its limit and margin, the area, the reference paper's figures for comparison,
and the open items. Its plots come from bench runs on that run's extracted
netlist, the slew step from the schematic with and without the clamps, and each
stays under 100 kB. tests/test_datasheet.py holds every figure of the datasheet
against the copied values and fails on a row left out.

To use the symbol, add the views folder to xschem's library path, for example
with `append XSCHEM_LIBRARY_PATH :/path/to/turquoise-fold/views` in the
xschemrc of the design that places it. The instance's netlist then includes
views/fc_ota.spice by its whole path, and the kit's models complete it. To
place and route the block, read the kit's technology LEF and then the block's
in OpenROAD:

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef views/fc_ota.lef

The pins are reached on Metal2 from the block's left edge, VDD and VSS as 1 um
straps. The level above may route across the block on Metal4 and above.
