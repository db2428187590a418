==========================
TX CML mux
==========================

1. Design
=========

``tx_mux_cml`` is a 2:1 CML mux. The clock pair steers the tail to one of
two data pairs, and the data pairs steer it into 236 ohm rppd loads (2 um by
1.55 um). The tail is thirty 100 uA units from vbc. The data inputs are the
full-swing CMOS pairs of the serialiser, so both data and clock devices work
as switches. The same cell makes d from E and O and, with the inputs
swapped, dd from O' and E'.

The load is sized for the driver. The d mux drives the main pair gates of
``tx_driver`` (125 to 132 fF a side with Miller) and the dd mux the post tap
gates (25 to 28 fF). With a low load resistance the two muxes differ in delay
by about 16 ps.

The output sits 0.6 V below VDD, which leaves about 0.3 V for the two
switches above the tail at the slow corner. The tail node there runs near
0.2 V and the units give about 2.2 mA instead of 3 mA, so the swing stays
near 0.57 V while the load rises 10 %.

2. Edge code
============

The 2-bit edge code sets the output's RC and so the driver's pad edge. Each
output carries two groups of cap_cmim units (7 um by 7 um, 75 fF), two units
switched by edge0 and four by edge1, so the codes add 0, 150, 300 and 450 fF
a side. Each unit has its bottom plate switched to vss by its own 8 um NMOS,
about 80 ohm at tt, which keeps the switch's own time constant under 10 ps.
The load resistor and the tail do not change, so neither does the swing.

A unit that is off floats on its switch's drain junction. Its bottom plate
follows the output between about 0 and 0.59 V and adds about 4 fF.

The code exists because the canceller taps reach only 10 % of the main tail.
With no units switched in, the pad edge is 44 to 64 ps (20-80 %) and the
neighbours' FEXT at the samples asks more than that, so the trained
canceller codes sit at their end codes. A slower edge lowers the FEXT at the
samples, but the FEXT peak must stay at 5 % or more of the aggressor's far
swing. The window between the two limits, for a linear pad edge on the
channel network, is about 63 to 130 ps (20-80 %). The RC moves about 0.8 to
1.3 times its typical value from fast to slow, so one fixed RC does not land
in that window with margin at every corner, and the sequencer picks the code
(the tx_driver datasheet, Section 5, gives the pad edges).

3. Ports
========

The ports are listed in the following table.

=============  =========  ==================================================
Port           Type       Function
=============  =========  ==================================================
in0_p/in0_n    CMOS in    data passed while ck_p is high
in1_p/in1_n    CMOS in    data passed while ck_p is low
ck_p/ck_n      CML in     1 GHz select clock
vbc            bias in    CML bias, 100 uA per unit device
edge0, edge1   CMOS in    edge code, 0 fastest, 3 slowest, static
out_p/out_n    CML out    2 Gb/s data, out_p high for a logical 1
vdd, vss       supply     1.2 V and ground
=============  =========  ==================================================

4. Results
==========

The testbench drives the clock as a 0.6 V pulse with 40 ps edges through the
293 ohm load resistance of the clock buffer, and the data through inverters
sized as the serialiser outputs. Each output carries 128 fF for the driver's
main pair. One transient is run at each edge code. The following table gives
the figures of ``signoff sim signoff/biaxo.toml tx_mux_cml --corner tt`` (and
``slow``, ``fast``) on the schematic. Swing is single-ended, taken at the
end of four equal bits, and the edge is the slower of the differential rise
and fall (20-80 %).

===================  ======  ======  ======  ===========
Figure               tt      slow    fast    Budget
===================  ======  ======  ======  ===========
swing0_v             0.618   0.568   0.603   0.55 to 0.7
swing1_v             0.620   0.574   0.606   0.55 to 0.7
swing2_v             0.622   0.577   0.607   0.55 to 0.7
swing3_v             0.623   0.578   0.608   0.55 to 0.7
edge0_ps             87      106     75
edge1_ps             134     166     114
edge2_ps             182     222     155
edge3_ps             234     282     204
edge_se0_ps          94      131     75
edge_se1_ps          146     185     120
edge_se2_ps          193     236     164
edge_se3_ps          236     284     200
delay0_ps            55      62      50
delay1_ps            76      89      67
delay2_ps            98      116     85
delay3_ps            120     143     102
current_ma           2.61    2.19    2.79
rload_ohm            236     260     216
===================  ======  ======  ======  ===========

Every code holds the swing budget at every corner, with 18 mV to spare at
slow. The delay from the clock crossing grows by about 22 ps a code at tt,
so the lane's timing must be set at the code in use. The dd mux, with a
quarter of the d mux's gate load, has a faster edge at the same code.
