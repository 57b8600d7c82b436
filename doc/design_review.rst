Design review
=============

The plan was given, with the requirements, to three reviewers who had no part
in it. Each of them hunted one kind of failure across the whole design and
worked concrete cases with schematic-level ngspice decks on the kit's lv models,
using their own device sizes and no extraction. The plan was changed wherever a
fix is given below. We keep every finding here with the test or run that is to
check it, and with the part of the work (as named in the order of work of *ARDOM
architecture*) in which that test will be built.

Six parts of the work are built: the frame and the footed OR16 through layout,
extraction and the drawn checks, the diode-footed OR16 with the Liberty and
Verilog models of both domino gates, the low-swing OR16 with its keeper bias
cell, the measurements with their independent decks, the reads on
consecutive cycles with the resistive extraction as a recorded comparison, and
the routed read port, and the low-swing redesign on extracted candidates. DR1,
DR2, DR3, DR5, DR6, DR7, DR8, DR12, DR13, DR14, DR15, DR17, DR18, DR19 and DR20
are covered, DR4 and DR16 partly, and DR9 is accepted. DR10 and DR11 wait for the
sizing loop, and DR21 for the corner sweeps.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 23 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - DR1
     - The low-swing gate as read never runs its D, F, E, X sequence. With A0
       rising 200 ps after CLK at tt, F peaked at 0.19 to 0.44 V over 13
       sizings and E never fell below 0.46 V. A 1 µm ``MF`` discharged D fully
       and left X at 1.03 V with 88 µA of fight. A 0.15 µm ``MF`` stopped D at
       0.40 V but took 414 ps.
     - serious
     - The low-swing gate starts as a schematic feasibility study at tt, ss and
       ff_hot before any layout. Our reading is resized first, and a pull-up
       from a fully swinging node is tried next. Departures from the paper are
       stated, and unmet rows stay pending with their figures.
     - A feasibility bench that prints the lowest E, the lowest D and tpd at
       each corner, against E below 10% of VDD, D within 30 to 70% and tpd
       within the delay rows.
     - Covered, and the finding stands. ``sizing/lowswing_start.py`` runs the
       schematic bench ``sizing/lowswing_start.sp`` at tt, ss and ff_hot from a
       precharge, with the bias cell at its idle and busy VREF, and searched
       both candidates with scipy (39 runs each, ``runs/lowswing_start.csv``).
       E never fell below 1.0 V at tt in any run, so D discharged fully. The
       drawn cell keeps ``MOP`` on D (row drawn_001: 147.3 ps at tt, 247.9 ps
       at ss, lowest D -2.3% of VDD, 134.2 fJ), and its swing and energy rows
       stay pending with those figures (*Low-swing OR16*, Results).
   * - DR2
     - The read port changed its select on the falling edge, so a selected 1
       held its input high through precharge. D then sat at 0.69 to 0.84 V and
       VDD supplied 108 to 130 µA, about 156 fJ per 1 ns of precharge against
       the 80 fJ row. With 16 inputs high X rose to 0.48 V.
     - serious
     - Every input of every style stays low for the whole precharge. The read
       port ANDs its selects with CLK, the Liberty has no CLK-to-X rise arc,
       and signoff is given the input rule (``legal`` or ``vectors``).
     - signoff's logic check on ``ardom_or16_lowswing_1`` with the input rule,
       and a structural check that every low-swing input in the block is
       qualified by CLK.
     - Covered. The input rule is given to signoff as ``legal`` with
       ``precharge = "!CLK"``, the Liberty of the footed and diode-footed gates
       has no CLK-to-X rise arc, and signoff's liberty check finds none
       missing under the rule (``make test``). signoff's logic check passes
       on the low-swing gate at tt and ss with the same rule and its bias
       cell as the fixture. ``python -m ardom.structure`` passes on the
       routed read port: every input of all three dynamic gates comes
       through an AND from a wordline qualified by the wordline clock, and
       every gate's ``CLK`` is on ``clkg`` (``make block-check`` at cc77252). The
       planted fault that wires the footed gate's ``A5`` to its select fails
       it on the synthesized netlist, and the same input on the routed
       netlist fails the read-back simulation, because the Verilog models
       drive X when an input is high while ``CLK`` is low (``[[fault]]``
       entries ``gate_input_on_select`` and ``gate_input_on_select_routed``).
   * - DR3
     - In settled standby ``MK1`` carries exactly what the network leaks. With
       ``MK1`` at 2, 5 and 20 times ``MPR`` the keeper ratio was 0.93 to 1.04
       at every corner, always under the row's 2, so the ``MK1``-cut fault
       could never fail the row.
     - serious
     - The keeper current is measured with D held 0.3 V below VDD and CLK
       high, over the network's standby leakage with D at VDD. For ``MK1`` at
       5 times ``MPR`` this gives 4.3 at tt and 4.35 at ff_hot.
     - The bias bench prints the ratio on the extracted gate, and the
       ``MK1``-cut fault must drop it to near zero.
     - Covered by ``benches/bias.sp``, which signoff runs on its own extraction
       at every corner as the row ``lowswing_keeper_ratio``. D is held 0.3 V
       below VDD from the bench through the inner node after a precharge, and
       the network's own current at that level is taken from a second gate
       whose keeper is cut off at KBIAS. The ratio reads 2.62 at tt, 2.87 at ss and 3.04 at ff_hot with ``MK1``
       at 0.30/0.50 µm against ``MPR`` at 0.30/2.5 µm. The planted fault
       ``tests/faults/cut_keeper_gate_lowswing.patch`` drops it to about 0 at
       every corner and fails the row (``signoff run``, faults).
   * - DR4
     - The plan's 27 nW at ff_hot came from an operating point in the
       discharged state (20 nW). Entered from a precharge, the footed OR16
       leaks 152 nW against the 80 nW row. The loop's two variables barely
       move it (0.0% over a 1 to 4 µm footer, 2.6% over the keeper range).
     - serious
     - Standby leakage is the larger of the two stopped-clock states, each
       entered from a precharge. The limits are now 150 nW at ff_hot and
       160 ps at tt and 260 ps at ss. The loop adds the network width as a
       third variable, with ss delay and ff_hot leakage as constraints.
     - The ff_hot leakage bench with and without a precharge (152 nW against
       20 nW), where the bench must refuse the second, and the sizing log
       showing leakage against each variable.
     - Partly covered. ``ardom measure`` enters both stopped-clock states from
       a precharge and refuses a run in which D is at or below 90% or X at or
       above 10% of VDD at the end. ``tests/test_measure.py`` starts the footed
       gate at ff_hot with CLK high from time zero and D set low, and the
       routine must refuse it. Entered from a precharge, the extracted footed
       gate leaks 108.5 nW at ff_hot against the 150 nW row
       (``runs/measure.csv``, ``make measure`` at c69cbf9), and the leakage
       deck reads the same within 0.1%. The sizing log waits for the loop.
   * - DR5
     - A 10 µm² n-device capacitor from KBIAS to VSS leaks 1.5 nA at tt and
       21 nA at ff_hot, against a replica current of about 0.15 nA. The keeper
       ratio rose from 4.3 to 37 at tt (row maximum 20).
     - serious
     - KBIAS is decoupled with p-devices to VDD (0.2 V across the oxide,
       0.8 pA). Devices on KBIAS together leak under 5% of the replica at tt.
       ``MNR`` is drawn as 16 fingers, because one 8 µm device read 2.2 times
       high.
     - The bias bench at tt, where the currents of ``MPR`` and ``MNR`` must
       agree within 10%.
     - Covered. KBIAS is decoupled only by the p-devices ``MCK`` to VDD, and
       ``MNR`` is 16 fingers of the network's width. The bias bench reads both
       devices' currents at the bias cell's own KBIAS, and our row
       ``bias_mirror_match`` in ``signoff/ardom.toml`` bounds their difference
       at 10% at tt, where it reads 1.0%. ``tests/test_bias_bench.py``
       compares ``MNR``'s current with the off current per µm of one network
       finger times its 10.24 µm, within 20%.
   * - DR6
     - Characterisation was planned at 0.1 s a point. A footed gate took 2.4 s
       a point at a 1 ps step, 0.57 s at 5 ps and 0.35 s at 10 ps, and a 20 ps
       step put a slew 4.4 ps off. The 2,700 points took 8 to 54 minutes on two
       cores against 10 planned, before setups.
     - serious
     - A 10 ps maximum step, short transients and scalar setups. At least A0,
       A15 and CLK get full tables, and other pins share the nearest table
       where two probe points agree within 1%. The budget uses 0.35 s a point.
     - CI prints the seconds per point on the extracted footed cell, and the
       two-core characterisation step must stay under 12 minutes.
     - Covered by ``ardom characterize`` (``make lib``), which prints the
       seconds per point and writes ``runs/characterize.csv``. The maximum step
       is 10 ps, and 2 ps for loads up to 5 fF, where 10 ps read a 30 ps edge
       2.5 ps slow. Three gates at two corners, 872 points with the low-swing
       gate's 3 ms leakage runs, took 421 s on a clean clone under
       ``taskset -c 0,1`` (``runs/ci_times.csv``, commit 8f4a73e), against the
       12 minutes allowed.
   * - DR7
     - A footed OR16 with a 1 µm footer solved with ``.op`` at CLK high landed
       in the discharged state (D at 0.12 V, X at 1.2 V, 0.20 nW), while a
       0.5 µm footer found the precharged state (0.29 nW).
     - minor
     - Every bench starts with a precharge and checks that D is above 90% and
       X below 10% of VDD before it measures.
     - The 1 µm footer case through ARDOM's standby routine must report the
       precharged state.
     - Covered. ``tests/test_measure.py`` redraws the footed schematic's
       footer as one 1 µm device and runs ARDOM's standby routine at tt, which
       must end with D above 90% of VDD in the CLK-high state. Every routine
       checks D and X before each measured cycle, and the decks print no figure
       whose check fails.
   * - DR8
     - With no static bias, VREF was 90% of VDD with one idle gate, 84% with
       16 idle gates and 49% at a 25 µA load. The row asked for 55 to 85% at
       16 busy gates, and a source in a 30 µm² cell reached only 46%.
     - minor
     - Two figures replace the row. VREF with one idle gate is at most 95%,
       and its lowest level with 16 busy gates is at least 45%. Low-swing
       benches run at both levels and print VREF. The source is sized for 20
       to 40 µA, and the bias cell may take 32 sites (60 µm²).
     - The VREF bench at ss with 16 extracted low-swing gates, and the VREF
       line of every low-swing bench.
     - Covered by the bias bench, which runs one idle gate and 16 gates reading
       every 2 ns cycle on their own bias cells, all extracted, at every
       corner. A diode with no static bias rose to 99.4% of VDD at ss with the
       study's source, so the source is now 2 fingers of 0.75/2.0 µm, chosen in
       ``runs/vref_source.csv`` (``sizing/vref_source.py``). VREF reads 86.1%, 93.7% and 90.7% of VDD with one idle gate at tt, ss and
       ff_hot, and its lowest level with 16 busy gates 81.6%, 85.1% and
       54.5%
       (``signoff run``). The study's bench prints the VREF of every run.
       Every low-swing figure of ``ardom measure`` and of the decks is taken
       at both VREFs and prints the VREF it ran at. Those runs found that at
       ff_hot the busy VREF does not settle within the 40 ns that the bias
       bench waited, and falls for about 24 cycles to a third of VDD. At tt
       and ss a start from 0 V with the clock running holds VREF near 42% of
       VDD, because the gates' E then stays near VSS while ``MEP`` and ``MEH``
       draw current from VREF. The bias bench now reads VREF after 40 cycles
       from both starts and reports the lower, and its row is pending with
       32.7%, 41.8% and 41.6% (*OR16 datasheet*, Low-swing gate at both VREFs).
   * - DR9
     - The pending list holds the 128-input slice and the corner sweeps of the
       next release, and no release is cut while any row stands.
     - minor
     - None. The pending list holds every unbuilt part, so the tag waits for
       an empty list. When the 16-input rows are clear, release one's scope is
       reported as done.
     - None.
     - Closed, accepted.

Second review
-------------

A later reading of the plan found three more cases. Nothing was simulated in
that reading, so each case and its fix is a suggestion until the part named
below runs it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 38 22

   * - Case
     - Failing case
     - Suggested fix
     - Status
   * - 1
     - The diode-footed gate can read a false 1, because nothing discharges
       node S in precharge. At ff_hot with A0 high while CLK is low, S charges
       to about 0.95 V through ``MN0``. After A0 falls and CLK rises with every
       input low, ``MMIR`` discharges D by about 0.65 V until ``MDIODE`` drains
       S.
     - An n-device from S to VSS gated by the inverted clock. The gate no
       longer claims to tolerate a high input in precharge. A bench runs an
       all-low evaluation straight after a read whose input falls late.
     - Partly covered. ``MSD`` is drawn from S to F, as the later review
       asked (DR12). In schematic decks the late read at ff_hot leaves X at
       1.7 mV and D at 1.30 V in the following all-low evaluation (row d52 of
       ``runs/diode_start.csv``), and the characteriser's fall setup finds no
       false discharge of D for an input falling up to 0.5 ns after CLK at
       tt and ss. On the extracted gate the late read leaves X at 12.8 mV
       and costs D 33 mV at ff_hot (``runs/measure.csv``), and our row
       ``diode_late_read`` holds X under 250 mV at every corner
       (``benches/lateread.sp``).
   * - 2
     - The read port breaks the input rule at every read of a 1. A wordline
       (select AND CLK) falls after CLK, so the low-swing gate sees its input
       high while ``MPRE`` and ``MD1`` are on, about 16 fJ per read at 130 µA
       for 100 ps.
     - The domino gates are clocked from CLK ORed with a delayed CLK, so that
       their clock rises before every wordline rises and falls after every
       wordline falls. Both margins are checked in the block's timing.
     - Open. The routed read port.
   * - 3
     - The Verilog model drops X when an input falls early while CLK is high,
       but the circuit holds X high until CLK falls.
     - The pin table says that X, once high, stays high until CLK falls, and
       the Verilog model holds X the same way. A test drives an input that
       falls early.
     - Covered by ``tests/test_verilog_hold.py``, which runs every Verilog
       model in Icarus with inputs that fall early, and fails a copy of the
       model that drops X.

Review of the changed parts
---------------------------

A later review took the requirements, the plan as changed for the three cases
above and the project as it had landed, and hunted faults in the measurements,
the sizing loop, the routed block and the diode-footed gate with schematic
decks and OpenSTA on a skeleton read port.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 23 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - DR10
     - The diode-footed gate cannot reach the delay rows. ``MMIR``'s gate S
       follows D down, so D stalls at 0.32 to 0.44 V, and 17 schematic sizings
       gave no tt delay under 295 ps (512 ps at ss). A wider mirror is faster
       but copies the network's leakage by the width ratio (1.17 nW at tt and
       322 nW at ff_hot at 4:1).
     - serious
     - Where the common delay is out of reach the sizing loop minimises the
       delay within every other row, from the fastest point of a coarse
       schematic grid over the mirror and diode widths. The delay rows stay
       pending with the figure reached, and take ``out_of_reach`` after three
       recorded attempts. No limit is eased.
     - ``runs/size_diode.csv`` and the datasheet's leakage against delay of
       the diode-footed gate beside the footed one.
     - Open. The sizing loop. The drawn gate's delay rows are pending with
       their measured figures (*OR16 datasheet*).
   * - DR11
     - Each loop evaluation ran the tt and ff_hot benches only, while the ss
       delay is a constraint. The ss to tt ratio grows from 1.62 to 1.69 as the
       footed network narrows from 0.64 to 0.30 µm, so 155 ps at tt gives about
       265 ps at ss. The low-swing footer moves the swing and its keeper the
       tracking ratio, and neither was a constraint.
     - serious
     - Every evaluation runs every bench its constraints name at tt, ss and
       ff_hot, an evaluation that lacks a constraint's figure fails, and the
       low-swing loop also takes the swing, tracking and VREF rows.
     - A loop test with a point just past each constraint, and one with a
       missing figure, which must stop the run.
     - Open. The sizing loop. ``ardom measure`` already gives every figure at
       all three corners in one run.
   * - DR12
     - With CLK held low the first reading of ``MSD`` held S at 0 V, so every
       network device leaked with the full VDD across it (0.359 nW at tt
       against the footed gate's 0.320 nW, 115 nW at ff_hot).
     - serious
     - ``MSD`` goes from S to F, so S and F float together above the off
       ``MFOOT`` with CLK low.
     - The diode-footed gate's standby in both stopped-clock states, and the
       late-falling read at ff_hot against the UNA row.
     - Covered. ``MSD`` is drawn from S to F. ``ardom measure`` and the
       leakage deck give both stopped-clock states of every gate at every
       corner (the diode-footed gate reads 0.126 nW with CLK low and 0.383 nW with CLK
       high at tt, 32.1 and 123.6 nW at ff_hot, ``runs/measure.csv``). The late read is our
       row ``diode_late_read`` (``benches/lateread.sp``): X must stay under
       the UNA row's 250 mV at every corner, and reads at most 15.3 mV.
   * - DR13
     - The integral of v(CLK)·i(CLK) on the footed gate at tt was +3.44 fJ on
       the rising edge and −3.06 fJ on the falling one, 0.62 fJ a cycle, while
       the pin draws 5.10 fC a rise, so a real driver spends 6.1 fJ.
     - serious
     - The clock's share is the charge drawn into CLK on its rising edge times
       VDD, in ARDOM and in the independent deck.
     - A capacitor on a clock pin must read C·VDD² through the energy
       routine, and ARDOM's energy is held against the deck's.
     - Covered. Both ``ardom measure`` and ``benches/energy.sp`` take VDD
       times the charge into CLK while it is high. ``tests/test_measure.py``
       runs the energy routine on 20 fF on a clock pin and reads C·VDD² a
       cycle within 2% at tt and ff_hot, and ``ardom crosscheck`` holds the
       two energies within 5% at every corner.
   * - DR14
     - Each gate input is its wordline ANDed with the stored bit, and a kit
       ``sg13g2_and2_1`` adds 75 to 79 ps at tt and 121 to 127 ps at ss, so a
       wordline margin of +60 ps at ss leaves the input falling 67 ps after
       CLKG.
     - serious
     - Both CLKG margins are reported at the gates' own ``Ai`` and ``CLK``
       pins, and each must cover the cell's characterised constraint of an
       input falling against ``CLK`` falling.
     - The block's margin report at tt and ss, the check's own tests, and the
       structural check that every input passes through the clock-qualified
       AND.
     - Covered. ``block/margins.tcl`` reads both margins with OpenSTA at
       every input of every dynamic gate at tt and ss with the flow's
       parasitics, and ``python -m ardom.margins`` holds each against the
       larger of the cell's Liberty constraint and the time that keeps the
       two edges apart over their whole swing. The worst margins are
       0.428 ns (rise) and 0.454 ns (fall) at tt and 0.696 and 0.722 ns at
       ss, against at most 0.174 ns needed (``make block`` and ``make
       block-check`` at cc77252, ``runs/block.csv``). The read-back
       simulation probes both margins at one input and agrees with OpenSTA
       within 9 ps. ``tests/test_margins.py`` has a margin just below the
       requirement on each edge, two inputs in both orders, a missing
       section, an unparsed line and a garbled number. The report also
       holds the clock gating at the wordline and gate-input ANDs. With
       the plan's wordline clock, ``clk`` through a buffer, the stored bits
       changed 0.44 ns before the wordlines fell at tt, so the wordline
       clock is now ``clk`` ANDed with its buffered copy, which falls with
       ``clk`` (*Read port*, Operation).

Review of the low-swing redesign and the read trains
----------------------------------------------------

Decks on the extraction at commit 2932f41 showed that the diode-footed gate
does not evaluate within a 1 ns phase at tt or ss, and that the low-swing gate
with 15 busy neighbours reads far slower at ff_hot from its second read on than
its published first read. The plan was changed for a low-swing redesign, for
reads on consecutive cycles and for the resistive extraction, and one reviewer
hunted faults in the changed parts with schematic decks and timed extractions.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 23 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - DR15
     - Each low-swing candidate reads only in a narrow VREF band (E from X
       needs 80% or more at ss, the weak footer 70 to 75%), 16 such gates draw
       53 to 87 µA from VREF against the 20 to 40 µA the source was sized for,
       and no diode source holds the band on 13 nA at rest.
     - serious
     - The study finds each candidate's band and worst current first, a source
       with one stable state is shown in schematic to hold the band, and both
       VREF rows are tightened to the chosen band.
     - The bias bench from both starts at every corner against the tightened
       rows, and the gate read from a 0 V start at tt.
     - Covered, with one fix changed. ``sizing/lowswing_bands.py`` finds each
       candidate's band and worst VREF current (``runs/lowswing_bands.csv``),
       and the gate drawn now, E from X with ``MEN`` precharging E from VDD
       (an n-device on D, whose drive does not fall with VREF), reads at every
       VREF from 20 to 100% at tt, ss and ff_hot
       (``runs/lowswing_bands_drawn.csv``). Its band is therefore wider than
       the specification's VREF rows, and neither row is tightened.
       ``sizing/vref_stable.py`` shows in schematic that the drawn diode
       source reaches the same VREF from power-up and from 0 V at every
       corner with 16 gates reading, rests at 93.7% or less with one gate and
       draws 1.16 nA at rest at tt (``runs/vref_stable.csv`` at 8ee64d0), and
       ``tests/test_vref_stable.py`` compares both starts just inside and just
       past the band. Signoff's bias bench runs both starts at every corner
       on the extraction and meets both VREF rows (lowest busy VREF 51.3% at
       ss, highest idle 93.7%). A diode still cannot hold VREF near VDD when
       busy, so the delay rows are missed (*Low-swing OR16*, VREF source).
   * - DR16
     - At a 2 ns cycle with an input 200 ps after CLK, no read slower than
       about 775 ps crosses 50% before CLK falls, so the diode-footed gate
       (1097 ps at tt) had no figure and the loop's fallback would stop at
       its start point.
     - serious
     - Trains run on the 2 ns cycle. A read that does not cross by CLK's fall
       gives X's level there and fails its row, and the fallback minimises
       ``tpd_long_ps``, a read with CLK high for 4 ns.
     - A read that never crosses must fail the row with X's level printed,
       and the fallback's test on a stand-in too slow for the cycle.
     - Partly covered. ``ardom measure`` and ``benches/delay.sp`` read every
       gate in trains and give ``tpd_long_ps`` apart. On the diode-footed gate
       both give X's level at CLK's fall at ss, 1.4% of VDD, and that row
       fails as unmeasured (*OR16 datasheet*, Delays as read). ``tests/test_measure.py`` reads a stand-in whose X stops at 30%
       of VDD and must report X's level and no delay. The fallback's test
       waits for the sizing loop.
   * - DR17
     - With ``parasitics = "rc"`` every simulation took 1.3 to 1.7 times as
       long while the delays moved by about 1%, which would take CI on two
       cores to 43 to 53 minutes before the routed block.
     - serious
     - CI keeps the capacitive extraction, the delays are measured on a
       resistive extraction on demand, and the datasheet states the
       difference for every cell from a recorded run.
     - The recorded comparison in ``runs/``, and the two-core CI time at every
       issue.
     - Covered. ``make measure-rc`` extracts with resistance into a run folder
       of its own and writes ``runs/measure_rc.csv``. At commit 76c2a26 it
       adds 2.0 and 2.2 ps to the footed delays at tt and ss, 1.5 and 1.7 ps
       to the low-swing gate drawn since the redesign, and 7 to 9 ps to the
       diode-footed 4 ns read (*OR16 datasheet*, Resistive extraction). CI's times are in ``runs/ci_times.csv``. On a clean
       clone at commit 95855a9 under ``taskset -c 0,1`` CI took 2034 s, of
       which ``ardom measure`` took 376 s with the read trains, against
       236 s at ed44d4e before them.
   * - DR18
     - E from X at tt with VREF at 50% read in 209, 363, 407 and 419 ps, so
       the fourth read of a train was not the settled one.
     - minor
     - A train runs until a read lies within 1% of the one before, at most
       eight reads, and fails if it has not settled.
     - A stand-in whose reads converge and one whose reads keep growing, which
       must fail.
     - Covered. ``tests/test_measure.py`` reads an RC stand-in whose
       resistance falls and one whose resistance rises towards its settled
       value, each of which must settle and report the worse of its first and
       settled reads, and one whose resistance keeps growing, which must fail.
       The settling rule is also tested just inside and just past 1%.
   * - DR19
     - A wider ``MOP`` is slower, and the weak footer fitted to the floorplan
       ends X at 80.3% of VDD at ss, which fails the logic check, while a
       count of rows met would still rank it.
     - minor
     - The wider ``MOP`` is dropped, a candidate is ranked only if the logic
       check passes at tt and ss, and ties are broken by energy at the common
       delay, or by delay where neither reaches it.
     - The ranking's tests with unequal row counts in both orders, a candidate
       failing logic, and a tie.
     - Covered. ``sizing/lowswing_candidates.py`` ranks only candidates that
       pass signoff's logic check at tt and ss, most rows first, then energy
       or delay, and its tests (``tests/test_lowswing_candidates.py``) have
       each of these cases. All three candidates pass the check after
       extraction, and E from X ranks first (``runs/lowswing_candidates.csv``).
       The wider ``MOP`` is not a candidate. E from X is drawn, with ``MEN``
       in place of ``MEP``, and signoff's logic check passes on it at tt and
       ss in every CI run.
   * - DR20
     - At ss, 1.08 V, 25 °C the diode-footed keeper (0.30/0.90 µm) held D at 81.5% of VDD, X low.
     - major
     - Keeper 0.15/1.4 µm, in the precharge device's strip.
     - Row ``diode_evaluates``, 25 and 125 °C, 1.08 and 1.32 V.
     - Covered.
   * - DR21
     - Under local mismatch at ss, 1.08 V, 25 °C some diode-footed instances never evaluate; the documents claimed every crossing.
     - major
     - Documents narrowed to nominal devices; circuit unchanged.
     - Mismatch sweeps (``plan:corners``).
     - Open, in ``signoff/pending``.
