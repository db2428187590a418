==========================================
logic: training over its stretch length
==========================================

The specification's stretch row asks for training converged within 65,536 UI
on the model. The model bench (``signoff sim signoff/biaxo.toml model
--corner C`` at commit 909c95a) gave 48,592, 9,408 and 85,232 UI at tt, slow
and fast. Training then repeated a whole pass one edge code slower while a
trained canceller code ended within STEP_MARGIN (12 codes) of an end code,
and a pass at edge code 0, 1 or 2 was cut short only once a code had stayed
within the margin for a quarter of TRAIN_WORDS (16,384 UI).

1. Cause
========

The unit intervals of the fast run went as in the following table, from the
sequencer's steps in the bench's trace.

==========================================================  =========
Part of the fast run (commit 909c95a)                       UI
==========================================================  =========
Pass at edge code 0, codes from mid code to 12 from an end     12,704
Same pass, a code within the margin for a quarter pass         16,400
Pass at edge code 1, codes carried in within the margin        16,400
Pass at edge code 2, a0 and b0 crossing 12 back and forth      24,944
Pass at edge code 3 until the codes settled                    12,848
Lock, freezes and edge changes                                  1,936
Training length                                                85,232
==========================================================  =========

The passes at the three edge codes that were left took 70,448 UI. The wait
at edge code 2 restarted whenever both codes stood at 12 or more. At tt the
passes at edge codes 0 and 1 took 42,736 UI in the same way, and slow trains
at edge code 0 in one pass.

Near its optimum a tap updates about once every 256 words at LMS_LIMIT 32,
so the wait cannot simply be shortened. The codes that a pass carries into
the next edge code start inside the margin, and a short wait then ends the
pass while they still climb out. The model's least-squares optimum of a0 and
b0 is 6, 10, 13 and 15 at edge codes 0 to 3 at tt, and 9, 10, 12 and 14 at
fast, so at fast the step from edge code 2 is decided by the dither of codes
that sit on the margin.

2. Attempts
===========

Each attempt was run on the model parameters of the three model bench runs
above, with the bench's own logic stage (the bring-up of biaxo/harness.py in
Icarus and the model's report) in a scratch folder. The rows of commits
909c95a, a3b7eaf, d5d5e79 and ea96775 (the kept design) come from the model
bench itself, whose block runs give the same parameters. The following table
gives the training length, the FEXT suppression and the edge code, with the
bench's noise seed of the model (seed 1).

==================================================  ==================  ==================  ==================  ========
Attempt                                             tt                  slow                fast                Kept
==================================================  ==================  ==================  ==================  ========
Before (commit 909c95a)                             48,592, 18.1 dB, 2  9,408, 15.1 dB, 0   85,232, 15.7 dB, 3
1. Trials at a quarter of LMS_LIMIT                 28,368, 18.7 dB, 3  36,800, 17.3 dB, 3  52,336, 15.4 dB, 3  no
2. Trials, codes moved to the margin, final pass    37,744, 18.0 dB, 2  48,576, 15.3 dB, 0  45,040, 15.6 dB, 3  no
3. As 2, a trial clear of the margin goes on        21,712, 18.1 dB, 2  9,408, 15.1 dB, 0   45,040, 15.6 dB, 3  no
4. As 3, codes not moved to the margin              37,712, 19.0 dB, 3  not run             38,768, 15.3 dB, 3  no
5. As 3, a longer trial at edge code 0              21,712, 18.1 dB, 2  9,408, 15.1 dB, 0   48,752, 15.5 dB, 3  no
6. As 5, the sixteenth after a trial cut short      21,712, 18.1 dB, 2  9,408, 15.1 dB, 0   48,752, 15.5 dB, 3  yes
==================================================  ==================  ==================  ==================  ========

In attempt 1 each edge code was tried in a pass of an eighth of TRAIN_WORDS
at a quarter of LMS_LIMIT, and the chosen edge code was then trained at the
full limit. The relay writes one TX register every 7 or 8 word clock cycles,
lowest address first, so post and a0 took the relay while they moved fast,
and the TX held b1 at 32 while the RX's copy reached 57. With the loop open
there, codes ran to an end code and every corner stepped to edge code 3,
slow included.

Attempt 2 keeps LMS_LIMIT and tries each edge code in a trial pass of at
most a quarter of TRAIN_WORDS. The trial ends early when a canceller tap is
held against an end code, or when a code has stayed within the margin for a
sixteenth of TRAIN_WORDS in a row. Before the next edge code is trained, a
canceller code within the margin is moved out to 12 codes from its end. The
chosen edge code then gets a final pass of TRAIN_WORDS. Slow spent a whole
trial with its codes 19 codes from an end, and the post code of the restarted
final pass wandered from 38 to 42 and back, which set its settled point late.

Attempt 3 (commit a3b7eaf) lets a trial whose canceller codes are all clear
of the margin at the quarter go on as the whole pass, so slow trains as
before and tt ends its pass at edge code 2 without a restart. A whole pass
at edge code 0, 1 or 2 that ends with a code within the margin still steps
slower. With the model's noise seed 2 at fast, the codes of the first pass
stood at 12 and 13 at the quarter, still on their way from mid code, so the
pass went on in full, ended at 9 and stepped only then (88,560 UI).

Attempt 4 left out the move to the margin. At tt the codes carried from edge
code 1 (a0 at 9) then stayed within the margin for a sixteenth of
TRAIN_WORDS while they climbed towards their optimum of 13, so tt left edge
code 2 with no trained code there within the margin. Slow was not run for
attempt 4, because it never steps and the move never acts there.

Attempt 5 (commit d5d5e79) makes the trial at edge code 0, whose codes
start from mid code, half of TRAIN_WORDS long, and lets a whole pass at edge
code 0, 1 or 2 end once a code has stayed within the margin for a quarter of
TRAIN_WORDS in a row, the rule of commit 909c95a. With seeds 3 and 5 the
trial at edge code 2 ended with a code within the margin but froze clear of
it. The whole pass then stepped only once a code had stayed inside for the
quarter, 21,040 and 58,304 UI after its start (57,456 and 112,240 UI).

Attempt 6 (commit ea96775) keeps the sixteenth in a whole pass that follows a
trial cut short, whose codes are known to sit on the margin, and the quarter
only in a whole pass that a trial clear of the margin went on into. The
following table gives the training length of attempts 3, 5 and 6 with other
noise seeds of the model (the harness's seed option), from the same scratch
runs.

==============  ==========  ==========  ==========
Seed, corner    Attempt 3   Attempt 5   Attempt 6
==============  ==========  ==========  ==========
1, fast         45,040      48,752      48,752
2, fast         88,560      41,072      41,072
3, fast         33,520      57,456      44,400
4, fast         40,688      56,560      56,560
5, fast         not run     112,240     51,648
6, fast         not run     46,320      46,320
2, tt           not run     23,248      23,248
==============  ==========  ==========  ==========

Every run of attempts 5 and 6 ended at edge code 3 at fast and 2 at tt. With
seed 4 the pass at edge code 3 settled 22,000 UI after its start, which no
rule of the sequencer shortens.

3. Fix
======

The sequencer keeps attempt 6. Training never ends at an edge code below 3
with a trained canceller code within 12 codes of an end, as before. The step
margin, the end margin, the freeze, LMS_LIMIT and TRAIN_WORDS are unchanged.
The figures of the kept design on the model bench are given in the logic
datasheet (TX and RX calibration and training, Section 6).

At fast the step from edge code 2 remains decided by the dither. A run that
keeps edge code 2 there leaves about 12.6 dB of suppression (optimum codes),
which meets the 10 dB row and not the 14 dB stretch row.

The trained codes at fast moved by one code (post 48 and a1 44, against 49
and 43 before). The lane bench at fast on them (``signoff sim
signoff/biaxo.toml lane --corner fast``, extracted driver, schematic
elsewhere) compared 128 bits without an error, with an eye of 105.1 mV and
0.80 UI, and its Newton iterations rose from 309 to 312.3 a bit compared,
over the goal of 309. The codes at tt and slow are those of commit 909c95a,
apart from vref at tt (19, against 18), which the vref step found later in
the run. The lane bench at tt compared 128 bits without an error, with an
eye of 124.7 mV and 0.81 UI and 258 Newton iterations a bit compared.
