==================================
offset: trim units gated from vref
==================================

A second attempt at the slicer's residual offset moved the gates of the trim
units from vdd to the slicer's own inn, which is vref, so that a unit has the
same drive as the input device beside it at any input level. The rest of the
cell was left as it is. It was run outside the sign-off configuration, in a
scratch copy of the project at commit ee873b3, with ``signoff sim
signoff/biaxo.toml offset --corner tt --samples 4`` and the slicer
testbench at tt, schematic.

The following table gives the two unit lengths that were tried.

==================  ==========================  ======================
Unit length         Worst residual, 4 seeds     Codes at an end code
==================  ==========================  ======================
0.8 um              7.5 to 9.3 mV               none
1.2 um              6.6 to 19.4 mV              5 of 12
==================  ==========================  ======================

With 0.8 um units no trim ran to an end code, but the even sampler kept 6 to
8 mV in every seed. That part follows the input level, not the mismatch. The
units' gates hang on inn alone, which gives inn more kickback and load than
inp, and at the middle code the nominal slicer moved from -1.9 to -7.4 mV at
vdd - 150 mV (0.4 um units). The calibration switch's 3 mV drop adds to it.
With 1.2 um units the trim was too weak at the calibration level again. The
0.4 um units also took the threshold DAC's range to 159 mV, under its row.

The change was not kept, since it still misses 8 mV and the slicer rows and
the lane were not run on it. A third run of the offset testbench with the pad
held at the data level during the search gave 1.0 to 5.3 mV on seeds 1 to 6
(note on the trim range at the calibration level), so the mend that is left
is a calibration at the data level: the sequencer sends all zeros with the
tail trimmed low and the taps at an end code during the sampler steps, so that
the pad sits near vdd - 111 mV. That changes the sequencer, the model's
calibration answers and the harness.

The calibration at the data level was made later; the note on it gives its
figures over the 20 seeds.
