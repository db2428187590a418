.. ==============================================================================
.. flow.rst  logic through the stock OpenROAD flow
.. ==============================================================================

======================================
flow  logic placed, routed and timed
======================================

1. Design
=========

biaxo_logic, the TX and RX logic joined by the relay, is placed and routed on
the SG13G2 standard cells by the stock OpenROAD-flow-scripts flow of the
ihp-sg13g2 platform. flow/flow.py runs the flow from RTL to the routed and
extracted design with ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``
in its work folder, and then times the result with its own script,
flow/timing.tcl, once with only the slow Liberty loaded and once with only
the fast one. It prints the detailed router's violation count, the four
worst slacks, the cell count, the core area and the utilisation as
``name = number``, and stops with an error on a failed step, a missing report
or a line that it cannot read.

The script runs as the command bench ``flow`` of signoff/biaxo.toml, in the
folder that ``signoff`` gives it (``make flow`` runs
``signoff sim signoff/biaxo.toml flow``). By hand it works in build/flow.
The flow reads the RTL with the slang front end from rtl/files.f and
synthesises it with Yosys inside the flow, so its netlist is not the one of
``make synth``. The tools are OpenROAD 26Q2 and Yosys 0.69. The flow's
KLayout DRC and LVS steps are not run, and the layout is judged by the
detailed router's own checks.

2. Flow settings
================

flow/config.mk sets the flow variables in the following table. Everything
else is the platform's default.

======================================  ==========================  ==============================================================
Variable                                Value                       Reason
======================================  ==========================  ==============================================================
SYNTH_HDL_FRONTEND                      slang                       the RTL is SystemVerilog, read as in ``make synth``
CORE_UTILIZATION, PLACE_DENSITY         40 %, 0.56                  room for the padded cells (below)
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT      1                           a free site beside every cell for the Via1 landings on Metal2
CELL_PAD_IN_SITES_DETAIL_PLACEMENT      1                           as above, kept by the detailed placer
MAKE_TRACKS                             flow/make_tracks.tcl        tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the
                                                                    cells' pin grid, where the platform's tracks miss it
FASTROUTE_TCL                           flow/fastroute.tcl          layer adjustment of 0.3 on Metal2 to Metal5, which leaves the
                                                                    detailed router room for pin access
CORNERS                                 slow fast                   setup is repaired at the slow Liberty corner and hold at the
                                                                    fast one in the same pass
SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN   0.05 ns                     margin for the change from estimated to extracted parasitics
TNS_END_PERCENT                         100                         every violating endpoint is repaired, not only the worst
SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL    1, flow/post_cts.tcl        the SDC is read again once the clock tree exists, so that the
                                                                    port delays count from the tree's mean arrival, and timing is
                                                                    repaired after that
CTS_CLUSTER_SIZE                        8                           the Liberty's fanout limit of 8 holds on the clock nets too
CTS_BUF_DISTANCE                        100 um                      buffers the long wires from the root, where the same limit holds
FILL_CELLS                              sg13g2_fill_1, fill_2       no decoupling cells, which are clean only when placed before
                                                                    detailed routing
OR_SEED, NUM_CORES                      1, 4                        a fixed seed and a fixed thread count, so that every machine
                                                                    routes the same layout
======================================  ==========================  ==============================================================

abc writes its scratch files under TMPDIR, which the script sets to /tmp.

3. Constraints
==============

flow/biaxo_logic.sdc gives the clocks in the following table. Each die's
ck250 rises with every rising edge of its ck125, so the two clocks of one die
are one synchronous group and both start at 0.

=========  ===========  ==========  ==============================================
Clock      Port         Period      Use
=========  ===========  ==========  ==============================================
tx_ck125   tx_ck125     8 ns        TX word clock, registers, relay's TX end
tx_ck250   tx_ck250     4 ns        TX gearbox and ser_d to tx_ser
rx_ck125   rx_ck125     8 ns        RX word clock, engines, bus, relay's RX end
rx_ck250   rx_ck250     4 ns        RX gearbox and des_d, des_e from rx_des
=========  ===========  ==========  ==============================================

The gearboxes move a word between ck125 and ck250 only on the ck250 edge
half-way through the ck125 cycle, and sample the word clock's phase on the
falling edge of ck250. The timer checks exactly these paths, one ck250
period for the words and half a period for the phase, so the crossing
within a die needs no exception. The SDC sets a derate of 5 % early and late
on every cell and net, which the flow repairs against.

The exceptions are listed in the following table. Every one carries its
reason as a comment in the SDC.

=================================================  ===============================================================
Exception                                          Reason
=================================================  ===============================================================
set_max_delay 8 ns -ignore_clock_latency,          the word clocks of the two dies are mesochronous, and each side of
rx_ck125 to tx_ck125 and back                      the relay holds its command or reply until its toggle has passed
                                                   the other side's two flops
set_false_path -hold, rx_ck125 to tx_ck125         a hold check at one phase between the dies proves nothing, and the
and back                                           handshake holds every crossing signal past its capture
set_max_delay 2 ns -ignore_clock_latency from      the comparator and duty detector decisions and the reset release
cmp_dec, duty_q, rst_n                             arrive at any phase and pass two flops, so only their wire to the
                                                   first flop is bounded
set_false_path -hold from cmp_dec, duty_q, rst_n   those inputs have no phase to the clock
=================================================  ===============================================================

cmp_dec, duty_q and rst_n take their word clock at the port, with no
reference pin, so that the 2 ns bound holds their wire alone.

Every other port meets a block of the slice (rx_des, tx_ser, the trim and
tap DACs) or the die's register bus, placed beside the logic and clocked
from the same clock. A quarter of the port clock's period is given to that
block's clock-to-output or setup and its wire, counted from the registers'
mean clock arrival, as the following table gives. Inputs are driven by
sg13g2_buf_4 and outputs carry 10 fF.

=====================================================  =========  ==========  ==========
Ports                                                  Clock      Max (ns)    Min (ns)
=====================================================  =========  ==========  ==========
des_d, des_e (in)                                      rx_ck250   1.0         0.0
bus_addr, bus_wdata, bus_we, bus_re (in)               rx_ck125   2.0         0.0
ser_d (out)                                            tx_ck250   1.0         0.0
TX codes, cmp_cal, tx_status (out)                     tx_ck125   2.0         0.0
RX codes, cal, bus_rdata, seq_step, seq_busy,          rx_ck125   2.0         0.0
seq_done, lock (out)
=====================================================  =========  ==========  ==========

4. Results
==========

The figures in the following table come from the routed and extracted
layout of the bench run ``signoff sim signoff/biaxo.toml flow`` at commit
1aec4fe (later commits changed only comments and the printed number
format). The slacks are the worst over every path group, setup and recovery
for the setup figure, hold and removal for the hold figure, with the 5 %
derate, each with one Liberty corner loaded (sg13g2_stdcell_slow_1p08V_125C
and sg13g2_stdcell_fast_1p32V_m40C) on the flow's extracted parasitics.

==============================================  =============  ==========
Figure                                          Specification  Value
==============================================  =============  ==========
Detailed-route violations                       0              0
Worst setup slack, slow corner (ns)             >= 0           0.289
Worst hold slack, slow corner (ns)              >= 0           0.271
Worst setup slack, fast corner (ns)             >= 0           1.289
Worst hold slack, fast corner (ns)              >= 0           0.113
Cells, fill cells excluded                                     15,686
Core area (um2)                                                603,306
Utilisation, fill cells excluded (%)                           43.5
==============================================  =============  ==========

The same bench on the logic with the shorter training (commit f105a21) gave
0 violations, 0.248 and 0.266 ns of setup and hold slack at the slow corner,
1.263 and 0.107 ns at the fast corner, 16,592 cells, 625,320 um2 of core and
43.0 % utilisation, in 72.1 CPU minutes and 26 minutes of wall time.
With the chopped duty search and its registers (commit 107bae1) it gave 0
violations, 0.306 and 0.274 ns at the slow corner, 1.296 and 0.116 ns at the
fast corner, 16,397 cells, 624,940 um2 of core and 43.4 % utilisation, in
81.9 CPU minutes and 34 minutes of wall time beside other simulations.
With the three sampler trims searched in one step (commit af302f3) it gave
0 violations, 0.287 and 0.261 ns at the slow corner, 1.290 and 0.111 ns at
the fast corner, 16,386 cells, 619,683 um2 of core and 43.7 % utilisation,
in 88.3 CPU minutes and 31.5 minutes of wall time beside other simulations.
With training from mid codes at every START and the duty code restored after
a STOP (commit 22f7a73) it gave 0 violations, 0.224 and 0.201 ns at the slow
corner, 1.255 and 0.079 ns at the fast corner, 16,554 cells, 631,357 um2 of
core and 43.2 % utilisation, in 78.2 CPU minutes and 38.5 minutes of wall
time beside other simulations.

The worst setup path at the slow corner is the RX gearbox's half-period
path, from the word phase flop on the falling ck250 edge to the enable of
the 16-bit pair. The LMS taps' freeze path (lms_tap, entry to best_code) is
the longest word-clock path, 7.1 ns with the derate at the slow corner. The
worst hold slack at the fast corner is on the second flop of a relay
synchroniser.

.. figure:: img/logic_layout.png

   Routed biaxo_logic, written by ``python3 flow/flow.py --work
   build/signoff/biaxo.sim.flow/spec/flow/tt --no-run --image
   doc/img/logic_layout.png`` from the bench run above. ``make flow-image``
   runs the flow in build/flow and draws its result the same way.

5. Run time
===========

The flow's CPU and wall time are measured around the make command, over
every tool that it starts, and printed as flow_cpu_min and flow_wall_min.
The following table gives them for the bench run above, with 4 threads on a
machine of 8 cores that was shared with other simulations.

=====================================  ===========  ============
Stage                                  CPU minutes  Wall minutes
=====================================  ===========  ============
Synthesis                              1.3          1.3
Floorplan, placement, clock tree       6.2          4.0
Global routing                         3.8          1.7
Detailed routing                       50.7         13.5
Fill, extraction and final report      1.9          1.4
Whole flow                             66.3         23.9
=====================================  ===========  ============

The stages come from the flow's own step logs, and the whole flow adds the
make and script steps between them. Detailed routing takes three quarters
of the CPU time. Its first three passes leave about 1,300 Metal2 conflicts
at the cells' pins, which the fourth pass nearly clears, and the antenna
repair after it costs two more short passes. An earlier run
of the same settings by hand, ``python3 flow/flow.py`` in build/flow, took
84 CPU minutes and 30.3 wall minutes, so the time moves with the load on the
machine, and the bench allows 60 minutes.
