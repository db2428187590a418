.. ==============================================================================
.. rx_slicer-threshold-carry.rst  threshold DAC across its carries
.. ==============================================================================

rx_slicer: threshold DAC across its carries
===========================================

The error sampler's threshold DAC stepped back at mid-scale. With its code
pins on ideal sources it gave +44.1 mV at code 63 and +0.05 mV at code 64 at
tt, so the lower half of the law lay about 11 codes too high. The 64-unit
block on p took its switch gates from an n=8 inverter, and the six low bits
had their switch gates on the code pins. As p and r fall in a decision, the
switches' gate charge pulls those gates down, and a gate that is held weakly
lets its units conduct less. The testbench measured codes 0, 64 and 127 only,
so the law looked linear. The logic centres vref where the two level codes
add up to 128, so a law that bends at 64 moves vref off the centre of the eye.

Cause, as measured
------------------

The testbench now drives every code pin through the kit's sg13g2_buf_1 with
10 fF, as the placed logic does, and measures the threshold at the carries.
On the cell before the change an earlier state of that testbench (every
search away from code 64 over 0.2 V about the nominal threshold) gave the
following thresholds in mV. These were scratch runs, and their folders are
not kept. "Missed" marks a code whose successive approximation was led
astray, so that its ramp saw decisions of one kind only.

========== ======== ======== ======== ======== ======== ======== ========
Corner     0        31       32       63       64       95       96
========== ======== ======== ======== ======== ======== ======== ========
tt         -224.6   -97.8    -124.4   -10.6    +1.8     missed   +107.6
slow       -238.6   -105.2   -131.3   missed   +1.8     +135.8   +114.6
ss -40 C   -144.7   -62.9    -83.6    -9.4     +1.0     +83.2    +65.3
========== ======== ======== ======== ======== ======== ======== ========

With the logic's driver in place of an ideal source, the 32-unit bit on its
bare pin stepped back by 18 to 27 mV at the 31/32 and 95/96 carries, and code
127 fell from +262.9 to +214.6 mV at tt.

Fix
---

Every bit drives its switch gates through a local buffer whose second
inverter is scaled with the unit count (n = 1 to 32, the first inverter at
most an eighth of that), and the 64-unit block through inverters of n = 2, 8
and 64. The steps across 31/32 and 95/96 are then 0.86 to 1.06 mean steps
at every corner and crossing, and the law rises at every code measured
(commit a83f3d3, results in the datasheet). With the 64-unit block on an n=8
inverter again, code 63 returns to +38.0 mV against +0.02 mV at code 64 at
tt, and the step across 63/64 is -9.9 mean steps (the fault
rx_slicer_thr_carry).

The step across 63/64 stays smaller than the others: 0.67 mean steps at tt,
0.503 at slow, 0.65 at fast, 0.69 at ss, 1.14 V, -40 C and 0.51 at ff,
1.14 V, 125 C. The two lowest are within the search's resolution of the 0.5
of the row. Near code 64 the lower half of the law is flatter than the upper
half (3.6 mV a code from 48 to 63 against 4.8 mV from 64 to 79 at tt),
although both halves span about 259 mV, and the thresholds at the lanes' level
codes are centred 4 to 12 mV above that of code 64. Both follow from the
offset-binary structure. At code 63 the 64 units on p and 63 on r all
conduct, at code 64 none does, and the comparator's gain for a unit of
imbalance is not the same in the two states.

Sign and magnitude
------------------

A first sign-and-magnitude version shared each bit's units between a switch
to r and a switch to p. At slow and at ss, 1.14 V, -40 C its carry steps were
0.92 to 1.36 mean steps, but at tt the searches at codes 31, 32 and 96 ended
more than 5 mV from the threshold, and it was set aside before its cause was
separated by a run.

The cell now holds a separate set of units for each side. Each bit has n
units on r, switched by the bit and th6 through a nand and an inverter
scaled with n, and n units on p, switched by the bit's complement and the
complement of th6 in the same way, and one more unit on p is switched by the
complement of th6 alone. Code 64 + k then puts k units on r and code 64 - k
puts k units on p, so the two level codes either side of 64 see the same load
on s. The rx_slicer testbench (`signoff sim signoff/biaxo.toml rx_slicer
--corner tt`, then slow and fast, schematic, commit in the datasheet) found
every threshold, with steps across the carries of 0.95 / 1.27 / 0.95 mean
steps at tt, 0.91 to 1.17 at slow and 1.06 to 1.26 at fast. The lane codes
of the sign-off run at 20fd56f (79 and 48 at tt) add up to 127, one code
short of the 128 that the logic centres on, and their thresholds centre 2.0
to 2.3 mV below that of code 64, half a step. The bench costs 540 CPU s a run
at tt against 364 s for the offset-binary cell with scaled drivers.

The planted fault rx_slicer_thr_carry puts bit 5's two 32-unit blocks on an
n=1 inverter. There the step across 31/32 is -19.8 mean steps at tt. With
an n=8 inverter, the size that the 64-unit block had, the threshold at one
code left its search ramp, so the run gave no figure instead of a miss.
