==========================
TX CML mux
==========================

1. Design
=========

``tx_mux_cml`` is a 2:1 CML mux. The clock pair steers the tail to one of
two data pairs, and the data pairs steer it into 235 ohm rppd loads (2 um by
1.55 um). The tail is thirty 100 uA units from vbc. The data inputs are the
full-swing CMOS pairs of the serialiser, so both data and clock devices work
as switches. The same cell makes d from E and O and, with the inputs
swapped, dd from O' and E'.

The load is sized for the driver. The d mux drives the main pair gates of
``tx_driver`` (118 to 124 fF a side with Miller) and the dd mux the post tap
gates (26 to 28 fF). With a low load resistance the two muxes differ in delay
by about 16 ps.

The output sits 0.6 V below VDD, which leaves about 0.3 V for the two
switches above the tail at the slow corner. The tail node there runs near
0.2 V and the units give about 2.2 mA instead of 3 mA, so the swing stays
near 0.57 V while the load rises 10 %.

2. Ports
========

The ports are listed in the following table.

=============  =========  ==================================================
Port           Type       Function
=============  =========  ==================================================
in0_p/in0_n    CMOS in    data passed while ck_p is high
in1_p/in1_n    CMOS in    data passed while ck_p is low
ck_p/ck_n      CML in     1 GHz select clock
vbc            bias in    CML bias, 100 uA per unit device
out_p/out_n    CML out    2 Gb/s data, out_p high for a logical 1
vdd, vss       supply     1.2 V and ground
=============  =========  ==================================================

3. Results
==========

The testbench drives the clock as a 0.6 V pulse with 40 ps edges through the
293 ohm load resistance of the clock buffer, and the data through inverters
sized as the serialiser outputs. Each output carries 121 fF for the driver's
main pair. The following table gives the figures of ``signoff sim
signoff/biaxo.toml tx_mux_cml --corner tt`` (and ``slow``, ``fast``) on the
schematic. The load resistance is the swing over the measured current.

=======================  ======  ======  ======  ===========
Figure                   tt      slow    fast    Budget
=======================  ======  ======  ======  ===========
Swing, single (V)        0.619   0.566   0.605   0.55 to 0.7
Edge 20-80 % (ps)        74      89      64      <= 90 at slow
Edge, single (ps)        81      115     65
Delay from clock (ps)    47      53      43
Current (mA)             2.63    2.20    2.80
Load resistance (ohm)    236     258     216
=======================  ======  ======  ======  ===========

The edge budget is met at the slow corner with 1 ps to spare, and the swing
there is 16 mV above its floor. Both are set by the headroom of the stack.
