==========
rx_slicer
==========

1. Design
=========

The receiver has three samplers, each a StrongARM comparator followed by an
SR latch. The even and odd data slicers are the cell rx_slicer_data, clocked
on cks and cksb. The error sampler is the cell rx_slicer, which adds a 7-bit
current-steered threshold DAC. The input common mode is about vdd - 0.15 V, so
the input pair is nmos. The comparator resets while ck is low and decides at
the rising edge of ck, and the latch holds the decision for the whole period.
q is high when inp - inn is above the threshold.

The input pair is 8u/0.26u, four times the gate area of the previous cell, so
that the offset sigma by the kit's mismatch figures is 6 mV or less. One
inverter follows each comparator output, and the two inverters drive a NOR
latch. Both inverters start every decision from the same state, so the held
state does not load on and op unequally (design note on toggling). The reset
devices of p and r are 6 um wide so that p and r return to vdd within 2 mV at
slow despite the trim load.

The offset trim is capacitive. A unit is a minimum pmos switch with an off
pmos beyond it, and adds its channel and junction charge to p or r while it is
on. A unit on p slows p and raises the threshold. The five low bits switch 1
to 16 units on p, and the complement of the MSB switches 32 units on r, so
code 32 leaves every unit off. Each bit drives its switch gates through an
inverter scaled with its unit count. A minimum unit alone moves the threshold
by about 2.4 mV, so 128 units held on at each of p and r (64 in the error
sampler, whose threshold switches load p and r as well) set the step near
1 mV. Since the fixed units are the same devices as the trim units, the step
keeps its ratio to the load over the corners. The step does not follow a
device current. It still follows the pair's overdrive, and runs from 0.69 mV
at ss, 1.14 V, -40 C to 1.21 mV at ff, 1.14 V, 125 C.

The error sampler's threshold DAC is built of long nmos units with their
gates at vdd, from p or r to the common source, each behind a code switch. It
works in sign and magnitude. Each bit has its units on r, switched when the
bit and th6 are both set, and as many units on p, switched when both are
clear, and one more unit on p is switched while th6 is clear. Code 64 + k
therefore puts k units on r and code 64 - k puts k units on p, and code 64
turns every unit off. The two level codes either side of 64 then see the
same load on s, so the law is symmetric about code 64. The units are
0.22u/0.15u, 2.5 times the current of the previous 0.22u/0.6u units, because
the larger pair carries more current. Each switch gate is driven by a nand
of the bit and th6 (or their complements) and an inverter scaled with the
unit count (n = 1 to 32). As p and r fall in a decision, the switches' gate
charge pulls their gates down, and a gate held by a code pin or a small
inverter lets its units conduct less. On code pins and an n=8 inverter the
previous offset-binary DAC stepped back by up to 44 mV at mid-scale, and
with scaled drivers its lower half was still about 20 % flatter than its
upper half near code 64 (design note on the threshold DAC across its
carries).

The devices and the offset budget are given in the following table. Each
sigma is the device's threshold, current-factor and length mismatch by the
kit's lv figures (threshold 3.9 mV um for nmos and 2.2 mV um for pmos, current
factor 0.5 and 0.33 %/sqrt(W L), an absolute dL of 2 nm and dW of 4 nm, as in
sg13g2_moslv_mismatch.lib of the kit), times the threshold sensitivity of the
input to that device. The sensitivities were found on the schematic at tt by
offsetting one device at a time (5 mV on its gate, 1 % on its width, 2 nm on
its length) and bisecting the first decision after the operating point. They
were a scratch run and are not repeated by the testbench. The length term of
xm3 and xm4 is scaled from that of the earlier 4u/0.13u devices.

================== ============== ===================================== ==========
Device             w/l (um)       Reason                                Sigma, pair
================== ============== ===================================== ==========
xm1, xm2 (input)   8 / 0.26       offset budget. Threshold 1:1, current 3.8, 1.6,
                                  factor 3.3 mV a %, dL 1.17 mV a 2 nm  1.6 mV
xm3, xm4 (regen.)  6 / 0.2        0.67 mV at the input a mV of their    3.4, 1.0 mV
                                  threshold. 4u/0.13u gave 4.9 mV
xm5, xm6 (regen.)  pmos 3 / 0.13  0.13 mV a mV of threshold             0.6, 1.0 mV
xmtail             16 / 0.13      a narrower tail loses 25 ps at slow   common
xm7, xm8 (reset)   pmos 6 / 0.13  p and r at vdd within 2 mV at slow    < 0.1 mV
xm9, xm10 (reset)  pmos 2 / 0.13  on and op reset at slow               < 0.1 mV
fixed trim units   pmos 0.15/0.13 128 a side (data), 64 (error), in     1.4 mV (dW),
                   x16 an inst.   instances of 16: dW of 4 nm is 2.7 %  0.5 mV (dL)
xiset, xiclr       inv, n = 2     isolate on and op from the latch      < 0.1 mV
threshold drivers  inv, n = units hold the switch gates as p, r fall    common
================== ============== ===================================== ==========

The sum in quadrature is 6.0 mV, within the 6 mV of the architecture but not
the 5.5 mV aimed for. The trim range row therefore asks for 24 mV, 4 sigma.
The input pair alone gives 4.5 mV and the regeneration nmos 3.5 mV. The kit
draws dL and dW once an instance whatever its multiplier, so the fixed units
are split into instances of 16 units, and a mismatch run with the kit's
statistical models sees them as 16 independent groups.

2. Ports
========

The ports are listed in the following table. rx_slicer_data has no th pins.

============ ========= ====================================================
Port         Direction Function
============ ========= ====================================================
inp, inn     in        line (pad) and reference (vref), about vdd - 0.15 V
ck           in        CMOS clock, decision at the rising edge
tr0..tr5     in        offset trim, offset binary, LSB first, 32 = zero
th0..th6     in        rx_slicer only: threshold, offset binary, 64 = zero
q, qb        out       decision (q = 1 for inp - inn above the threshold)
vdd, vss     supply    1.2 V and ground
============ ========= ====================================================

The effective threshold is

   inp - inn = offset + (tr - 32) x trim step + (th - 64) x threshold step

so a higher tr or th code raises the threshold, as in the previous cell, and
the logic and registers are unchanged. The steps are given in Section 3.

3. Performance
==============

The testbench (benches/rx_slicer.sp) drives 25 samplers through 25 ohm per
input at a common mode of vdd - 0.15 V, with a 1 GHz clock of 40 ps edges
through 100 ohm, and loads each q with 15 fF. Every code pin (trim and
threshold) is driven as the placed logic drives it, by the kit's
sg13g2_buf_1 with 10 fF on its output, from an ideal source at its input and
a digital supply equal to the corner's vdd. Data slicers sit at trim codes 0,
15, 16, 31, 32, 33 and 63, and error samplers at trim codes 0, 31, 32 and 63
with the threshold at code 64. Eight more error samplers at trim code 32 sit
at threshold codes 0, 31, 32, 63, 65, 95, 96 and 127, and six at the codes of
the '1' and '0' levels that the logic found in the lanes at tt, slow and fast
(benches/rx_slicer_levels.inc, written by tools/slicer_levels.py from the
LEVELS register of the sign-off run at commit 20fd56f). Each sampler finds
its threshold in steady clocking: ten steps of successive approximation
driven by its own q, then a ramp of 1/1024 of its span a decision across the
threshold from below. The span is 96 mV for the trim (0.094 mV
resolution), 0.4 V about the nominal threshold of the code for the threshold
law (0.39 mV), and 0.8 V about zero for threshold codes 0 and 127 (0.78 mV).
A latch that keeps a little of its previous decision biases a successive
approximation by a different amount at every code, and the ramp does not.
A ramp that sees no decision of one kind voids the run.

The trim step figures are the mean from code 0 to 63 and the single steps 15
to 16, 31 to 32 and 32 to 33, and trim_step_max_mv and trim_step_min_mv take
the largest and smallest of the four. A carry figure is the step across a
carry in units of the law's mean step: 15/16 and 31/32 for the data slicer
trim (trim_carry_max, trim_carry_min), 31/32 for the error sampler trim
(err_trim_carry), and 31/32, 63/64 and 95/96 for the threshold
(thr_carry_max, thr_carry_min). A rising figure is 1 when the law rises
between every pair of codes measured and 0 otherwise. thr_centre_tt_mv (and
slow, fast) is the mean of the thresholds at a lane's two level codes less
the threshold at code 64, which is how far from the centre of the eye the
logic's vref would sit on this law.

A further data slicer at trim code 32 runs the successive approximation alone
and then alternates +-1 mV and +-10 mV about its threshold, timing q rising
and falling after two edges that set the latch's history, and then +-1, 0.5,
0.2 and 0.1 mV for the resolution. The current is its own supply over four
periods at 10 mV, and the kickback is the largest excursion at its inp pin
behind 25 ohm over the same four periods, which include the reset edge. That
edge falls on the other data slicer's sampling edge. The bench's post script
(tools/spice_cost.py) prints its CPU seconds (cpu_s).

The following table gives the schematic figures of ``signoff sim
signoff/biaxo.toml rx_slicer --corner tt`` (and ``slow``, ``fast``), with the
estimated wire loads of the cells, at commit dae923f. Each corner and
crossing was run on its own with ``--at`` (for example ``--corner slow --at
temp=-40 --at vdd=1.14`` for ss, 1.14 V, -40 C, and ``--corner fast --at
temp=125 --at vdd=1.14`` for ff, 1.14 V, 125 C), which are the settings of
the rows' ``at`` keys.

=================== ====== ======== ======== ======== ========== ==========
Figure              Unit   tt       slow     fast     ss -40 C   ff 125 C
=================== ====== ======== ======== ======== ========== ==========
clk_to_q_10mv_ps    ps     255.1    369.6    185.6    360.3      254.9
clk_to_q_1mv_ps     ps     315.7    468.0    222.9    493.8      303.5
regen_tau_ps        ps     26.3     42.7     16.2     58.0       21.1
resolution_mv       mV     0.1      0.2      0.2      0.5        0.1
offset_mid_mv       mV     -0.02    0.08     0.20     -0.39      0.49
trim_lsb_mv         mV     1.007    0.928    1.145    0.687      1.211
trim_step_15_mv     mV     1.031    0.938    1.125    0.656      1.219
trim_step_31_mv     mV     0.938    0.844    1.160    0.656      1.160
trim_step_32_mv     mV     1.066    0.972    1.125    0.750      1.219
trim_low_mv         mV     -32.2    -29.7    -36.7    -21.9      -38.7
trim_high_mv        mV     31.2     28.8     35.5     21.3       37.6
trim_range_mv       mV     31.2     28.8     35.5     21.3       37.6
trim_carry_max      steps  1.02     1.01     1.01     0.96       1.01
trim_carry_min      steps  0.93     0.91     0.98     0.96       0.96
trim_rising         flag   1        1        1        1          1
err_offset_mid_mv   mV     0.86     1.05     1.14     0.39       1.42
err_trim_lsb_mv     mV     1.041    0.944    1.200    0.703      1.273
err_trim_range_mv   mV     32.3     29.2     37.2     21.8       39.4
err_trim_carry      steps  1.02     1.03     1.04     0.98       1.03
err_trim_rising     flag   1        1        1        1          1
thr_step_mv         mV     4.10     4.27     4.05     2.72       5.64
thr_low_mv          mV     -261.7   -272.0   -258.0   -173.2     -359.1
thr_high_mv         mV     259.2    270.7    256.5    171.6      357.0
thr_range_mv        mV     259.2    270.7    256.5    171.6      357.0
thr_carry_31        steps  0.95     0.91     1.06     1.00       0.97
thr_carry_63        steps  1.27     1.17     1.26     1.27       1.23
thr_carry_95        steps  0.95     1.00     1.06     1.00       0.97
thr_carry_max       steps  1.27     1.17     1.26     1.27       1.23
thr_carry_min       steps  0.95     0.91     1.06     1.00       0.97
thr_rising          flag   1        1        1        1          1
current_ua          uA     342.9    324.6    372.1    299.3      360.7
kick_mv             mV     18.0     14.5     21.8     15.8       17.5
cpu_s               s      765      647      682      650        648
=================== ====== ======== ======== ======== ========== ==========

The trim is monotonic at every corner, and every step measured lies within
0.5 to 1.5 mV. The trim figures agree with those of the sign-off run at
commit 20fd56f, whose code pins were on ideal sources, within the search's
resolution. The clock-to-q at 10 mV is 369.6 ps at slow, against the
previous cell's 377 ps. At ss, 1.14 V and -40 C the regeneration slows to
58 ps, and the smallest input that reaches q within 500 ps is about 0.9 mV.
cpu_s is ngspice's analysis time of one run, taken with two runs of this
testbench and other work on the machine. The 25 samplers and 282 code
drivers take about three times the 118 s of the earlier testbench with 13
samplers on ideal sources.

The threshold law at the nine codes is given in the following table, in mV,
error sampler at trim code 32 (same runs).

=================== ======== ======== ======== ========== ==========
Code                tt       slow     fast     ss -40 C   ff 125 C
=================== ======== ======== ======== ========== ==========
0                   -260.8   -270.9   -256.9   -172.8     -357.7
31                  -147.9   -152.6   -149.1   -98.9      -204.2
32                  -144.0   -148.7   -144.8   -96.2      -198.7
63                  -4.4     -4.0     -4.0     -3.0       -5.5
64                  +0.9     +1.0     +1.1     +0.4       +1.4
65                  +5.9     +6.3     +6.3     +3.8       +8.3
95                  +142.1   +147.1   +143.6   +94.7      +197.1
96                  +146.0   +151.4   +147.9   +97.4      +202.6
127                 +260.0   +271.7   +257.7   +172.0     +358.4
=================== ======== ======== ======== ========== ==========

Every step across a carry lies within 0.91 to 1.27 mean steps. The step
across 63/64 is the largest, since code 63 switches one unit on p and code 64
none, and the units near code 64 weigh a little more than the mean step.

The thresholds at the codes of the '1' and '0' levels that the logic found
in the lanes at tt, slow and fast (sign-off run at commit 20fd56f: codes 79
and 48, 81 and 46, 77 and 50) are given in the following table, in mV (same
runs). thr_centre is how far above the centre of the eye the logic's vref
would sit on this law. Those codes add up to 127, one code short of the 128
that the logic centres on, so about half a step of thr_centre comes from the
codes and not from the law.

=================== ======== ======== ======== ========== ==========
Figure              tt       slow     fast     ss -40 C   ff 125 C
=================== ======== ======== ======== ========== ==========
thr_one_tt_mv       +73.0    +75.4    +74.6    +48.3      +101.5
thr_zero_tt_mv      -75.4    -77.7    -76.9    -50.2      -104.3
thr_centre_tt_mv    -2.0     -2.2     -2.3     -1.4       -2.8
thr_one_slow_mv     +82.0    +84.7    +84.0    +54.5      +114.0
thr_zero_slow_mv    -84.3    -86.7    -85.9    -56.5      -116.8
thr_centre_slow_mv  -2.0     -2.0     -2.1     -1.4       -2.8
thr_one_fast_mv     +63.7    +66.0    +65.2    +42.0      +88.7
thr_zero_fast_mv    -66.4    -68.3    -67.6    -44.4      -91.8
thr_centre_fast_mv  -2.2     -2.2     -2.3     -1.6       -3.0
=================== ======== ======== ======== ========== ==========

4. Limits not met
=================

The kickback at the pad is 14.5 to 21.8 mV against 3 mV at every corner. The
input pair's channel charge, which its gate area sets, flows in the 30 ps in
which the tail pulls the common source down. The attempts are in the design
note on the kickback of the larger pair, and the row rx_slicer_kickback
stays open.

At ss, 1.14 V and -40 C the trim reaches -22.0 and +21.4 mV (error sampler
-22.5 and +21.8 mV) against 24 mV, with a mean step of 0.69 mV. The step
follows the input pair's overdrive, and its spread of 1.75 to 1 from that
crossing to ff, 1.14 V, 125 C leaves a window of about 2 % of the step between
the 24 mV range at the cold crossing and the 1.5 mV limit at the hot one.
With 100 fixed units a side (36 in the error sampler) both ends are met, but
the regeneration nmos then weigh more in the offset and its sigma by the
kit's figures rises to 6.1 mV (6.01 mV with the fixed units in instances of
two and the regeneration pmos 0.16 um long). The attempts are in the design note on the
trim range at ss, 1.14 V and -40 C, and the row rx_slicer_trim_range_cold
stays open.

The offset sigma is 6.0 mV by the kit's figures, within the budget of 6 mV
but above the 5.5 mV aimed for.

5. Offset calibration
=====================

The samplers' calibration on transistors with mismatch is described in the
offset calibration datasheet, with its testbench, its residual probes and
its runs. On these cells the worst residual offset after trim is 3.06 mV
over 20 seeds at tt and 2.70, 2.66 and 3.36 mV over 5 seeds each at slow,
at fast and at ff, 1.14 V, 125 C (offset testbench, schematic, cells of
commit 389aaeb), against 8 mV. The previous cell, with its 4u/0.13u pair and
current trim, left 17.9 mV over the same 20 seeds with its calibration at
the data level, and 7.34 mV in the sign-off run at commit bf3e835 after the
sampler clocks became complementary.

With the threshold drivers of commit a83f3d3, ``signoff sim signoff/biaxo.toml
offset --corner tt --samples 3 -j 2`` left 1.81, 3.02 and 0.88 mV at tt
(error sampler 0.60, 0.60 and 0.61 mV) and 0.29, 1.22 and 1.22 mV at tt,
1.14 V, 125 C, against 1.80, 3.02 and 0.87 mV for the same seeds in the
sign-off run at commit 20fd56f. The offset testbench drives the code pins
from ideal sources and keeps the threshold at code 64.
