=========
rx_front
=========

1. Design
=========

The receiver front end terminates the line, makes the slicers' reference and
joins the two for offset calibration. The pad is terminated to vdd by 50 ohm of
rppd (two 100 ohm legs, so that the 6 mA mean stays below 0.5 mA per um of
width).

The reference is made in two parts. A string of three rppd resistors of one
width (4 um) runs from vdd to vss with about 210 uA, and its taps hi and lo sit
39.5 and 71.5 steps of vdd/600 below vdd. The bodies are long next to the
heads, which do not follow the sheet corner, so the ratios hold within about
0.1 % at every corner. An interpolator then places vref between lo and hi.
Each code bit k joins 2^k equal branches (one 200 kohm rppd unit in series
with one pmos switch) to hi when it is set and to lo when it is clear, and one
fixed branch always goes to lo. Because a bit's resistors and switches scale
together by m, the weights are exactly binary whatever the switch resistance.

The code law is

   vref = vdd x (1 - (71.5 - vc) / 600)

so that code 16 sits 111 mV below vdd, the far pad's mean when the driver's
mean current of 6.05 mA divides between the two 50 ohm terminations through
the line's 35.8 ohm of DC resistance, and a step is vdd/600 (2.00 mV at
1.2 V). A higher code raises vref. The interpolator draws a code-dependent
current from the string, which bows the law by up to 0.4 mV (Section 3).

vref is decoupled to vdd by 15 pF of cap_cmim, the same return as the pad's
through its termination, to hold the kickback of the three samplers whose inn
inputs it feeds (the two data slicers and the error sampler). The
interpolator's output resistance is about 6.5 kohm, so a code change settles
in under a microsecond.

When cal is high, a pmos switch (about 100 ohm) joins vref to the pad. The pad
is the stiffer node (25 ohm), so vref follows the pad's mean within 2 % of the
interpolator's own offset from it, and every slicer sees nearly zero
differential input.

The cell has 34 transistor and rppd instances (22 devices and six inverters),
against 183 in the previous tap tree.

2. Ports
========

The ports are listed in the following table.

========== ========= ============================================================
Port       Direction Function
========== ========= ============================================================
pad        in/out    line input, terminated 50 ohm to vdd
vref       out       slicer reference, to inn of the three slicers
vc0..vc4   in        vref code, CMOS, LSB first (16 = the far pad's nominal mean)
cal        in        CMOS, high joins vref to the pad
vdd, vss   supply    1.2 V and ground
========== ========= ============================================================

3. Performance
==============

The testbench holds the TX end at the pad (an rppd 50 ohm termination of the
same geometry to a separate bench supply and a 6.05 mA sink, behind the line's
35.8 ohm of DC resistance), steps vc over
every code with the line quiet, and reports vref against the pad's mean at
codes 16, 0 and 31 and the code nearest the mean (centring). The bow is the
largest distance of any code from the straight line through codes 0 and 31. A
second copy with its own supply gives the divider current and the
termination's resistance. The ripple is the peak-to-peak vref with the three
samplers clocked at 1 GHz (the even rx_slicer_data and the error rx_slicer on
cks, the odd rx_slicer_data on cksb), the line toggling by 3 mA at 2 Gb/s, at
code 16. The range is that of an offset-binary code, half the full scale of
the 32 codes (16 mean steps). The following table gives the schematic figures
of ``signoff sim signoff/biaxo.toml rx_front --corner tt,slow,fast -j 1``
at commit 1b92eb9, with the final rx_slicer_data and rx_slicer and the
estimated wire loads of the cells. The rows
rx_front_vref_range (at least 32 mV) and rx_front_vref_step (at most 2 mV) of
the sign-off configuration hold the budget at every corner.

=================== ====== ======= ======= =======
Figure              Unit   tt      slow    fast
=================== ====== ======= ======= =======
vref_minus_pad_mv   mV     0.39    20.53   -18.41
vref_low_mv         mV     -32.05  -10.00  -52.79
vref_high_mv        mV     30.16   48.54   13.13
vref_step_mv        mV     2.007   1.889   2.126
vref_range_mv       mV     32.11   30.22   34.02
vref_centred_mv     mV     0.39    -0.27   0.46
vref_centred_code          16      5       25
vref_bow_mv         mV     0.41    0.38    0.43
divider_ua          uA     210.0   178.0   246.8
rterm_ohm           ohm    49.94   54.81   45.52
vref_ripple_mv      mV     1.87    1.53    2.30
=================== ====== ======= ======= =======

The step follows vdd (vdd/600), so the budget of +-32 mV in 2 mV steps is met
in full at no corner. At tt the range is 32.1 mV, but the mean step is
2.007 mV, 0.3 % above 2 mV. At slow the step is 1.889 mV and the range only
30.2 mV. At fast the range is 34.0 mV and the step 2.126 mV. The rows
rx_front_vref_range (slow) and rx_front_vref_step (tt and fast) therefore
fail (see the design note on the vref range). Before centring, vref is 21 mV
off the pad's mean at slow and 18 mV off at fast, as expected from the
termination's sheet resistance and the supply. Centring brings both within
0.5 mV and leaves 5 codes (slow) and 6 codes (fast) of range in hand. The bow
of 0.4 mV is a fifth of a step and keeps the law monotonic. The ripple
grew from 0.50, 0.35 and 0.64 mV on the earlier slicers to 1.87, 1.53 and
2.30 mV, from the kickback of the wider input pairs, and is still within the
3 mV kickback allowance of the eye budget. The nine runs (with the rows at
-40 C and at 1.14 V and 125 C) took 438 CPU seconds on a machine loaded
beyond its cores.

The vref law is also judged at its major carry, with the five code pins
driven as the placed logic drives them: the kit's sg13g2_buf_1 from an ideal
source, with 10 fF on its output and the core supply. The carry step is the
step from code 15 to 16 in units of the mean step from code 0 to 31, and the
law rises when every one of the 31 steps is positive. The following table
gives the figures of ``signoff sim signoff/biaxo.toml rx_front --corner tt``
(and ``slow``, ``fast``, each with ``-j 1``) at commit b004b3a, schematic.
The rows rx_front_vref_carry (0.5 to 1.5 steps) and rx_front_vref_rising
hold them at every corner.

=================== ====== ======= ======= =======
Figure              Unit   tt      slow    fast
=================== ====== ======= ======= =======
vref_step_mv        mV     2.007   1.889   2.126
vref_carry          steps  0.989   0.989   0.989
vref_rising                1       1       1
cpu_s (analysis)    s      63.4    53.1    55.4
=================== ====== ======= ======= =======

The same figures hold to the third digit at -40 C and at 1.14 V and 125 C on
each corner. The step at the carry is 1.1 % short of the mean at every
corner. Step, range and bow in these runs match the table above to its
digits, so the drivers do not move the law.
