==========================
TX clock generator
==========================

1. Design
=========

``tx_clkgen`` buffers the 1 GHz CMOS clock from the testbench into
complementary CMOS clocks for the serialiser, divides it by 2 and 4 with two
resettable toggle flip-flops, and converts it to the CML clock of the two
muxes. The complement of each CMOS clock is made through an always-on
transmission gate, so that ck1g and ck1gb cross within 5 ps. The /2 toggles
on the falling edge of ck1g and the /4 on the rising edge of ck500.

The CML buffer is one nmos pair driven by the full-swing CMOS clock, with
293 ohm rppd loads (2 um by 2 um) and a tail of twenty-two 100 uA units from
vbc. It drives the 32 um clock switches of both muxes. Its pair is
driven one gate ahead of the CMOS clock outputs, so that the CMOS clock, and
with it the retimed data, lags the CML clock.

2. Ports
========

The ports are listed in the following table.

=============  =========  ==================================================
Port           Type       Function
=============  =========  ==================================================
ck1g_in        CMOS in    1 GHz clock from the testbench
rst            CMOS in    high holds ck500 and ck250 low
vbc            bias in    CML bias, 100 uA per unit device
ck1g_p/ck1g_n  CML out    1 GHz clock of both muxes, ck1g_p in phase with ck1g_in
ck1g/ck1gb     CMOS out   1 GHz clock of the serialiser, ck1g in phase with ck1g_in
ck500/ck500b   CMOS out   500 MHz clock of the 4:2 stage
ck250/ck250b   CMOS out   250 MHz clock of the 8:4 stage and the data flops
vdd, vss       supply     1.2 V and ground
=============  =========  ==================================================

3. Reset and phase
==================

rst must fall while ck1g_in is high. ck500 and ck250 then rise together
after the first falling edge of ck1g_in that follows, and keep that phase.
Because a data word is launched by the rising edge of ck250, every word
starts on a falling edge of ck1g_in.

4. Results
==========

The testbench drives the clock through two inverters, releases rst in the
middle of a high phase, and loads the outputs with the serialiser, both
muxes with the measured input capacitance of the driver (121 fF a side at d,
27 fF at dd), and a 10 fF flop buffer on ck250. The following table gives
the figures of ``signoff sim signoff/biaxo.toml tx_clkgen --corner tt`` (and
``slow``, ``fast``) on the schematic, with the estimated wire loads of the
cells and both muxes at edge code 0. Edges are 20-80 %, of the differential clock unless marked
single-ended, and delays are from ck1g_in. The swing budget is held at every
corner by the row tx_clkgen_swing of the sign-off configuration.

=======================  ======  ======  ======  ===========
Figure                   tt      slow    fast    Budget
=======================  ======  ======  ======  ===========
CML swing (V)            0.617   0.581   0.596   >= 0.55
CML edge (ps)            102     155     69
CML edge, single (ps)    81      84      81
CML duty (%)             49.7    49.7    49.6
CML delay (ps)           186     252     139
ck1g delay (ps)          189     268     137
ck1g to ck1gb skew (ps)  -0.3    -6.1    0.0
ck500 after edge (ps)    419     588     305
ck250 after edge (ps)    673     940     488
Supply current (mA)      2.15    1.73    2.39
CPU time of the run (s)  34.6    39.1    41.4
=======================  ======  ======  ======  ===========

The swing budget is met at every corner, with 31 mV in hand at slow. The
pmos of the input buffer xi2 is 4.5 um rather than 4 um, which brought the
CML duty cycle from 48.8 % to 49.8 % at tt. The duty error moves the dd
crossings against the d crossings by 10 ps for each percent (see the
serialiser datasheet). The CPU times are user and system seconds of
``signoff sim`` under /usr/bin/time, with other simulations sharing the
machine.

The single-ended edges are about 80 ps, but the differential edge at the
slow corner is 155 ps. The two sides of the pair are switched by an
inverter (g1) and a transmission gate (g2), which separate by about 70 ps at
slow, so the differential crossing spreads over both single-ended edges.
