=========================
rx_des  RX deserialiser
=========================

1. Design
=========

rx_des takes the three slicer outputs and presents an 8-bit data word and a
4-bit error word at 250 MHz. Each slicer output changes after its own
sampling edge and then holds for one period. Every slicer bit is taken once,
on the rising edge of cks that follows its own sampling edge, into one of
three shift chains of four flops (even, odd and error). The even and error
bits are first taken by one flop each on cksb, half a period after their own
edge, and enter their chains on the next cks edge. The odd bits are taken on
cks, half a period after theirs. The word register loads all twelve chain
stages on the rising edge of ck250.

The flops are true single-phase flops of nine transistors, with no reset.
The word boundary is set by the phase of ck250 after reset, and the chains
fill within four periods, so no flop needs a defined state. Each flop
inverts, so the words taken from the second and fourth chain stages pass
through an inverter. One buffer of two inverters drives the clocks of the
twelve chain flops from cks, a smaller one the two cksb flops, and another
the word register from ck250. ck500 and rst are not used inside rx_des.

The block contains 258 transistor instances, where the first version held
630 (static flops with reset, a five-deep even chain and one six-inverter
buffer for every clock). The two cksb flops were added after the first
transistor lane, where a slicer with a large input answered inside the hold
time of a flop on its own cks edge.

2. Ports
========

The ports are listed in the following table.

============  =========  ====================================================
Port          Direction  Function
============  =========  ====================================================
de            in         even slicer output, taken on the next cksb edge
do            in         odd slicer output, taken on the next cks edge
e             in         error sampler output, taken on the next cksb edge
cks           in         sampler clock, clocks the shift chains
cksb          in         first capture of the even and error bits
ck500         in         not used
ck250         in         word clock, loads the word register when rising
rst           in         not used
rd0 to rd7    out        data word, rd0 the earliest bit (even)
re0 to re3    out        error word, re0 taken with rd0, re1 with rd2,
                         re2 with rd4, re3 with rd6
vdd, vss      supply     1.2 V and ground
============  =========  ====================================================

3. Word timing
==============

rd and re change one buffer and one flop delay after ck250 rises and then
hold until the next rising edge. The logic must sample them on the falling
edge of ck250. The testbench reads how long the outputs are stable on each
side of that edge, with any glitch counted as a change, and the figures are
given in Section 4. The even bit that lands in rd0 is fixed by the phase of
ck250 after reset, so the lane's compare searches the alignment.

ck250 rises about 700 ps after cks at slow and 360 ps after it at fast. The
chains change about 300 ps (slow) and 150 ps (fast) after cks, so the word
register loads in the middle of the chains' stable window at every corner.
The chains must not be clocked from cksb, because the word register then
loads within 60 ps of the chains' change at slow.

4. Performance
==============

The figures below were printed by the testbench benches/rx_des.sp on the
schematic, run as ``signoff sim signoff/biaxo.toml rx_des --corner tt`` (also
``slow`` and ``fast``). The clocks come from rx_clk at the lane's duty codes
(29 at tt, 27 at slow, 31 at fast), with ck_in driven through 100 ohm with 40
ps edges. The samplers make the data, the even data slicer (rx_slicer_data)
and the error sampler (rx_slicer) on cks and the odd data slicer
(rx_slicer_data) on cksb, with their trims and the threshold at the middle
codes. cks and cksb also carry 15 fF of duty detector and wire, each slicer
output 10 fF of wire and each word output 5 fF.

The even and odd slicers share a pad-like input, PRBS7 at 2 Gb/s through
25 ohm with 60 ps edges, against a reference through 25 ohm at vdd - 0.15 V.
Each bit is centred 460 ps after the start of its UI, midway between the
sampling edges at slow and at fast, as the forwarded clock in quadrature and
rx_clk's insertion delay place them.
The error slicer has its own stream. Every other sample of each slicer is
35 mV from the reference (half the specified eye height) and the others are
100 mV (half the driver's swing), so the slowest and the fastest slicer
answers both reach the capture flops. Five words of data (40 bits) and their
20 error bits are compared after the best even alignment.

Setup is read at the output of the flop's input stage, so the flop's own
input delay is inside it. Hold runs from the flop's clock pin to the next
crossing of its data. The capture margins are the worst over the three flops
that take slicer bits (even and error on cksb, odd on cks). The chain
margins are those of the even and error bits passing from their cksb flops
into the chains on cks. The word register margins are the worst over the
flops that take the first stage of each chain. The slicer clock-to-q runs
from cks or cksb to the slicer output, both at mid-supply.

The following table gives the results against the budget of the
architecture, Section 3, held at every corner by the rows rx_des_setup and
rx_des_hold of the sign-off configuration. They were printed on the final
rx_slicer_data and rx_slicer and rx_clk with its quadrature delay, with the
input stream centred 460 ps into each UI (``signoff sim signoff/biaxo.toml
rx_des --corner tt,slow,fast -j 3``, schematic).

=============================  =======  =======  =======  ==========
Figure                         tt       slow     fast     Budget
=============================  =======  =======  =======  ==========
Bit errors (of 60 read)        0        0        0        0
Capture setup margin (ps)      292.9    182.7    355.2    >= 100
Capture hold margin (ps)       569.2    594.3    554.1    >= 100
Chain setup margin (ps)        416.7    392.6    435.1
Chain hold margin (ps)         504.6    497.6    507.5
Word register setup (ps)       371.9    521.5    265.8
Word register hold (ps)        544.1    359.1    674.6
Slicer clock-to-q, max (ps)    239.3    351.1    174.7
Slicer clock-to-q, min (ps)    212.4    304.9    153.9
rd stable before ck250 (ps)    1734.1   1625.5   1807.9
rd stable after ck250 (ps)     2199.0   2280.1   2144.5
Supply current (uA)            299.4    278.5    324.4
=============================  =======  =======  =======  ==========

Every slicer bit is taken on the clock edge opposite to its own, half a
period later. The capture setup margin is therefore about half a period less
the slicer's slowest answer, and the hold margin is large. The earlier
testbench, with bench flops in place of the slicers and the earlier duty
codes, gave 139 ps of setup at slow and 105 ps of hold at fast. The hold
margin grew because the even and error bits are now taken on cksb. The setup
margin changed with the duty codes, the clock path and the slicers together,
and these were not separated.

5. Limits
=========

Only inputs of 35 and 100 mV were run. A smaller input makes the slicer
slower and takes setup margin from the capture flops. The reference is a
stiff source here, where in the lane it is rx_front's vref, so the slicers'
kickback on it is not included. No mismatch run was made.
