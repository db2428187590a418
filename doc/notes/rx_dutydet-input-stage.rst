=====================================
rx_dutydet: input stage and edge rate
=====================================

The detector with 0.5/1 um input inverters, 0.5/1 um swap gates and
0.5/1 um inverters behind the swap missed the row rx_dutydet_offset with
0.630, 0.498 and 0.850 % on seeds 1 to 3 (design note, rx_dutydet: trips
at the pins with sampler loads). The three routes named there were tried
in a short deck before the cell was changed.

1. Short deck
=============

The short deck holds the trip deck's clock circuit (the drivers, the three
samplers, 13 and 10 fF on the pins, ck250) with the candidate input stage
in the cell, at tt, in 4.2 ns runs with 2 ps steps and s = 0. For each
swap state it takes the delay from each pin's rising mid-supply crossing
to the rising crossing of the node that the pin feeds (a or b). The mean
over the two swap states of the cks delay less the cksb delay, over the
1 ns period, estimates the chopped offset, and the charge drawn from each
pin over a rising edge over the supply gives the pin load. The kit's
mismatch models with seeds 1 to 3 reproduce the sign-off seeds of the
former cell to within 0.07 % (0.628, -0.570 and 0.854 % against 0.630,
0.498 and 0.850 %). The deck was run outside the sign-off and is not part
of the project.

2. Attempts
===========

The following table gives the estimates. Sizes are n/p widths in um, the
second inverter is the one behind the swap (xia, xib2), and the first
column names where the swap gates sit.

==========  =========  =========  =======  =======  ======  ======  ======  ======
Swap gates  Input      Swap       Second   Pin      No      Seed 1  Seed 2  Seed 3
            inverter   gates      inv.     load     mism.   (%)     (%)     (%)
                                           (fF)     (%)
==========  =========  =========  =======  =======  ======  ======  ======  ======
behind      0.5/1      0.5/1      0.5/1    3.0      0.363   0.628   -0.570  0.854
behind      0.5/0.8    0.5/1      0.5/1             0.355
at pins     0.5/0.65   0.5/1      0.5/1             0.226
at pins     0.5/1.3    0.5/1      0.5/1             0.246
at pins     0.5/0.8    0.5/1      0.5/1    8.2      0.230
at pins     0.3/0.5    0.15/0.3   0.3/0.6  3.4      0.337   0.605   0.433   0.277
at pins     0.5/0.8    0.15/0.3   0.3/0.6  4.4      0.347   0.648   0.515   0.309
at pins     0.3/0.5    0.2/0.4    0.3/0.6  3.9      0.316   0.601   0.348   0.249
at pins     1/1.6      0.5/1      0.3/0.6  10.8             0.474   0.187   0.145
behind      1/1.6      0.5/1      0.5/1    5.3      0.208   0.343   -0.328  0.369
behind      0.6/1      0.2/0.4    0.3/0.6  3.2      0.234   0.363   -0.466  0.439
behind      0.8/1.3    0.2/0.4    0.3/0.6  4.2      0.186   0.280   -0.412  0.312
behind      1/1.6      0.2/0.4    0.3/0.6  5.2      0.153   0.226   -0.388  0.233
==========  =========  =========  =======  =======  ======  ======  ======  ======

Two further stages with the swap at the pins put 10 or 20 kohm of rppd
and a 2 x 2 um cap_cmim behind each 0.5/1 um swap gate, ahead of a
0.3/0.5 um inverter, so that both clocks reach it through the same RC.
They gave 0.199 and 0.205 % without mismatch, 0.475 and 0.459 % on seed 1
and 0.144 and 0.133 % on seed 3, with 12.0 and 9.8 fF on each pin.

3. Findings
===========

The threshold of the input inverter is not the cause. With the swap
gates at the pins, a p width from 0.65 to 1.3 um moved the offset without
mismatch by 0.02 % only. The offset without mismatch comes from the edge
rate instead. An inverter's delay from the input's mid-supply crossing
grows with the input edge, by about 0.3 ps for each ps with the swap gates
at the pins, and cks has the slower edge. Mismatch in the drivers and
samplers moves the pin edges too, to 72 and 59 ps on seed 1, so seed 1
stays at 0.46 to 0.65 % with the swap at the pins even where the input
inverters' mismatch is chopped. The resistance of a small swap gate at a
pin also slows the inverter behind it, and a swap gate large enough to
avoid that loads the pin with 8 fF or more.

With the swap gates behind the input inverters, the edge rate matters
less as the inverter's own load falls against its drive. Lighter swap
gates (0.2/0.4 um) and second inverters (0.3/0.6 um) behind a 0.8/1.3 um
input inverter gave the best spread at about the former pin load, and
the larger inverter matches better. Its mismatch is still not chopped,
which leaves seed 2 at about -0.4 %.

4. Result
=========

The cell now has 0.8/1.3 um input inverters, 0.2/0.4 um swap gates and
0.3/0.6 um inverters behind the swap. ``signoff sim signoff/biaxo.toml
dutydet_offset --corner tt -j 3`` at commit bf75bdd (schematic) met the
row, as the following table gives. The three runs took 1367 CPU seconds
together.

======  ==================  ===============  ====================
Seed    Trips at the pins   Chopped offset   Chopped offset at
        (%)                 at the pins (%)  the sources (%)
======  ==================  ===============  ====================
1       49.330, 51.321      0.325            0.901
2       49.456, 49.778      0.383            0.232
3       50.372, 50.219      0.295            0.514
======  ==================  ===============  ====================

The decision testbench read 4.15 and 4.13 fF on cks and cksb at tt, 3.95
at slow and 4.28 at fast, against 2.9 fF before. Seed 2 leaves 0.12 % of
the limit. An input stage that is less sensitive to the edge rate without
more pin load, for example a first stage with a lighter load than the
swap gates' junctions, was not tried.
