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

The error sampler's threshold DAC keeps the previous cell's structure: long
nmos units with their gates at vdd, from p or r to the common source, each
behind a code switch. The low six bits put units on r and the complement of
th6 puts 64 units on p, so code 64 turns every unit off. The units are
0.22u/0.15u, 2.5 times the current of the previous 0.22u/0.6u units, because
the larger pair carries more current.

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

The testbench (benches/rx_slicer.sp) drives twelve slicers through 25 ohm per
input at a common mode of vdd - 0.15 V, with a 1 GHz clock of 40 ps edges
through 100 ohm, and loads each q with 15 fF. Data slicers sit at trim codes
0, 15, 16, 31, 32, 33 and 63, and error samplers at trim codes 0, 32 and 63
and at threshold codes 0 and 127. Each finds its threshold in steady
clocking: ten steps of successive approximation driven by its own q, then a
ramp of 1/1024 of its span a decision across the threshold from below, which
resolves 0.094 mV for the trim and 0.78 mV for the threshold ends. A latch
that keeps a little of its previous decision biases a successive
approximation by a different amount at every code, and the ramp does not.
The step figures are the mean from code 0 to 63 and the single steps 15 to
16, 31 to 32 and 32 to 33, and trim_step_max_mv and trim_step_min_mv take the
largest and smallest of the four. A thirteenth slicer at code 32 runs the
successive approximation alone and then alternates +-1 mV and +-10 mV about
its threshold, timing q rising and falling after two edges that set the
latch's history, and then +-1, 0.5, 0.2 and 0.1 mV for the resolution. The
current is its own supply over four periods at 10 mV, and the kickback is the
largest excursion at its inp pin behind 25 ohm over the same four periods,
which include the reset edge. That edge falls on the other data slicer's
sampling edge.

The following table gives the schematic figures of ``signoff sim
signoff/biaxo.toml rx_slicer --corner tt`` (and ``slow``, ``fast``), with the
estimated wire loads of the cells. The run at slow also gives the slow corner
at -40 C (ss, 1.14 V, -40 C) and the run at fast the fast corner at 1.14 V and
125 C (ff, 1.14 V, 125 C), through the rows' ``at`` settings.

=================== ====== ======== ======== ======== ========== ==========
Figure              Unit   tt       slow     fast     ss -40 C   ff 125 C
=================== ====== ======== ======== ======== ========== ==========
clk_to_q_10mv_ps    ps     255.3    369.5    185.3    357.8      254.7
clk_to_q_1mv_ps     ps     315.4    467.9    223.2    492.4      303.6
regen_tau_ps        ps     26.1     42.7     16.4     58.5       21.2
resolution_mv       mV     0.1      0.2      0.1      0.5        0.1
offset_mid_mv       mV     -0.02    0.08     0.11     -0.39      0.49
trim_lsb_mv         mV     1.007    0.928    1.145    0.690      1.211
trim_step_15_mv     mV     1.031    0.938    1.125    0.656      1.219
trim_step_31_mv     mV     0.938    0.938    1.066    0.656      1.160
trim_step_32_mv     mV     1.066    0.972    1.219    0.695      1.313
trim_low_mv         mV     -32.2    -29.7    -36.6    -22.0      -38.7
trim_high_mv        mV     31.2     28.8     35.6     21.4       37.6
trim_range_mv       mV     31.2     28.8     35.6     21.4       37.6
err_offset_mid_mv   mV     -0.02    0.26     -0.02    -0.30      0.30
err_trim_lsb_mv     mV     1.040    0.946    1.202    0.703      1.275
err_trim_range_mv   mV     32.3     29.3     37.3     21.8       39.6
thr_step_mv         mV     3.87     4.06     3.86     2.53       5.44
thr_low_mv          mV     -227.2   -240.7   -228.7   -146.7     -327.5
thr_high_mv         mV     263.9    275.4    260.8    174.7      362.8
thr_range_mv        mV     227.2    240.7    228.7    146.7      327.5
current_ua          uA     342.9    324.7    372.7    299.1      360.6
kick_mv             mV     18.0     14.5     21.8     15.8       17.5
=================== ====== ======== ======== ======== ========== ==========

The trim is monotonic at every corner, and every step measured lies within
0.5 to 1.5 mV. The clock-to-q at 10 mV is 369.5 ps at slow, against the
previous cell's 377 ps. At ss, 1.14 V and -40 C the regeneration slows to
58 ps, and the smallest input that reaches q within 500 ps is about 0.9 mV.
A run takes about 105 CPU seconds a corner (user time of ``signoff sim``
under /usr/bin/time, three corners at once on the shared machine).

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
but above the 5.5 mV aimed for, and the error sampler's threshold range at ss,
1.14 V, -40 C (146.7 mV) is below 160 mV, where no row holds it.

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
