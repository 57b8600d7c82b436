Low-swing OR16
==============

The low-swing gate (``ardom_or16_lowswing_1``) is our reading of Section III of
*A Power-Efficient Noise-Tolerant Circuit Technique for Wide Dynamic Gates*
(Asyaei). A read is meant to stop the dynamic node D near half of VDD instead
of discharging it, and the keeper current is mirrored from a leakage replica in
a bias cell (``ardom_keeper_bias``) that up to 16 gates share. The bias cell
also supplies the reference VREF. Our copy of the paper has no figures, so the
netlist below is our reading of the text, and the study here is schematic only
(no layout, no wiring).

On this kit the low-swing sequence does not happen at any sizing we tried. E
never falls during a read, so ``MF`` never turns off and D discharges fully.
The cell we draw is our reading with ``MOP`` on D, which reads like a footed
domino gate with a ratioed output stage. It meets the delay rows in schematic
but not the swing and energy rows, and those stay pending.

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
   * - ``MEP``
     -
     - p
     - E, CLK, VREF
     - precharges E to VREF (ours)
   * - ``MEH``
     -
     - p
     - E, X, VREF
     - holds E at VREF while X is low (ours)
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

In precharge (CLK low) ``MPRE`` charges D, ``MD1`` and ``MD2`` clear F and X,
and ``MEP`` sets E to VREF. E at VREF keeps ``MF`` on and ``MON`` on, so X is
low and the keeper switch ``MK2`` is closed. When CLK rises and an input goes
high, D discharges through the network and ``MF`` and shares its charge with F.
F rises and turns ``ME`` on, which pulls E down. With E low, ``MF`` turns off
and strands D partway down, and X rises. X high opens ``MK2`` and ``MEH``, so
neither the keeper nor the hold fights the read. With every input low, ``MK1``
carries a multiple of the replica current and ``MK2`` passes it to D, which
replaces what the network leaks.

That is the intended sequence. In every run of the study E stayed above 1.0 V
at tt during a read, because ``MF`` held F down, so ``MF`` stayed on and D went
to 0. X then rises through ``MOP`` on D against ``MON``, whose gate E is still
high, and settles a ratio below VDD. ``MON`` keeps drawing current until CLK
falls, which is most of the energy in the table below.

Departures from the paper
-------------------------

.. list-table::
   :header-rows: 1

   * - departure
     - reason
   * - ``MEP`` precharges E to VREF
     - the text gives E a level of VREF in precharge but no device for it, and
       without one E floats after a read
   * - ``MEH`` holds E while X is low
     - in evaluation with no read, E would otherwise float from its precharge
       level and ``MF`` would drift. ``MEH`` lets go once X rises, so it does
       not fight ``ME``
   * - ``MCP`` and ``MCN`` make CLKB in the cell
     - ``MD1`` and ``MD2`` are n-devices that must be on while CLK is low, and
       the cell keeps a single clock pin
   * - ``MOP`` on E was tried as candidate c2
     - with ``MOP`` on D, E never falls and D discharges fully (see below).
       On E, X becomes an inverter on E, which we hoped would run the
       intended sequence. It did not, so the drawn cell keeps ``MOP`` on D
   * - VREF from a diode (``MSRC``) with no static bias
     - the paper takes VREF from a process-tracking generator that we do not
       have. A diode draws nothing at rest, but VREF floats up towards VDD when
       the gates are idle and sags when they are busy, which is why the
       specification has both an idle and a busy VREF row
   * - the keeper ratio is a current ratio
     - the paper sizes the keeper by W/L. We measure the keeper current into D
       with D held 0.3 V below VDD and CLK high, over the network's standby
       leakage with D at VDD

How the figures are measured
----------------------------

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
------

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
-------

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

Redesign on extracted candidates
--------------------------------

The drawn cell is not a low-swing gate, so the redesign compares three candidates
after extraction. The weak footer makes ``MF`` 0.15/1.0 µm, gives ``ME`` five
fingers and ``MON`` 0.15/0.5 µm. E from X adds ``ME2`` (nmos, drain E, gate X,
source VSS, 0.3/0.13 µm), so that ``MEH`` and ``ME2`` make E the inverse of X
and the fight through ``MOP`` and ``MON`` ends once X has risen. The third
candidate has both changes. The generator draws each of them (``[lowswing]`` keys
``e_clear_width``, ``e_clear_length`` and ``output_n_length``, *Flow*), and the
weak footer and both need 37 sites against the drawn cell's 34.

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
still pays for E's charge. The drawn cell is measured the same way at E from
X's band. The three candidates pass drc, lvs and lef, and every candidate passes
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
   * - drawn
     - 55%
     - 209.1 ps
     - 379.0 ps
     - 131.0 ps
     - 68.6 fJ
     - 0.1, 4.0 and 0.1%
     - 156.6 nW
   * - drawn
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
specification's low-swing rows without the keeper ratio), and the drawn cell
five. None meets the tt delay row across its band, so the tie goes to the
lowest tt delay, and E from X ranks first. The weak footer and both are the
only candidates whose D stops near half the supply, at 44 to 48% at the low end
of their bands. They spend the least energy (36 fJ) but read three to four times
slower than the footed gate and miss the area row at 37 sites (80.07 µm² against
80 µm²). E from X at 100% meets nine rows, every one but the swing, since D
still discharges fully. At the low end of its band it does not read at ss,
which is why it misses the delay rows over the whole band.

.. image:: lowswing_candidates.png
   :width: 100%

Energy and lowest D against delay at tt, with the footed gate's energy
(``runs/measure.csv``, ``make measure`` at d740e2a). The footed gate's lowest D
is not measured, since it always discharges fully.

VREF source
~~~~~~~~~~~

The candidates need a VREF that does not sag into the bottom of their band, and
the drawn diode source has two settled levels with the drawn gate. A first
schematic attempt (``sizing/vref_stable.py``, ``runs/vref_stable.csv``, made on
the working tree at 35b68dc before the script was committed) tried a regulated
source. A wide p-device passes the current, and a subthreshold loop biased by a
few nanoamperes holds VREF one offset above a diode level. In DC it holds 89.5
to 91.8% at tt from 1 to 110 µA with no hysteresis, on 6.26 nA at rest. In the
transient it fails. With 16 E-from-X gates reading, it settles at 26.9% from
power-up and 70.2% from 0 V at tt, because the nanoampere loop cannot follow the
step from no load to tens of microamperes. It also needs about 20 µm² of
p-device, more than the bias cell's p band leaves. A hand estimate of its rest
current, 3.09 nA from the mirror's device alone, misses the deck's 6.26 nA by
51%.

The same runs show a finding that the next attempt starts from. With E from X,
the drawn diode source reaches the same VREF from both starts at every corner:
44.3% at tt, 43.3% at ss and 39.3% at ff_hot. With E from X, E is pulled low
only while X is high, so the gates no longer hold VREF down in the low state
that the drawn gate finds. That level is below the band at ss, where the gate
does not read. With an nmos from VDD beside ``MEP`` to precharge E (gate on
CLKB), the level rises to 55.0 to 71.0%, still one state, but it swings by 20 to
48 points within a cycle.

Where the redesign stands
~~~~~~~~~~~~~~~~~~~~~~~~~

E from X is the candidate to draw. It is held back until a VREF source keeps it
high in its band, because with the drawn source it would settle near 44% and not
read at ss. The drawn cell, its bias cell and their pending rows are unchanged.
The VREF rows are not tightened yet, since no source holds a band. The study
recorded two attempts at the VREF rows: the schematic source study above, and
this candidate study with an ideal VREF.
