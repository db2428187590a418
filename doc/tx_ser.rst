==========================
TX serialiser
==========================

1. Design
=========

``tx_ser`` turns the 8-bit word at 250 MHz into the even and odd 1 Gb/s
streams (E, O) and their copies half a period later (E', O'). It is a tree
of transmission-gate latches. Every 2:1 stage samples both inputs on the
falling edge of its clock, in the middle of the previous stage's bit, sends
the first input while the clock is high and holds the second one half
period longer for the low phase. The 8:4 stage runs on ck250 and the 4:2
stage on ck500.

Four latches on ck1g then retime the streams so that their timing no longer
depends on the dividers. E is launched by the falling edge of ck1g and O by
the rising edge, and each primed copy is its stream delayed by one latch.
The d mux reads E while ck1g_p is high and O while it is low, and the dd mux
reads O' and E' in the same phases, so dd is d one UI later. Each output is
a complementary CMOS pair.

Words are sent dat0 first. E carries dat0, dat2, dat4 and dat6 and O carries
dat1, dat3, dat5 and dat7.

2. Ports
========

The ports are listed in the following table.

=================  =========  ==============================================
Port               Type       Function
=================  =========  ==============================================
dat0 ... dat7      CMOS in    word, launched by the rising edge of ck250
ck250/ck250b       CMOS in    8:4 stage clock
ck500/ck500b       CMOS in    4:2 stage clock
ck1g/ck1gb         CMOS in    retiming clock
e_p/e_n, o_p/o_n   CMOS out   E and O, to in0 and in1 of the d mux
ep_p/ep_n          CMOS out   E', to in1 of the dd mux
op_p/op_n          CMOS out   O', to in0 of the dd mux
vdd, vss           supply     1.2 V and ground
=================  =========  ==============================================

3. Serial path
==============

The serial path testbench wires ``tx_clkgen``, ``tx_ser`` and two
``tx_mux_cml`` as the lane does. The 1 GHz clock comes through two
inverters, rst is released during a high phase, and stand-in flops clocked
by ck250 through a buffer launch four words (d2, b9, e6 and 55 in hex, read
dat7 to dat0). The d outputs carry 60 fF a side for the driver's main pair
and the dd outputs 25 fF for its post tap. Each block has its own supply.

The settling margin is the worst time, over all select edges of both muxes,
from the moment that an input pair last reaches 80 % of the supply apart to
the clock crossing that selects it. The hold margin is the time from the
closing crossing to the moment that the pair leaves 80 %. Latency runs from
the rising edge of ck250 that launches a word to the crossing of d at the
start of its dat0. Errors count the bits of d and of dd (one UI later) that
differ from the words sent, 64 bits in all.

The following table gives the figures of ``signoff sim signoff/biaxo.toml
tx_ser --corner tt`` (and ``slow``, ``fast``) on the schematic.

=========================  ======  ======  ======  =================
Figure                     tt      slow    fast    Budget
=========================  ======  ======  ======  =================
Settling margin (ps)       222     102     301     >= 150 at slow
Hold margin (ps)           122     180     83
Latency (ps)               7102    6918    7222
Data flop launch (ps)      222     314     162     150 to 350
dd after d (ps)            461     450     467     500
Errors (bits of 64)        0       0       0       0
tx_clkgen current (mA)     1.18    0.99    1.30
tx_ser current (mA)        0.17    0.15    0.16
Both muxes current (mA)    1.84    1.68    1.92
Path power (mW)            3.82    3.23    4.25    about 5 at tt
=========================  ======  ======  ======  =================

Two figures are not met. The settling margin at the slow corner is 102 ps
against 150 ps, because the output pair of the final latch crosses one
inverter apart and the pair is slow at slow. dd crosses 33 to 50 ps less
than one UI after d, because the dd mux drives 25 fF and the d mux 60 fF
from the same clock edges. Equal loads on d and dd (for example padding the
post tap inputs to 60 fF) would remove the difference.
