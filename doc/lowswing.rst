Low-swing OR16
==============

The low-swing gate (``ardom_or16_lowswing_1``) starts from our reading of Section III
of *A Power-Efficient Noise-Tolerant Circuit Technique for Wide Dynamic Gates*
(Asyaei). A read is meant to stop the dynamic node D near half of VDD instead of
discharging it, and the keeper current is mirrored from a leakage replica in a
bias cell (``ardom_keeper_bias``) that up to 16 gates share. The bias cell also
supplies VREF. Our copy of the paper has no figures, so the netlist is our
reading of the text.

On this kit the paper's sequence runs only with a weak footer, and then the gate
reads three to four times slower than the footed gate. The gate drawn now is
therefore the candidate that ranked first after extraction, *E from X*: ``ME2``
pulls E low once X has risen, which ends the fight between ``MOP`` and ``MON``.
E is precharged from VDD through ``MEN``, an n-device on D, whose drive does not
fall with VREF, so the gate reads at any VREF from 20 to 100% of VDD at tt, ss
(125 °C) and ff_hot, where the band study ran it, and VREF settles at one level
from every start. At ss and 25 °C, which the band study did not run, a VREF of
20% loses reads. D still discharges fully, so the swing
row is missed, and after extraction the gate misses the delay rows at tt and ss
and the leakage row at ff_hot (*The drawn gate after extraction*, below).

This page gives the circuit, the redesign on extracted candidates, the VREF
source, the drawn gate's figures and, last, the schematic study that chose the
sizing drawn before the redesign.

Circuit
-------

The devices are written by ``lowswing_devices`` and ``bias_devices`` in
``ardom/schematic.py`` from ``sizing/or16.toml`` (``[lowswing]`` and ``[bias]``).

.. list-table::
   :header-rows: 1

   * - device
     - paper
     - type
     - drain, gate, source
     - role
   * - ``MPRE``
     - Mpre
     - p
     - D, CLK, VDD
     - precharge
   * - ``MK1``
     - MP1
     - p
     - K, KBIAS, VDD
     - mirrored keeper current
   * - ``MK2``
     - MP2
     - p
     - D, X, K
     - keeper switch
   * - ``MN0`` to ``MN15``
     -
     - n
     - D, Ai, F
     - network
   * - ``MF``
     - M1
     - n
     - F, E, VSS
     - footer, whose turn-off stops D near VDD/2
   * - ``MD1``
     - MD1
     - n
     - F, CLKB, VSS
     - discharges F in precharge
   * - ``ME``
     - M2
     - n
     - E, F, VSS
     - pulls E low once F has risen
   * - ``MEN``
     -
     - n
     - VDD, D, E
     - precharges E from VDD to about a threshold below VDD (ours, drawn)
   * - ``MEP``
     -
     - p
     - E, CLK, VREF
     - precharges E to VREF (ours; drawn before the redesign, in the candidates only)
   * - ``MEH``
     -
     - p
     - E, X, VREF
     - holds E at VREF while X is low (ours)
   * - ``ME2``
     -
     - n
     - E, X, VSS
     - pulls E low once X has risen (ours, drawn)
   * - ``MOP``
     - M3
     - p
     - X, D, VDD
     - output pull-up (gate on E in candidate c2)
   * - ``MON``
     - M4
     - n
     - X, E, VSS
     - output pull-down
   * - ``MD2``
     - MD2
     - n
     - X, CLKB, VSS
     - discharges X in precharge
   * - ``MCP``, ``MCN``
     -
     - p, n
     - CLKB, CLK
     - local clock inverter (ours)
   * - ``MNR``
     - Mnr
     - n
     - KBIAS, VSS, VSS
     - leakage replica, 16 fingers of the network's width and length
   * - ``MPR``
     - Mpr
     - p
     - KBIAS, KBIAS, VDD
     - diode that every ``MK1`` mirrors
   * - ``MCK``
     -
     - p
     - VDD, KBIAS, VDD
     - KBIAS decoupling
   * - ``MSRC``
     -
     - p
     - VREF, VREF, VDD
     - VREF source, a diode from VDD with no static bias
   * - ``MCV``
     -
     - n
     - VSS, VREF, VSS
     - VREF capacitors

The sequence each circuit runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In precharge (CLK low) ``MPRE`` charges D, ``MD1`` and ``MD2`` clear F and X, and
X low turns ``MEH`` on. In the drawn gate ``MEN`` charges E from VDD as long as D
is high, to about a threshold below VDD, and ``MEH`` tops E up to VREF where VREF
is higher. E keeps ``MF`` and ``MON`` on, so X is low and the keeper switch ``MK2``
is closed. With every input low, ``MK1`` carries a multiple of the replica
current and ``MK2`` passes it to D, which replaces what the network leaks.

The paper's sequence, which only the weak-footer candidates run: when an input
rises, D discharges through the network and ``MF`` and shares its charge with F.
F rises and turns ``ME`` on, which pulls E down. With E low, ``MF`` turns off and
strands D partway down, near 45% of VDD, and X rises through ``MOP``. X high opens
``MK2`` and ``MEH``, so neither the keeper nor the hold fights the read.

The gate drawn before the redesign, with ``MF`` at 0.74/0.30 µm: ``MF`` holds F
near 0.2 to 0.35 V, below ``ME``'s threshold, so E never falls. D discharges
fully, and X rises through ``MOP`` against ``MON``, whose gate E is still high, so
the gate draws current through both until CLK falls.

E from X, drawn now: ``ME`` still barely turns on, and D discharges fully as
before. Once X has risen, ``ME2`` pulls E low against ``MEH``, which X has turned
off, so ``MON`` and ``MF`` turn off and the current through ``MOP`` and ``MON``
ends two gate delays after X rises. D keeps falling for those two delays, which
is why its lowest level is near VSS. In the next precharge D falls from VDD to
about VSS and back, ``MEN`` lifts E, and VREF only tops E up. Since ``MEN`` no
longer depends on VREF, a low VREF cannot stop E from being precharged, and the
16 gates push current into VREF through ``MEH`` whenever VREF is below ``MEN``'s
level: VREF has no low settled state.

Why the weak footer is slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a weak footer D and F share charge and settle together near 0.4 to 0.55 V,
where ``ME`` (gate on F) and ``MOP`` (gate on D) are both just above threshold.
The read ends only when both conduct: ``ME`` must pull E down and ``MOP`` must
lift X. ``sizing/thresholds.py`` gives their thresholds, as the gate-source
voltage of one finger as drawn at 100 nA times its W/L with half the supply
across it (``runs/thresholds.csv``, made on the working tree at 9dd159f):

.. list-table::
   :header-rows: 1

   * - corner
     - ``ME``
     - ``MOP``
     - together
     - share of VDD
   * - tt, 1.2 V
     - 410.2 mV
     - 407.9 mV
     - 818.0 mV
     - 68.2%
   * - ss, 1.08 V
     - 402.8 mV
     - 399.4 mV
     - 802.2 mV
     - 74.3%
   * - ff_hot, 1.32 V
     - 255.5 mV
     - 237.2 mV
     - 492.8 mV
     - 37.3%

At tt and ss the two thresholds take 68 and 74% of the supply, which leaves D
and F a window of about 0.3 V in which both devices run weakly, and each read
waits for the slower of two nearly-off devices. A wider ``MOP`` or ``ME`` only
moves the window, and lowering one threshold raises the D level at which the
other must turn on. At ff_hot the sum is 37% and the same candidates read as
fast as the footed gate. The second simulation in the script biases both
fingers at the thresholds found at tt and reads 1.000 times the target current
for each.

Departures from the paper
-------------------------

.. list-table::
   :header-rows: 1

   * - departure
     - reason
   * - ``MEN`` precharges E from VDD through an n-device on D
     - the text gives E a level in precharge but no device for it. A p-device from
       VREF (``MEP``, drawn before the redesign) loses its drive as VREF falls, so
       with VREF started from 0 V the gates' E stayed low and held VREF at a second
       level near 42% of VDD. ``MEN``'s drive does not depend on VREF, and its gate
       on D lets go once a read pulls D down
   * - ``ME2`` pulls E low once X has risen
     - on this kit ``ME`` alone does not pull E down during a read (see *The
       sequence each circuit runs*), and ``MOP`` and ``MON`` then fight until CLK
       falls. With ``ME2`` the fight ends two gate delays after X rises, which
       halves the energy of a read
   * - ``MEH`` holds E while X is low
     - in evaluation with no read, E would otherwise float from its precharge
       level and ``MF`` would drift. ``MEH`` lets go once X rises, so it does
       not fight ``ME`` or ``ME2``
   * - ``MCP`` and ``MCN`` make CLKB in the cell
     - ``MD1`` and ``MD2`` are n-devices that must be on while CLK is low, and
       the cell keeps a single clock pin
   * - ``MOP``'s gate is on D
     - ``MOP`` on E was tried as candidate c2 of the schematic study (below). X
       then follows E, and since E stays up X never rises at tt or ss
   * - VREF from a diode (``MSRC``) with no static bias
     - the paper takes VREF from a process-tracking generator that we do not
       have. A diode draws nothing at rest, but it cannot hold VREF in a narrow
       band from rest to a busy port (*VREF source*, below), which is why the
       specification has both an idle and a busy VREF row
   * - the keeper ratio is a current ratio
     - the paper sizes the keeper by W/L. We measure the keeper current into D
       with D held 0.3 V below VDD and CLK high, over the network's standby
       leakage with D at VDD

Redesign on extracted candidates
--------------------------------

The gate drawn before the redesign was not a low-swing gate, so the redesign
compares three candidates after extraction, each a change to that gate (with
``MEP``, without ``ME2`` and ``MEN``). The weak footer makes ``MF`` 0.15/1.0 µm, gives ``ME`` five
fingers and ``MON`` 0.15/0.5 µm. E from X adds ``ME2`` (nmos, drain E, gate X,
source VSS, 0.3/0.13 µm), so that ``MEH`` and ``ME2`` make E the inverse of X
and the fight through ``MOP`` and ``MON`` ends once X has risen. The third
candidate has both changes. The generator draws each of them (``[lowswing]`` keys
``e_clear_width``, ``e_clear_length`` and ``output_n_length``, *Flow*), and the
weak footer and both need 37 sites against the 34 of the gate drawn before.

VREF bands
~~~~~~~~~~

``sizing/lowswing_bands.py`` runs each candidate in schematic at tt, ss and
ff_hot with an ideal VREF from 40% to 100% of VDD in 1.25% steps, 16 gates as
one ``m=16`` instance reading A0 on eight consecutive 2 ns cycles and then
idling for one. A point passes when every read's X passes 50% before CLK falls,
every cycle starts precharged and X stays below 10% in the idle cycle. The band
common to the three corners, and the worst cycle's VREF current of the 16 gates
at its ends, are below (``runs/lowswing_bands.csv``, made on the working tree at
e3c9049 before the script was committed).

.. list-table::
   :header-rows: 1

   * - candidate
     - band
     - tpd at ss, low and high end
     - worst VREF current, low and high end
   * - weak footer
     - 60 to 100%
     - 779 and 627 ps
     - 43 and 89 µA
   * - E from X
     - 55 to 100%
     - 615 and 244 ps
     - 34 and 110 µA
   * - both
     - 61.25 to 100%
     - 790 and 635 ps
     - 49 and 112 µA

Every band is limited at ss from below, where E is not recharged within the
1 ns precharge, and none is limited from above within the grid. The bands are
wider than the plan expected because this rule asks only that each read
evaluate. The delay rows narrow them: only E from X reaches 260 ps at ss, from
about 80% of VDD, and the weak footer and both stay above 620 ps at ss
everywhere.

Candidates after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sizing/lowswing_candidates.py`` draws each candidate with
``ardom.views.write_candidate`` under a cell name of its own
(``ardom_or16_lscand_weak``, ``_efromx`` and ``_both``) in
``build/candidates/CELL/``, extracts it with ``signoff extract`` on a
configuration of its own, runs signoff's logic check on it at tt and ss, and
measures it with ``ardom measure`` at tt, ss and ff_hot, in the read trains,
at both ends of its band. VREF is ideal there: the drawn bias cell gives KBIAS,
and VREF is a fraction of VDD whose current is drawn from VDD, so the energy
still pays for E's charge. The gate drawn before the redesign is measured the
same way at E from X's band. The three candidates pass drc, lvs and lef, and every candidate passes
the logic check at tt and ss. Each point is one row of
``runs/lowswing_candidates.csv``, written by ``sizing/lowswing_candidates.py``
at f50e325 from measure runs of the same netlists made just before that commit
and kept in their run folders.

.. list-table::
   :header-rows: 1

   * - candidate
     - VREF
     - delay, tt
     - delay, ss
     - delay, ff_hot
     - energy, tt
     - lowest D, tt, ss and ff_hot
     - standby, ff_hot
   * - drawn before
     - 55%
     - 209.1 ps
     - 379.0 ps
     - 131.0 ps
     - 68.6 fJ
     - 0.1, 4.0 and 0.1%
     - 156.6 nW
   * - drawn before
     - 100%
     - 153.6 ps
     - 255.8 ps
     - 115.3 ps
     - 152.4 fJ
     - 0, 0 and 0%
     - 152.2 nW
   * - weak footer
     - 60%
     - 464.7 ps
     - no read, X at 25.2%
     - 176.8 ps
     - 35.6 fJ
     - 44.6, 48.0 and 47.7%
     - 139.2 nW
   * - weak footer
     - 100%
     - 383.5 ps
     - 707.9 ps
     - 176.0 ps
     - 70.1 fJ
     - 21.1, 35.7 and 39.5%
     - 132.5 nW
   * - E from X
     - 55%
     - 247.5 ps
     - no read, X at 12.1%
     - 133.9 ps
     - 48.8 fJ
     - 15.4, 16.9 and 23.8%
     - 154.6 nW
   * - E from X
     - 100%
     - 155.9 ps
     - 259.6 ps
     - 117.2 ps
     - 53.0 fJ
     - -2.4, -1.9 and 2.7%
     - 149.5 nW
   * - both
     - 61.25%
     - 480.7 ps
     - no read, X at 27.1%
     - 185.5 ps
     - 36.9 fJ
     - 43.8, 47.7 and 47.4%
     - 137.0 nW
   * - both
     - 100%
     - 392.8 ps
     - 724.2 ps
     - 183.7 ps
     - 42.3 fJ
     - 22.1, 35.3 and 39.5%
     - 129.7 nW

A row counts as met only where it holds at both ends of the band. The weak
footer, E from X and both meet six of the ten rows that the study ranks (the
specification's low-swing rows without the keeper ratio), and the gate drawn
before the redesign five. None meets the tt delay row across its band, so the tie goes to the
lowest tt delay, and E from X ranks first. The weak footer and both are the
only candidates whose D stops near half the supply, at 44 to 48% at the low end
of their bands. They spend the least energy (36 fJ) but read three to four times
slower than the footed gate and miss the area row at 37 sites (80.07 µm² against
80 µm²). E from X at 100% meets nine rows, every one but the swing, since D
still discharges fully. At the low end of its band it does not read at ss,
which is why it misses the delay rows over the whole band.

.. image:: lowswing_candidates.png
   :width: 100%

Energy and lowest D against delay at tt (``sizing/plot_candidates.py``), with the
footed gate's energy (``runs/measure.csv``, ``make measure`` at d740e2a) and the
gate drawn now on its own bias cell (the red star, ``make measure`` at 659a1aa).
The footed gate's lowest D is not measured, since it always discharges fully.

Choice
~~~~~~

E from X is drawn. All three candidates pass the logic check, so the count of
rows decides, and the tie at six rows goes to the lowest tt delay, since none
meets the tt delay row across its band. The weak footer and both would also
miss the area row at 37 sites and read at three to four times the footed gate's
delay. The drawn cell differs from the ranked candidate in one device: E is
precharged through ``MEN``, an n-device from VDD on D, instead of ``MEP`` from
VREF, so that the precharge does not fail with VREF (*VREF source*). The floorplan
draws ``MEN`` at the right edge beside ``MON`` (*Flow*), in 36 sites. The
planted faults on the low-swing gate (a dropped footer contact and a cut keeper
gate) patch the generator's code for ``MF`` and ``MK1``, which the redesign did
not change, and signoff catches both on the new cell in CI.

With ``MEN`` the gate reads at every VREF in the band study's grid.
``sizing/lowswing_bands.py --candidates drawn`` runs the drawn gate alone with
an ideal VREF from 20% to 100% of VDD in 2.5% steps (``runs/lowswing_bands_drawn.csv``,
made on the working tree at a51774f, whose gate it ran, before the script's
``--out`` was committed). It reads on consecutive cycles at every point at tt,
ss (125 °C) and ff_hot, so its band at those corners is 20 to 100%, and the
specification's VREF rows (at least 45% busy, at most 95% idle) are the tighter
bounds. Neither row is
therefore tightened: the chosen band does not narrow them. The delay depends on
VREF all the same.

.. list-table::
   :header-rows: 1

   * - ideal VREF
     - tt
     - ss
     - ff_hot
     - 16 gates' VREF current at tt
   * - 20%
     - 214.8 ps
     - 412.3 ps
     - 120.1 ps
     - −8.6 µA
   * - 50%
     - 204.5 ps
     - 388.8 ps
     - 119.0 ps
     - −4.1 µA
   * - 70%
     - 166.7 ps
     - 302.2 ps
     - 115.5 ps
     - 13.7 µA
   * - 90%
     - 150.9 ps
     - 257.4 ps
     - 111.2 ps
     - 30.0 µA
   * - 100%
     - 148.4 ps
     - 249.8 ps
     - 110.2 ps
     - 37.5 µA

A negative current is one that the gates push into VREF: below about 55% of VDD
at tt and ss and 65% at ff_hot, ``MEN`` leaves E higher than VREF, and ``MEH``
passes the difference on. These are schematic figures. After extraction E from
X with ``MEP`` read 10.5 ps slower at tt and 16.0 ps at ss than in schematic at
100% (*Candidates after extraction* against *VREF bands*).

VREF source
~~~~~~~~~~~

Before the redesign VREF had two settled levels with 16 gates reading: about
82% of VDD from power-up and about 42% from 0 V with the clock running. E was
precharged from VREF through ``MEP``, a p-device, whose drive fell with VREF, so
from a low start the gates' E stayed low and kept drawing current from VREF.
``sizing/vref_stable.py`` runs each VREF source as a subcircuit in schematic
with 16 gates as one ``m=16`` instance reading A0 on every 2 ns cycle, from the
operating point with CLK low (power-up) and from VREF at 0 V, for 240 ns, and
averages VREF over the last 8 ns. It also sweeps each source alone against a DC
load and reads its rest current with 16 gates at rest, and its rest level with
one. The record is ``runs/vref_stable.csv``, made at 8ee64d0, and the rules
are the drawn gate's band cut to the specification's rows: at least 45% busy
and at most 95% idle.

.. list-table::
   :header-rows: 1

   * - source, load
     - power-up and 0 V start at tt
     - at ss
     - at ff_hot
     - lowest over the window, tt, ss, ff_hot
     - rest with one gate, tt, ss, ff_hot
   * - two-finger diode (drawn), drawn gate
     - 63.5, 63.5%
     - 59.3, 59.3%
     - 76.1, 76.1%
     - 52.8, 51.8, 57.8%
     - 86.2, 93.7, 90.8%
   * - two-finger diode, ``MEP`` in place of ``MEN``
     - 45.3, 45.3%
     - 44.3, 44.3%, no read
     - 41.3, 41.3%
     - 42.3, 41.9, 33.7%
     - (as above)
   * - eight fingers of 1.0/0.13 µm, drawn gate
     - 71.9, 71.9%
     - 68.2, 68.2%
     - 87.3, 87.3%
     - 59.2, 58.9, 66.8%
     - 93.9, 98.9, 98.9%
   * - regulated source, drawn gate
     - 62.4, 75.9%
     - 57.7, 71.1%
     - 77.2, 77.2%
     - 51.4, 50.1, 58.1%
     - 93.1, 97.8, 95.6%

``MEN`` is what gives VREF one level. With ``MEP`` the same diode settles near
44% and the gate does not read at ss. With ``MEN`` the gates push current into
VREF whenever it is below the level ``MEN`` leaves on E, so a start from 0 V
rises to the same level as one from power-up, at every corner and with every
diode. ``MEN``'s gate on CLKB instead of D gives the same levels within 0.7
points (``e_from_x_men_clkb`` in the record); D is drawn because it reaches the
right end of the floorplan and CLKB does not.

A diode cannot hold VREF high when busy and under 95% at rest. Below threshold
its current grows by a decade for each 77 mV of gate voltage at tt and 103 mV
at 125 °C (2.3 times the thermal voltage times a slope factor of about 1.3, a
hand estimate), and from a rest of a few nanoamperes to the 22 to 37 µA that
16 busy gates draw at 80 to 100% of VDD (*Choice*) that is four decades, 0.3 V
at tt and 0.4 V at ss. The eight-finger
diode holds 59 to 67% at the bottom of a busy cycle, but with one gate at rest
it lets VREF rise to 98.9% at ss and ff_hot. The two-finger diode that the bias
cell draws keeps the rest level under 95% at every corner and holds 51.8% or
more when busy. Drawn at 0.75/2.0 µm a finger, as before the redesign, it let
VREF sink too slowly when one gate started reading, so that the read train at
ss had not settled after eight reads (272 to 396 ps, in a ``make measure`` run
at f842dc2 that stopped there); at 0.75/1.5 µm it settles
(*The drawn gate after extraction*) and rests at 93.7% at ss.

The regulated source (a wide p-device driven by a subthreshold loop, tried
before the redesign) still has two levels with the drawn gate, 62.4% and 75.9%
at tt, and rests at 97.8% at ss with one gate, so it is not drawn. It draws
6.22 nA at rest at tt; the drawn diode draws 1.16 nA. A second simulation of
one finger of ``MSRC`` alone at the rest level the deck gives (1002.2 mV at tt)
carries 0.579 nA, and twice that, 1.16 nA, is within 0.2% of the deck.

The drawn gate after extraction
-------------------------------

The drawn gate is E from X with ``MEN`` in place of ``MEP``
(``e_clear_width`` 0.30 µm, ``e_precharge_n_width`` 0.30 µm, no
``e_precharge_width`` in ``sizing/or16.toml``), 36 sites (65.3 µm²). The bias
cell keeps its two-finger diode source, 0.75/1.5 µm a finger (*VREF source*). Both
pass drc, lvs and lef, and signoff's logic check passes on the gate at tt and ss.
``ardom measure`` on signoff's extraction, with the gate on its own bias cell and,
for the busy figures, beside 15 more gates reading every cycle, gives
(``runs/measure.csv``, ``make measure`` at 659a1aa):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff_hot
     - row
   * - delay, busy trains
     - 222.5 ps
     - 453.8 ps
     - 129.3 ps
     - 160 ps at tt, 260 ps at ss
   * - delay, idle VREF
     - 201.1 ps
     - 393.4 ps
     - 126.3 ps
     -
   * - first read from the idle VREF
     - 164.8 ps
     - 271.6 ps
     - 121.5 ps
     -
   * - energy of a read
     - 66.8 fJ
     - 55.0 fJ
     - 86.5 fJ
     - 80 fJ at tt
   * - standby
     - 0.53 nW
     - 3.13 nW
     - 173.6 nW
     - 1.5 nW at tt, 150 nW at ff_hot
   * - UNA
     - 556.7 mV
     - 617.0 mV
     - 388.1 mV
     - met at tt and ff_hot
   * - lowest D in the reads
     - 0.6%
     - -0.7%
     - 5.4%
     - 30 to 70%
   * - VREF, lowest in the busy trains
     - 52.5%
     - 51.3%
     - 57.7%
     -

Signoff's own decks agree: its delay deck reads 222.8 ps at tt and 454.1 ps at ss,
and its bias bench gives the idle VREF with one gate as 86.2%, 93.7% and 90.8% of
VDD and the lowest busy VREF from both starts as 52.5%, 51.3% and 57.7% at tt, ss
and ff_hot, so both VREF rows are met (at most 95% idle, at least 45% busy). The
keeper ratio is 2.6 to 3.0. The energy row is met for the first time (66.8 fJ
against 80 fJ, and against 124.7 fJ for the gate drawn before), and so are the
standby row at tt, both UNA rows, the hold row and the area row.

The delay depends on the reads before it, and the Liberty models do not hold
that. ``ardom characterize`` measures each arc on the second of two reads from
the VREF of a rested bias cell, so its tables lie between the first and the
settled read, and signoff's arcs check, which simulates each arc after the reads
of its vector sequence, finds 22 of the gate's items at tt and ss off by -11.9 to
+5.9% (``signoff run --only arcs`` at 3d4fa5a). These stand in ``signoff/pending``. A table from the
settled read of consecutive cycles, or from a port whose other gates read,
would be the safer model for timing; it is not built.

The delay rows are missed. The first read from an idle VREF takes 164.8 ps at tt,
but after a few reads VREF sinks towards the level that 16 busy gates hold, and E
starts each evaluation lower. With an ideal VREF at 100% the same circuit reads
in 155.9 ps at tt and 259.6 ps at ss (*Candidates after extraction*), so the
delay is lost in VREF, not in the drawing. The standby row at ff_hot and the
swing row are missed as they were before the redesign.

Where the redesign stands
-------------------------

The drawn gate meets the energy, tt standby, UNA, hold, area and keeper-ratio
rows and both VREF rows, and reads on consecutive cycles from both VREF starts
at tt, ss and ff_hot. It misses the delay rows at tt and ss, the standby row
at ff_hot and the swing row, which stand in ``signoff/pending`` with the
figures above. Each of them has now been missed in three recorded attempts: the
schematic study (``runs/lowswing_start.csv`` and ``runs/lowswing_bands.csv``),
the candidate study (``runs/lowswing_candidates.csv``) and the drawn cell's run
(``runs/measure.csv`` at 659a1aa). The specification's rows are in the locked
limits file, where ``out_of_reach`` would have to be written, so they stay
pending without it.

What is left is the VREF source. E from X reads within the delay rows only with
VREF near VDD (155.9 and 259.6 ps at an ideal 100%), and the gate then draws
22 to 37 µA from VREF, which a diode cannot supply while resting under 95%. A
source with gain that starts up into one level, or a reference that moves with
the load, would close the gap; neither is built. The swing row asks for a D
that stops near half the supply, which only the weak-footer candidates give,
and at three to four times the footed gate's delay.

Schematic study before the redesign
-----------------------------------

This study chose the sizing drawn before the redesign, with ``MEP`` and without
``ME2`` and ``MEN``. It ran on schematic netlists without wiring. Its figures
are those of that circuit, and ``sizing/lowswing_start.py --drawn`` refuses the
table drawn now, which has no ``MEP``.

How the figures are measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sizing/lowswing_start.sp`` is the testbench and ``sizing/lowswing_start.py``
runs it. Each sizing is run at tt (1.2 V, 25 °C), ss (1.08 V, 125 °C) and
ff_hot (ff, 1.32 V, 125 °C), once on the bias cell's own VREF with the gate
under test alone (idle) and once with 15 more gates on the same bias cell
(busy). Every bench enters from a precharge with CLK low from time 0 and is
refused (``checks_failed``) when D is not above 90% or X not below 10% of VDD
just before the clock edge.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
   * - ``tpd_ps``, ``e_low_mV``, ``d_low_pct``
     - A0 rises 200 ps after CLK with 50 ps edges, 5 fF on X. Delay from 50%
       of A0 to 50% of X, lowest E and lowest D in that evaluation
   * - ``eval_fJ``
     - one 2 ns cycle of the same bench: the gate's charge from VDD and from
       VREF, both at VDD because VREF comes from VDD through a diode, a
       sixteenth of what the bias cell draws for itself, and the charge into
       CLK on its rising edge times VDD
   * - ``standby_nW``
     - CLK held high and CLK held low for 4 µs each, inputs low, average over
       the last 1 µs with the same accounting, the larger of the two
   * - ``droop_mV``
     - X's highest level with CLK held high for 100 ns, inputs low
   * - ``keeper_ratio``
     - D held from the testbench through the inner node ``xdut.d``, read on
       two zero-volt probes in the gate's drain connections of ``MK2`` and the
       network
   * - ``vref_idle_pct``
     - VREF at the end of the two standby runs with one gate, the higher one
   * - ``vref_busy_min_pct``
     - lowest VREF over the last five cycles with all 16 gates evaluating
       every 2 ns cycle

The 15 other gates are one instance of the gate with ``m=15``, clocked in
phase with the gate under test and reading A0 every cycle. VREF settles within
four cycles, and the seventh cycle gives the busy delay and energy. The hold,
keeper and standby benches then run with VREF held by an ideal source at the
lowest busy level. Running 15 switching gates through 4 µs of standby would
cost about 2,000 cycles of simulation, and the lowest level is the harsher
case for a gate whose output stage sits on E. The worse of the idle and busy
figure counts against each row.

Search
~~~~~~

Both candidates were searched with ``scipy.optimize.differential_evolution``
(seed 7, 13 members, two generations, no polish, integer finger counts), so
each search is 39 runs. The variables are the width and length of ``MF``, the
finger width and count of ``ME``, the width and length of ``MEH``, the finger
width and count of ``MOP``, the width of ``MON`` and ``MK1``, and the finger
width, count and length of ``MSRC``. Other devices keep the committed values.
The score adds up the relative miss of every row at every corner (leakage on a
log scale) and one per refused precharge. A run where X never rises costs 2
plus E's lowest level in volts, so that the search is pulled towards
evaluating sizings.

Since neither cell has a floorplan yet, the sites are estimated from finger
pitches. A finger takes its length plus 0.38 µm, every device 0.4 µm more,
and the cell 2.1 µm of ends and risers (1.0 µm in the bias cell). The p-band
may run over the 8.5 µm network. This estimate puts the footed and the
diode-footed gate within two sites of their drawn 30 and 35. The n-band limits
the gate: within 36 sites, ``MF`` and ``ME`` together get about 3 µm, for
example ``MF`` at 0.84 µm long with two ``ME`` fingers. The search takes the
lengths of ``MF`` and ``MSRC`` as shares of what the estimate leaves, so every
point fits 36 and 27 sites. Widths are 0.15 to 0.74 µm per n-finger and 0.15
to 1.12 µm per p-finger, on the 5 nm grid.

Results
~~~~~~~

Neither candidate meets every row. In 39 runs each, E never fell below
1.0 V at tt in an evaluating cycle (``e_low_mV``), so ``MF`` never turned off
and D discharged to 0 in every run that read at all. This is the failure the
design review found as DR1. The site budget limits how weak ``MF`` and how
strong ``ME`` can be, so the search did not reach a long ``MF`` with a wide
``ME``.

With ``MOP`` on D (c1), X still rises, through ``MOP`` once D is low, so the
gate works as a slow footed domino gate with a full swing. With ``MOP`` on E
(c2), X follows E, and since E stays up X never rises at tt or ss in any run.
The best row of each search is given below (``runs/lowswing_start.csv``, made
by ``sizing/lowswing_start.py``). VREF is the level the run ran at, the one
at the clock edge when idle and the lowest over the last five cycles when busy.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - VREF
     - VREF (% of VDD)
     - lowest E (mV)
     - lowest D (% of VDD)
     - tpd (ps)
     - energy (fJ)
     - standby (nW)
     - X in hold (mV)
     - keeper ratio
   * - c1_014
     - tt
     - idle
     - 92.6
     - 1111.2
     - -2.312
     - 176.9
     - 131.1
     - 0.4839
     - 2.502
     - 8.563
   * - c1_014
     - tt
     - busy
     - 90.8
     - 1091.4
     - -2.247
     - 170.8
     - 155.3
     - 0.4819
     - 2.336
     - 7.397
   * - c1_014
     - ss
     - idle
     - 99.1
     - 1070.9
     - -2.104
     - 283.0
     - 81.1
     - 2.954
     - 2.805
     - 10.2
   * - c1_014
     - ss
     - busy
     - 95.4
     - 1032.2
     - -2.119
     - 277.6
     - 90.8
     - 2.951
     - 2.69
     - 9.534
   * - c1_014
     - ff_hot
     - idle
     - 97.9
     - 1277.0
     - -2.032
     - 115.7
     - 197.6
     - 159.9
     - 2.395
     - 7.079
   * - c1_014
     - ff_hot
     - busy
     - 71.1
     - 1023.4
     - -2.02
     - 120.0
     - 164.8
     - 158.0
     - 2.6
     - 7.123
   * - c2_033
     - tt
     - idle
     - 93.3
     - 1117.7
     - -2.667
     - none
     - 22.2
     - 0.5551
     - 3.306
     - 4.109
   * - c2_033
     - tt
     - busy
     - 90.4
     - 1089.8
     - -2.62
     - none
     - 22.1
     - 0.7214
     - 2.847
     - 3.883
   * - c2_033
     - ss
     - idle
     - 98.8
     - 1064.0
     - -2.616
     - none
     - 18.3
     - 2.14
     - 3.561
     - 4.614
   * - c2_033
     - ss
     - busy
     - 95.2
     - 1035.8
     - -2.563
     - none
     - 18.3
     - 2.283
     - 3.129
     - 4.51
   * - c2_033
     - ff_hot
     - idle
     - 98.9
     - 1300.5
     - -2.209
     - none
     - 27.7
     - 123.1
     - 3.347
     - 3.971
   * - c2_033
     - ff_hot
     - busy
     - 93.9
     - 1242.7
     - -2.137
     - none
     - 27.9
     - 145.8
     - 2.796
     - 3.979

Idle VREF with one gate was 92.7%, 99.1% and 97.9% of VDD for c1_014 at tt, ss
and ff_hot, and 93.5%, 98.9% and 98.9% for c2_033. c1_014 scores best (4.45
against 9.52), so ``MOP``'s gate is on D in ``ardom/schematic.py``.

The floorplan cannot draw c1_014 as it stands. ``MK1`` at 0.83 µm and ``MEH`` at
0.40 µm leave no room for the CLK line under the well tie, and ``MF`` at
0.135 µm is too short for the D and F risers over its gate. The committed table
therefore moves c1_014 to what the floorplan draws: ``MK1`` at 0.30/0.50 µm,
``MF`` at 0.74/0.30 µm, which keeps its W/L, and ``MEH`` at 0.30/0.50 µm.
The VREF source is 2 fingers of 0.75/2.0 µm, because the study's source let
the idle VREF rise to 99.4% of VDD at ss on the extracted gate. The sweep that
chose it is ``runs/vref_source.csv`` (``sizing/vref_source.py``). That sizing
was run once as row drawn_001 (``sizing/lowswing_start.py --drawn``) and
scores 3.95. The narrower keeper lowers the keeper ratio to about 3, and the
delay rows are met in schematic.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - VREF
     - VREF (% of VDD)
     - lowest E (mV)
     - lowest D (% of VDD)
     - tpd (ps)
     - energy (fJ)
     - standby (nW)
     - X in hold (mV)
     - keeper ratio
   * - drawn_001
     - tt
     - idle
     - 85.7
     - 1028.3
     - -2.286
     - 147.3
     - 126.5
     - 0.5237
     - 2.906
     - 2.816
   * - drawn_001
     - tt
     - busy
     - 82.7
     - 992.9
     - -2.236
     - 147.1
     - 134.2
     - 0.5233
     - 2.726
     - 2.717
   * - drawn_001
     - ss
     - idle
     - 93.3
     - 1008.2
     - -2.195
     - 244.4
     - 80.9
     - 3.111
     - 3.106
     - 3.019
   * - drawn_001
     - ss
     - busy
     - 85.7
     - 926.7
     - -2.148
     - 247.9
     - 79.7
     - 3.105
     - 2.985
     - 2.977
   * - drawn_001
     - ff_hot
     - idle
     - 90.4
     - 1193.8
     - -2.019
     - 107.4
     - 199.4
     - 172.2
     - 2.889
     - 3.045
   * - drawn_001
     - ff_hot
     - busy
     - 70.4
     - 956.8
     - -2.005
     - 109.4
     - 162.3
     - 170.2
     - 2.897
     - 3.049

drawn_001 misses these rows in schematic, taking the worse of idle and busy:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - drawn_001
     - miss
   * - energy at tt
     - 80 fJ
     - 134.2 fJ
     - 54.2 fJ
   * - standby at ff_hot
     - 150 nW
     - 172.2 nW
     - 22.2 nW
   * - lowest D at tt, ss and ff_hot
     - 30 to 70%
     - -2.3%, -2.2% and -2.0%
     - about 32 points

It meets the delay rows (147.3 ps at tt, 247.9 ps at ss), the standby row at tt
(0.52 nW), the hold rows (X below 4 mV), the keeper ratio (2.7 to 3.0), the idle
VREF (93.7% at ss is the highest) and the busy VREF (70.4% at ff_hot is the
lowest). The energy row and the swing rows
cannot be met while D discharges fully. UNA was not run. These are schematic
figures, and the rows are judged on the extracted cells by signoff, where they
stay pending until their benches are written.

One way forward remains open. The drawn floorplan holds ``MF`` up to 1.0 µm
long with 4 or 5 ``ME`` fingers in 36 sites (*Flow*, the low-swing
floorplan), more room than the study's site estimate gave, so a search over
that range can test whether a weak ``MF`` with a wide ``ME`` lets E fall. The
search is run again with ``.venv/bin/python sizing/lowswing_start.py`` (after
``make venv``), ``--candidates c2`` reruns one candidate and keeps the other's
rows, and ``--drawn`` runs the committed table once.
