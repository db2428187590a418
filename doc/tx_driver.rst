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

The sequencer takes the fastest code at which every trained canceller code stays 4 or more codes from both end codes. The following table gives, for each corner, the codes that ``tools/lane_codes.py`` predicts on the channel network for a linear edge equal to the faster pad edge, and the FEXT peak of each neighbour at the victim's far pad for the slower one, as a share of the aggressor's own far-pad swing. The channel test holds these figures.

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
