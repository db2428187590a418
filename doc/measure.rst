=================
Lane measurements
=================

The lane bench simulates the whole slice in ngspice, writes the waveforms
with ``wrdata`` and measures them with the functions of ``biaxo.measure``.
The sent data comes from ``biaxo.prbs``. Every function is plain NumPy and
works on the simulator's own time grid with linear interpolation between
points. A measurement that cannot be made raises an exception and never
returns a default value.


1. Test patterns
================

``prbs(order, count, seed=None)`` returns ``count`` bits of a Fibonacci LFSR
sequence as a ``uint8`` array. The output is the bit shifted out of the
register, so the first ``order`` bits are the seed, most significant bit
first. The seed defaults to all ones, and a seed of 0 is refused because it
locks the register. The supported polynomials are given in the table below.

=====  ===================  ======
Order  Polynomial           Period
=====  ===================  ======
7      x^7 + x^6 + 1        127
9      x^9 + x^5 + 1        511
11     x^11 + x^9 + 1       2047
15     x^15 + x^14 + 1      32767
=====  ===================  ======

PRBS7 from the all-ones seed starts ``1111111 0000001 0000011 0000101``.


2. Waveform files
=================

``read_wrdata(path, names)`` reads a file written after ``set
wr_singlescale`` and ``set wr_vecnames``. The first line holds the vector
names, starting with ``time``, and each further line holds one time point.
Names are matched exactly as ngspice writes them (``v(xrx.q)``,
``i(vdd_slice)``). The result is a dict of arrays keyed by ``time`` and by
each requested name.

The file is refused for the defects listed below.

================================================  ======================
Defect                                            Exception
================================================  ======================
File does not exist                               ``FileNotFoundError``
File empty, or header but no data rows            ``ValueError``
First line does not start with ``time``           ``ValueError``
Requested name not in the header                  ``ValueError``
Header repeats a name                             ``ValueError``
Row with more or fewer fields than the header     ``ValueError``
Field that is not a number, NaN or inf            ``ValueError``
Time not strictly increasing, or one point only   ``ValueError``
================================================  ======================


3. Sampling instants and decisions
==================================

The sampling instants are the crossings of the receiver's sampling clock
through VDD/2, on both edges because the slicers sample on the rising and
the falling edge of the 1 GHz clock. ``crossings`` interpolates linearly
between the two grid points on either side of each crossing. A point
exactly at the level counts as above it.

A slicer output is read at each instant by linear interpolation and turned
into a decision by ``digitise``. The thresholds are given in the table
below.

=========================  =========
Sampled value              Decision
=========================  =========
above 0.7 VDD              1
below 0.3 VDD              0
0.3 VDD to 0.7 VDD         undecided (-1)
=========================  =========

An undecided decision counts as a bit error in the compare.


4. Bit compare
==============

``compare(sent, received, skip)`` drops the first ``skip`` decisions,
which cover the start-up of the slice, and compares the rest in time order
with every window of the same length in the sent sequence. The sent
sequence is longer than the received one, normally PRBS7 repeated. The
offset ranges from 0 to the sent length minus the compared length, and
received bit ``skip + k`` is compared with sent bit ``offset + k``. The
stream is never inverted. The offset with the fewest errors is kept. A
received bit is an error when it differs from the sent bit or is
undecided.

The alignment is found when two conditions hold:

* the fewest errors are at most 1/8 of the bits compared, and
* every offset that reaches the fewest errors sees the same sent window.

Offsets a whole number of periods apart in a repeated sequence see the same
window and count as one alignment, and the lowest of them is reported.
When the alignment is not found, every compared bit is reported as an error
and the offset is -1, so that a broken or inverted lane can never pass with
zero errors. An empty compare, or more bits to compare than were sent,
raises.


5. Eye height
=============

The eye height is taken at the slicer input, the pad voltage minus the
slicer reference, read at each sampling instant. It is the lowest value
among samples whose sent bit is 1 minus the highest value among samples
whose sent bit is 0. A closed eye gives a negative height. The samples must
include at least one sent 1 and one sent 0.


6. Eye width
============

The eye width is taken at the slicer reference, from the same run and the
same sampling instants as the eye height. The reference can be a fixed
voltage or the simulated reference node, so that ripple on it is included.
At each instant the pad must be
on the side of the reference that its sent bit calls for (above for 1,
below for 0), or the width is 0. The left margin of an instant is the time
since the pad last crossed the reference, and the right margin the time to
its next crossing. Each margin is capped at one UI, which a run of equal
bits reaches. The width is the smallest left margin plus the smallest
right margin, in UI.

For NRZ with every crossing at one phase this gives exactly 1 UI, and with
crossings spread over a range of phases it gives 1 UI minus that range,
which is the width of the folded eye. A pattern without transitions gives
2 UI. Every sampling instant must lie at least one UI from both ends of the
waveform, so that a margin is never cut short by the end of the data.


7. Energy per bit
=================

The energy is the mean current delivered by the slice's own supplies over
the window [t_start, t_stop], times VDD, divided by the bit rate of
2 Gb/s. The current is positive when the supply delivers power, so the
bench passes the negated ngspice source current. The mean is the
trapezoidal integral over the simulator's own time grid, with the window
ends interpolated, divided by the window length. The window must lie
within the data and should cover a whole number of UI after start-up. A
negative mean raises, because it points to a reversed current sign.


8. Function summary
===================

The functions used by the lane bench are listed below.

=====================================================================  ========================================
Function                                                               Returns
=====================================================================  ========================================
``prbs(order, count, seed=None)``                                      ``uint8`` array of ``count`` bits
``read_wrdata(path, names)``                                           dict of name to float array
``crossings(t, v, level, direction="both")``                           array of crossing times (s)
``sampling_times(t, clock, vdd, direction="both")``                    array of clock crossings at VDD/2 (s)
``sample(t, v, times)``                                                array of interpolated values
``digitise(values, vdd)``                                              ``int8`` array of 1, 0 or -1
``compare(sent, received, skip=0)``                                    ``Comparison(errors, bits, offset)``
``eye_height(sample_values, bits)``                                    float (V)
``eye_width(t, v, reference, sample_times, bits, ui)``                 float (UI)
``energy_pj_per_bit(t, current, vdd, bit_rate, t_start, t_stop)``      float (pJ)
=====================================================================  ========================================

``Comparison`` is a named tuple, and its ``found`` property is true when
the offset is 0 or more.
