=========
rx_front
=========

1. Design
=========

The receiver front end terminates the line, makes the slicers' reference and
joins the two for offset calibration. The pad is terminated to vdd by 50 ohm of
rppd (two 100 ohm legs, so that the 6 mA mean stays below 0.5 mA per um of
width). The reference vref is taken from an rppd divider between vdd and vss
through a pmos tree selected by the code vc. The divider is built from one unit
resistor (w=2u l=0.6u), one step being eight units in parallel. Because the
heads do not follow the sheet corner, only a single unit keeps the ratios exact.
From vdd there are 61 steps to the tap of code 31, one step per code down to the
tap of code 0 and 512 steps to vss, 604 steps in all.

The code law is

   vref = vdd x (1 - (92 - vc) / 604)

so that code 16 sits 151 mV below vdd, the pad's nominal mean with the driver's
mean current of 6.05 mA in 25 ohm, and a step is vdd/604 (1.99 mV at 1.2 V).
A higher code raises vref. vref is decoupled to vdd by 15 pF of cap_cmim, the
same return as the pad's through its termination, to hold the kickback of the
three slicers whose inn inputs it feeds. The tree's series resistance is about
10 kohm, so a code change settles in a few microseconds, which is short next to
the word clock's update interval.

When cal is high, a pmos switch (about 200 ohm) joins vref to the pad. The pad
is the stiffer node (25 ohm), so vref follows the pad's mean and every slicer
sees zero differential input.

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
16, 0 and 31 and the code nearest the mean (centring). A second copy with its
own supply gives the divider current and the termination's resistance. The
ripple is the peak-to-peak vref with three rx_slicer cells clocked at 1 GHz
(even and error on cks, odd on cksb), the line toggling by 3 mA at 2 Gb/s, at
code 16. The following table gives the schematic figures of
``signoff sim signoff/biaxo.toml rx_front --corner tt`` (and ``slow``, ``fast``).

=================== ====== ======= ======= =======
Figure              Unit   tt      slow    fast
=================== ====== ======= ======= =======
vref_minus_pad_mv   mV     0.08    22.36   -20.83
vref_low_mv         mV     -31.71  -7.84   -54.21
vref_high_mv        mV     29.88   50.67   10.46
vref_step_mv        mV     1.987   1.887   2.086
vref_centred_mv     mV     0.08    -0.29   0.03
vref_centred_code          16      4       26
divider_ua          uA     141.2   127.1   156.9
rterm_ohm           ohm    49.94   54.81   45.52
vref_ripple_mv      mV     0.49    0.38    0.62
=================== ====== ======= ======= =======

At the typical corner the code range is -31.7 to +29.9 mV in 1.99 mV steps,
which meets the range of +-32 mV in 2 mV steps of the block's budget. The step
follows vdd (1.89 mV at 1.14 V, 2.09 mV at 1.26 V). Before centring, vref is
22 mV off the pad's mean at slow and 21 mV off at fast, as expected from the
termination's sheet resistance and the supply. Centring brings both within
0.3 mV and leaves 4 codes (slow) and 5 codes (fast) of range in hand. The
ripple figures use the slicers as drawn in rx_slicer at the time of the run.
