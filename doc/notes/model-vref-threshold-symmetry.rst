=====================================================
model: vref below the eye centre on the mended law
=====================================================

With the model trained on the mended rx_slicer's measured laws (``signoff
sim signoff/biaxo.toml model --corner C`` at commit 5376d33), vref ends 7.0,
5.4 and 8.9 mV below the eye centre at tt, slow and fast, against the 3 mV
of the eye budget. Before the laws were measured the model put it 3.2, 0.3
and 0.6 mV below. The logic bench (``signoff sim signoff/biaxo.toml logic``
at commit af5ce72) fails three cases on the mended laws. Its vref_law_slow
case, on the typical model with the error sampler's laws at slow, ends 8.9
mV below the eye centre, and its bring-up ends with vref 4.7 mV below the
pad's mean, over that check's 4.0 mV. The same bench with the typical set
of the former cell (commit 5376d33) ended the case 6.8 mV below the centre.

1. Cause
========

The mended threshold law rises at every carry, but its half above code 64 is
21 to 23 % steeper than its half below (144.4 against 118.4 mV over 32 codes
at tt). vref_engine centres the codes of the mean '1' and '0' levels on 128,
which puts the centre of the two levels about half that difference above
the threshold at code 64.

2. Fix
======

The threshold DAC became sign and magnitude (design note on the threshold
DAC across its carries): code 64 + k puts k units on r and code 64 - k puts k
units on p, so the level codes either side of 64 see the same load on s. On
laws measured from that cell, the logic bench at commit dae923f ended
vref_law_slow 2.3 mV from the eye centre, and all 23 cases passed, the
bring-up and zero_coupling among them.

3. Training at fast
===================

The same run at fast took 66,048 UI of training, over the specification's
65,536 UI, where the run before the laws took 59,520 UI. Only this run was
made. The logic's training changes on its own branch were not merged here.

4. Zero coupling
================

The logic bench's zero_coupling case, which trains with the neighbours'
coupling set to zero and expects every canceller code within one step of 32,
ended with a0 at 30 at commit af5ce72, and with a1 at 30 on the former
cell's typical set (commit 5376d33). The bench was not run here on the set
without measured laws, and the cause was not separated by a run.
