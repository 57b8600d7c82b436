OR16 datasheet
==============

Three 16-input dynamic OR gates are drawn for register-file read paths on IHP
SG13G2, each a row cell on the kit's ``CoreSite``. The footed gate is the
reference design. The diode-footed gate stacks a diode under its network to cut
leakage, and the low-swing gate runs with a keeper whose current is mirrored
from a leakage replica in ``ardom_keeper_bias``. Every figure below was measured
on the netlist that ``signoff extract`` wrote from the drawn layout, never on a
schematic.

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
     - A0, and in a second read A15, rises 200 ps after CLK and falls with it,
       while the other inputs stay low. Delay runs from 50% of the input to
       50% of X, and the slower pin is reported. CLK stays high for 4 ns in
       these reads so that the diode-footed gate can evaluate.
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
     - Low-swing gate only. The lowest level of D in the evaluation phase of
       a read, in percent of VDD.

The low-swing gate always runs with its own bias cell, whose standby is
charged to it at one sixteenth. Its delay, UNA, hold and swing are measured
twice. At the idle VREF the gate is alone on its bias cell. At the busy VREF
the same bias cell also feeds 15 gates reading every cycle (one instance with
``m=15``), and the measured cycle starts from the VREF at which that load
settles. At ff_hot VREF needs about 24 cycles to settle, so this level is found
once per corner by a 40-cycle run. The worse of the two figures is reported.

Every kind of figure is measured a second time by the decks in ``benches/``,
which signoff runs on its own extraction at every corner and which share no
code with ``ardom measure``. ``ardom crosscheck``, the last step of ``make
test``, holds the two within 2 ps or 2% for delay, 5% for energy, 10% for
standby, 10 mV for UNA, hold and the late read, and 2 points for the swing.
Each routine is also run on a stand-in circuit whose answer is known by hand
(``tests/test_measure.py``): an RC stage for delay, a capacitor charged through
a switch and a capacitor on the clock pin for energy, resistors for standby, an
ideal threshold element for UNA and a slow RC charge for hold.

Results
-------

The figures are from ``runs/measure.csv``, written by ``make measure`` at
commit c69cbf9. Limits are the specification's.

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
     - 199.2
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
     - **1097**
     - 47.7
     - 16.7
     - 0.383
     - 1138
     - 13.3
     - 65.3
   * -
     - ss
     - **2451**
     - 26.1
     - 13.3
     - 2.29
     - above 1080
     - 16.3
     -
   * -
     - ff_hot
     - 269.6
     - 77.7
     - 20.8
     - 123.6
     - 868
     - 15.8
     -
   * - ``ardom_or16_lowswing_1``
     - tt
     - 158.1
     - **124.7**
     - 9.3
     - 0.524
     - 549
     - 9.8
     - 61.7
   * -
     - ss
     - **265.1**
     - 81.9
     - 7.5
     - 3.10
     - 607
     - 10.5
     -
   * -
     - ff_hot
     - 166.1
     - 194.8
     - 11.8
     - **171.2**
     - 380
     - 8.9
     -

Figures in bold miss a limit of their corner. Area is the cell outline (the
specification's rows read the GDS bounding box, which adds the well and the
VSS rail beyond the outline). The footed gate meets every row. The
diode-footed gate is about nine times too slow, because D stalls near the level
of S while the network conducts, and at ss it is too slow to follow a 250 ps
pulse of any amplitude up to VDD, so its UNA there is only a bound. Its energy
at ss is that of a cycle in which X never rises, since the gate does not
evaluate within 1 ns there. The low-swing gate meets the delay row at tt by
1.9 ps and misses it at ss, and it misses energy, fast-hot standby and swing.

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
     - 0.126
     - 0.383
   * -
     - ff_hot
     - 32.1
     - 123.6
   * - ``ardom_or16_lowswing_1``
     - tt
     - 0.497
     - 0.524
   * -
     - ff_hot
     - 146.5
     - 171.2

The diode-footed gate's late read leaves X at 12.7 mV at tt, 15.3 mV at ss and
12.8 mV at ff_hot, against the 250 mV that our row ``diode_late_read`` allows,
and D loses 33 mV at ff_hot.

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
     - 85.7
     - 157.5 / 158.1
     - 0.0 / 0.0
     - 549 / 562
     - 4.9 / 9.8
     - 82.3
   * - ss
     - 93.3
     - 259.4 / 265.1
     - 0.0 / 0.0
     - 607 / 629
     - 7.2 / 10.5
     - 85.0
   * - ff_hot
     - 89.8
     - 116.3 / 166.1
     - 0.0 / 48.8
     - 380 / 517
     - 5.1 / 8.9
     - 33.0

Each pair is idle / busy. The VREF columns are the lowest VREF over the
measured delay reads. At ff_hot 16 reading gates pull VREF down to a third of
VDD. E then starts each evaluation near 0.44 V, the footer ``MF`` is weak, and
D stops at 48.8% of VDD, which is the swing the gate was meant to have. The gate
is 50 ps slower there. At the idle VREF and at tt and ss, E never falls, so the
footer stays on and D discharges fully (*Low-swing OR16*, Results).

The busy VREF has a second level. When VREF starts from 0 V with the clock
already running, the gates' E nodes stay near VSS, ``MEP`` and ``MEH`` keep
drawing current from VREF, and VREF stays near 42% of VDD at tt and ss (41.8%
and 41.6%) for as long as the bias bench runs, against 82.2% and 84.9% from
power-up (``signoff sim`` of the bias bench). A read port can therefore power up
into a state in which the gates evaluate with their footer off. The figures
above are taken from power-up, and no figure of the gate in the second state is
measured yet. The bias cell's busy VREF row is unmet at every corner.

Comparison with the kit
-----------------------

The nearest kit OR tree in area is four ``sg13g2_nor4_1`` and one
``sg13g2_nand4_1`` (54.4 µm², the footed gate's outline). It was measured by
the same delay and standby routines on the kit cells' own extractions
(``runs/measure_kit.csv``, ``make measure`` at c69cbf9), with its cells joined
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
