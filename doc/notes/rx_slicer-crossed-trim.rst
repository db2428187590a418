.. ==============================================================================
.. rx_slicer-crossed-trim.rst  offset trim at the crossings
.. ==============================================================================

rx_slicer: offset trim range at the crossings
=============================================

The offset trim's strength moves far more over the crossings than over the
locked corners. The slicer testbench gives a mean step of 1.75 mV at ss, 1.14
V, -40 C (range -54.5 to +55.5 mV about the middle code), against the 1.5 mV
budget. At ff, 1.14 V, 125 C the step is 0.20 mV and the whole trim spans -7.0
to +5.5 mV, so an offset of more than about 5 mV could not be trimmed at that
crossing, although the step row is met. The other crossings give 0.73 to 1.19
mV.

The trim units are long nmos devices with their gate at vdd, on the common
source of the StrongARM beside the input pair. Why their effect falls by a
factor of nine between these two crossings was not traced here. The slicer
belongs to the offset work of this issue, so the finding was passed on to that
work and the cell was not changed here. A row on the trim range (the figure
trim_range_mv) would catch the collapse that the step row misses.
