=============================================
offset: trim range at the calibration level
=============================================

The offset testbench on 20 mismatch seeds at tt left 49 of the 60 sampler
trims at an end code (0 or 63) and a worst residual offset of 17.8 mV against
the limit of 8 mV (``signoff sim signoff/biaxo.toml offset --corner tt
--samples 20``, schematic, deck of commit 908e913). An earlier form of the
testbench with bench clocks gave 52 of 60 and 18.2 mV.

The cause is the input level during calibration. The logic calibrates with the
transmitter sending all ones, so the pad and vref sit at the '1' level, about
vdd - 39 mV, while data are sliced about vdd - 111 mV. The trim units have
their gates at vdd and share the input pair's common source, so their current
falls as the common source rises with the input level while the pair's
transconductance grows. The trim range of the middle-code slicer, measured
with the slicer testbench at tt and its input level moved, is given in the
following table.

================  =============  ==============  ===========
Input level       Code 0 (mV)    Code 63 (mV)    Offset (mV)
================  =============  ==============  ===========
vdd - 150 mV      -28.8          +26.3           -1.9
vdd - 110 mV      -18.3          +14.3           -2.4
vdd - 40 mV       -2.8           +3.5            -2.9
================  =============  ==============  ===========

At the calibration level the whole trim spans about 6 mV, which is less than
the mismatch offset of most samplers, so the search runs to an end code. A
code found there also moves the threshold by a different amount at the data
level, about five times as much, so even a trim that toggled inside the range
leaves several millivolts at the data level (0.2 to 8.9 mV for the 11 slicers
that stopped inside the range).

Two further errors add at the calibration level. The calibration switch carries
the current from the pad to the vref divider, which leaves the pad 3.0 mV above
vref while the switch is on (note on the calibration switch's drop). The even and error
samplers decide on the same clock edge, and their kickback pulls the pad
(25 ohm) down by about 3 mV at the decision while vref, on 15 pF, moves by
0.3 mV, so they see a smaller input during calibration than the odd sampler.

A copy of the testbench's deck with the TX end's current at 6.05 mA during the
search, so that the pad sits at the data level and the switch carries almost
no current, was run on seeds 1 to 6 with the same mismatch as the 20-seed
run. The following table compares the worst residual of each seed.

====  =====================  ======================  ==========================
Seed  Search at '1' level    Search at data level    Codes, even, odd, error
====  =====================  ======================  ==========================
1     12.4 mV                5.3 mV                  31, 63, 11
2     6.3 mV                 1.0 mV                  43, 44, 16
3     6.4 mV                 3.8 mV                  16, 56, 63
4     7.7 mV                 2.9 mV                  24, 24, 31
5     6.4 mV                 1.2 mV                  40, 40, 41
6     7.7 mV                 3.8 mV                  55, 39, 33
====  =====================  ======================  ==========================

At the data level the codes spread over the range and every seed meets 8 mV,
although the residuals, up to 5.3 mV, are still larger than a trim step. The
difference between the search with the switch on and the measurement with it
off (vref on its own 15 pF and the interpolator, the samplers' kickback
sharing the pad) was not separated further.

The fix belongs to the slicer or to the calibration sequence and was not made
here, because the lane and the model depend on the cells. Two changes would
remove the level dependence: trim units whose gates follow the input level
(for example from vref) so that the trim step tracks the input pair, or a
calibration at the data level. With the line quiet the transmitter cannot hold
the pad at its mean level (all ones gives at most 4.1 mA of tap current
against the 6.05 mA mean). All zeros with the tail trimmed to its lowest code
(about 6 mA) and the taps at code 63 (no tap current with zeros) would come
close, at the cost of a change to the logic's sequence and to the tail's
trimmed state during the search.

The calibration at the data level was made later; the note on it gives its
figures over the 20 seeds.
