Read port
=========

``block/`` holds a 16-word by 4-bit register file whose read port goes through our
gates, placed and routed by OpenROAD-flow-scripts on the kit's ``ihp-sg13g2`` platform
with our LEF, Liberty and GDS added. It shows that the cells place, route and pass the
kit's DRC and LVS in a real block, and how a designer clocks them.

.. image:: block.png
   :width: 60%

Bit 0 is read through ``ardom_or16_footed_1``, bit 1 through ``ardom_or16_diode_1``,
bit 2 through ``ardom_or16_lowswing_1`` with one ``ardom_keeper_bias``, and bit 3 through
the kit's OR tree of four ``sg13g2_nor4_1`` and one ``sg13g2_nand4_1``, so the four styles
read the same words side by side.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - input
     - the clock. Every register changes on its falling edge
   * - ``we``, ``waddr[3:0]``, ``wdata[3:0]``
     - input
     - write port, taken at the falling edge
   * - ``raddr[3:0]``
     - input
     - read address, taken at the falling edge
   * - ``rdata[3:0]``
     - output
     - read data, captured at the next falling edge

Operation
---------

The 64 stored bits, the write port and the read address are kit flip-flops registered on
the falling edge of ``clk``, and the address is decoded one-hot into 16 selects. While
``clk`` is high a wordline is its select ANDed with ``wck``, and each gate input is its
wordline ANDed with the stored bit. The gates are clocked by ``clkg`` and evaluate while
it is high. The read data is captured in kit flip-flops at the falling edge of ``clk``,
one cycle after the address was taken.

.. list-table::
   :header-rows: 1

   * - signal
     - made by
     - rises
     - falls
   * - ``wck``
     - ``u_wck``, ``clk`` ANDed with ``clk`` through the buffer ``u_clkb``
     - a buffer after ``clk``
     - with ``clk``
   * - ``clkg``
     - ``u_clkg``, ``clk`` ORed with ``clk`` through the delay cells ``u_clkd0`` and
       ``u_clkd`` (two ``sg13g2_dlygate4sd3_1``)
     - with ``clk``
     - two delay cells after ``clk``

So ``clkg`` rises before any gate input rises, every gate input falls before ``clkg``
falls, and each input is low for the whole precharge and rises at most once in
evaluation. The gate's output falls only when ``clkg`` falls, after the capture.

The plan's wordline clock was ``clk`` through a buffer. It fell a buffer and the clock
trees on ``wck`` and the wordlines after ``clk``, while the selects and stored bits
change a clock-to-output time after the falling edge. OpenSTA put the stored bits' change
0.44 ns before the wordline's fall at the gate-input ANDs at tt on the port routed at
035dba5, so a write could raise a gate input late in an evaluation, or a second time. In a
flow run of this change with one delay cell before ``clkg``, made on the working tree and
not committed, the fall margin missed its requirement by 12 ps at tt, so ``clkg`` now waits
for two. An
AND of ``clk`` with its buffered copy keeps the late rise and falls with ``clk``, and clock
tree synthesis is told to build a tree on ``clk`` alone (``CTS_ARGS`` in
``block/config.mk``).

Timing
------

The clock period is 9 ns, set by the diode-footed gate at ss, whose read must finish
within the 4.5 ns high phase. ``python -m ardom.block`` runs OpenSTA
(``block/margins.tcl``) on the routed netlist with the flow's parasitics at tt and ss,
with the kit's Liberty and ours of that corner, and ``python -m ardom.margins`` judges the
report. The figures below are from ``make block`` and ``make block-check`` on the working
tree at 3d4fa5a, whose cells and views were those of that commit, ``runs/block.csv``.

Bit 1 reads wrong at ss with 1.08 V and 25 °C. In the ss timing path the diode-footed gate
takes 1.65 ns and leaves 1.78 ns of setup slack, so the port gives it about 3.4 ns, and
at that crossing one read of the gate alone takes 8.0 ns (*OR16 datasheet*, Reads at every
crossing). Its read at ss with 1.08 V and 75 °C, 2.64 ns, is inside that figure by
0.79 ns, but the port's timing is run only with the kit's Liberty at 25 and 125 °C, so
that crossing is not checked. Every other crossing's read is 1.81 ns or less.

.. list-table::
   :header-rows: 1

   * - bit
     - read through
     - read arrival, tt
     - setup slack, tt
     - hold slack, tt
     - read arrival, ss
     - setup slack, ss
     - hold slack, ss
   * - 0
     - ``ardom_or16_footed_1``
     - 0.975 ns
     - 3.833 ns
     - 0.472 ns
     - 1.526 ns
     - 3.411 ns
     - 0.771 ns
   * - 1
     - ``ardom_or16_diode_1``
     - 1.677 ns
     - 3.051 ns
     - 1.051 ns
     - 2.964 ns
     - 1.782 ns
     - 1.730 ns
   * - 2
     - ``ardom_or16_lowswing_1``
     - 1.028 ns
     - 3.777 ns
     - 0.512 ns
     - 1.619 ns
     - 3.310 ns
     - 0.848 ns
   * - 3
     - kit nor4 and nand4 tree
     - 0.950 ns
     - 3.861 ns
     - 0.421 ns
     - 1.482 ns
     - 3.461 ns
     - 0.678 ns

The read arrival is the time from the rising edge of ``clk`` to the bit's output at its
capture flip-flop, through the wordline clock and the two ANDs. In this port the kit tree
reads as fast as the footed gate, because only its rising edge is on the read path. Its
falling edge comes when the wordline falls, in the low phase, where a domino gate
precharges. The other three bits have at least 3.31 ns of setup slack at ss, so the
diode-footed gate alone sets the period.

The read arrival is the time from the rising edge of ``clk`` to the gate's output at the
capture flip-flop. Hold is checked at the capture flip-flops with ``clkg`` falling.

.. list-table::
   :header-rows: 1

   * - margin, worst over the gate's 16 inputs
     - footed, tt
     - diode-footed, tt
     - low-swing, tt
     - footed, ss
     - diode-footed, ss
     - low-swing, ss
   * - rise: ``clkg`` rises before the input
     - 0.470 (0.117) ns
     - 0.477 (0.124) ns
     - 0.457 (0.103) ns
     - 0.744 (0.179) ns
     - 0.755 (0.191) ns
     - 0.723 (0.158) ns
   * - fall: the input falls before ``clkg``
     - 0.441 (0.089) ns
     - 0.431 (0.091) ns
     - 0.434 (0.095) ns
     - 0.697 (0.141) ns
     - 0.687 (0.150) ns
     - 0.686 (0.150) ns

Each margin is given with what it must cover in parentheses.

A read takes its address at a falling edge and its data at the next one, so this port's
clock-to-data time is its 9 ns period and a flip-flop's clock-to-output, of which the read
path proper is the read arrival above and the rest is the clock's low phase. The kit's
two-port 64 by 32 SRAM (``RM_IHPSG13_2P_64x32_c2``) gives 3.14 ns from its clock to data
out at tt and 5.28 ns at ss in its datasheet, at about 25.7 µm² a bit, where this port
spends 122 µm² of cells a bit, mostly on flip-flops. The port is a test vehicle for the
gates, not a competitor to the macro.

Both clkg margins are read at each gate's own pins. The rise margin is the earliest rise
of an input after ``clkg`` rises at the gate's ``CLK``, and the fall margin the time
from an input's latest fall to ``clkg``'s fall there. Each must cover the larger of the
cell's characterised constraint of an input falling against ``CLK`` falling (the
``setup_falling`` fall constraint of the corner's Liberty, -78 to -119 ps, which allows
the input to fall after ``CLK``) and the time that keeps the two edges apart over their
whole swing, half of each edge's 20 to 80% slew divided by 0.6. The second is the binding
one. OpenSTA would let an OR's output rise with its later input and an AND's output fall
with its later input, so each edge is read with the other input's arc of ``u_clkg`` and
``u_wck`` disabled, and the report states that ``clk`` reaches both cells before the
delayed copy on both edges.

The clock-gating rows hold the select and the stored bit to the clock at their AND: a
select must change after ``wck`` falls at its wordline AND (hold) and settle before
``wck`` rises in the next cycle (setup), and a stored bit likewise against its wordline
at the gate-input AND. The tightest is the stored bit's hold at the gate-input ANDs,
0.056 ns at tt and 0.075 ns at ss. At the wordline ANDs the hold is 0.365 and 0.573 ns, and
every setup is 3.80 ns or more.

The read-back simulation probes both margins at the diode-footed gate's ``A5``
(word 5 holds a 1 in bit 1), and the two must agree with OpenSTA's within 25 ps or 10%.

.. list-table::
   :header-rows: 1

   * - margin at ``u_or1/A5``
     - simulated, tt
     - OpenSTA, tt
     - simulated, ss
     - OpenSTA, ss
   * - rise
     - 0.518 ns
     - 0.520 ns
     - 0.829 ns
     - 0.821 ns
   * - fall
     - 0.421 ns
     - 0.431 ns
     - 0.681 ns
     - 0.682 ns

Layout
------

This section and *Bias nets* give the port routed at cc77252 (``runs/block.csv`` at that
commit); the route of 3d4fa5a differs from it (7,796 µm² of cells against 7,793 µm²).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 28,392 µm² (168.5 by 168.5 µm)
   * - core
     - 17,088 µm²
   * - cells
     - 7,793 µm², of which our four cells are 225 µm²
   * - utilisation of the core
     - 45.6%
   * - instances
     - 474, with 72 flip-flops and 81 ANDs, without fill

The cell area is the flow's own report, and a sum of the LEF sizes of the routed
netlist's instances gives the same 7,792.85 µm². The flow takes 3.4 minutes on six cores
with the block's checks and pictures.

signoff's ``routed`` check finds every row cell in the block as it is now drawn, and the
block's GDS passes the kit's KLayout DRC and Magic and netgen LVS, with 4,577 devices
matched among 3,118 instances with fill (``signoff run signoff/ardom.toml --only routed`` at
cc77252, 53 s).
The flow's own antenna and density checks are not part of that check.

Bias nets
---------

KBIAS and VREF run from ``u_bias`` to ``u_or2``, KBIAS over 4.8 µm of Metal2 and 1.68 µm
of Metal3 and VREF over 4.56 µm of Metal2. ``python -m ardom.block`` extracts them with
OpenRCX and no coupling threshold (``block/coupling.tcl``). The flow's own SPEF folds every
coupling under 0.1 fF into ground. As a second extraction, the routing of the block at
cc77252 alone was extracted once with Magic and the kit's Magic technology, outside
``make block-check``.

.. list-table::
   :header-rows: 1

   * - net
     - extraction
     - total on the route
     - to ``clkg``
     - to ``clk`` and wordlines
     - to gate inputs
     - to other nets
   * - KBIAS
     - OpenRCX
     - 1.17 fF
     - 0.18 fF
     - 0
     - 0.07 fF
     - 0.14 fF
   * - KBIAS
     - Magic
     - 1.98 fF
     - 0.43 fF
     - 0
     - 0.72 fF
     - 0.39 fF
   * - VREF
     - OpenRCX
     - 0.67 fF
     - 0
     - 0
     - 0
     - 0
   * - VREF
     - Magic
     - 0.98 fF
     - 0
     - 0.67 fF
     - 0.02 fF
     - 0.02 fF

Magic's columns add its couplings to signal nets above 20 aF, and about 0.2 fF of KBIAS's
coupling is spread over smaller ones and the supplies.

The two agree on which nets lie beside the bias nets and disagree on how much couples to
them. OpenRCX's pattern table for Metal2 has coupling only at the minimum spacing and
counts every neighbour from 0.42 µm on as ground, while Magic's sidewall coupling still
gives 67.5 aF/µm at 0.64 µm. Magic's figures are the consistent ones, because the cells'
own extractions come from Magic too, so we read the route as adding about 0.43 fF from
``clkg`` to KBIAS, beside the 0.69 fF that the CLK wire couples to KBIAS inside each
low-swing gate (*OR16 datasheet*, Bias nets in a busy read port). The figure that
``make block-check`` records is OpenRCX's, and it is low by about half.

Function and structure
----------------------

``block/sim.py`` simulates the routed netlist in Icarus Verilog with the kit's models,
ours and an SDF that OpenSTA writes with the flow's parasitics, at tt and ss. The
testbench writes 16 distinct words, reads every word back on all four bits, reads a word
in the cycle it is written (new data) and in the cycle before (old data). Our models
drive X unknown when an input is high while ``CLK`` is low.

``python -m ardom.structure`` checks the routed netlist: every input of every dynamic
gate comes, through buffers only, from an AND one of whose inputs is a wordline, the AND
of a select with the wordline clock, and every gate's ``CLK`` is on ``clkg``, the OR of
``clk`` with ``clk`` through a delay cell. The kit tree's inputs are checked the same way
and reported apart.

Two planted faults wire the footed gate's ``A5`` to its select, ``select[5]``. One patches
the RTL, and the structure check of the synthesized netlist must fail. The other rewires
the routed netlist, and the read-back simulation must report a read error.

Running it
----------

``make block`` runs the flow into ``build/block/flow`` and copies the final database,
GDS, netlist and SPEF to ``build/block``. ``make block-check`` runs the structure check,
the read-back simulation and the timing, and ``make pictures`` renders ``doc/block.png``
and the cells' pictures with KLayout and the kit's layer properties
(``scripts/render.py``). ``block/ardom_rf16x4.v`` is written by ``block/rtl.py``.

The timing figures here are from ``make block`` and ``make block-check`` on the working tree at
3d4fa5a, ``runs/block.csv``. The layout, bias-net and sign-off figures are from the port
routed at cc77252, with the low-swing gate drawn before its redesign (*Low-swing OR16*), and
were not renewed; CI routes and checks the port on every run.
