===================================================
rx_slicer: trim range at ss, 1.14 V and -40 C
===================================================

With 128 fixed load units a side in rx_slicer_data and 64 in rx_slicer, the
offset trim reaches -22.0 and +21.4 mV at ss, 1.14 V, -40 C (error sampler
-22.5 and +21.8 mV) against the 24 mV of the row rx_slicer_trim_range_cold.
Every other trim row is met. The capacitive step is the unit's share of the
load on p times a voltage set by the input pair's overdrive, which is lowest
at that crossing and highest at ff, 1.14 V, 125 C. The mean step therefore
runs from 0.690 to 1.211 mV, and the largest single step at the hot crossing
is 1.313 mV. A step 1.12 times larger reaches 24 mV cold and leaves about
1.47 mV hot, against 1.5 mV.

Fewer fixed units raise the step but also the threshold sensitivity of the
input to the regeneration nmos (xm3, xm4), so the offset sigma by the kit's
figures must be restated. The sensitivities were measured on the schematic
at tt by offsetting one device of a data slicer at a time (5 mV on the gate
of xm1, xm3 or xm5, 1 % on the width or 2 nm on the length of xm1) and finding
the threshold with the testbench's search in steady clocking over a 24 mV
span (0.023 mV resolution). That scratch deck is not kept. On the cell before
the change it gave 1.00, 0.667 and 0.127 a millivolt, 3.28 mV a % and
1.16 mV a 2 nm, in agreement with the design note on the regeneration pair in
the offset budget. The fixed units' terms are scaled from the datasheet's
budget with the number of instances (the kit draws dW and dL once an
instance) and the step, and the pmos regeneration pair's second term with its
sensitivity and length.

Three versions of the first route (fewer fixed units) were simulated. The
second route, a step whose spread is reduced at its cause, was not tried.

===== ============================================= ==================
Step  Change                                        Sigma by the kit
===== ============================================= ==================
0     the cell as before                            6.0 mV
1a    100 fixed units a side in 10 instances of 10  6.1 mV
      (data), 36 in 6 of 6 (error sampler)
1b    96 a side in 48 instances of 2 (data), 32 in  6.0 mV
      16 of 2 (error), xm3 and xm4 7u/0.2u          (5.99)
1c    as 1a in instances of 2, xm5 and xm6 pmos     6.0 mV (6.01)
      3u/0.16u
===== ============================================= ==================

The sensitivities behind the sigma are given in the following table, in mV at
the input a mV of threshold (xm1 width in mV a %, xm1 length in mV a 2 nm).

============= ======= ======= ======= =======
Device        0       1a      1b      1c
============= ======= ======= ======= =======
xm1 threshold 1.00    1.00    1.00    1.00
xm1 width     3.28    3.19    3.19    3.19
xm1 length    1.16    1.18    1.18    1.18
xm3           0.667   0.719   0.752   0.742
xm5           0.127   0.145   0.159   0.117
============= ======= ======= ======= =======

Widening xm3 and xm4 to 7 um gains less than its area because their
sensitivity rises with their width, and lengthening xm5 and xm6 lowers their
own term but raises that of xm3 and xm4. The budget terms of 1c are 3.8, 1.6
and 1.7 mV (input pair), 3.7 and 1.1 mV (xm3, xm4), 0.5 and 0.8 mV (xm5, xm6)
and 0.5 and 0.2 mV (fixed units), 6.01 mV in all.

The figures are given in the following table. The runs of 1a are ``signoff
sim signoff/biaxo.toml rx_slicer`` with ``--corner tt --at temp=27 --at
vdd=1.2``, ``--corner slow`` and ``--corner fast`` (which give the two
crossings as well). Those of 1b and 1c at the crossings are the same command
with ``--corner slow --at vdd=1.14 --at temp=-40`` and ``--corner fast --at
vdd=1.14 --at temp=125``, except the cold figure of 1b, which is ngspice on
the deck that signoff wrote for that crossing with the 1b cells. 1b ran hot
with its fixed units in instances of 6, which is the same circuit without
mismatch. The slow figures of 1c are ngspice on the deck that signoff wrote
for slow with the 1c cells. All are schematic. A dash marks a run not made.

=================== ======== ======= ======= ======= ======= =======
Figure (mV, ps)     Step     tt      slow    fast    ss cold ff hot
=================== ======== ======= ======= ======= ======= =======
trim_lsb_mv         0        1.007   0.928   1.145   0.690   1.211
                    1a       1.145   1.056   1.300   0.780   1.385
                    1b       -       -       -       0.784   1.401
                    1c       -       1.056   -       0.778   1.385
trim_step_max_mv    0        1.066   0.972   1.219   0.695   1.313
                    1a       1.160   1.160   1.406   0.785   1.441
                    1b       -       -       -       0.844   1.500
                    1c       -       1.066   -       0.844   1.441
trim_step_min_mv    0        0.938   0.928   1.066   0.656   1.160
                    1a       1.125   0.938   1.160   0.656   1.385
                    1b       -       -       -       0.750   1.401
                    1c       -       1.031   -       0.750   1.385
trim_range_mv       0        31.2    28.8    35.6    21.4    37.6
                    1a       35.5    32.8    40.4    24.2    42.9
                    1b       -       -       -       24.3    43.5
                    1c       -       32.7    -       24.1    42.9
err_trim_lsb_mv     0        1.040   0.946   1.202   0.703   1.275
                    1a       1.199   1.087   1.379   0.799   1.483
                    1b       -       -       -       0.805   1.501
                    1c       -       1.089   -       0.799   1.483
err_trim_range_mv   0        32.3    29.3    37.3    21.8    39.6
                    1a       37.2    33.7    42.8    24.8    46.1
                    1b       -       -       -       24.9    46.7
                    1c       -       33.8    -       24.9    46.0
thr_range_mv        0        227.2   240.7   228.7   146.7   327.5
                    1a       209.1   221.1   205.0   131.0   301.6
                    1c       -       222.1   -       131.0   302.8
clk_to_q_10mv_ps    0        255.3   369.5   185.3   357.8   254.7
                    1a       252.0   363.2   181.9   357.0   248.1
                    1b       -       -       -       362.0   -
                    1c       -       373.5   -       365.5   253.1
regen_tau_ps        0        26.1    42.7    16.4    58.5    21.2
                    1a       26.3    43.0    16.4    56.4    22.2
                    1c       -       45.8    -       60.8    36.0
=================== ======== ======= ======= ======= ======= =======

1a meets both ends of the trim and every other trim row, with clock-to-q
363.2 ps at slow, but its offset sigma is 6.1 mV. 1b holds the sigma and
misses the step at ff, 1.14 V, 125 C, where the step from code 32 to 33 is
1.5000 mV against at most 1.5 mV and the error sampler's mean step 1.501 mV.
1c meets both ends and the clock-to-q row (373.5 ps at slow against 377 ps)
with the sigma at 6.01 mV, and its longer pmos raise the regeneration time
constant at the hot crossing from 22 to 36 ps. It was not run at tt and
fast. The window between the two ends is about 2 % of the step, under a third
of the testbench's 0.094 mV resolution at the hot crossing, and no version
both meets it and holds the sigma, so the cells are as before.

Three routes were not tried. The regeneration nmos could be made longer
rather than wider (their length adds no junction on p, but their channel on
p still lowers the step), with the fixed units in instances of two. The
step's spread could be reduced at its cause with fixed units whose
capacitance falls with the overdrive, so that the step rises at the cold
crossing, or with a small current-steered part in each unit, whose step
falls where the capacitive step rises. A seventh trim bit on the present step
would double the range, but it changes the logic and every testbench.
