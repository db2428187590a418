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
59.5 and 91.5 steps of vdd/600 below vdd. The bodies are long next to the
heads, which do not follow the sheet corner, so the ratios hold within about
0.1 % at every corner. An interpolator then places vref between lo and hi.
Each code bit k joins 2^k equal branches (one 200 kohm rppd unit in series
with one pmos switch) to hi when it is set and to lo when it is clear, and one
fixed branch always goes to lo. Because a bit's resistors and switches scale
together by m, the weights are exactly binary whatever the switch resistance.

The code law is

   vref = vdd x (1 - (91.5 - vc) / 600)

so that code 16 sits 151 mV below vdd, the pad's nominal mean with the
driver's mean current of 6.05 mA in 25 ohm, and a step is vdd/600 (2.00 mV at
1.2 V). A higher code raises vref. The interpolator draws a code-dependent
current from the string, which bows the law by up to 0.4 mV (Section 3).

vref is decoupled to vdd by 15 pF of cap_cmim, the same return as the pad's
through its termination, to hold the kickback of the three slicers whose inn
inputs it feeds. The interpolator's output resistance is about 6.5 kohm, so a
code change settles in under a microsecond.

When cal is high, a pmos switch (about 100 ohm) joins vref to the pad. The pad
is the stiffer node (25 ohm), so vref follows the pad's mean within 2 % of the
interpolator's own offset from it, and every slicer sees nearly zero
differential input.

The cell has 34 transistor and rppd instances (22 devices and six inverters),
against 183 in the previous tap tree.

2. Ports
========

The ports are listed in the following table.

========== ========= ==================================================
Port       Direction Function
========== ========= ==================================================
pad        in/out    line input, terminated 50 ohm to vdd
vref       out       slicer reference, to inn of the three slicers
vc0..vc4   in        vref code, CMOS, LSB first (16 = pad's nominal mean)
cal        in        CMOS, high joins vref to the pad
vdd, vss   supply    1.2 V and ground
========== ========= ==================================================

3. Performance
==============

The testbench holds the TX end at the pad (an rppd 50 ohm termination of the
same geometry to a separate bench supply, and a 6.05 mA sink), steps vc over
every code with the line quiet, and reports vref against the pad's mean at codes
16, 0 and 31 and the code nearest the mean (centring). The bow is the largest
distance of any code from the straight line through codes 0 and 31. A second
copy with its own supply gives the divider current and the termination's
resistance. The ripple is the peak-to-peak vref with three rx_slicer cells
clocked at 1 GHz (even and error on cks, odd on cksb), the line toggling by
3 mA at 2 Gb/s, at code 16. The following table gives the schematic figures of
``signoff sim signoff/biaxo.toml rx_front --corner tt`` (and ``slow``, ``fast``).

=================== ====== ======= ======= =======
Figure              Unit   tt      slow    fast
=================== ====== ======= ======= =======
vref_minus_pad_mv   mV     0.64    23.65   -21.07
vref_low_mv         mV     -31.78  -6.86   -55.42
vref_high_mv        mV     30.43   51.68   10.50
vref_step_mv        mV     2.007   1.889   2.126
vref_centred_mv     mV     0.64    0.94    -0.08
vref_centred_code          16      4       26
vref_bow_mv         mV     0.39    0.37    0.41
divider_ua          uA     210.0   178.0   246.8
rterm_ohm           ohm    49.94   54.81   45.52
vref_ripple_mv      mV     0.47    0.33    0.61
=================== ====== ======= ======= =======

At the typical corner the code range is -31.8 to +30.4 mV in 2.01 mV steps,
which meets the range of +-32 mV in 2 mV steps of the block's budget. The step
follows vdd. Before centring, vref is 24 mV off the pad's mean at slow and
21 mV off at fast, as expected from the termination's sheet resistance and the
supply. Centring brings both within 1 mV and leaves 4 codes (slow) and 5 codes
(fast) of range in hand. The bow of 0.4 mV is a fifth of a step and keeps the
law monotonic.
