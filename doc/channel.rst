=======
Channel
=======

1. Design
=========

The channel is the project's own coupled RLGC model of three fine-line
microstrip lines on an organic package, 25 mm long. Aggressor A, the victim
and aggressor B lie side by side in that order, with the victim in the
middle. No compliance with any standard is claimed, and the cross-section is
a design choice, not measured data.

One table of per-unit-length data in ``biaxo/channel.py`` gives both views
of the channel. The SPICE ladder ``channel/ladder.sp`` is used by the lane,
and a six-port scikit-rf network is used by the model. The network is
computed from exactly the impedance and admittance that the ladder's
branches realise, so the two differ only by the ladder's discretisation.
Every end of every line carries 200 fF of pad and ESD capacitance, inside
the subcircuit and inside the network.

.. image:: img/channel.png

The figure is made by ``python3 -m biaxo.channel --plot doc/img/channel.png``.
It shows the victim's insertion loss with the FEXT of each neighbour in a
50 ohm system, and the FEXT at the victim's far pad for a step on A with
60, 80 and 120 ps edges.

2. Cross-section
================

The lines represent the cross-section in the following table.

=============================  ===========
Dimension                      Value
=============================  ===========
Line width                     4 um
Spacing                        2.5 um
Copper thickness               3 um
Build-up film under the lines  3.5 um
Film permittivity              3.5
Solder resist over the lines   none
Length                         25 mm
=============================  ===========

The cross-section is set by three requirements. The lines must be close to
the 50 ohm terminations at both ends, so the victim's self impedance
sqrt(L/C) is 52.4 ohm and the outer lines' is 55.9 ohm. The victim's loss
at 1 GHz must be 4 dB +-0.5 dB, which fixes the copper area. Each
neighbour's FEXT must peak at 5 % or more of its far-pad swing for the pad
edge that the edge code gives at each corner. The narrow spacing and the air above the lines keep the lines
strongly and unequally coupled, so the FEXT is large and inductive.

L and C are taken from a two-dimensional finite-difference solution of
Laplace's equation over the cross-section, once with the film and once in
air (L is the inverse of the air capacitance over c squared). The solution
agrees with the closed-form microstrip formulas of Hammerstad and Jensen
within 2 % for a single line. The solver is not part of the project.

3. Per-unit-length data
=======================

The inductance matrix is given in the following table (nH/m, lines in the
order A, V, B).

=====  =====  =====  =====
L      A      V      B
=====  =====  =====  =====
A      291    112.5  52.2
V      112.5  279    112.5
B      52.2   112.5  291
=====  =====  =====  =====

The capacitance is a Maxwell matrix, given in the following table (pF/m).
The victim's capacitance to ground is 56.7 pF/m and the outer lines' is
69.5 pF/m.

=====  =====  =====  =====
C      A      V      B
=====  =====  =====  =====
A      93.2   -22.5  -1.2
V      -22.5  101.7  -22.5
B      -1.2   -22.5  93.2
=====  =====  =====  =====

The coupling coefficients that follow from these matrices are 0.39 (L) and
0.23 (C) between neighbours. The three modes have effective permittivities
of 1.72, 2.03 and 2.75.

The series resistance and the dielectric loss follow the laws in the next
table. The internal impedance is the causal form of a square-root skin
resistance, whose internal reactance equals its resistance.

===========================  ==============================================
Quantity                     Law
===========================  ==============================================
Internal impedance (ohm/m)   1433 + 578 (1 + j) sqrt(f / 1 GHz) M
Dielectric conductance       G(f) = 2 pi f C tan(delta), tan(delta) = 0.015
Pad and ESD capacitance      200 fF at each of the six pads
===========================  ==============================================

The DC part is the copper of a 4 um by 3 um line, and the skin coefficient
is set for a loss of 4.0 dB at 1 GHz. The return currents of lines this
close share the plane, so the skin part is a matrix. M has 1 on its
diagonal, 0.50 between neighbours and 0.29 between A and B. These ratios
come from the resistance matrix of Wheeler's incremental-inductance rule on
the same field solution, which gives 1110 ohm/m for one line at 1 GHz in
the full skin regime. The DC part has no mutual term. The dielectric loss is
applied to each line's capacitance to ground, and the coupling capacitances
are lossless.

Note that a diagonal skin resistance is not a safe simplification here.
With 4 dB of mostly copper loss on 50 ohm lines the resistance is close to
the line's reactance at 1 GHz, and without the mutual term the coupling
below 1 GHz looks capacitive. The model then shows a positive FEXT lobe
about 80 ps after the victim's arrival that the physical lines do not have.

4. Branch fits
==============

Every segment realises the internal impedance with a series resistor and
three parallel R-L sections, and the dielectric with a shunt capacitor and
two series R-C sections. The corner frequencies are fixed in the table and
only the section values are solved for (non-negative least squares), so the
generated values do not depend on an optimizer's path. The fitted values per
metre of line are given in the following table.

======================  ==================  ==============================
Section                 Corner              Values
======================  ==================  ==============================
Skin 1                  30 MHz              224.4 ohm, 1.1905 uH
Skin 2                  1.4 GHz             985.73 ohm, 112.06 nH
Skin 3                  35 GHz              6405 ohm, 29.125 nH
Dielectric shunt        none                0.9655 C_g
Dielectric 1            250 MHz             0.033067 C_g, time constant 637 ps
Dielectric 2            8 GHz               0.033067 C_g, time constant 19.9 ps
======================  ==================  ==============================

The skin values are those of one line, and every section carries the
matrix M. C_g is the line's capacitance to ground. The R of a dielectric section is
its time constant divided by its capacitance. The shunt part is set so that
the capacitance at 1 GHz equals the table's value.

The fits meet the laws to the accuracy in the next table, which
``tests/test_channel.py`` checks.

=============================================  ==================  ==========
Fit                                            Band                Max error
=============================================  ==================  ==========
Internal impedance, relative to the law        10 MHz to 20 GHz    7 %
Loss tangent, relative to 0.015                100 MHz to 20 GHz   25 %
=============================================  ==================  ==========

Below 100 MHz the realised loss tangent falls off (0.0013 at 10 MHz), where
the dielectric loss is negligible beside the copper.

5. Ports
========

The subcircuit is ``biaxo_channel``, with node 0 as its reference. Its ports,
which are also the ports of the network in the same order, are given in the
following table.

=====  ========  =========================
Order  Port      Meaning
=====  ========  =========================
1      a_near    aggressor A, driver end
2      v_near    victim, driver end
3      b_near    aggressor B, driver end
4      a_far     aggressor A, receiver end
5      v_far     victim, receiver end
6      b_far     aggressor B, receiver end
=====  ========  =========================

6. Ladder
=========

The ladder has 20 pi segments of 1.25 mm. Each segment of each line holds
the DC resistor, the three skin sections and the external self inductance,
and the three inductances of a segment are joined by K elements (0.395
between neighbours, 0.179 between A and B). The inductors of each skin
section are joined by K elements with the coefficients of M. The section's
resistance matrix is realised as its conductance matrix, with a resistor on
each line and a voltage-controlled current source for every off-diagonal
term. Each node carries the shunt
capacitor and the two dielectric sections of each line to node 0, and the
coupling capacitors between the lines, with half weight at the two ends.
The pad capacitors sit on the six ports.

The element count is given in the following table.

===================  =====
Element              Count
===================  =====
Resistors            366
Inductors            240
Capacitors           258
K elements           240
Controlled sources   360
Total                1464
===================  =====

The file is written by
``python3 -m biaxo.channel --ladder channel/ladder.sp --segments 20``, and
its first lines say so. It must not be edited by hand.

7. Network
==========

``network(frequencies)`` solves the multiconductor line exactly. The chain
matrix of the whole length is the matrix exponential of the per-unit-length
Z and Y, both taken from the fitted branches. It is turned into a six-port
Y matrix, the pad capacitances are added, and the result is converted to S
parameters in a 50 ohm reference.

Time-domain figures use the same network. A Norton current into a pad with
50 ohm to the supply is a 50 ohm source with an incident wave of 25 ohm times
the current, so every pad voltage follows from one column of S. The
transform runs on a 2 ps grid over a 32.768 ns window.

8. Figures
==========

The test setup drives one line at its near end as the transmitter does, with
an 8 mA current sink stepped with a linear edge into a 50 ohm termination to
the supply. Every other pad is terminated 50 ohm to the supply. The
aggressor's swing is its settled (DC) swing at its own far pad, 147.2 mV.
The network's figures are given in the following table, made by
``python3 -m biaxo.channel --report``.

=======================================  =========
Figure                                   Value
=======================================  =========
Victim insertion loss at 1 GHz           4.00 dB
Victim insertion loss at DC              2.66 dB
Victim insertion loss at 2 GHz           5.04 dB
Victim delay, 50 % to 50 %, 60 ps edge   152 ps
=======================================  =========

The loss rises monotonically to 5 GHz, because the lines are matched to
their terminations.

The FEXT peak at the victim's far pad, over the aggressor's far-pad swing, is
given in the following table for both neighbours. The time is taken from
the 50 % point of the aggressor's drive. The ladder's values come from
ngspice transients of ``channel/ladder.sp`` with the same drive, as run by
``python3 -m pytest tests/test_channel.py`` for the 60 and 80 ps edges.

==================  =========  =========  ===========
Edge (20-80 %)      Network    Ladder     Peak time
==================  =========  =========  ===========
50 ps               -10.25 %   -10.21 %   152 ps
60 ps               -8.74 %    -8.74 %    162 ps
80 ps               -6.87 %    -6.88 %    178 ps
100 ps              -5.83 %    -5.85 %    196 ps
120 ps              -5.21 %    -5.24 %    212 ps
==================  =========  =========  ===========

A and B give the same values, because the cross-section is symmetric. The
sign is negative because microstrip FEXT is mostly inductive, so the victim
moves against the aggressor's edge. The main lobe follows the derivative of
the aggressor's edge at the far pad and is over within about 150 ps. It is
followed by a slow tail of about -3 % at 400 ps that decays to -2 % at
800 ps, where the coupled inductance still carries current through the
line resistance.

The FEXT peak stays at 5 % or more for linear edges up to 130 ps (20-80 %).
Below about 63 ps the FEXT at the victim's samples asks more than a
canceller tap's 10 % of the main tail, so the least-squares canceller codes
of ``tools/lane_codes.py`` come within 4 codes of an end code. The pad edge
must therefore lie between 63 and 130 ps, and the data mux's edge code puts
it there at every corner (the tx_driver datasheet, Section 5). The channel
test holds the pad edges that the tx_driver testbench measures at the chosen
code of each corner to both limits.

The victim's pulse response to one 500 ps, 8 mA pulse with 30 ps (20-80 %)
edges peaks at 140.3 mV, 584 ps after the pulse's first 50 % point, with
post cursors of 1.9 mV, 0.5 mV and 0.4 mV. The ladder's transient agrees
with the inverse FFT of the network within 0.99 % of that peak at every
time point (``python3 -m pytest tests/test_channel.py``, limit 2 %).

9. Python interface
===================

The functions that the lane and the model use are listed in the following
table. Times are in seconds and voltages are deviations from the supply.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``table()``
     - the per-unit-length table as a dict
   * - ``network(frequencies)``
     - six-port ``skrf.Network``, 50 ohm reference
   * - ``s_matrix(frequency)``
     - S as an array of shape (F, 6, 6)
   * - ``insertion_loss_db(frequency)``
     - victim loss (dB)
   * - ``delay_s(edge_20_80_s=60e-12)``
     - victim delay, 50 % of the drive to 50 % at the far pad
   * - ``pulse_response(port=1, width_s=500e-12, edge_20_80_s=30e-12, start_s=1e-9, current_a=8e-3)``
     - time and the six pad voltages for a Norton current pulse into one pad
   * - ``step_response(port=1, edge_20_80_s=60e-12, start_s=1e-9, current_a=8e-3)``
     - the same for a step (first half of the window)
   * - ``pad_voltages(current, port=1)``
     - the six pad voltages for any sink current sampled on ``time_grid()``
   * - ``settled_swing(port=0, current_a=8e-3)``
     - DC swing at the driven line's own far pad
   * - ``fext_peak_ratio(edge_20_80_s=60e-12, aggressor="a")``
     - signed FEXT peak at the victim's far pad over the aggressor's far-pad swing
   * - ``signed_peak(values)``
     - the sample of largest magnitude, with its sign
   * - ``ladder_text(segments=20)``
     - the ladder file as text

10. Limits of the model
=======================

The mutual skin resistance is a high-frequency estimate. It is applied with
the same ratios at every frequency, and the DC resistance has no mutual
part. The dielectric loss of the coupling capacitance is left
out. Only one temperature and one process point are modelled, so the channel
is the same at every corner.
