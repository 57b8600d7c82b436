OR16 datasheet
==============

Three 16-input dynamic OR gates are drawn for register-file read paths on IHP
SG13G2, each a row cell on the kit's ``CoreSite``. The footed gate is the
reference design. The diode-footed gate stacks a diode under its network to cut
leakage, and the low-swing gate runs with a keeper whose current is mirrored
from a leakage replica in ``ardom_keeper_bias``. Every figure below was measured
on the netlist that ``signoff extract`` wrote from the drawn layout, never on a
schematic.

Layouts
-------

The layouts as ``make views`` draws them, rendered by ``make pictures`` with KLayout and
the kit's layer properties, with the pins labelled.

.. image:: cell_ardom_or16_footed_1.png
   :width: 80%

.. image:: cell_ardom_or16_diode_1.png
   :width: 80%

.. image:: cell_ardom_or16_lowswing_1.png
   :width: 80%

.. image:: cell_ardom_keeper_bias.png
   :width: 60%

The read port in *Read port* places and routes all four with the kit's cells.

Measurements
------------

``ardom measure`` (``make measure``) runs each figure in ngspice at the three
corners of the specification, with one thread a run and the kit's lv MOS
corners. Inputs and CLK are straight 50 ps ramps and X drives 5 fF. CLK is low
from the start, so every run begins with a precharge, and the run is refused
unless D is above 90% and X below 10% of VDD when CLK rises for the measured
cycle. A cycle is 2 ns with CLK high for the first half.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Figure
     - Definition
   * - delay
     - A register file reads on every cycle, so the delay is taken from
       trains of reads on the 2 ns cycle. In each read one input rises 200 ps
       after CLK and falls with it, the other inputs stay low, and the delay
       runs from 50% of the input to 50% of X. A0 and A15 are each read in a
       train of eight reads from the first cycle, each on a copy of the gate
       of its own. A train has settled at its first read that lies within 1%
       of the read before it, and a train that does not settle fails. The
       delay is the worse of the first and the settled read, and of the two
       pins.
   * - no evaluation
     - A read in which X has not passed 50% of VDD by CLK's falling 50% point
       has no delay. The train ends there, and X's level at that point, in
       percent of VDD, stands in the delay's place and fails its row.
   * - long-phase delay
     - The same read once from a precharge with CLK held high for 4 ns, for a
       gate that is too slow for the cycle. It is given beside the delay and
       never in its place.
   * - energy
     - VDD times the charge drawn from VDD over one cycle in which A0 rises 200
       ps into evaluation and falls with CLK, plus VDD times the charge drawn
       into CLK while it is high. The 5 fF load is included. The idle energy is
       the same cycle with every input low.
   * - standby
     - Every input low, VDD times the settled supply current in two
       stopped-clock states, CLK held low and CLK held high after a precharge,
       and the larger of the two is reported.
   * - UNA
     - A 250 ps pulse with 20 ps edges on every input, 200 ps into evaluation.
       UNA is the amplitude at which the average of X over the evaluation
       phase equals the average of the inputs, found with scipy's ``brentq``
       to 5 mV.
   * - hold
     - CLK held high for 100 ns after a precharge with every input low, the
       highest level of X.
   * - late read
     - Diode-footed gate only. A read of A0 whose fall starts with CLK's, then
       an evaluation with every input low. The figure is the highest level of
       X in that second evaluation.
   * - swing
     - Low-swing gate only. The lowest level of D over the evaluation phases
       of every read of the delay trains, in percent of VDD.
   * - bias levels
     - Low-swing gate only. The lowest VREF over the delay trains, and with
       16 gates reading, the highest VREF and the highest KBIAS over the
       measured reads, in percent of VDD.

The low-swing gate always runs with its own bias cell, whose standby is
charged to it at one sixteenth. Its delay, UNA, hold and swing are measured
twice. At the idle VREF the gate is alone on its bias cell. At the busy VREF
the same bias cell also feeds 15 gates that read on every cycle (one instance
with ``m=15``). In the delay trains the gate under test reads A0 on every
cycle beside them from power-up, through 40 warm-up cycles and a train of
eight, and then A15 in a train of eight, and VREF must have settled within 1%
over the last four warm-up cycles. These runs are 113 ns long and take 5 ps
steps, while every other delay run takes 2 ps steps. The UNA and hold runs
start from the VREF at which the busy load settles, which a 40-cycle run finds
once per corner. The worse of the two figures is reported.

Every kind of figure is measured a second time by the decks in ``benches/``,
which signoff runs on its own extraction at every corner and which share no
code with ``ardom measure``. ``ardom crosscheck``, the last step of ``make
test``, holds the two within 2 ps or 2% for delay, 5% for energy, 10% for
standby, 10 mV for UNA, hold and the late read, and 2 points for the swing, for
X's level where a read does not evaluate, and for the bias levels. Both read the
same trains, and the decks scan them in ngspice's own control language.
Each routine is also run on a stand-in circuit whose answer is known by hand
(``tests/test_measure.py``): an RC stage for delay, which must read the same
within 1% in every read of a train, a capacitor charged through a switch and a
capacitor on the clock pin for energy, resistors for standby, an ideal
threshold element for UNA and a slow RC charge for hold. The trains are also
run on an RC stage whose resistance falls or rises from read to read, which
must settle and report the worse of its first and settled reads, one whose
resistance keeps growing, which must fail, and one whose X never reaches half
of VDD, which must report X's level at CLK's fall.

Results
-------

The figures are from ``runs/measure.csv``, written by ``make measure`` at
commit fc509ce. Limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 10 12 10 10 8

   * - Cell
     - Corner
     - Delay (ps)
     - Energy (fJ)
     - Idle (fJ)
     - Standby (nW)
     - UNA (mV)
     - Hold (mV)
     - Area (µm²)
   * - limit
     - tt
     - 160
     - 80
     -
     - 1.5
     - 450
     - 120
     - 80
   * - limit
     - ss
     - 260
     -
     -
     -
     -
     - 120
     -
   * - limit
     - ff_hot
     -
     -
     -
     - 150
     - 250
     - 120
     -
   * - ``ardom_or16_footed_1``
     - tt
     - 123.2
     - 41.8
     - 8.6
     - 0.314
     - 518
     - 1.0
     - 54.4
   * -
     - ss
     - 199.1
     - 34.1
     - 6.8
     - 2.02
     - 508
     - 1.1
     -
   * -
     - ff_hot
     - 90.6
     - 51.5
     - 11.3
     - 108.5
     - 395
     - 1.1
     -
   * - ``ardom_or16_diode_1``
     - tt
     - **759.1**
     - 48.6
     - 16.4
     - 0.376
     - 1084
     - 2.9
     - 65.3
   * -
     - ss
     - **none, X 1.4%**
     - 25.3
     - 13.2
     - 2.28
     - above 1080
     - 3.9
     -
   * -
     - ff_hot
     - 220.2
     - 67.2
     - 20.5
     - 125.4
     - 800
     - 3.2
     -
   * - ``ardom_or16_lowswing_1``
     - tt
     - **222.5**
     - 66.8
     - 8.3
     - 0.532
     - 557
     - 7.5
     - 65.3
   * -
     - ss
     - **453.8**
     - 55.0
     - 6.7
     - 3.13
     - 617
     - 5.7
     -
   * -
     - ff_hot
     - 129.3
     - 86.5
     - 10.6
     - **173.6**
     - 388
     - 11.1
     -

Figures in bold miss a limit of their corner. Area is the cell outline (the
specification's rows read the GDS bounding box, which adds the well and the
VSS rail beyond the outline). The footed gate meets every row. The
diode-footed gate reads within the 1 ns phase of the 2 ns cycle at tt in
759.1 ps, nearly five times its row, and does not evaluate there at ss, where
its X has reached 1.4% of VDD at CLK's fall, because the network and the diode
under it stack two thresholds, and D falls through the network only as far as S. At ss it is too slow to follow a 250 ps pulse of
any amplitude up to VDD, so its UNA there is only a bound, and its energy at
ss is that of a cycle in which X never rises. The low-swing gate, drawn since
the redesign as E from X with ``MEN`` (*Low-swing OR16*), meets the energy row
and misses both delay rows, fast-hot standby and swing.

CLK held high is the larger standby state of every gate at every corner. In
the footed and diode-footed gates the two states differ by a factor of three to
four, because with CLK held low the footer is off, node F floats up and the
stack cuts the network's leakage. The low-swing gate has no clocked footer, and
its ``MD1`` holds F at VSS while CLK is low, so its two states lie within 20%.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20

   * - Cell
     - Corner
     - CLK low (nW)
     - CLK high (nW)
   * - ``ardom_or16_footed_1``
     - tt
     - 0.090
     - 0.314
   * -
     - ff_hot
     - 24.3
     - 108.5
   * - ``ardom_or16_diode_1``
     - tt
     - 0.119
     - 0.376
   * -
     - ff_hot
     - 32.0
     - 125.4
   * - ``ardom_or16_lowswing_1``
     - tt
     - 0.503
     - 0.532
   * -
     - ff_hot
     - 149.0
     - 173.6

The diode-footed gate's late read leaves X at 3.9 mV at tt, 4.5 mV at ss and
3.7 mV at ff_hot, against the 250 mV that our row ``diode_late_read`` allows,
and D loses 89 mV at ff_hot.

Delays as read
--------------

Every train of the footed gate settled at its second read, and its first and
settled reads differ by at most 0.2 ps: it reads the same in every cycle, as a
domino gate should. The diode-footed gate's trains settled at their third read
at tt and at their second at ff_hot. At tt its reads after the first take
759.1 ps against 715.8 ps for the first, because a read leaves S near a
quarter of VDD, which the precharge does not clear (``MSD`` ties S to F, which
floats while CLK is low); at ff_hot they differ by 0.4 ps. The low-swing gate's figure is set by its busy trains,
in which it reads beside 15 more gates. Alone on its bias cell its first read
is the fastest (164.8 ps at tt, 271.6 ps at ss), and it slows down as the one
gate's reads pull VREF from its idle level towards the level a reading gate
holds, to 201.1 ps at tt and 393.4 ps at ss once settled. Every gate's Liberty
tables are measured on the second of two reads on consecutive cycles (*Flow*,
Models). The low-swing gate's still miss its slower states, and signoff's arcs
check finds 22 of its items off by -11.9 to +5.9% (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 24 8 12 12 12 12

   * - Cell
     - Corner
     - First read (ps)
     - Settled read (ps)
     - Delay (ps)
     - 4 ns read (ps)
   * - ``ardom_or16_footed_1``
     - tt
     - 123.1
     - 123.2
     - 123.2
     - 123.1
   * -
     - ss
     - 198.9
     - 199.1
     - 199.1
     - 198.9
   * -
     - ff_hot
     - 90.6
     - 90.6
     - 90.6
     - 90.6
   * - ``ardom_or16_diode_1``
     - tt
     - 715.8
     - 759.1
     - 759.1
     - 716
   * -
     - ss
     - none, X 1.4%
     - none
     - none
     - 1422
   * -
     - ff_hot
     - 219.8
     - 220.2
     - 220.2
     - 219.8
   * - ``ardom_or16_lowswing_1``
     - tt
     - 222.5
     - 222.5
     - 222.5
     - 164.8
   * -
     - ss
     - 453.8
     - 453.8
     - 453.8
     - 271.6
   * -
     - ff_hot
     - 129.3
     - 129.3
     - 129.3
     - 121.5

The 4 ns read is a single read from a precharge at the idle VREF
(``tpd_long_ps``). It is the only delay that the diode-footed gate has at ss,
and the sizing loop's fallback minimises it.

Reads at every crossing
-----------------------

A read must end with X high however long CLK stays high. Signoff's row
``diode_evaluates`` (``benches/evaluates.sp``) reads the diode-footed gate twice on
consecutive cycles through A0 and through A15, each time from a precharge with CLK held
high for 20 ns, and holds the lowest X at the ends of the four evaluations to at least
50% of VDD at 25 and 125 °C and 1.08 and 1.32 V with each corner's transistors. The
table gives the slowest of the four reads, from 50% of the input to 50% of X, as
``signoff sim signoff/ardom.toml evaluates --corner C --at vdd=1.08,1.2,1.32 --at
temp=25,75,125`` printed it at 3d4fa5a, with C tt, ss and ff_hot for the ff transistors.
X ended at 99.99% of VDD or more in every run.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Transistors
     - °C
     - 1.08 V (ns)
     - 1.2 V (ns)
     - 1.32 V (ns)
   * - tt
     - 25
     - 1.54
     - 0.76
     - 0.46
   * -
     - 75
     - 0.98
     - 0.57
     - 0.38
   * -
     - 125
     - 0.70
     - 0.46
     - 0.33
   * - ss
     - 25
     - 7.98
     - 1.81
     - 0.85
   * -
     - 75
     - 2.64
     - 1.15
     - 0.65
   * -
     - 125
     - 1.50
     - 0.82
     - 0.52
   * - ff
     - 25
     - 0.67
     - 0.41
     - 0.28
   * -
     - 75
     - 0.51
     - 0.34
     - 0.25
   * -
     - 125
     - 0.40
     - 0.29
     - 0.22

These runs use nominal devices. Under local mismatch at ss with 1.08 V and 25 °C some
instances of the gate never evaluate, and mismatch sweeps are not run (``signoff/pending``,
``plan:corners``).

At ss with 1.08 V and 25 °C a read takes 8.0 ns, far beyond the 1 ns phase: the network
conducts with S about a threshold above VSS, so it works with little overdrive, and the
keeper (0.15/1.4 µm) is only just weak enough for the network to win. In the same deck
the gate still stalls, with X near 0, at ss with 1.04 V and 25 °C and at ss with 1.08 V
and 0 °C, just outside the stated ranges. At tt, 1.2 V and 25 °C the slowest read takes
757 ps, against 759.1 ps for the settled read of ``ardom measure``'s trains and 716 ps for
its 4 ns read, which is a first read.

Resistive extraction
--------------------

The figures above are measured on the capacitive extraction that signoff
checks. ``make measure-rc`` extracts the same layouts with resistance as well
(``parasitics = "rc"``) into ``build/measure_rc`` and measures the delays
there. The table compares ``runs/measure_rc.csv`` with ``runs/measure.csv``, both
made at fc509ce (``make measure-rc`` and ``make measure``).

.. list-table::
   :header-rows: 1
   :widths: 24 8 16 16 16

   * - Cell
     - Corner
     - Capacitive (ps)
     - Resistive (ps)
     - Difference
   * - ``ardom_or16_footed_1``
     - tt
     - 123.2
     - 125.1
     - +1.96 ps (+1.6%)
   * -
     - ss
     - 199.1
     - 201.3
     - +2.19 ps (+1.1%)
   * - ``ardom_or16_diode_1``
     - tt
     - 759.1
     - 762.6
     - +3.56 ps (+0.5%)
   * -
     - ss
     - 1422 (4 ns read)
     - 1427 (4 ns read)
     - +4.4 ps (+0.3%)
   * - ``ardom_or16_lowswing_1``
     - tt
     - 222.5
     - 224.0
     - +1.54 ps (+0.7%)
   * -
     - ss
     - 453.8
     - 455.5
     - +1.68 ps (+0.4%)

Resistance adds about 1.5 to 2.2 ps to every read of the footed and low-swing gates.
At ss the diode-footed gate still does not evaluate in the cycle with resistance,
and X's level at CLK's fall moves from 1.39% to 1.33% of VDD. The
bias cell is extracted with resistance too, since it runs in every low-swing
figure.

Low-swing gate at both VREFs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 12 14 14

   * - Corner
     - VREF (% of VDD)
     - Delay (ps)
     - Lowest D (% of VDD)
     - UNA (mV)
     - Hold (mV)
     - VREF busy (% of VDD)
   * - tt
     - 62.5
     - 201.1 / 222.5
     - 0.6 / 16.6
     - 557 / 622
     - 2.5 / 7.5
     - 52.5
   * - ss
     - 61.9
     - 393.4 / 453.8
     - −0.7 / 22.2
     - 617 / above 1080
     - 3.1 / 5.7
     - 51.3
   * - ff_hot
     - 71.3
     - 126.3 / 129.3
     - 5.4 / 15.5
     - 388 / 408
     - 2.5 / 11.1
     - 57.7

Each pair is idle / busy (``runs/measure.csv``, ``make measure`` at 659a1aa).
The VREF columns are the lowest VREF over the delay trains. Beside 15 reading
gates VREF sits lower, so ``MEH`` tops E up less and the footer ``MF`` is
weaker: the read is slower, and D stops higher, at 15 to 22% of VDD, though
still below the 30% that the swing row asks. At ss the busy gate is too slow to
follow a 250 ps pulse of any amplitude up to VDD, so its busy UNA is only a
bound and the idle figure counts.

VREF has one settled level. ``MEN`` precharges E from VDD whatever VREF is, so
the gates push current into VREF through ``MEH`` whenever VREF is below the
level ``MEN`` leaves on E, and VREF from 0 V with the clock running reaches the
same level as from power-up. Signoff's bias bench runs both starts at every
corner and gives the lowest busy VREF as 52.5%, 51.3% and 57.7% at tt, ss and
ff_hot. Before the redesign, with E precharged from VREF through ``MEP``, the
start from 0 V settled near 42% of VDD at tt and ss, against 82 to 85% from
power-up.

Bias nets in a busy read port
-----------------------------

KBIAS and VREF are high-impedance nets, and when 16 gates read on every cycle
KBIAS is lifted above VDD in every evaluation at tt and ss. The busy delay
trains give their highest levels over the measured reads (``runs/measure.csv``,
``make measure`` at 659a1aa).

.. list-table::
   :header-rows: 1
   :widths: 12 22 22

   * - Corner
     - Highest VREF (% of VDD)
     - Highest KBIAS (% of VDD)
   * - tt
     - 67.2
     - 111.8
   * - ss
     - 61.9
     - 107.8
   * - ff_hot
     - 83.4
     - 98.5

The cause is capacitive coupling from the gates' switching nets, which a study
deck on the extracted cells of the gate drawn before the redesign shows at tt
(``sizing/bias_coupling.sp``, run with ngspice at commit fa6e890, where its
steps are taken over the CLK ramp and from 330 to 950 ps into the cycle for X).
In that layout the CLK wire passes 0.69 fF over KBIAS and the X wire 0.20 fF
(extracted capacitors ``Cw121`` and ``Cw131``). KBIAS carries 48.9 fF with 16
gates on it, so the CLK rise lifts it by 271.9 mV, against 271.1 mV from 16 ×
0.69 fF × VDD over 48.9 fF, and the X rise adds 79.4 mV, to 1.335 V. The
redesign changed only the right end of the gate, where ``MON`` and ``MEN`` stand,
and the KBIAS pin and the CLK line at the left end are drawn as before; the deck
has not been run on the new extraction. Above VDD only the replica ``MNR``
discharges KBIAS, so it stays high until CLK falls and takes the charge back.
VREF now stays below VDD: ``MEN`` holds E near a threshold below VDD, and
VREF is below its idle level whenever the gates read.

The lifted KBIAS turns the mirrored keeper off while its neighbours read. With
K at 0.9 V, one ``MK1`` carries 570 pA with KBIAS at its precharge level and
0.05 pA at its highest (the same study). The keeper-ratio row holds CLK high
with no neighbours reading, so it does not see this, and no row measures the
keeper during a busy evaluation yet. In the busy runs the 15 neighbours read on
a clock of their own. In the UNA run it runs with the gate's, so the busy UNA
includes the effect. In the hold run it keeps running while the gate's CLK is
held high, so KBIAS falls back at each of their precharges; in a port the 16
gates share one CLK, and when it stays high after a cycle in which the
neighbours read, KBIAS stays lifted and the mirrored keepers stay off for the
whole hold. No run measures that case, so the busy hold (7.5 mV at tt) does not
include the effect. Keeping the CLK and X wires off KBIAS is still open.

Comparison with the kit
-----------------------

The nearest kit OR tree in area is four ``sg13g2_nor4_1`` and one
``sg13g2_nand4_1`` (54.4 µm², the footed gate's outline). It was measured by
the same delay and standby routines on the kit cells' own extractions
(``runs/measure_kit.csv``, ``make measure`` at d740e2a), with its cells joined
by ideal nets and every input low for standby.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16

   * - Corner
     - Rise of X (ps)
     - Fall of X (ps)
     - Standby (nW)
   * - tt
     - 78.5
     - 248.4
     - 0.914
   * - ss
     - 120.0
     - 394.4
     - 4.01
   * - ff_hot
     - 60.5
     - 178.4
     - 197.9

A static tree has two edges and must allow for the slower one between two
reads, while a domino gate evaluates in one phase and precharges in the other.
Against the tree's access time (its fall, 248.4 ps at tt) the footed gate is
twice as fast, while on the tree's rising edge alone (78.5 ps) the footed gate
is 45 ps slower. The tree's delays lie within 6% of the sums of the kit's own
Liberty tables (82.1 ps and 263.0 ps at tt, ``tests/test_kit_tree.py``). The
comparison's energies, UNA and the four-level nor2 and nand2 tree are not
measured yet.
