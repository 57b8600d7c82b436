Flow
====

A cell starts as a table of device sizes in ``sizing/or16.toml``. ``ardom views`` reads
it and writes three views into ``build/``: the schematic (``build/cells``), the layout
(``build/gds``) and the LEF abstract (``build/lef``). The schematic is written from the
sizing table alone. The layout and the LEF are written from one list of shapes, so the
abstract cannot drift from the drawing. ``make update`` copies the fresh schematic and LEF
over the committed ones, and the sign-off command's ``rebuilt`` check fails when the two
differ.

Layout
------

Every number in the layout code is either a rule of the kit's own DRC table, read by name
from ``sg13g2_tech_default.json``, or a value from the sizing table. Layer numbers come from
the kit's KLayout layer properties by the kit's names (``Metal1.pin``,
``prBoundary.boundary``). The row frame holds the slice numbers that the kit's cells use
(rails, ties, NWell, pSD and the two device bands) and checks them against the kit's
``CoreSite`` and rules before it draws.

The footed OR16 is one n-strip for the footer and the network, with the precharge, keeper
and output stage to its right.

.. list-table::
   :header-rows: 1

   * - part
     - how it is drawn
   * - footer and network
     - one strip of fingers of the network's width. D is strapped over the top of the
       strip and F along its bottom, each diffusion contacted at one end only, which
       needs a network at least 0.64 µm wide. The footer shares the strip's left end and
       its source contacts reach the VSS rail.
   * - input pins
     - a poly contact and a Metal1 pad above each network gate, even inputs on the lower
       row and odd ones on the upper row, so that every pad is 0.84 µm wide and holds a
       Metal2 track of its own
   * - clock
     - a poly bar over the footer gates and a Metal1 line over the network to the
       precharge device's contact above the p-band
   * - D
     - a riser right of the network into the precharge device's drain, then a line in
       the gap between the bands to the keeper's drain and the output inverter's gate
   * - output
     - the inverter's X column is the output pin, and the keeper's gate reaches X through
       a poly contact at the n-band's height

The diode-footed OR16 keeps the footed gate's network, input pads, precharge, keeper and
output stage, and the code for them is shared (``ardom/layout/domino.py``). Its network
ends in S instead of F, and the footer is replaced by a row of its own left of the network:
the clock inverter, then ``MFOOT``, ``MMIR``, ``MDIODE`` and ``MSD``. These fingers are
aligned to the top of the n-band with one contact each, so that a Metal1 strap can run
under them at the height of the network's source row. Neighbouring fingers of different
widths share their diffusion, and the wider Activ stops ``Gat_d`` short of the narrower
gate. For example, the placeholder sizing draws ``MSD`` at 0.30 µm against ``MDIODE``'s
0.64 µm in one strip. The precharge device and the keeper stand in one strip around a
shared VDD diffusion, which leaves room for a keeper 1.4 µm long in the same 36 sites. The
keeper is 0.15 µm wide, narrower than a contact, so its VDD and D diffusions are pads
0.30 µm high that hold one, and they stop ``Gat_d`` short of its poly. The CLK line over the
network runs as high as the precharge device's clock contact may stand under the VDD rail,
0.58 µm above the D line, which in this gate runs over the input pads to the mirror: CLK's
rise couples into D, and so weak a keeper takes nanoseconds to pull D back to VDD (0.47 fF
between the two lines in the extraction, against 2.42 fF one spacing apart).

.. list-table::
   :header-rows: 1

   * - part
     - how it is drawn
   * - clock inverter
     - ``MCN`` and ``MCP`` at the left edge, their CLKB column up the side of the cell.
       ``MCN``'s gate joins the poly bar over ``MFOOT``'s gates, and ``MCP``'s gate has its
       own contact, tied to the bar by the CLK riser
   * - CLK
     - the pin is a Metal1 bar above the footer, long enough that some Metal2 track always
       lands on it, and the CLK line runs from it over the network to the precharge contact
   * - footer row
     - one strip from ``MFOOT`` through ``MSD`` where the nets allow. An even ``MFOOT``
       count starts a new strip after the inverter, and an odd ``MMIR`` count one after the
       mirror
   * - F
     - a strap above ``MFOOT``, a strap under ``MMIR`` at the source row's height, and a
       second, higher strap above ``MDIODE`` and ``MSD``. The diffusions where two of them
       meet carry both
   * - S
     - the network's source strap runs on under the footer row to every S diffusion of
       ``MDIODE`` and ``MSD``. The gates of ``MMIR`` and ``MDIODE`` share a poly bar, which
       is contacted to S over ``MDIODE``'s first source
   * - CLKB
     - a poly line above the gate bars from the inverter to ``MSD``'s gate, because the
       mirror's D columns and the F straps take every Metal1 track in between
   * - D to the mirror
     - a Metal1 line above the input pads from the D riser back to ``MMIR``'s drains

Each finger of ``MFOOT``, ``MMIR`` or ``MDIODE`` adds 0.51 µm, and an even ``MFOOT``
count or an odd ``MMIR`` count adds a break of the same length. The placeholder sizing
draws at 35 sites. The 36 sites that the area row allows hold the sizings whose finger
total, plus one for an even ``MFOOT`` count and one for an odd ``MMIR`` count, is at most
seven (3 fingers of ``MFOOT`` and 2 each of ``MMIR`` and ``MDIODE``, for example). Larger
sizings are still drawn, and the probes in ``runs/diode_drc_probes.csv`` passed drc, lvs,
lef and abutment at 37 to 40 sites, but such a cell would fail the area row.

The keeper bias cell has no clock and no logic, only five devices on four nets. The
n-band holds the leakage replica ``MNR`` and VREF's capacitors ``MCV`` in one strip, the
capacitors sharing the replica's last VSS diffusion. The p-band holds the mirror diode
``MPR`` and its decoupling ``MCK`` in one strip from the left edge, and the VREF source
``MSRC`` in a strip of its own, right-aligned with the n-band. ``MNR`` is 16 fingers of the
low-swing network's width and length, because a single device of the same total width
reads about twice the leakage.

.. list-table::
   :header-rows: 1

   * - part
     - how it is drawn
   * - replica gates
     - a poly bar under the replica's gates, between the substrate tie and the n-band, with
       one contact under an inner VSS column that runs down to the rail
   * - KBIAS
     - a Metal1 strap between the bands, joining the replica's drain columns and ``MPR``'s
       drain. The gates of ``MPR`` and ``MCK`` share a poly bar under the p-band, contacted
       under the longest of them and linked down to the strap (``_mirror_gate``)
   * - VREF
     - a second strap at the same height, right of KBIAS's, under ``MSRC``'s drain columns.
       The gates of ``MSRC`` and ``MCV`` share one poly bar under the p-band, and its
       contact sits under ``MSRC``'s first drain column
   * - pins
     - each strap is its net's pin, 0.21 µm high, so a Via1 fits on any Metal2 track that
       crosses it

The placeholder sizing draws at 26 sites (12.48 µm), and the GDS bounding box reads
56.9 µm² against the row's 60 µm². The floorplan grows rather than fails for longer
devices. If ``MCK``'s gates would reach over ``MCV``'s, the capacitors move right onto a
strip of their own, and ``MSRC`` moves right whenever its metal would come within ``M1_b``
of the KBIAS strap. The generator refuses a width larger than its band, and ``MPR`` and
``MCK`` lengths both under 0.395 µm, where the KBIAS contact meets the VDD columns.

The low-swing OR16 keeps the network and its input pads, with MD2 and MD1 in the same n-strip
on the left and the footer ``MF`` and the E pull-down ``ME`` on the right. Its p-devices stand
on a raised row between two poly lines: the X line just above the input pads and the CLK line
just under the well tie. X and CLK reach every gate they drive along these lines, so no metal
has to cross the network, the D riser or a VDD column.

.. list-table::
   :header-rows: 1

   * - part
     - how it is drawn
   * - clock inverter
     - ``MCN`` and ``MCP`` at the left edge with their CLKB column up the side. ``MCP``'s gate
       rises into the CLK line
   * - ``MD2`` and ``MD1``
     - one gate bar, tied to CLKB left of ``MD2``'s drain. ``MD1`` drains into the network's
       first F, and ``MD2``'s drain rises to the X line
   * - footer
     - ``MF`` shares the network's last F. The D riser, the F riser and ``MF``'s own E contact
       stand over its gate, left to right. A footer too short for that (under about 1.2 µm) is
       moved right, over a longer neck of its drain
   * - narrow devices
     - a device narrower than a contact (``MON`` at 0.215 µm) gets diffusion pads of its own as
       wide as a contact needs, ``Gat_d`` clear of the gate
   * - F to ``ME``
     - the F riser ends in a poly pad, and a poly bar from it joins ``ME``'s gates, which rise
       to it from the n-band
   * - E
     - a line from ``MF``'s contact over ``ME``, on to ``MON``'s gate contact. Every drain of
       ``ME`` rises to it, and so does the drain of ``MEH`` (shared with ``MEP`` where it is
       drawn)
   * - p-row
     - ``MK1``, ``MK2`` and ``MPRE`` in one strip with D on the riser, then ``MEH`` (and
       ``MEP`` where it is drawn). The gates of ``MK2`` and ``MEH`` reach down to the X line,
       those of ``MPRE``, ``MEP`` and ``MCP`` up to the CLK line
   * - D to ``MOP``
     - a Metal1 line from the riser over the F pad to a poly contact just past ``ME``'s last
       gate, then a poly lane at the height of the F bar along the lower ends of ``MOP``'s
       gates. The lane carries only ``MOP``'s gate charge
   * - output
     - ``MON`` and ``MOP`` at the right edge. ``MOP`` stands ``Gat_d`` above the D lane and
       high enough that its VDD contacts clear the X crossing underneath. ``MOP``'s inner drain
       holds the X line's contact and the X pin

The D line cannot pass the E column that drops from ``MEH`` and ``MEP`` to the E line, and
under the p-row the X line and the F bar already take both poly lanes. We therefore end the
D line in a poly contact right of the F bar and cross under the E column in poly, and the
strip of ``MEH`` and ``MEP`` is pushed right until its E column keeps ``M1_b`` from that
contact. ``MEH`` comes first in that strip, so that its length stays left of the E column.

Before the redesign the table drew in 34 sites, with ``MEP`` and without ``ME2`` and
``MEN``. The floorplan takes 2 to 6 fingers of ``ME``, 1 or 2 of ``MOP``, ``MEH`` lengths of 0.5 to
2.5 µm and ``MF`` lengths of 0.30 to 2.5 µm. ``MEH``'s length does not change the width.
With ``MF`` at 0.74 µm wide, these are the most ``ME`` fingers that stay within 36 sites.

.. list-table::
   :header-rows: 1

   * - ``MF`` length
     - 1 finger of ``MOP``
     - 2 fingers of ``MOP``
   * - 0.30 to 1.0 µm
     - 5
     - 4
   * - 1.5 µm
     - 4
     - 3
   * - 2.0 µm
     - 3
     - 2
   * - 2.5 µm
     - 2
     - 2

Every further ``ME`` finger adds one or two sites, up to 41 sites for 6 fingers, 2 of ``MOP``
and a 2.5 µm footer. Probes of other sizings are in ``runs/lowswing_drc_probes.csv``. The
keeper may be at most 0.30 µm wide, because ``MK1``'s gate reaches KBIAS over its top and the
CLK line must stay above it. ``MOP`` may be at most 1.115 µm wide, where it reaches the top of
the p-band.

Three optional ``[lowswing]`` keys draw the redesign's candidates. ``e_clear_width`` and
``e_clear_length`` add ``ME2`` (drain E, gate X, source VSS), which is left out at a width of
0. ``ME2`` shares ``ME``'s last drain when ``ME`` has an odd number of fingers and takes a strip
of its own after ``ME`` when the number is even. Its gate has a poly contact under the E line,
and a Metal1 strap at that height runs to ``MON``'s X drain column. ``ME2`` may be 0.15 to
0.40 µm wide and 0.13 to 1.0 µm long, and a wider one is refused (``Cnt_e``, ``M1_b``).
``output_n_length`` gives ``MON`` a length of its own, up to 2.0 µm. ``e_precharge_n_width``
and ``e_precharge_n_length`` add ``MEN`` (n-device, drain VDD, gate D, source E), which
precharges E from VDD, and ``e_precharge_width`` at 0 leaves ``MEP`` out; a table must draw one
of the two. With ``MEN``, ``MON``'s drain comes first in its strip, so that its E contact sits
left of the X column and its source side is free, and ``MEN`` takes a strip of its own at the
right edge. Its VDD column rises ``M1_b`` right of ``MOP``'s last X column, past the end of the
X crossing, its gate rises to the D lane, which runs on from ``MOP``'s gates, and its E
contact is a poly pad on a branch from ``MON``'s gate, ``Gat_b`` left of its own gate and
``M1_b`` above ``MON``'s source column. Without ``MEP`` the hold strip ends at E, and the
output moves right until the X pin spans a Metal2 track. The drawn table (``ME2`` and ``MEN``,
no ``MEP``) takes 36 sites. The D line keeps
``M1_e`` above the E line at any footer width, and the Metal1 notches that a footer between
about 0.3 and 0.57 µm wide leaves beside the E line are filled. Five ``ME`` fingers with two of
``MOP`` take 37 sites.

Sign-off
--------

``signoff run signoff/ardom.toml`` judges the build. ``signoff/pending`` lists what is not
met or not built, and CI prints it. A planted bug is a patch in ``tests/faults``, which the
sign-off command applies to a copy of the project, rebuilds with ``make views`` and checks.

Notes on the sign-off command
-----------------------------

The area figure of the specification's area rows is the bounding box of the cell's GDS
(``spec/values.csv`` names it so), while ``lvs`` reports the area of the cell outline. For
the footed OR16 the first is 65.3 µm² and the second 54.4 µm² (``make test``). The
difference is the NWell drawn 0.24 µm beyond both sides and 0.39 µm above the outline,
and the VSS rail 0.22 µm below it, which the kit's own cells draw the same way. The
footed row passes either way. The diode-footed OR16 reads 78.0 µm² by the bounding box
and 65.3 µm² by its outline, so its 36 sites are the most that pass the 80 µm² row. The
bias cell's row (60 µm²) allows at most 27 sites by the bounding box.

The extracted wiring is 17.8 fF in the diode-footed OR16 against 11.7 fF in the footed
gate (``pex``), and 17.4 fF in the low-swing OR16. D alone touches 8.6 fF of it against 4.3 fF, because it also runs over the
input pads to the mirror, and the diode-footed gate's post-layout delay includes it.

Models
------

``make lib`` extracts every cell with ``signoff extract`` and runs ``ardom characterize``
on the netlists it wrote (``build/extracted``). The characteriser writes one Liberty file
per corner (``ardom_tt_1p20V_25C.lib`` at 1.20 V and 25 °C, ``ardom_ss_1p08V_125C.lib`` at
1.08 V and 125 °C) and a Verilog model per cell, whose ``specify`` delays are read back from
the typical Liberty at 60 ps and 5 fF. ``make update`` copies both into ``lib/`` and
``verilog/``. Liberty is written and read with the liberty-parser package.

A domino gate is modelled as follows.

.. list-table::
   :header-rows: 1

   * - item
     - model
   * - ``X``
     - function ``CLK&(A0|...|A15)``
   * - ``Ai`` to ``X``
     - ``combinational_rise``, positive unate, delay and slew tables of 5 slews (20 to
       1000 ps) by 5 loads (1 to 100 fF), measured on the second of two reads on
       consecutive cycles, with the other inputs low
   * - ``CLK`` to ``X``
     - ``combinational_fall`` at precharge, measured after a read whose input has fallen
       again, so X is held high by the gate until CLK falls. There is no CLK-to-X rise arc,
       because every input is low when CLK rises.
   * - ``Ai`` against ``CLK``
     - ``setup_falling``. The rise constraint is how long before CLK's fall an input may
       rise and still bring X above 90% of VDD. The fall constraint is how late an input may
       fall against CLK's fall before X's precharge fall is 10% slower than with the input
       fallen 300 ps before CLK's fall. A negative value means the input may fall that long
       after CLK. Both are scalars, measured with a 50 ps CLK slew and a 60 ps input slew
       (20 to 80%).
   * - energy
     - internal energy of X's rise (supply energy less the load's C·VDD²) and of X's fall at
       precharge, and the supply energy of each CLK edge with every input low, each less the
       leakage of its window
   * - leakage
     - precharge (CLK low), evaluation with every input low, and the discharged state, each
       entered from a precharge

Every transient starts from a precharge and checks that D is above 90% and X below 10% of
VDD before the edge it measures (above 90% for X before a precharge). A run that fails the
check, a measure that fails and a value that is not a number all stop the characteriser
with the deck named.

A0, A15 and CLK get full tables. Every other input is run at two points (60 ps and 5 fF,
400 ps and 40 fF) and takes the table of the full pin whose delay and slew agree with its
own within 1% at both points. A pin that agrees with neither stops the run. Setups are
searched on the full pins by bisection in 8 steps, over the evaluation time plus 0.4 ns for
the rise and from 0.5 ns after CLK's fall to 0.3 ns before it for the fall, and are shared
in the same way.
Capacitances are measured on every pin at 60 ps and 5 fF, as the charge drawn over its rise
and over its fall with CLK high and X held. The precharge arc is run over the whole table after a read of A0, and at the
two probe points after a read of A15. A15's side state may be at most 1% slower, or the
run stops. The maximum time step is 2 ps for loads up to
5 fF, because an output edge of 30 ps read 2.5 ps slow at 10 ps, and 10 ps otherwise. Each
deck runs in its own folder under ``build/characterize`` with one ngspice thread, the decks
are spread over the cores, and ``runs/characterize.csv`` records the seconds of each deck.

The runs are timed from each cell's pace, which the table gives at tt. The slow corner
takes the factor in the last column.

.. list-table::
   :header-rows: 1

   * - cell
     - evaluation
     - X's rise settles in
     - ss factor
   * - ``ardom_or16_footed_1``
     - 0.5 ns
     - 0.5 ns + 0.02 ns/fF
     - 1.6
   * - ``ardom_or16_diode_1``
     - 1.3 ns
     - 1.4 ns + 0.035 ns/fF
     - 2.0
   * - ``ardom_or16_lowswing_1``
     - 0.5 ns
     - 0.5 ns + 0.02 ns/fF
     - 1.6

The low-swing gate is run with a keeper bias cell on KBIAS and VREF in every deck, the
same fixture that the sign-off command is given, so its leakage states include the whole
bias cell's standby. KBIAS and VREF are Liberty inputs with no arcs. Their capacitance is
the charge drawn as each is ramped from 0 to VDD in precharge, with the bias cell left
out. The bias cell itself is written into the Liberty with its area, its two outputs and
its standby power with the outputs unloaded, and marked ``dont_touch`` and ``dont_use``.

CLK rises at 0.1 ns. In the rise runs the input rises at 0.4 ns and falls once X's rise has
settled, CLK falls, and after a precharge of 1 ns plus X's fall at that load (0.5 ns and
0.02 ns/fF at tt) CLK rises again; the measured read rises 0.3 ns after it, and its energy is
taken until X's rise has settled. A run fails unless X is above 90% of VDD when CLK falls
after the first read. The first read is there because a read can leave charge that the
precharge does not clear: the diode-footed gate's S keeps about a quarter of VDD, and its
next read is 6% slower at tt (*OR16 datasheet*, Delays as read). In the precharge runs the
input rises at 0.3 ns, falls 0.2 ns before CLK, and CLK falls after the evaluation and X's
settling time at 100 fF, at every point. The diode-footed gate's D keeps creeping down while CLK is high, which slows its
precharge, so this time is held fixed. In the setup runs CLK falls 0.4 ns after the
evaluation time, counted from 0.3 ns, and for the fall setup it rises again 1 ns after its
fall for an evaluation with every input low, in which D must stay above 90% of VDD. An
input that may fall 0.5 ns after CLK without harm (the end of the search, as for the
diode-footed gate) is given that value.

How sign-off judges the models
------------------------------

The cells are given to the sign-off command with ``precharge = "!CLK"``, the input rule as
``legal`` (CLK high, or every input low) and a list of ``vectors`` in which every read ends
with its input falling before CLK does. The step where the input falls is marked ``?``,
because there Liberty's function says 0 while the gate and the Verilog model keep X high.
Under these settings the command's ``arcs`` check simulates every input's rise arc,
the pin capacitances, CLK's energy and the three leakage states. It notes that three kinds
of item are not simulated, because no allowed input sequence shows them in terms of the
Liberty function: CLK-to-X fall, X's internal energy and the setups. Those are compared at
one point with a second simulation written apart from the characteriser
(``tests/test_model_check.py``): the precharge delay and slew within 5% or 2 ps, both
energies within 10%, the rise setup holding at its value and failing 30% short of it, and
the fall setup keeping the slowdown within 10% while 30 ps later exceeds it. The Verilog
model's hold of X after an early input fall is tested in ``tests/test_verilog_hold.py``,
since the sign-off command does not compare the steps marked ``?``.

The low-swing gate is given to the command with KBIAS and VREF as bias ports and a keeper
bias cell around it as its fixture, so its logic and arcs run on the same circuit as the
characteriser's decks. After a read that leaves CLK high, its E node floats and drifts down
for about a millisecond at tt, until ``MON`` lets go and the gate stops drawing current
through ``MOP`` and ``MON``. The command solves that leakage state as an operating point,
which is the settled state, so the characteriser's leakage runs for this gate last 3 ms.

The bias cell has no logic. ``benches/bias.sp`` stands in for its logic and arcs checks,
and the command runs it at every corner on its own extraction of the bias cell and the
low-swing gate. It prints the keeper ratio (D held 0.3 V below VDD from the bench through
the gate's inner node D, after a precharge), VREF with one idle gate, VREF's lowest level
with 16 gates reading every 2 ns cycle (one instance with ``m=16`` in a second pass, read after
40 cycles, once from power-up and once from VREF at 0 V, the lower of the two), and the currents of ``MPR`` and ``MNR`` at the bias
cell's KBIAS. Pulling D down kicks KBIAS through ``MK1``, and KBIAS settles on the
replica's leakage over tens of microseconds, so the currents are read after 38 µs. The bias
pins' capacitances and the bias cell's standby in the Liberty are compared with a second
simulation in ``tests/test_model_check.py``.

The specification's rows for delay, energy, standby, UNA, hold and swing are judged on the
decks ``delay``, ``energy``, ``leakage``, ``una``, ``hold``, ``swing`` and ``lateread`` in
``benches/``, which the command runs at tt, ss and ff_hot on its own extraction. Each deck
instantiates every gate it measures and prints ``STYLE_FIGURE = value`` only where the gate
was precharged before the measured cycle, so a gate that was not reads as unmeasured. The
delay and swing decks read trains of reads on the 2 ns cycle. Where a read does not evaluate
before CLK falls, the delay deck prints ``STYLE_tpd_x_pct`` and no ``STYLE_tpd_ps``, and the
command fails the delay row as unmeasured, naming the missing line. The
same figures come from ``ardom measure`` on the netlists of ``signoff extract``, and
``ardom crosscheck`` holds the two against each other after the command has run
(*OR16 datasheet*, Measurements).

The read port
-------------

The command's ``routed`` check takes the read port's final database and GDS from
``make block`` and requires every row cell in it, as now drawn, with the block clean in the
kit's DRC and in LVS. It leaves the block's timing out, so ``make block-check`` runs our own
checks on the routed netlist: the structure of every dynamic gate's inputs and clock, a
read-back simulation in Icarus Verilog, and OpenSTA's read paths, clock gating and clkg
margins at tt and ss (*Read port*, Timing). The Verilog models drive X unknown when an input
is high while ``CLK`` is low, so the simulation also catches an input left high in precharge.
