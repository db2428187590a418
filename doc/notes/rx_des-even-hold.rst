.. ==============================================================================
.. rx_des-even-hold.rst  even capture hold against a fast slicer
.. ==============================================================================

rx_des: even bits lost on the edge that made them
=================================================

In the first whole transistor lane at tt (`signoff sim signoff/biaxo.toml lane
--corner tt`, schematic) every slicer decision was right but the deserialiser's
words were not: the odd bits matched exactly and 18 of 68 even bits were
wrong. The even and error chains took their bit on the cks edge after the
slicer's own, through two inverters of clock buffer. With the lane's 60 mV of
input the slicer's q starts to move 130 ps after cks rises, far earlier than
the 265 ps of the stand-in in the deserialiser's testbench, so the first flop
saw the new decision inside its hold time.

The even and error bits are now taken first on cksb, half a period after the
slicer's edge, by one extra flop and inverter each, and enter their chains on
the next cks edge as before. The odd chain already worked this way. The words
and their timing do not change.
