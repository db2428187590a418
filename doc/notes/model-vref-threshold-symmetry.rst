=====================================================
model: vref below the eye centre on the mended law
=====================================================

With the model trained on the mended rx_slicer's measured laws (``signoff
sim signoff/biaxo.toml model --corner C`` at commit 5376d33), vref ends 7.0,
5.4 and 8.9 mV below the eye centre at tt, slow and fast, against the 3 mV
of the eye budget. Before the laws were measured the model put it 3.2, 0.3
and 0.6 mV below. The logic bench's vref_law_slow case, on the typical model
with the error sampler's laws at slow, ends 6.8 mV below the centre.

1. Cause
========

The mended threshold law rises at every carry, but its half above code 64 is
21 to 23 % steeper than its half below (144.4 against 118.4 mV over 32 codes
at tt). vref_engine centres the codes of the mean '1' and '0' levels on 128,
which puts the centre of the two levels about half that difference above
the threshold at code 64.

2. Fix
======

Not found yet. The routes not tried are a threshold DAC whose two halves
carry equal gain (the 64-unit block on p against the units on r), and a
centring step that takes the level codes through the measured law rather
than about code 64.

3. Training at fast
===================

The same run at fast took 66,048 UI of training, over the specification's
65,536 UI, where the run before the laws took 59,520 UI. Only this run was
made. The logic's training changes on its own branch were not merged here.
