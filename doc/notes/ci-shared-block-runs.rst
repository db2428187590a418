.. ==============================================================================
.. ci-shared-block-runs.rst  CI time-outs after the sampler laws were measured
.. ==============================================================================

CI: lane and dcc time-outs after the sampler laws were measured
===============================================================

The CI run of commit 6ea6d35 (bash .ci/run in a clean clone with an empty
HOME, eight cores) did not finish. The lane at fast was ended by its
45-minute time-out 21 minutes into its transistor deck, and the five dcc
points at tt by their 15-minute time-out in the trip deck. The same run's
lanes at tt and slow had no bit errors, and every figure met that it
finished; the CI run as a whole would have passed 120 minutes.

Cause. The model's block runs measure the samplers' code laws with the
logic's buffers on about 180 code pins of 14 error samplers and 6 data
slicers, in two passes of one deck each, which took 10 and 7.5 minutes of
wall time at fast on the full machine, where the single pass on tied pins
had taken about 1.5. The lane bench makes the same block runs before its
transistor deck, and the model bench makes them again at the same corner.
The dcc bench's five points at a corner each simulated the detector's trip
deck, about 11 CPU minutes that do not depend on the input duty.

Fix (commit 2bebab4).

1. A deck is kept in build/shared_runs under the hash of what ngspice reads:
   the deck, .spiceinit, and every included file outside the kit by its
   content without comment lines. The first run to reach a key simulates
   it under a lock, the others wait and copy its log and output files. A
   failed deck is not kept; a kept file whose hash no longer matches is
   simulated again. The model and lane benches share their block runs
   through it, and the dcc points their polarity probe and trip deck, with
   the header's duty_in left out of that hash (biaxo.spice.shared_run;
   tests/test_shared_runs.py).
2. Each sampler pass runs as two decks at once, the trims' law points with
   the aperture sweeps and the threshold's law points, so the passes take
   about half the wall time for the same CPU time.
3. The dcc time-out is 25 minutes, for the point that simulates the trips
   (14 CPU minutes at tt); the others take under 2.
4. The trip deck is split into one deck a swap state, which run at once and
   give the whole deck's trips to every printed digit (duty corrector
   datasheet, Section 5), so the point that simulates them waits about 6
   minutes for them instead of 11.

Figures: the model at fast with the split passes took 7.1 minutes of wall
time in its sampler passes and gave the same codes and figures within
0.1 dB, 0.2 mV and 0.1 mV of vref (model datasheet, Section 5). The dcc
corner at tt cost 1,225 CPU s against about 3,750 (duty corrector datasheet,
Section 5). Not tried: a cheaper trip deck (the load samplers without their
DAC), and a single sampler pass from a guessed window.
