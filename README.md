# ARDOM

ARDOM sizes, draws and signs off wide dynamic OR gates for register-file read paths on
IHP SG13G2. From a small sizing table per cell it writes the schematic, the layout and the
LEF abstract, and every figure we publish is measured on the netlist that the sign-off
command extracts from that layout. Three styles are planned side by side at 1.2 V with the
kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices: a footed domino gate, a diode-footed domino
gate and a low-swing gate with a leakage-replica keeper.

The cells are row cells on the kit's `CoreSite` (0.48 by 3.78 µm). They share the kit's
rails, ties, well and implant edges, so they abut each other and the kit's own cells.

## Cells

| cell | state | what it is |
|---|---|---|
| `ardom_or16_footed_1` | drawn, characterised and measured; meets every row | footed domino OR16 with a feedback keeper |
| `ardom_or16_diode_1` | drawn, characterised and measured; misses both delay rows (759 ps at tt, no evaluation within the 1 ns phase at ss); reads at ss, 1.08 V, 25 °C in 8.0 ns | diode-footed domino OR16 |
| `ardom_or16_lowswing_1` | drawn, characterised and measured; misses ss delay, energy, fast-hot standby and swing | low-swing OR16 with a mirrored keeper, which on this kit discharges D fully (`doc/lowswing.rst`) |
| `ardom_keeper_bias` | drawn | shared leakage-replica mirror and VREF source |

| pin | direction | description |
|---|---|---|
| `A0` to `A15` | input | data, low for the whole precharge, rising at most once while `CLK` is high |
| `CLK` | input | low precharges, high evaluates |
| `X` | output | `CLK & (A0 \| ... \| A15)`, low during precharge; once high it stays high until `CLK` falls |
| `KBIAS` | input | keeper bias from `ardom_keeper_bias` (low-swing gate only) |
| `VREF` | input | level that E is precharged to, from `ardom_keeper_bias` (low-swing gate only) |
| `VDD`, `VSS` | supply | 1.2 V rails on Metal1 at the cell's top and bottom edges |

The cells are specified with tt, ss and ff transistors from 1.08 to 1.32 V and from 25 to
125 °C, and not below 25 °C. At -40 °C on the slow corner the low-swing gate in a busy
port loses reads (a run at ss and 1.08 V with 16 gates on one bias cell reading every 2 ns
cycle, not among the project's records), and the diode-footed gate does not evaluate: it
stalls already at 0 °C with 1.08 V (`doc/datasheet.rst`, Reads at every crossing).

The diode-footed gate discharges its node S while `CLK` is low, and no gate is
specified for an input that is high during precharge. A read port must therefore keep each
wordline low for the whole precharge of the gates it drives.

Every input pin is a Metal1 pad that a Metal2 track of its own reaches, so the router needs
no Metal1 inside the cell. The footed gate measures 14.40 by 3.78 µm (54.4 µm², 30 sites),
the diode-footed gate 17.28 by 3.78 µm (65.3 µm², 36 sites), the low-swing gate 17.28 by
3.78 µm (65.3 µm², 36 sites) and the bias cell 11.52 by 3.78 µm (43.5 µm², 24 sites), all
from `make views`.

The bias cell `ardom_keeper_bias` serves up to 16 low-swing gates.

| pin | direction | description |
|---|---|---|
| `KBIAS` | output | gate bias of the low-swing gates' keepers, from the replica's leakage mirrored by `MPR` |
| `VREF` | output | level that holds the low-swing gates' E node while X is low, one p-diode below `VDD` |
| `VDD`, `VSS` | supply | as in the gates |

The low-swing gate was meant to stop D near half of VDD. On this kit the paper's sequence
runs only with a weak footer, which reads three to four times slower than the footed gate,
so the drawn gate is the candidate that ranked first after extraction, E from X: `ME2` pulls
E low once X has risen, which ends the fight between `MOP` and `MON`, and `MEN`, an
n-device from VDD on D, precharges E, so that the gate reads at any VREF from 20 to 100% of
VDD at tt, ss (125 °C) and ff_hot, the corners the band study ran, and VREF has one settled
level from every start. At ss and 25 °C a VREF of 20% loses reads. D still discharges fully, and the gate
is slower than the footed one. The redesign, the VREF source and the rows it misses are in
`doc/lowswing.rst`.

The diode-footed gate is far slower than the footed one on this kit, since its network and
the diode under it stack two thresholds, and D falls through the network only as far as S.
In reads on the 2 ns cycle it takes 759.1 ps at tt, and at ss it does not evaluate: when
CLK falls, X has reached 1.4% of VDD (`runs/measure.csv`, `make measure` at fc509ce). With
CLK held high for 4 ns it reads in 1422 ps at ss. Its keeper, 0.15/1.4 µm, is weak enough
that the network wins at ss with 1.08 V and 25 °C, where a read takes 8.0 ns
(`benches/evaluates.sp`). With nominal devices it evaluates at every crossing of the stated
ranges and stalls just outside them, at 1.04 V or at 0 °C on the slow corner. Under local
mismatch at ss with 1.08 V and 25 °C some instances never evaluate. Its sizing is from a schematic study that the
floorplan holds in 36 sites (`runs/diode_start.csv`).

## Commands

    make          set up .venv, build every view into build/
    make test     build everything from source, measure the gates, run pytest, then `signoff run`
                  whole, print the pending list, and hold the measured figures against signoff's decks

Other targets: `make views` writes schematics, GDS and LEF into `build/`, `make extract`
writes the extracted netlists into `build/extracted/`, `make lib` characterises them into
Liberty at tt and ss and Verilog models (`build/lib`, `build/verilog`), and `make update`
copies the fresh LEF, schematics, Liberty and Verilog over the committed ones in `lef/`,
`cells/`, `lib/` and `verilog/` (commit them after a change of the sizing, the layout code or
the characteriser). The characteriser prints its seconds per point and records each deck's
time in `runs/characterize.csv`. `.ci/run` is what CI runs: it makes a fresh
`.venv` and calls `make test`, printing the time of each step.

`make measure` runs `ardom measure`, which gives the delay, energy, standby, UNA and hold of
every gate, and the kit's nor4 and nand4 tree, at tt, ss and ff_hot on the extracted
netlists, prints one table and writes `runs/measure.csv` and `runs/measure_kit.csv`. Delays
are read in trains of reads on the 2 ns cycle, and the 4 ns read of a gate too slow for the
cycle is given apart as `tpd_long_ps`. `make measure-rc` extracts the cells with resistance
into `build/measure_rc` and measures the delays there into `runs/measure_rc.csv`. The
figures, their definitions and the limits they meet or miss are in `doc/datasheet.rst`.
`ardom crosscheck` holds them against the same figures printed by the decks in `benches/`,
which signoff runs on its own extraction; `make test` runs it after `signoff run`.

## Read port

`block/` holds a 16-word by 4-bit register file whose read port uses every cell: bit 0
through the footed gate, bit 1 through the diode-footed gate, bit 2 through the low-swing
gate with one bias cell, and bit 3 through the kit's nor4 and nand4 tree. `make block` places
and routes it with OpenROAD-flow-scripts on the kit's platform, and `make block-check` checks
its structure, reads every word back in Icarus Verilog and reports its timing and clock
margins at tt and ss with OpenSTA (`runs/block.csv`). The design, its clocking and the
figures are in `doc/block.rst`.

## What it needs

- The IHP SG13G2 kit under `$PDK_ROOT`, which must be set. Rule values are read from the
  kit's DRC rule table and layer numbers from its KLayout layer properties, at run time.
- Python 3.11 with `gdstk`, `liberty-parser`, `numpy`, `scipy` and `pytest`, which `make`
  installs into `.venv`. Liberty is written and read with liberty-parser, and the
  feasibility study's search uses scipy.
- `signoff`, the sign-off command. It judges what the project builds: the kit's DRC, LVS
  against the schematic, extraction, the LEF, abutment with the kit's cells, and the
  specification's limits. Only its last line `SIGNOFF PASS` means that a library is signed
  off. While items stand in `signoff/pending` it ends with `SIGNOFF OPEN`, which is not a
  sign-off.
- Magic, netgen, KLayout and ngspice, which `signoff` calls. ngspice also runs the
  characteriser, and Icarus Verilog runs the Verilog models in the tests and the read
  port's simulation.
- OpenROAD-flow-scripts under `$FLOW_HOME`, OpenROAD and OpenSTA for the read port, and
  KLayout's Python module (`$PYTHON_EXE`) for the pictures in `doc/`.

## Layout

| path | contents |
|---|---|
| `ardom/` | the Python package and its command line (`python -m ardom views`) |
| `ardom/layout/` | shape list, frame, MOS strips, pins, LEF writer, one floorplan per style |
| `sizing/or16.toml` | the sizing table of the 16-input gates |
| `cells/`, `lef/` | the committed schematics and LEF, generated |
| `lib/`, `verilog/` | the committed Liberty (tt and ss) and Verilog models, generated |
| `signoff/` | `ardom.toml`, the locked `ardom.limits.toml`, and `pending` |
| `tests/` | pytest, with `cases/` for inputs we wrote and `faults/` for planted bugs |
| `block/` | the read port: RTL and its generator, flow configuration, constraints, timing script and testbench |
| `benches/` | decks that the sign-off command runs on its own extraction, one per kind of figure, and the bias cell's |
| `doc/` | `datasheet.rst` (measured figures), `flow.rst` (how the views are made and judged), `lowswing.rst` (the low-swing study), `block.rst` (the read port), `design_review.rst`, and pictures of the cells and the block |
| `runs/` | short CSV records of runs |

`signoff/pending` is the one list of what is not met or not built. No release is cut while
it holds a row.
