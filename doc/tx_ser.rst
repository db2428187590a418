==========================
TX serialiser
==========================

1. Design
=========

``tx_ser`` turns the 8-bit word at 250 MHz into the even and odd 1 Gb/s
streams (E, O) and their copies half a period later (E', O'). It is a tree
of transmission-gate latches and transmission-gate selects.

The 8:4 stage runs on ck250. Each pair of bits is sampled on the falling
edge of ck250, in the middle of the word. The first bit is sent while ck250
is low from its own latch, and the second bit is held through the high phase
by a second latch. The 4:2 stage runs on ck500. Its first input is sampled
on the falling edge of ck500 and sent while ck500 is low, and its second
input is sampled on the rising edge and sent while ck500 is high. The second
input of the 4:2 stage changes only after ck250 has toggled on that rising
edge, so the delay of the /4 is its hold time (at least 180 ps, fast). The
selects have no buffer, since each drives one latch input.

Four latches on ck1g then retime the streams so that their timing no longer
depends on the dividers. E is launched by the falling edge of ck1g and O by
the rising edge, and each primed copy is its stream delayed by one latch.
The d mux reads E while ck1g_p is high and O while it is low, and the dd mux
reads O' and E' in the same phases, so dd is d one UI later. Each output is
a complementary CMOS pair.

Words are sent dat0 first. E carries dat0, dat2, dat4 and dat6 and O carries
dat1, dat3, dat5 and dat7. The word must be stable for 150 ps on either side
of the falling edge of ck250 that follows its launching rising edge.

The cell has 224 transistor instances (360 in the first version), and the
shorter tree removes 3 ns of latency.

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
dat7 to dat0). The d outputs carry 121 fF a side and the dd outputs 27 fF,
the input capacitance of ``tx_driver`` measured on its own testbench. Each
block has its own supply.

The settling margin is the worst time, over all select edges of both muxes,
from the moment that an input pair last reaches 80 % of the supply apart to
the clock crossing that selects it. The hold margin is the time from the
closing crossing to the moment that the pair leaves 80 %. Latency runs from
the rising edge of ck250 that launches a word to the crossing of d at the
start of its dat0. The dd delay is the one of all edges that lies furthest
from 500 ps. Errors count the bits of d and of dd (one UI later) that differ
from the words sent, 64 bits in all.

The following table gives the figures of ``signoff sim signoff/biaxo.toml
tx_ser --corner tt`` (and ``slow``, ``fast``) on the schematic, with the
estimated wire loads of the cells and both muxes at edge code 0. The settling budget, stated at slow, is
held at every corner by the row tx_ser_settle of the sign-off configuration.

=========================  ======  ======  ======  =================
Figure                     tt      slow    fast    Budget
=========================  ======  ======  ======  =================
Settling margin (ps)       216     96      297     >= 150
Hold margin (ps)           141     209     98
Latency (ps)               4073    3879    4203
Data flop launch (ps)      223     315     162     150 to 350
dd after d (ps)            473     467     476     500
Errors (bits of 64)        0       0       0       0
tx_clkgen current (mA)     2.15    1.73    2.39
tx_ser current (mA)        0.22    0.20    0.23
Both muxes current (mA)    5.30    4.63    5.61
Path power (mW)            9.20    7.48    10.37
CPU time of the run (s)    70.4    84.4    94.8
=========================  ======  ======  ======  =================

Two figures are not met. The settling margin at the slow corner is 96 ps
against 150 ps, so the row tx_ser_settle fails there (see the note on
settling at slow). The output pair of the final latch crosses one inverter
apart, and the margin is set by the phase of the CMOS ck1g against the CML
clock. dd crosses 24 to 33 ps less than one UI after d on every other edge
(see the note on the dd delay). The CPU times are user and system seconds
of ``signoff sim`` under /usr/bin/time, with other simulations sharing the
machine.
