.. ==============================================================================
.. rx_front-vref-range.rst  vref range and step against the supply
.. ==============================================================================

rx_front: vref range short at slow
==================================

The block budget asks for a vref range of +-32 mV in 2 mV steps. With 32
codes that is one exact step of 2 mV: the range is 16 steps either side of
code 16, so it needs a step of at least 2 mV, and the step itself must stay at
or below 2 mV. The step of the divider is vdd/600, so it follows the supply.
On the schematic (``signoff sim signoff/biaxo.toml rx_front`` at each corner)
it is 2.007 mV at tt, 1.889 mV at slow and 2.126 mV at fast, which gives a
range of 32.1, 30.2 and 34.0 mV. The range row misses at slow and the step
row misses at tt and fast.

The miss costs little in the lane: at slow the pad's mean lies 20.5 mV above
vref at code 16 and code 5 centres it within 0.3 mV. A step that holds over
the supply needs a divider fed from a reference rather than from vdd, and
two budgets that both hold need either a tolerance on the step or a sixth
code bit. Neither change was made.
