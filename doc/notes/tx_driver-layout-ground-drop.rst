tx_driver: ground drop under the taps
=====================================

The first layouts carried vss along the block on a Metal4 and Metal5 band of 3.5 um each. The taps' 4.1 mA flows along it to the main stage, and at 88 mOhm/sq a layer (SG13G2 Process Specification, Section 2.13) the farthest tap's sources sat about 14 mV above the main tail's. A tail unit's current changes by about 1 % a mV at its source (gm/ID of 10.4 /V at 13 uA, tt), so the farthest tap's unit would have been about 14 % below the main tail's 8 mA / 615. The extraction holds capacitance only, so no simulation showed it, and the figure is a hand estimate from the band's resistance and the taps' currents.

vss now also runs on 10 um of TopMetal2 (11 mOhm/sq) over the tail rows, reached from the band every 20 um through TopMetal1 landings, and each tap joins its two tail rows' vss tracks in four places instead of one. The estimate is now about 1.5 mV at the farthest tap, 1.2 mV of it along the TopMetal2.
