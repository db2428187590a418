.. ==============================================================================
.. lane.rst  whole-lane transistor bench
.. ==============================================================================

1. Lane bench
=============

The lane bench carries PRBS7 at 2 Gb/s through the victim slice and the coupled
channel with both neighbours switching. benches/lane.py runs as the command
bench ``lane`` of signoff/biaxo.toml. It writes the corner's deck from the
models and cells that ``signoff`` hands it, runs ngspice on one thread, and
prints the figures. Every block of the data path is a transistor subcircuit
from cells/, and no ideal source, switch or delay stands between the blocks.

1.1 Deck
--------

The deck contains the following parts.

======================  ==============================================================
Part                    Contents
======================  ==============================================================
Victim transmitter      tx_clkgen, tx_ser, two tx_mux_cml (d and dd), tx_bias, tx_driver
Victim receiver         rx_front, rx_clk, two rx_slicer_data (even, odd), rx_slicer
                        (error), rx_des
Neighbours              one tx_bias and one tx_driver each, on the bench supply, the
                        same tail trim and post code as the victim
Channel                 the generated three-line ladder, 50 ohm far terminations of
                        the neighbours' lines
Bench sources           1 GHz clock and resets through kit buffers, parallel data
                        through kit buffers, neighbours' and taps' CML data with the
                        data mux's output edge at the lane's edge code, 100 uA
                        reference with 1 Mohm, forwarded clock through 100 ohm
======================  ==============================================================

The slice has its own supply (vslice), and every bench part runs from a
second one, so that the energy figure holds the slice alone.

The driver is the drawn one, read from its extracted netlist (wiring
capacitance only, parallel fingers folded), in the victim and in both
neighbours. The lane reads the driver's wiring on the pad from that netlist
and stops when it finds none, so a schematic driver cannot pass for the drawn
one. Every other cell carries estimated wire loads on its long nets
(capacitors named cw_NET, 5 to 20 fF), which will be dropped once the block is
drawn.

1.2 Timing
----------

A short launch run of the victim transmitter, the channel and rx_front from
their operating point comes first. It sends a fixed 0101 word and gives the
phase of ck250, of d at the driver pins and of the far pad, and the bias and
reference voltages that the lane then takes as nodesets. The lane run uses
these phases as follows.

* Each parallel word changes 300 ps after a rising edge of the serialiser's
  ck250, as the logic's flops would launch it.
* The canceller taps' data (a, ad, b, bd) switches with the victim's d at the
  driver pins. The neighbours launch the same bits half a UI (250 ps) later,
  so that their FEXT lands on the victim's sampling instants while the taps
  have settled.
* The forwarded clock arrives in quadrature. Its mid-swing rising edges are
  placed half a UI after the far pad's mean crossings at each corner
  (clock_after_crossing_ps in benches/lane_codes.toml), measured by a launch
  run of the victim alone, and come through 100 ohm with 50 ps edges. The
  spread of the receiver's clock insertion delay over the corners is a real
  loss of margin. The clock is high for half the period unless the bench is
  given another input duty (Section 1.7).

The victim sends PRBS7 from the all-ones seed, neighbour A PRBS9 and neighbour
B PRBS11.

1.3 Codes
---------

The lane bench first runs the model bench's stages at its corner: the block
simulations, the model built from them, and the logic in Icarus trained on
that model (see the model and logic sections). Every code of the slice then
comes from what the logic found: the edge code, the tail trim, the post and
canceller taps, vref, the duty code, the three slicer trims and the error
threshold. The neighbours take the victim's tail trim and post code, and
their own canceller taps idle at mid code.

benches/lane_codes.toml keeps only bench settings. These are the timing of the
bench sources, set at tt and used at every corner, the forwarded clock's
place half a UI after the far pad's crossings, and the data mux's equivalent
source at each corner. Each CML bench source is
a 60 ps step through the mux's load resistance into the capacitance that the
mux adds beside the driver's gates at the edge code, as the tx_driver
testbench fits them (mux_r_ohm, mux_c0_ff to mux_c3_ff). The neighbours'
pads therefore switch with the victim's own edge.

1.4 Figures
-----------

The lane prints the following figures. Their definitions are those of the
measurement section of this datasheet.

==========================  ===============================================================
Figure                      Meaning
==========================  ===============================================================
errors, bits                deserialiser words against PRBS7, after the start-up
slicer_errors, slicer_bits  slicer decisions against PRBS7 at every sampling edge
eye_height_mv               opening of pad minus vref at the sampling edges
eye_width_ui                opening at the slicer reference
energy_pj_per_bit           mean vslice current times VDD over 2 Gb/s
skew_a_ps, skew_b_ps        neighbours' crossings after the victim's, at the TX pads
tap_lead_a_ps, _b_ps        taps' data crossings ahead of the neighbours' own launch, at
                            the driver pins
tap_after_d_a_ps, _b_ps     taps' data crossings after d, at the driver pins
vref_minus_centre_mv        vref against the centre of the eye at the sampling edges
sample_after_crossing_ps    sampling edges after the mean crossing at the reference
pad_edge_v_ps, _na, _nb     20-80 % edge of each TX pad (median of rises and falls)
sample_offset_ps            sampling edge after the mean crossing, less its tt value
clock_after_pad_ps          forwarded clock's mid-swing rising edges at rx_clk's input after
                            the far pad's mean crossings
forwarded_duty_pct          forwarded clock's high time over the period at rx_clk's input
pin_duty_pct                spacing from cks rising to cksb rising over the period, at the
                            slicer pins
code_NAME                   each code that the logic found on the model
model_eye_height_mv         the model's eye at the lane's sampling phase, same pattern
                            and codes, each tap bit aligned with d at the driver pins
model_eye_error_pct         model eye against the lane's, over the lane's
newton_iterations_per_bit   ngspice's Newton iterations (launch and lane runs) over the
                            bits compared
timepoints_per_bit          ngspice's transient time points over the bits compared
cpu_s_per_bit               ngspice CPU seconds over the bits compared (a benchmark,
                            gates nothing)
driver_pad_wiring_ff        the drawn driver's extracted wiring capacitance on its pad
==========================  ===============================================================

The script exits non-zero when ngspice fails, a waveform is missing or the
slicer decisions do not align with the PRBS sent.

1.5 Results
-----------

The lane carries PRBS7 with no error at tt, slow and fast with the drawn
driver, on the codes that the logic found on the model at each corner, with
the forwarded clock in quadrature. The following table gives its figures on
the final rx_slicer_data and rx_slicer and on rx_clk with its quadrature
delay, from ``signoff sim signoff/biaxo.toml lane --corner tt,slow,fast -j
3`` on the tree that brought in the vref step of the logic datasheet
(Section 7), the drawn driver from its extracted netlist and every other
block from its schematic. The three lanes ran at once beside other
simulations and took 12 minutes of wall time, with the block runs shared
from the model bench's run just before, and the lane commands took 536, 471
and 663 CPU s (tt, slow, fast). That vref step moved the fast vref code from
25 to 26 and left the other codes as they were.

================================================  ===============  ===============  ===============
Figure                                            tt               slow             fast
================================================  ===============  ===============  ===============
PRBS7 bit errors, deserialiser words              0                0                0
Bits compared after start-up                      128              128              128
Slicer decisions compared, errors                 139, 0           139, 0           139, 0
Eye height at the sampling edge (mV)              114.6            134.5            94.7
Eye width at the slicer reference (UI)            0.78             0.85             0.87
Energy, slice's own supply (pJ/bit)               13.7             12.3             15.2
Model's eye at the lane's phase (mV), error (%)   110.2, 3.8       141.4, 5.1       101.1, 6.8
Edge code, post, a0, a1, b0, b1                   3, 46, 13, 45,   0, 36, 25, 32,   0, 61, 34, 22,
                                                  12, 45           25, 32           32, 23
Tail trim, vref, duty codes                       31, 18, 27       42, 8, 27        22, 26, 28
Sampler trims even, odd, error; threshold         33, 31, 33; 77   31, 31, 31; 82   33, 33, 33; 52
Forwarded clock at rx_clk after the crossing      257.7            255.2            262.5
(ps)
Sampling edge after the mean crossing (ps)        201.8            325.8            107.1
vref minus the eye centre (mV)                    1.2              0.6              1.0
Duty at the slicer pins (%)                       49.63            49.55            49.72
Newton iterations, time points a bit compared     270, 68          230, 60          331, 81
ngspice CPU seconds a bit compared (benchmark)    4.0              3.5              4.9
================================================  ===============  ===============  ===============

The forwarded clock's rising edges reach rx_clk's input 5 to 12 ps after
the half UI at which the bench places its source, through the 100 ohm and
the pin's gate. rx_clk's path from its input to the sampling edges is about
one UI long, so the sampling edge lies 0.40 UI after the crossing at tt,
0.65 UI at slow and 0.21 UI at fast. Its spread over the corners is that of
the receiver clock's insertion delay (note rx_clk-quadrature). The fast lane
trains at edge code 0, where the model's FEXT suppression misses the 10 dB
row (signoff/pending). The fast
lane takes 331 Newton iterations a bit compared, which misses the goal of
Section 1.6. The eyes at the three corners are shown in doc/img/eye_tt.png,
eye_slow.png and eye_fast.png from the same runs (``make lane`` writes the
tt eye again).

1.6 Cost
--------

The lane's cost is given by ngspice's own counts, which do not move with the
machine's load. In the runs of Section 2, on the extracted driver, it took
258, 222 and 271 Newton iterations and 64, 58 and 65 time points a bit
compared at tt, slow and fast, launch run included. The goal
lane.newton_iterations_per_bit of the sign-off configuration holds it at 309,
the worst figure of the schematic lane on trained codes (280.5) plus 10 %.
CPU seconds are printed as cpu_s_per_bit and gate nothing. They were 5.2 to
5.4 s a bit with other runs sharing the machine, so each lane took 12 to 15
minutes of wall time, block runs, model and logic included.

The following table gives the cost of one sign-off run against the plan's CPU
table, which costs a transistor run at 8 CPU s a bit, the rate seen on a loaded
machine. The figures come from `bash .ci/run` in a clean clone of commit
8e88045 on 8 cores, with an empty HOME, while other simulations shared the
machine. Each run is one ngspice thread, so its wall time, taken from its run
folder, stands for its CPU time. The whole CI run took 37 minutes of wall
time, over the 30 that CI aims at, because the offset testbench carries
rx_clk and the whole rx_des and most of its searches run to an end code (5.3
minutes a seed). Its only failure was the driver fault's first form, a
schematic-only slip that no longer matched the extracted driver, since planted
in the layout as well.

==============================================  =====  ===========  ===========
Bench                                           Runs   Plan (min)   Run (min)
==============================================  =====  ===========  ===========
lane, with its block runs, model and logic      3      66           51.4
model (three corners)                           3      12           8.7
block benches (ten blocks, crossed-corner       37     33           46.9
rows included)
tailtrim (20 seeds)                             20     50 with      18.7
offset (20 seeds)                               20     offset       106.9
dcc (five duties, three corners)                15     30           38.1
rx_dutydet decisions (three corners)            3      10 with      1.6
rx_dutydet trips (three seeds at tt)            3      dcc          4.4
drawn driver: DRC, LVS, extraction and its row  4      6            1.6
logic bench (two Icarus runs at a time)         1      15 with the  2.1
                                                       flow
flow (stock OpenROAD flow, 4 threads)           1                   66.3
faults (three of four built)                    4      25           1.3
==============================================  =====  ===========  ===========

The slowest single run was the lane at fast, 19 minutes.

The dcc and rx_dutydet rows were added later from their own bench runs on
the schematic (``signoff sim signoff/biaxo.toml dcc`` at the three corners at
commit ec608d6, ``rx_dutydet`` at each corner and ``dutydet_offset --samples
3`` at tt), on a machine shared with other runs. One dcc point at slow
simulated 221 ns (22.5 ns of rx_clk's table, 192 ns of the detector's trip
deck and 6.5 ns of the run at the code found) and took 2.3 CPU minutes with
the logic, so the row cost about 8 CPU minutes over the plan's 30. The
detector's polarity probe, added after those runs, adds 28 ns and 13 to 14
CPU s a point, about 3.5 CPU minutes over the row.

The flow's row was added later, from its bench run (``signoff sim
signoff/biaxo.toml flow`` at commit 1aec4fe, doc/flow.rst, Section 5). It
took 66.3 CPU minutes and 23.9 minutes of wall time on 4 threads, 51 of
them in detailed routing, against the 15 CPU minutes that the plan gave the
logic bench and the flow together, so the flow is now the longest single run
of CI.

The whole CI run with the flow, ``bash .ci/run`` in a clean clone of commit
1d94109 with an empty HOME on 8 cores, took 67 minutes of wall time (4,028
s) and passed, over the 30 minutes that CI aims at. The flow started 27
minutes into the sign-off run, after the transistor benches had taken the
cores, and ran for 32.5 minutes of wall time and 81.4 CPU minutes on 4
threads, so it alone set the last half hour of the run.

The sign-off run at commit 173b3dc, with the duty loop on transistors,
took 75 minutes of wall time (4,523 s). The redesigned samplers then moved
three rows of the table. The offset bench costs 13,941 Newton iterations a
seed at tt on average and 112 to 288 CPU s a seed on a full machine, and it
now runs 35 seeds (20 at tt and 5 each at slow, fast and ff, 1.14 V,
125 C), about 100 CPU minutes against 107 for the 20 seeds before (offset
calibration datasheet, Section 4). A dcc point takes about 6.9 CPU minutes,
against 2.8 before, because the detector's trip deck now carries sampler
instances on its clock pins (``signoff sim signoff/biaxo.toml dcc --corner
tt,slow -j 2`` at commit b872f03, 69 CPU minutes over 10 points), so the 15
points cost about 104 CPU minutes. The lane at tt costs 287 Newton
iterations a bit against 264, and the fast lane of one run was ended by the
bench's 30-minute time-out on a machine running about eleven simulations,
so that time-out is now 45 minutes.

The whole CI run at commit bf6b6b0 passed. ``bash .ci/run`` in a clean
clone with an empty HOME, alone on 8 cores, took 53.8 minutes of wall time
and 332 CPU minutes (user and system time of the whole run), and the same
commit's run on the CI machine took 5,742 s (96 minutes). The offset
bench then changed. It searches the three samplers at once, as the logic
now does, and loads them with rx_des's input stage, whose later flops are
kit capacitors of their measured charge (offset calibration datasheet,
Section 4). The following table gives its cost a seed from ``signoff sim
signoff/biaxo.toml offset`` at commit 0dfde6a, three seeds at a time on a
machine with a load average of 3.5 to 5.3 on 8 cores.

==========================  ============  ============  ============  ============
Offset bench, a seed        tt, 20 seeds  slow, 5       fast, 5       hot, 5
==========================  ============  ============  ============  ============
CPU s, mean                 42.8          49.7          65.4          45.4
CPU s, largest              63.1          56.0          73.7          53.2
Newton iterations, mean     8,684         8,390         11,655        8,038
Newton iterations, largest  13,244        9,063         13,522        8,679
==========================  ============  ============  ============  ============

The 35 seeds took about 28 CPU minutes, against about 100 before, and
every seed is within the 1.5 CPU minutes a seed of the CPU table. Before
the change the same three seeds at tt took 13,832 Newton iterations a seed
on average.

The duty detector's trip deck then changed as well. It takes every trip
at the detector's own pins, from a wide locating run and two settled narrow
runs in each swap state, and simulates 339 ns where it took 192 ns
(rx_dutydet datasheet). ``signoff sim signoff/biaxo.toml dutydet_offset
--corner tt`` at commit 85bf038 took 20.4 CPU minutes over its three
seeds, and ``signoff sim signoff/biaxo.toml dcc --corner tt -j 2`` 52.4 CPU
minutes over its five points, about 10.5 CPU minutes a point (table 47 to
72 s, polarity probe 38 to 60 s, trip deck 430 to 513 s, run at the code
found 12 to 24 s). The 15 points of the duty row would then cost about 157
CPU minutes against about 104. Every point runs the same trip deck, whose
result does not depend on the input duty. With the detector's larger input
inverters (commit bf75bdd), ``signoff sim signoff/biaxo.toml dcc --corner
tt,slow,fast -j 4`` took 145 CPU minutes over the 15 points (491 to 629 CPU
s a point) in 39 minutes of wall time, and ``dutydet_offset`` 23 CPU
minutes over its three seeds.

1.7 Forwarded clock at 58 %
---------------------------

The lane bench takes the forwarded clock's input duty from the sign-off
parameter duty_in (``--at duty_in=58``) and runs at 50 % without it. It stops
with an error for a duty outside the specification's 42 to 58 %. The logic
then finds every code on the model with that input duty, so that its duty
search sees the pin duty of that input and training runs at the sampling
phase that the duty code gives. The deck's forwarded clock is high for that
share of the period between its mid-swing points, and its rising edges stay
where they are at 50 %, so the sampling edges move only through rx_clk.

``make lane-duty58`` runs the slow lane so (``signoff sim
signoff/biaxo.toml lane --corner slow --at duty_in=58``), prints its bits,
errors, eye and duties, and copies its eye to doc/img/eye_slow_duty58.png.
No row of ``signoff run`` takes this case, so its figures are recorded here.
The following table gives that run at commit a8ae7fd beside the slow lane at
50 % input of the same commit (``signoff sim signoff/biaxo.toml lane --corner
slow``). Both use the drawn driver from its extracted netlist, rx_clk's
complementary sampler clocks and the logic's chopped duty search. That
commit placed the forwarded clock with one skew set at tt, before it arrived
in quadrature and rx_clk took its quadrature delay, and the case has not been
run since.

===============================================  ==============  ==============
Figure, slow, extracted driver                   50 % input      58 % input
===============================================  ==============  ==============
PRBS7 bit errors, deserialiser words             0               0
Bits compared after start-up                     136             136
Slicer decisions compared, errors                139, 0          139, 0
Eye height at the sampling edge (mV)             138.0           134.2
Eye width at the slicer reference (UI)           0.84            0.85
Forwarded clock's duty at rx_clk's input (%)     49.98           57.98
Duty code found, duty at the slicer pins (%)     28, 50.05       8, 49.88
Sampling edge after the mean crossing (ps)       321.4           349.6
Codes post, a0, a1, b0, b1                       39 20 38 19 38  37 22 35 22 35
vref minus the eye centre (mV)                   -2.3            -0.8
Model's eye at the lane's phase (mV), error (%)  145.5, 5.5      143.8, 7.1
Newton iterations, time points a bit compared    225, 60         224, 59
===============================================  ==============  ==============

With 58 % input the sampling edges come 28.2 ps later after the mean
crossing than with 50 %, where the rx_clk testbench gives 30.3 ps and the
model 31.7 ps at slow, within the 40 ps of the rx_clk budget. Training at
the moved phase keeps the eye 3.8 mV below the 50 % case, with no error, and
the duty at the slicer pins within 0.12 % of 50 %. The eye at 58 % input is
shown in doc/img/eye_slow_duty58.png, drawn from that run's waveforms. The
run took about 19 CPU minutes, 14.8 of them in the lane deck at 6.5 CPU s a
bit compared.

1.8 Code laws
-------------

Every calibration loop of the slice closes on a model of its code law, so
each law is measured on transistors across its major carries, at every
corner, with its code pins driven as the placed logic drives them: by the
kit's sg13g2_buf_1 with 10 fF, from an ideal source on the corner's supply.
A carry step is the law's change across the carry in units of its mean step
over the whole code range. Own rows hold each largest carry step at 1.5 mean
steps or less, each smallest at 0.5 or more, and a law that rises over the
codes measured. The model's block runs measure the same laws with the same
drivers and train the logic on them, piecewise linear between the codes
measured (model datasheet, Section 1.3).

The following table lists every code of the slice with its law's largest and
smallest carry step at tt, slow and fast (schematic, except the taps and the
edge code on the extracted driver).

=================== ===== ================= ================================ ===================== ===================== ===================== ========
Code                Bits  Testbench         Codes measured                   tt max / min          slow max / min        fast max / min        Commit
=================== ===== ================= ================================ ===================== ===================== ===================== ========
threshold (error)   7     rx_slicer         0, 31, 32, 63, 64, 65, 95, 96,   1.27 / 0.95           1.17 / 0.91           1.26 / 1.06           dae923f
                                            127
trim (data)         6     rx_slicer         0, 15, 16, 31, 32, 33, 63        1.02 / 0.93           1.01 / 0.91           1.01 / 0.98           dae923f
trim (error)        6     rx_slicer         0, 31, 32, 63                    1.03                  1.03                  1.04                  dae923f
post, 4 taps        6     tx_driver_codes   0, 31, 32, 63                    0.993                 0.994                 0.993                 c60d06f
edge                2     tx_driver         0, 1, 2, 3                       1.040 / 0.951         1.110 / 0.903         1.027 / 0.947         74f4ac4
tail trim           6     tx_bias           0 to 63                          0.999                 1.003                 0.998                 b004b3a
comparator trim     6     tx_calcmp         0, 31, 32, 63                    0.908                 0.868                 0.743                 b004b3a
vref                5     rx_front          0 to 31                          0.989                 0.989                 0.989                 b004b3a
duty                6     rx_clk            0, 31, 32, 63                    0.994                 0.992                 0.973                 f2f317d
=================== ===== ================= ================================ ===================== ===================== ===================== ========

The taps are post, ca0, ca1, cb0 and cb1. A law with one major carry has
one figure. Every law rises at every corner.
The comparator trim adds input to the comparator, so its threshold falls as
the code rises, and the rows judge the law of the input it adds. The
threshold and the sampler trims are also measured at ss, 1.14 V, -40 C and
at ff, 1.14 V, 125 C (rx_slicer datasheet, Section 3), and vref at both
crossings. Each figure comes from `signoff sim signoff/biaxo.toml BENCH
--corner CORNER` at the commit named. The taps' law is measured by operating
points on the extracted driver, and a transient of the post tap at tt gave a
carry of 1.008 against 0.993 by operating points.
