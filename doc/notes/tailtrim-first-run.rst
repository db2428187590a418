===============================
tailtrim: first 20-seed run
===============================

The first run of the 20 seeds missed tail_error: the worst error was 5.5 %,
and four seeds were above 4 %. The signed error followed the offset code that
the comparator search had found, by about 0.2 % a code, so roughly 40 % of
the comparator's offset reached the tail.

Two things differed from the block testbench, where the same search left
less than 1 mV. The offset had a sigma of 12 codes, because the regeneration
nmos pair (w 2 um, l 0.13 um, 7.6 mV of threshold sigma each) reaches the
input almost 1:1 behind the long input pair. And the tail decisions were taken
on the second clock edge of a 7 ns run, after 4.7 ns of switching neighbours,
while the offset decisions were taken on the first edge of a 3 ns run. A
comparator that has just decided has a threshold about 1 mV away from that of
a first decision (see the datasheet's limits), and that difference scaled
with the trim that was in.

The regeneration pair is now 12 um by 0.3 um, which brought the offset
sigma to 5.6 mV, and both searches decide on the first edge of a 4 ns run.
The input short was also moved to the far end of the replica filter in the
same step, so that each gate keeps its own network in calibration. The block
testbench showed no difference from that move alone. The second run met the
row with 2.73 % at worst.
