tx_driver
=========

1. Design
---------

The driver is a single-ended current-mode output stage. The main NMOS pair (w 100 um, l 0.13 um each) steers an 8 mA tail between the pad and a 25 ohm rppd replica load to vdd. With d at 1 the tail flows into the replica and the pad is high. The pad is terminated by 50 ohm of rppd to vdd, so with the 50 ohm far termination the line sees about 25 ohm and swings about 200 mV. Termination and replica are 8 and 16 parallel copies of one 400 ohm rppd unit (w 4 um, l 5.9 um), so a reference resistor for the tail trim can be built from the same unit.

Five taps add current at the pad: the post-cursor tap fed by dd, and four canceller taps fed by a, ad, b and bd. Each tap is a balanced offset-binary current DAC of six binary segments (1u to 32u, u = 13 uA) that are always on. A tap holds two pairs with crossed inputs, pair A and pair B, and every segment has one tail on the common source of each pair. The segment's code bit enables the tail under pair A when it is 1 and the tail under pair B when it is 0. Pair A sends its current to the pad while the tap's data is 1 and pair B while it is 0, and either pair returns the rest to vdd. No tap current ever reaches the replica, so the replica carries the main tail alone and the tail trim sees only the main current.

Every tail is built from one unit (w 1.5 um, l 0.5 um, 13 uA). The main tail is 615 units drawn as fingers and the segments are 1 to 32 units, all on vbn from tx_bias, so the trim scales the main tail and the taps together. The idle tail of each segment has its gate switched from vbn to vss, which costs no headroom. The switching takes an inverter per code bit and four minimum NMOS devices, since each tail gate has an NMOS pass from vbn and an NMOS pull-down. At slow the main tail's drain sits at 0.32 V with d at 1, 86 mV above its saturation voltage at 8 mA.

The tap pairs are 63 fingers of 0.15 um each, so a pair carrying a full-code tap runs near the main pair's current density and its tail node sits at 0.33 V at slow. At mid code each pair carries half of that, and its tail node is higher.

The cell has 263 transistor instances: 3 in the main stage, 20 in the tap pairs and 8 in each of the 30 segments.

2. Ports
--------

The cell's ports are listed in the following table. Codes are offset binary, LSB first, and mid code 32 is the nearest to zero.

=================================  =========  =========================================================
Port                               Direction  Function
=================================  =========  =========================================================
d_p, d_n                           in         data, CML from the data mux
dd_p, dd_n                         in         data one UI later, CML from the second mux, feeds post tap
a_p, a_n, ad_p, ad_n               in         neighbour A data and its one-UI-delayed copy, CML
b_p, b_n, bd_p, bd_n               in         neighbour B data and its one-UI-delayed copy, CML
post0 ... post5                    in         post tap code, CMOS
ca0_0 ... ca0_5                    in         canceller code of the tap fed by a, CMOS
ca1_0 ... ca1_5                    in         canceller code of the tap fed by ad, CMOS
cb0_0 ... cb0_5                    in         canceller code of the tap fed by b, CMOS
cb1_0 ... cb1_5                    in         canceller code of the tap fed by bd, CMOS
vbn                                in         trimmed tail bias from tx_bias
pad                                out        line pad, 50 ohm rppd to vdd inside
rep                                out        replica node, 25 ohm rppd to vdd inside, for tx_calcmp
vdd, vss                           supply     1.2 V and ground
=================================  =========  =========================================================

3. Tap law
----------

For a tap with code P and data x, the pad current and the tap's signed weight are given in the following table. The weight is the pad current with x at 1 less that with x at 0, so a positive weight pulls the pad lower while the tap's data is 1. The unit is u = I_main / 615, which is 13.0 uA when the main tail is 8 mA.

==========================  =====================
Quantity                    Value
==========================  =====================
Pad current, x = 1          P x u
Pad current, x = 0          (63 - P) x u
Signed weight               (2P - 63) x u
Step of the weight          2u = 26 uA (0.33 %)
Range of the weight         -63u to +63u (819 uA)
Pad mean current            (I_main + 5 x 63u) / 2
==========================  =====================

4. Results
----------

The testbench biases the driver from tx_bias with iref of 100 uA through 1 Mohm. It first finds the replica resistance and the pad's load resistance from 1 mA steps into rep and pad, then searches the trim code for the main tail nearest 8 mA, as the calibration does. The tap weights and the pad mean at end codes (post at 0, cancellers at 63) come from operating points. A 41.5 ns transient follows with every tap at mid code. d comes from a ``tx_mux_cml`` biased from the same tx_bias and clocked by a 1 GHz CML pulse through 293 ohm, with its data from inverters sized as the serialiser outputs, and reaches the gates through 10 ohm of wire. dd and the neighbours come through 200 ohm with 40 ps edges, the neighbours 250 ps after the victim, and the pad drives 200 fF in parallel with 50 ohm to a separate bench supply, which stands for the line and its far termination. For 8 ns, d stays at 1 while dd and the neighbours switch, and the replica current is taken there. From 11 to 25 ns every stream repeats a balanced 16-bit pattern, and one whole period gives the mean currents, levels, edges and the input charge of each side of d and dd, all at edge code 0. From 25 ns the mux sends 1100 repeated and steps the edge code from 0 to 3, and one fall and one rise at each code give the pad's edges.

The figures in the following table come from ``signoff sim signoff/biaxo.toml tx_driver --corner tt`` (and ``slow``, ``fast``) on the schematic.

==========================  ========  ========  ========  =====================
Figure                      tt        slow      fast      Budget
==========================  ========  ========  ========  =====================
trim_code                   32        42        23
main_code32_ma              7.98      7.40      8.71
main_ma                     7.98      8.03      8.03      8, within 0.04
replica_ma                  7.97      8.02      8.03      equal to main_ma
replica_ripple_ua           85        85        82
pad_high_v (V)              1.146     1.084     1.208
pad_low_v (V)               0.948     0.874     1.019
swing_mv                    198       210       189
rise_ps (20-80 %)           49        60        44
fall_ps (20-80 %)           44        62        38
edge_ps                     49        62        44
delay_rise_ps               -2.3      0.9       -3.8
delay_fall_ps               20.9      21.3      20.8
pad_mean_ma (transient)     6.01      6.03      6.07
pad_mean_end_ma             6.04      6.05      6.10
tap_lsb_ua                  26.2      26.1      26.7      about 26
tap_max_ua                  825       822       840       820 or above
tap_min_ua                  -825      -822      -840      -820 or below
tap_mid_step_ua             25.8      25.9      26.4      about 26
supply_ma                   9.50      9.39      9.75
power_mw                    11.4      10.7      12.3
line_ma                     3.00      3.17      2.87
tail_node_v (V)             0.408     0.321     0.492
cin_d_p_ff                  125       129       130
cin_d_n_ff                  127       132       132
cin_dd_p_ff                 27        27        28
cin_dd_n_ff                 25        25        26
r_rep_ohm                   24.9      27.7      22.4
r_load_ohm                  25.0      26.3      23.6
==========================  ========  ========  ========  =====================

The main tail's tolerance is half of the trim's 1 % LSB, since the search keeps the nearer of two codes. The replica current with the neighbours and dd switching equals the main tail within 0.1 %. The replica ripple is the mux's own: while d holds 1, the low side of d dips by up to 38 mV at every clock crossing (fast), as the tail passes from one data pair to the other, and the pad device's current follows. The input capacitances are the charge drawn by one side over one edge each way, divided by twice that side's swing, so they include the pair's Miller charge. On d, the p side drives the replica device and the n side the pad device. The supply current is what the driver and tx_bias draw from their own vdd, and the mux has a supply of its own. The far termination supplies line_ma on top of it.

Every tap's law is also taken across its major carry in a testbench of its own (tx_driver_codes), which holds the driver, tx_bias at trim code 32 and the 50 ohm line, with d at 1 and the taps' data from CML level sources. Each of the 30 code pins is driven as the placed logic drives it, by the kit's sg13g2_buf_1 from an ideal source, with 10 fF on its output and the core supply. For each tap in turn the tap's own data is set to 1 and the pad voltage, which is linear in the driver's current, is taken from operating points at codes 0, 31, 32 and 63, the other taps at 32. The carry step is the step from 31 to 32 in units of the mean step over the 63 codes. The operating points sit in a bench of their own because 32 buffers in the driver bench made its transient about half as costly again. The following table gives the figures of ``signoff sim signoff/biaxo.toml tx_driver_codes --corner tt`` (and ``slow``, ``fast``) at commit c60d06f on the extracted driver. The rows tx_driver_*_carry (0.5 to 1.5 steps) and tx_driver_*_rising hold them at every corner.

=================================  ========  ========  ========  ==============
Figure                             tt        slow      fast      Budget
=================================  ========  ========  ========  ==============
post_carry (steps)                 0.993     0.994     0.993     0.5 to 1.5
ca0_carry, ca1_carry (steps)       0.993     0.994     0.993     0.5 to 1.5
cb0_carry, cb1_carry (steps)       0.993     0.994     0.993     0.5 to 1.5
post_rising ... cb1_rising         1         1         1         1
cpu_s, analysis only (s)           11.6      12.1      25.2
=================================  ========  ========  ========  ==============

The five taps give the same figures to four digits, because they are one circuit and the extraction holds capacitance only, which an operating point does not see. The law is taken at dc, with the tail gates settled. Each segment's tail gate hangs on a minimum NMOS pass device from vbn, so the 32-unit segment's gate has the slowest recovery from the kick of its tail node. A transient of the tx_driver testbench's circuit at tt (commit b004b3a, every code pin on its buffer, extracted driver), run outside the sign-off configuration, toggled dd as 1100 at 2 Gb/s with the post tap at codes 0, 31, 32 and 63 and every other input held. The 32-unit gate dipped by 10 mV at each crossing of dd, and the pad swings gave a carry of 1.008 steps, against 0.993 at dc. The canceller taps were not run in the transient.

5. Edge code
------------

The pad's edge at each edge code of the data mux is given in the following table, from the same runs. The edge is the slower of rise and fall (20-80 %), and the swing is taken at the end of two equal bits.

==============================  ==========  ==========  ==========
Figure                          tt          slow        fast
==============================  ==========  ==========  ==========
pad_edge0_ps (rise / fall)      49 / 45     60 / 64     44 / 39
pad_edge1_ps (rise / fall)      72 / 68     90 / 99     63 / 57
pad_edge2_ps (rise / fall)      96 / 93     120 / 135   82 / 78
pad_edge3_ps (rise / fall)      119 / 123   148 / 173   101 / 108
pad_swing0_mv to 3              202-206     214-216     192-197
==============================  ==========  ==========  ==========

The sequencer steps the edge code towards slower edges, so the pad edge must slow at every code. Its law is judged as the taps' are, with every step between adjacent codes in units of the mean step from code 0 to 3, because the two bits switch two and four units of the same 75 fF capacitor and the step from code 1 to 2 is the code's carry. The following table gives the figures of ``signoff sim signoff/biaxo.toml tx_driver --corner tt`` (and ``slow``, ``fast``) at commit c60d06f on the extracted driver, with both edge pins on sg13g2_buf_1 as above and the pad edge as the slower of rise and fall. The rows tx_driver_edge_step_max (1.5 steps or less), tx_driver_edge_step_min (0.5 steps or more) and tx_driver_edge_rising hold them at every corner.

=========================  ========  ========  ========  ==============
Figure                     tt        slow      fast      Budget
=========================  ========  ========  ========  ==============
pad_edge0_ps               50.4      65.8      44.3
pad_edge1_ps               74.8      98.2      63.9
pad_edge2_ps               101.5     133.6     85.2
pad_edge3_ps               127.3     173.4     106.5
edge_step_max (steps)      1.040     1.110     1.027     1.5 or less
edge_step_min (steps)      0.951     0.903     0.947     0.5 or more
edge_rising                1         1         1         1
=========================  ========  ========  ========  ==============

The table below was made under the sequencer's first rule, which took the fastest code at which every trained canceller code stays 4 or more codes from both end codes. Training now steps slower while a code is within 12 codes of an end (logic section of this datasheet), and on the model with the drawn driver it takes edge code 2 at tt and fast and edge code 0 at slow. The following table gives, for each corner, the codes that ``tools/lane_codes.py`` predicts on the channel network for a linear edge equal to the faster pad edge, and the FEXT peak of each neighbour at the victim's far pad for the slower one, as a share of the aggressor's own far-pad swing. The channel test holds these figures.

==========  ====  ==================  ==================  ============
Corner      Code  Pad edge (ps)       Codes (a0, a1)      FEXT peak
==========  ====  ==================  ==================  ============
fast        0     39 to 44            (0, 63)             11.5 %
fast        1     57 to 63            (1, 56)             8.4 %
fast        2     78 to 82            (9, 48), chosen     6.8 %
tt          0     45 to 49            (0, 63)             10.5 %
tt          1     68 to 72            (5, 51), chosen     7.5 %
tt          2     93 to 96            (12, 45)            6.0 %
slow        0     60 to 64            (2, 55)             8.3 %
slow        1     90 to 99            (11, 45), chosen    5.9 %
slow        2     120 to 135          (16, 41)            4.9 %
==========  ====  ==================  ==================  ============

Both neighbours give the same codes, because the channel is symmetric. At every corner the chosen code lands inside the window with the FEXT at 5.9 % or more. At tt the chosen code keeps only one code of margin, so the model's training may take code 2 there, which is still inside the window. Code 3 is not chosen at any corner on these figures and holds the fast corner if the trained codes need a slower edge than the linear prediction.

The lane's neighbours have no mux, so their bench sources must reproduce the mux's edge into the driver's gates. The following table gives, for each code, the mux's single-ended 20-80 % edge at the gates, its output resistance (swing over tail current), and the capacitance beside the gates that a 60 ps linear step through that resistance needs to give the same edge. The capacitance assumes a single RC with the step's own 36 ps taken off in quadrature.

==========================  ========  ========  ========
Figure                      tt        slow      fast
==========================  ========  ========  ========
mux_r_ohm                   237       259       217
mux_edge0_ps                103       132       88
mux_edge1_ps                151       182       131
mux_edge2_ps                192       227       168
mux_edge3_ps                250       278       221
mux_c0_ff                   168       223       136
mux_c1_ff                   319       367       286
mux_c2_ff                   449       495       414
mux_c3_ff                   626       639       595
==========================  ========  ========  ========

6. Limits
---------

The pad falls 20 to 25 ps later after its input crossing than it rises, at every corner. The input common mode dips by 0.3 V at each crossing, and the pair can only conduct there by pulling the main tail's node down with it. The pair's total current therefore sags during the crossing and overshoots after it. The overshoot lands on the pad for a falling pad and on the replica for a rising one. This is a duty-cycle distortion of about 0.05 UI, against 0.03 UI when d came from a 40 ps source. Drawing the main tail as 615 fingers with shared drains rather than separate devices took 2 ps off. Decoupling the tail node makes the sag deeper, because the capacitance there must be discharged before the pair can conduct. A cascode on the tail would isolate the rest of its drain capacitance, but there is no headroom for it at slow. With the mux's slower edge the pad's rising 50 % point comes up to 4 ps before the crossing of d, so delay_rise_ps is negative at tt and fast.

The taps' edges and the canceller taps' weights in the transient were run at mid code only. Mismatch and the coupled channel were not run in this testbench, and the edge-code window comes from linear edges on the channel network, not from the pad's own waveform.

7. Layout
---------

The driver is drawn by ``layout/tx_driver.py``, a gdstk script that places and wires the PDK's own PCells (nmos, pmos and rppd of the SG13_dev library), which KLayout writes through ``layout/devices.py``. ``make layout`` writes build/layout/tx_driver.gds, Magic's extracted netlist of it, and the netlist that sign-off simulates, in which ``layout/fold.py`` folds the fingers that share all their nets and size into one instance with m and keeps every wiring capacitor. The block is 522 um by 54 um (28,032 um²).

.. figure:: img/tx_driver_layout.png

   Layout of tx_driver, written by ``python3 layout/tx_driver.py build/layout/tx_driver.gds --png doc/img/tx_driver_layout.png``. The main stage is on the left and the five taps (post, ca0, ca1, cb0, cb1) follow to the right.

The main stage is a column of its own. The 24 rppd units stand in one row at the top, the 8 termination units at the left end beside the pad port and the 16 replica units after them. Below them the main pair's pad device sits under the termination and its replica device under the replica, with their drains on Metal4 plates under the resistors' lower heads and their sources on a Metal4 tail bar below. The main tail is five rows of 123 units with one dummy at each end, gates on vbn. The dummy at a row's source end has gate, source and drain on vss and the one at its drain end on the tail node, so neither is compared by LVS. Six Metal3 risers join the rows' tail tracks to the tail bar.

Each tap is one cell of 80 um by 34 um, and the five are abutted, so that their pad, vdd, vss and vbn tracks run through. The cell holds, from the top, the pad pairs of both sides along the pad track, the vdd pairs, one tail row for the pair A tails and one for the pair B tails, and the code logic of the six segments with its PMOS in an n-well at the bottom. A tail row holds the tap's 63 units between two dummies in common centroid. Unit 31 belongs to segment 0, and the two units at distance j from it belong to segment 5 less the number of trailing zeros of j, so every segment's units are spread over the row with their centroid at its middle. Each row has its substrate tie beside its vss track. The tap pairs take their drains to one side and their sources to the other, with the gate fingers joined by a poly bar on the source side, so that no tail wire runs beside a pad wire.

The ports are labelled on metal in the top cell, as given in the following table.

=================================  ===========  ================================================
Port                               Metal        Place
=================================  ===========  ================================================
pad                                TopMetal1    plate over the termination, left end
rep                                Metal4       plate under the replica's lower heads
vdd                                TopMetal1    strip over the rppd's upper heads
vss                                TopMetal2    band across the block over the tail rows
vbn                                Metal4       line along the bottom edge
d_p, d_n                           Metal4       lines along the main pair to the left edge
dd_p ... bd_n                      Metal3       top edge of each tap, p side left
post0 ... cb1_5                    Metal3       bottom edge of each tap
=================================  ===========  ================================================

The supply, ground and pad metal follow the current densities of the SG13G2 Process Specification, Section 2.15 (11 years at 105 C): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 15 mA/um on TopMetal1 for lines wider than 0.3 um, 0.36 mA on Metal1 and 0.6 mA on Metal2 to Metal5 for narrower ones, 0.4 mA a Via1 to Via4 and 1.4 mA a TopVia1. The wide nets are given in the following table.

=================  ===================================================  ===========  ===========
Net                Metal                                                Current      Capacity
=================  ===================================================  ===========  ===========
vss                Metal4 and Metal5 3.5 um each, TopMetal2 10 um       12.1 mA      174 mA
vdd                TopMetal1, 3 um over the taps, 2 um over the rppd    9.8 mA       30 mA
pad, main stage    Metal4, Metal5 and TopMetal1 plate, 2.4 um high      12.1 mA      45 mA
pad, taps          Metal5, 2.5 um                                       4.1 mA       5 mA
main tail, bar     Metal4, 2.5 um                                       4 mA         5 mA
main tail, risers  Metal3, 2.4 um on either side of each pair device    8 mA         9.6 mA
main pair strip    Metal1 0.21 um, Metal2 and Metal3 0.26 um            0.8 mA       1.2 mA
=================  ===================================================  ===========  ===========

The currents are the largest that flow. The vdd figure is the supply current of the testbench at fast, the pad carries the main tail and all five taps at their full weight, and the main tail bar carries at most half of the tail current from a device of the pair to one of the two risers beside it. Two more risers of 1.6 um keep every point of the main tail rows within 25 um of one.

A tail unit's current changes by about 1 % for each mV at its source (gm/ID of 10.4 /V at 13 uA, tt), so vss must hold every tail's source at the same voltage, which the extraction (capacitance only) does not check. With the Metal4 and Metal5 band alone (88 mOhm/sq a layer, SG13G2 Process Specification, Section 2.13) the farthest tap's sources would sit about 14 mV above the main tail's. The TopMetal2 band (11 mOhm/sq), reached from the band every 20 um, brings the estimate to about 1.5 mV.

The extracted wiring capacitance of the nets that set the driver's speed is given in the following table, from Magic's extraction in ``make layout`` at commit 15f0ea6. The figure is the sum of every wiring capacitor on the net. The devices' own junction and overlap capacitances are in their models and not in this table.

===========================  ============
Net                          Wiring
===========================  ============
pad                          169 fF
rep                          52 fF
main tail node               282 fF
tap tail node, pair A side   48 fF
tap tail node, pair B side   56 fF
vbn                          415 fF
d_p, d_n                     15 fF, 12 fF
dd_p, dd_n (each tap input)  22 fF
tap code input               4 fF
all nets (tx_driver.wiring)  3031 fF
===========================  ============

The estimated wire loads of the schematic were 20 fF on the pad and 10 fF on each side of d. The following table compares the driver testbench on the schematic without wire loads (``signoff sim signoff/tx_driver.toml tx_driver --corner X --schematic``) with the extracted netlist of the layout at commit 15f0ea6 (``signoff run signoff/tx_driver.toml``). The pad edges are 20-80 % at edge codes 0 and 3, rise / fall.

=========================  ===============  ===============  ===============
Figure                     tt               slow             fast
=========================  ===============  ===============  ===============
swing_mv, schematic        198.4            210.0            189.0
swing_mv, extracted        198.8            210.4            189.4
pad edge, code 0, sch.     46.9 / 43.5      58.2 / 62.0      42.0 / 37.1
pad edge, code 0, extr.    50.6 / 45.8      65.0 / 65.7      44.4 / 39.4
pad edge, code 3, sch.     117.8 / 120.5    146.4 / 170.4    99.9 / 104.3
pad edge, code 3, extr.    127.3 / 120.8    159.9 / 173.4    106.5 / 104.3
delay_fall_ps, sch.        20.2             20.4             20.0
delay_fall_ps, extr.       27.7             27.6             27.3
cin_d_p_ff, sch. / extr.   116 / 139        119 / 144        120 / 142
cin_dd_p_ff, sch. / extr.  27 / 43          27 / 42          28 / 44
=========================  ===============  ===============  ===============

The pad edges are 2 to 14 ps slower on the extracted netlist, the larger figures at the slow edge codes. The fall lags the input crossing by 7 ps more, because the main tail node's 282 fF deepens the sag of the tail during the crossing (Section 6). The tap inputs carry 16 fF more, mostly the gate tracks and poly bars along the 36 um pairs, and d_p about 23 fF more, of which 5 fF is its line to the block's edge.

``signoff run signoff/tx_driver.toml`` on the layout of commit 15f0ea6 ended SIGNOFF PASS. DRC found no violation in the kit's KLayout deck, main and extra rules. Its density and antenna rules were not run. LVS matched 265 devices and 47 ports after Magic's extraction. driver_swing was 198.8, 210.4 and 189.4 mV at tt, slow and fast on the extracted netlist, with the tail trimmed to 7.98, 8.03 and 8.03 mA. The layout fault tests/faults/tx_driver_layout_pad_via.patch leaves the Via2 out of the taps' pad stacks, so the ten pad pairs' drains lose the pad band, and LVS catches it.
