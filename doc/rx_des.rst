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
time of a flop on its own cks edge. The figures of Section 4 were taken
before that change.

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
schematic, run as ``signoff sim signoff/biaxo.toml rx_des --corner tt``
(also ``slow`` and ``fast``). The clocks come from rx_clk at the code that
gives 50 % at each corner (28 at tt, 24 at slow, 30 at fast), driven through
100 ohm with 40 ps edges. cks is loaded with two slicer clock inputs of
36 fF each and cksb with one, plus 15 fF of detector and wire on each.

Each slicer is replaced by a bench flop whose q changes after its clock as
late as the rx_slicer output does on its slower edge. The testbench prints
that delay (slicer clock-to-q), and it agrees with the slicer's own figures
of 263, 369 and 200 ps. Each slicer output carries 10 fF of wire, and each
word output 5 fF. Five words of PRBS7 data (40 bits) and their 20 error bits
are compared after the best even alignment.

Setup is read at the output of the flop's input stage, so the flop's own
input delay is inside it. Hold runs from the flop's clock pin to the next
crossing of its data. The capture margins are the worst over the three flops
that take slicer bits. The word register margins are the worst over the
flops that take the first stage of each chain.

The following table gives the results against the budget of the
architecture, Section 3.

=============================  =======  =======  =======  ==========
Figure                         tt       slow     fast     Budget
=============================  =======  =======  =======  ==========
Bit errors (of 60 read)        0        0        0        0
Capture setup margin (ps)      262.1    139.1    327.4    >= 100
Capture hold margin (ps)       132.1    208.9    105.4    >= 100
Word register setup (ps)       348.9    515.0    249.6
Word register hold (ps)        567.0    369.1    690.5
Slicer clock-to-q (ps)         265.1    368.1    201.1
rd stable before ck250 (ps)    1759.8   1660.2   1824.2
rd stable after ck250 (ps)     2173.2   2244.2   2127.6
Supply current (uA)            235.1    210.9    255.6
=============================  =======  =======  =======  ==========

The worst setup margin is at the odd capture flop and the worst hold margin
at the even and error capture flops. Each corner's run takes about 2 minutes
of one CPU.

5. Limits not met
=================

The hold margin at the even and error capture flops follows the slicer's
fastest output edge. The bench flop's rising and falling edges are both
close to the slicer's slower edge, while the slicer's rising q is 16 ps
faster at tt and 15 ps faster at fast. With that edge the hold margin at
fast would be about 90 ps (an estimate, not run), and a larger slicer input
than 10 mV makes the slicer faster still. The budget applies at slow, where
the margin is 209 ps.

rx_slicer itself was not used as the data source, because with the clocks
above it does not reset at slow (see the design note on slicer reset).
