============================
tx_ser: testbench data flops
============================

The first run counted every bit wrong. The stand-in data flops of the
testbench took their output from the inverted slave node, so every dat line
carried the complement of the word. The serial path itself ran in the right
order and timing. The flops now take their output from the true slave node
through two inverters.

The same run also showed that the first word after reset cannot be used to
measure latency, because the flops start in an unknown state. Latency is
taken from the second word, whose dat0 differs from dat7 of the first.
