=================================================
offset: calibration at the data level, trim range
=================================================

The third attempt at the slicer's residual offset moved the samplers'
calibration to the level at which they slice data. The TX now holds the line
at the data's mean level during the sampler and duty steps (PATTERN.LEVEL:
all zeros, the tail 28 trim steps below its trimmed code, every tap at code
63), so the pad and vref sit about vdd - 111 mV and the calibration switch
carries almost no current. The offset testbench's TX end carries 6.06 mA
during the search accordingly. The slicer cell was not changed.

``signoff sim signoff/biaxo.toml offset --corner tt --samples 20``
(schematic, the same 20 seeds as before) gave the results in the following
table, against the run with the calibration at the '1' level.

=====================================  =================  ==================
Figure                                 At the '1' level   At the data level
=====================================  =================  ==================
worst residual, 20 seeds               17.8 mV            17.9 mV
seeds above 8 mV                       8 of 20            2 of 20
slicers above 8 mV                     12 of 60           2 of 60
residuals, mean and sigma (60)         2.3, 6.0 mV        -0.9, 3.5 mV
trims at an end code                   49 of 60           9 of 60
=====================================  =================  ==================

The calibration at the data level is kept: 18 of 20 seeds now meet 8 mV,
and the slicers that miss are those whose trim ran to an end code. Seed 8's
odd slicer stopped at code 63 with -17.9 mV left, and seed 9's error slicer
at code 0 with +11.1 mV.

The cause left is the trim's range at the data level. The slicer testbench
with its input level moved gives -18.3 to +14.3 mV at vdd - 110 mV (note on
the trim range at the calibration level), while the offsets that the seeds
imply (residual less the trim's shift at 0.52 mV a code) spread with a sigma
of 8 to 13 mV a sampler, the ends' values being lower bounds. A range of
about +-30 mV at the data level would cover 60 slicers. The trim units have
their gates at vdd and their sources on the common source, so their step
falls as the input level rises; scaling them by 1.85 for that range would
give 1.61, 2.24 and 1.50 mV a code at tt, slow and fast at the slicer
testbench's level of vdd - 150 mV, against the trim step's budget of 1.5 mV.
Within a 6-bit trim on these units the row is therefore out of reach. The
routes left change the slicer: a larger input pair, which lowers the
mismatch but slows clock-to-q (already 290 ps at tt against 200 ps), or a
trim whose step does not follow the input level (the second attempt, with
unit gates on vref, was run only with the calibration at the '1' level).
