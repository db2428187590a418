==========================
TX CML mux
==========================

1. Design
=========

``tx_mux_cml`` is a 2:1 CML mux. The clock pair steers the tail to one of
two data pairs, and the data pairs steer it into 694 ohm rppd loads (1 um by
2.4 um). The tail is ten 100 uA units from vbc. The data inputs are the
full-swing CMOS pairs of the serialiser, so both data and clock devices work
as switches. The same cell makes d from E and O and, with the inputs
swapped, dd from O' and E'.

The output sits 0.6 V below VDD, which leaves about 0.3 V for the two
switches above the tail at the slow corner. The tail there runs near 0.25 V
and gives about 0.82 mA, so the swing stays near 0.6 V while the load rises.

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
642 ohm load resistance of the clock buffer, and the data through inverters
sized as the serialiser outputs. Each output carries 60 fF for the driver's
main pair. The following table gives the figures of ``signoff sim
signoff/biaxo.toml tx_mux_cml --corner tt`` (and ``slow``, ``fast``) on the
schematic. The load resistance is the swing over the measured current.

=======================  ======  ======  ======  ===========
Figure                   tt      slow    fast    Budget
=======================  ======  ======  ======  ===========
Swing, single (V)        0.609   0.605   0.590   0.55 to 0.7
Edge 20-80 % (ps)        85      102     76      <= 90 at slow
Edge, single (ps)        82      97      77
Delay from clock (ps)    59      66      54
Current (mA)             0.91    0.82    0.96
Load resistance (ohm)    667     734     615
=======================  ======  ======  ======  ===========

The edge budget is not met at the slow corner (102 ps against 90 ps). In the
serial path testbench, with the real clock buffer, d carries no errors at
any corner.
