.. ==============================================================================
.. tx_ser-settle-slow.rst  mux input settling at the slow corner
.. ==============================================================================

tx_ser: mux inputs settle late at slow
======================================

The serial path testbench (``signoff sim signoff/biaxo.toml tx_ser --corner
slow``, schematic) gives 95.6 ps from the moment that a mux input pair is
80 % of the supply apart to the clock crossing that selects it, against the
150 ps of the block budget. An earlier run, made before the estimated wire
loads were added to the cells, gave 105 ps. The tt and fast corners have 216
and 297 ps.

The retiming latches that launch E and O run on the CMOS clock ck1g, which
tx_clkgen makes one gate behind the CML clock of the muxes. At slow the
latch's clock-to-output and its output pair, whose two sides cross one
inverter apart, use up the rest of the half period. Moving the CML clock
later against ck1g, or launching E and O from a faster latch, would restore
the margin at slow at the cost of the hold margin, which is 98.0 ps at fast.
No change was made, and the row tx_ser_settle stays open.
