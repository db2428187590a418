.. ==============================================================================
.. model.rst  pulse-response model of the lane
.. ==============================================================================

=====
Model
=====

1. Design
=========

The model is a NumPy pulse-response model of one lane: the victim slice, its
two neighbours and the coupled channel. Every current that the drivers put on
the near pads is a step response taken from block simulations at the corner,
and the channel carries it to the victim's far pad through the scikit-rf
network of the channel section. The model answers the logic bench word by word
(``biaxo.model.Lane``), gives the eye at the lane's sampling instants for the
comparison with transistors (``eye_height_at``), and prints the figures of the
trained lane (``report``). It is deterministic for a given seed.

1.1 Drivers
-----------

Each driver is a Norton source: a sink current on its near pad in parallel
with its own output resistance and capacitance. With the victim's data d, the
post tap's data dd and the canceller taps' data x (a, ad, b, bd), the sink
current is

   i(t) = I_main (1 - d) + sum over taps [ I_0(P) + L(P) x ]

where each change of a data signal follows the step shape measured for it,
P is the tap's code, I_0(P) the tap's current on the pad with x at 0 and L(P)
the tap's law (Section 2.1), the current that x = 1 adds. An ideal tap has
I_0 = (63 - P) u and L = (2P - 63) u. The model weights the tap's unit step
by L(P) / u, and the mean pad level takes the ideal I_0. Data 1 steers the
main tail into the replica, so the pad is high, and a tap whose code rises
lowers the pad while its data is 1.
The main pair has one shape for a rising and one for a falling data edge, and
the taps share the post tap's shape. Every current scales with the tail trim
as I_main(T) / I_main(32), because the taps take their tail from the same vbn.

The canceller taps' data switches with d at the driver pins, the post tap's
data one UI later (plus the measured lag of the dd mux), and each neighbour's
own driver, a copy of the victim's with the same post code, half a UI after
the victim at its pad. That launch skew is a parameter of ``Slice`` and
``Lane`` (``skew``, 250 ps unless given), which the sweep of Section 6 moves.

1.2 Channel
-----------

With Y_ch the six-port admittance of the channel network (pads included), the
node voltages are

   V(f) = -Z(f) I(f),   Z = (Y_ch + G_ends + j 2 pi f C_out)^-1

where G_ends holds the drivers' output conductance at the near pads, the
receiver's termination at the victim's far pad and the lane bench's 50 ohm at
the neighbours' far pads, and C_out the drivers' output capacitance at the
near pads. Each step response is found on a 1 ps grid over 16.4 ns from the
spectrum of the current's derivative. The network at 1 kHz stands for DC.

1.3 Receiver
------------

The slicer sees the far pad through its aperture, a Gaussian window whose
quartiles lie the measured aperture width apart, centred the aperture delay
after the clock's mid-swing. Its input is the pad's deviation from its mean
less vref's offset from that mean:

   v_in = v_pad - (vref(code) - pad mean),   pad mean = -Re Z(0) I_mean

with I_mean = (I_main + 5 x 63 u) / 2 on each line, and vref(code) the
vref law of Section 2.1. A sampler decides 1 when

   v_in + n > offset + T(trim) - T(32) [+ H(threshold) - H(64)]

where T is the sampler's trim law, H the threshold law (Section 2.1), the
bracket belongs to the error sampler and n is Gaussian noise of the stated
rms. With the calibration switch closed the input is zero. The even and odd
samplers are the data slicer (rx_slicer_data), and the offset, the trim law,
the aperture and the noise are its own. The error sampler is rx_slicer, with
the threshold DAC, and takes its own trim law.

The even and error samplers take bit k at

   t_k = k UI + t_cross + ((t_q + t_clk(duty, D_in) + t_ap) mod UI)

from the victim's d crossing of bit 0, where t_cross is the far pad's mean
crossing for a 0101 pattern, t_q the forwarded clock's rising edge after that
crossing (half a UI, as the clock arrives in quadrature), t_clk the RX clock path's delay at the duty code and the input
duty D_in (Section 2), and t_ap the aperture delay. The odd sampler takes the
next bit D x 2 UI later, D being the duty at the slicer pins for the duty
code and the input duty. Each sample gets a Gaussian jitter of the stated
rms.

The sample of bit k sums, over every source s, its data changes times its
step response:

   v_k = sum_s w_s [ sum_m dx_s(k - m) g_s(t_k - (k - m) UI - t_s) + x_s(k - M - 1) g_s(inf) - g_s(inf) / 2 ]

with lags m from -3 to M = 24, the rising or falling step g_s chosen by the
sign of the change, and w_s the source's weight (1, or the tap weight L(P) / u).
In the word model the next word's bits are not known yet, so the last bits of
a word see no pre-cursor change.

The comparator decides 1 when I_main(T) R_rep - V_ref + offset +
(cmp_trim - 32) x step + n is positive. The duty detector decides 1 when the
duty at the slicer pins is above its straight trip with swap low, and below
its swapped trip with swap high. A detector that reads the duty o % high has
the trips 50 - o and 50 + o %, and an ideal one 50 and 50 % (the default).
A detector whose q falls as the spacing grows has a sense of -1 (option
duty_sense, +1 by default), and every decision is then inverted.

1.4 Statistical eye
-------------------

The statistical eye uses the linear cursors of each stream (the mean of the
rising and falling steps) with random independent data. The density of ISI,
FEXT and noise at a phase is the inverse transform of

   Phi(w) = prod over cursors c (but the main one) of cos(w c / 2) x exp(-(w sigma_n)^2 / 2)

on 0.1 mV bins, and the error rate at a threshold is half the chance of a 1
below it plus half the chance of a 0 above it. Random jitter averages the rate
over neighbouring phases with a Gaussian weight. The transform leaves a floor
near 1e-16, so rates below 1e-15 are not resolved, and the driver's duty-cycle
distortion is left out of the statistical eye (it is in the pattern eye).

1.5 FEXT suppression
--------------------

FEXT suppression is 10 log10(P_mid / P_trained), where P is the mean square of
the FEXT at the victim's even and odd sampling instants over 2047 bits of
PRBS9 on neighbour A and PRBS11 on neighbour B, with every canceller code at
mid code 32 for P_mid and at the trained codes for P_trained. The FEXT there
is the sum of both neighbours' drivers and the four canceller taps.

2. Parameters
=============

The parameters come from ``biaxo.blockruns.measure``, which simulates the
blocks at the corner in ngspice through the sign-off header and netlist (one
thread a run) and writes ``model_params.json``. The runs are given in the
following table.

=========  ===================================================================  ==========================================
Run        Deck                                                                 Parameters
=========  ===================================================================  ==========================================
driver0-3  tx_bias, two tx_mux_cml at edge code 0 to 3 fed by a CML clock       main current and its rising and falling
           through 293 ohm and by inverters sized as the serialiser             shapes, post tap shape, dd lag, output
           outputs, tx_driver with every tap at code 63, pad held at its mean   resistance and capacitance (.ac at 1 and
           by a source; d and dd each step up and down once                     3 GHz)
tail       tx_bias and tx_driver with d at 1, operating points at trim codes    replica drop against the trim, replica
           0, 8, 16, 24, 31, 32, 40, 48, 56, 63 (interpolated between), 1 mA    resistance, each tap's unit and law
           into rep, each tap's data raised alone, then each tap at codes 0,
           31, 32 and 63 with its data low and high
front      rx_front at every vref code                                          vref against vdd, termination
slicer     six rx_slicer_data and twelve rx_slicer on one clock through 100     first pass of every sampler law point,
           ohm, inputs through 25 ohm a leg at vdd - 0.15 V: ramps over 24      aperture delay and width
           cycles at each law point in a wide window; input steps swept past
           the clock edge in 5 ps steps on rx_slicer_data
law        the same ramps over 24 cycles, each across the first pass's          sampler trim and threshold laws, data
           resolution plus 4 mV either side of its first-pass threshold,        slicer offset
           code pins driven by the logic's buffers
noise      rx_slicer_data held as a preamplifier by a DC clock (0.40 to 0.70    input noise density at 1 GHz, taken over
           V), .noise at each level, SPARSE solver                              1 / (2 x aperture width)
clock      rx_clk with its dividers in reset, cks loaded by an rx_slicer_data   duty at the slicer pins against the code
           and an rx_slicer and cksb by an rx_slicer_data (inputs 4 mV apart    at each input duty, delay from the
           at the pad's mean), and 18 fF on each for the duty detector,         source's mid-swing to cks
           rx_des and wire, as in the rx_clk testbench; forwarded clock
           through 100 ohm at 50 % (codes 0, 16, 28, 31, 32, 48, 63), 42 % and
           58 % (codes near their corrections), duty pins driven by the
           logic's buffers
=========  ===================================================================  ==========================================

The clock run gives the delay at seven codes for 50 % input, and at the three
codes near each correction for 42 and 58 % input. At another input duty the
model adds to the 50 % table the difference of the nearer table from it,
held at that table's end values beyond its codes and scaled linearly from 0 at
50 % to the whole at 42 or 58 %. The sampling instants therefore move with the
duty code that the logic finds and with the input duty itself. A set written
before the tables at 42 and 58 % were kept uses the 50 % table at every input.

The comparator tx_calcmp is not built. Its reference drop is taken as iref in
80 replica units (8 mA x R_rep), its offset as 0, its trim step as 1 mV and
its noise as the slicer's. The canceller taps are cells identical to the post
tap and their bench sources reproduce the data mux's edge, so they share the
post tap's shape. t_q is read from the lane bench's settings.

2.1 Code laws
-------------

Every calibration loop of the slice closes on a code law, and the model
takes each law as measured at the corner, piecewise linear between the
measured codes (``biaxo.model.law``). No law is taken from a mean step, so
a carry that steps back or a curved law reaches the logic as it is. The
laws and their measured codes are given in the following table.

====================  ============================  ========================================  ==========
Law                   Output                        Codes measured                            Run
====================  ============================  ========================================  ==========
Threshold H           error sampler's threshold     0, 31, 32, 63, 64, 65, 95, 96, 127        law
                      at trim 32 (mV)
Trim T, data slicer   threshold (mV)                0, 31, 32, 63                             law
Trim T, error         threshold at threshold 64     0, 31, 32, 63                             law
sampler               (mV)
Taps L (post, a0,     sink current that the tap's   0, 31, 32, 63                             tail
a1, b0, b1)           data adds (uA)
vref                  vref below vdd (mV)           every code                                front
Duty                  duty at the slicer pins (%)   0, 16, 28, 31, 32, 48, 63 at 50 % input   clock
Tail trim             main tail (mA)                0, 8, 16, 24, 31, 32, 40, 48, 56, 63      tail
====================  ============================  ========================================  ==========

Each law holds code 0, both sides of its major carries and full scale. In
the slicer, law, tail, front and clock runs every code pin of the measured
block is driven as the placed logic drives it: a kit sg13g2_buf_1 on its own
supply at the corner's vdd, fed by an ideal source, with the flow's 10 fF of
output load. The code pins of the driver runs, of the aperture and noise
samplers and of the samplers that load the clock run stay tied to the rails,
because those runs measure no law.

The drive matters to the threshold DAC. Its switch gates bounce with r and
p through the buffers' output resistance, and the bounce grows with the
switches' width, so the law differs from the one measured with tied pins.
At tt (schematic) code 63 lies at -10.8 mV and code 127 at 213.9 mV with the
buffers (the typical set), and at +42.1 and 260.9 mV in a first pass with
tied pins.

The sampler laws come from two passes, because the threshold DAC is not
known to be linear before it is measured. The first pass ramps each law
point over 24 cycles across a window of 180 mV about a 4.2 mV step (50 mV for
the trim ends), which places it within half its 7.5 mV resolution. The
second pass ramps each point across that resolution plus 4 mV either side of
the first pass's threshold, so each law point is read to about 0.5 mV.

The mean steps of the parameter set (threshold_step_mv, trim_step_mv,
err_trim_step_mv) are each law's full-scale span over its codes. The logic
bench sizes its out-of-range offsets from them, and the model itself reads
only the laws.

The typical set in tests/cases/model_tt.json (the mended rx_slicer, commit
af5ce72) is made by
``python3 -m biaxo.blockruns --corner tt --out tests/cases/model_tt.json``,
which builds its own header from the kit and the corner table when it runs
outside the sign-off command, and carries a field saying so.

3. Noise and jitter
===================

The model assumes the noise and jitter in the following table. Both are
printed with its figures (model.noise_mv_rms, model.jitter_ps_rms).

==============================  ========================================================  =========================
Quantity                        Source                                                    Value
==============================  ========================================================  =========================
Sampler input noise (rms)       .noise of rx_slicer_data, white over 1/(2 aperture)       per corner, Section 5
Comparator noise (rms)          taken equal to the sampler's                              per corner
Sampling jitter against data    assumed, not simulated                                    2.0 ps rms, Gaussian
Error rate read from the eye    assumed target                                            1e-12
==============================  ========================================================  =========================

The noise run holds the slicer at a DC clock level, where its tail carries
only a part of its decision current and the reset devices load p and r, so
the noise is an estimate on the high side. Noise slower than 1 GHz moves the
decisions as an offset would and is left to the offset trims. The forwarded
clock tracks the data's own jitter, so only the jitter of the RX clock path
and the skew between the lanes' edges remains, which the 2 ps stand for.
Error rates of the model are estimates.

4. Figures
==========

``report`` prints the figures in the following table, each prefixed with
``model.`` by the bench, and writes eye_model.png at tt.

==================================  ====================================================================
Figure                              Meaning
==================================  ====================================================================
fext_suppression_db                 Section 1.5, trained codes
fext_suppression_worst_stop_db      the lowest over the 16 stop points of training
vref_minus_centre_mv                vref less the eye's centre at the even instant over the data
                                    patterns, as the lane bench reads it
cpu_s                               the bench's CPU seconds, its ngspice and Icarus runs included
training_ui                         UI from the start of training to convergence (logic bench)
canceller_margin_codes              smallest distance of a0, a1, b0, b1 from the nearer end code
edge_code, pad_edge_ps              chosen edge code and the victim's near-pad 20-80 % edge there
fext_ratio_a_pct, _b_pct            peak FEXT at the victim's far pad over the neighbour's own far swing
sample_after_crossing_ps            even sampling instant after the far pad's crossing
eye_height_mv                       eye at the even instant over 2047 bits of PRBS7, 9 and 11
eye_loss_early_25ps_mv, _late_      height lost when the sampling instant drifts 25 ps either way
stat_eye_height_mv, _width_ui       statistical eye at 1e-12 at the sampling instant and the threshold
corr_victim_max, corr_taps_max      largest correlation of a tap's gated input with the victim's cursors
                                    -2 to 10 and with another tap's input over PRBS15 training
budget_*                            lines of the eye budget at the sampling instant, worst-case sums
fixed_rc_*                          slow only: the edge code fixed where tt chose it, least-squares codes
*_42_*, *_58_*                      slow only: a bring-up at 42 and at 58 % input, Section 5.1
==================================  ====================================================================

At slow the model bench runs the logic's bring-up twice more on the same
parameters, with the forwarded clock at 42 and at 58 % input duty, and
prints the figures in the following table for each, the duty in the name
(model.eye_58_mv). Each is defined as at 50 % input. No row judges them.

==================================  ====================================================================
Figure (42 shown)                   Meaning
==================================  ====================================================================
code_duty_42, pin_duty_42_pct       duty code found and the duty at the slicer pins there
edge_code_42                        edge code chosen
canceller_margin_42_codes           smallest distance of a0, a1, b0, b1 from the nearer end code
sample_after_crossing_42_ps         even sampling instant after the far pad's crossing
sample_shift_42_ps                  that instant less the one of the bring-up at 50 % input
fext_suppression_42_db              Section 1.5, the odd instant at the pin duty
eye_42_mv                           eye at the even instant over 2047 bits of PRBS7, 9 and 11
stat_eye_height_42_mv               statistical eye at 1e-12 at the sampling instant, height
stat_eye_width_42_ui                the same eye's width at the threshold
==================================  ====================================================================

The budget lines follow the eye budget of the architecture: main cursor,
residual ISI with the post tap, residual FEXT with the trained codes, the
20 mV wiring allowance of the drawn driver, the height lost to 10 ps of drift,
the design eye height, and on the decision side vref after centring, the
residual offset, the 3 mV kickback allowance and 3 sigma of noise.

5. Results
==========

On the final cells, with the sign-and-magnitude threshold DAC of rx_slicer,
``signoff sim signoff/biaxo.toml model --corner tt,slow,fast -j 3`` at commit
dae923f gave edge codes 3, 0 and 3, FEXT suppression of 17.17, 10.83 and
18.27 dB, training of 34,608, 13,536 and 42,112 UI, eyes of 120.5, 146.4 and
103.0 mV, statistical eyes at 1e-12 of 89.8, 117.8 and 79.8 mV, and vref
-3.1, +2.1 and -2.7 mV from the eye centre at tt, slow and fast. The bench
took 1,409, 1,565 and 1,473 CPU s. The tables below are from the earlier
runs on the offset-binary DAC and before the laws were measured.

The figures in the following table are from the model on the mended
rx_slicer, whose threshold switch gates are held by local inverters, as
``signoff sim signoff/biaxo.toml model --corner C`` printed them at commit
5376d33, one corner at a time. At each corner the parameters came from the
block runs of the schematic blocks and the extracted driver with the code
laws of Section 2.1, the codes from the logic's bring-up in Icarus on those
parameters, and the figures from ``biaxo.model.report`` with the fixed-RC
case at edge code 2.

================================  ========  ========  ========
Figure                            tt        slow      fast
================================  ========  ========  ========
Edge code chosen                  3         0         3
Pad edge, near, 20-80 % (ps)      140.5     85.5      120.0
FEXT ratio, each neighbour (%)    6.5       10.6      7.3
Codes post, a0, a1, b0, b1        43 15 44  38 25 33  49 13 44
                                  14 43     24 33     14 45
Canceller margin (codes)          14        24        13
Training (UI)                     46944     10208     66048
FEXT suppression (dB)             17.5      13.2      17.6
Worst of 16 stops (dB)            15.2      8.8       16.0
Sample after crossing (ps)        274       358       211
Eye, PRBS7/9/11 (mV)              120.1     147.6     102.5
Loss to 25 ps early (mV)          3.3       5.5       10.4
Loss to 25 ps late (mV)           0.6       2.8       0.2
Statistical eye at 1e-12 (mV)     89.6      118.8     79.2
Statistical eye at 1e-12 (UI)     0.79      0.86      0.79
Codes vref, threshold             16 49     4 43      23 76
vref less eye centre (mV)         -7.0      -5.4      -8.9
Sampler noise (mV rms)            2.54      2.33      1.93
Data slicer offset (mV)           -0.52     0.14      -0.63
Threshold mean step (mV)          4.09      4.26      4.06
Aperture delay, width (ps)        40, 25    55, 35    32.5, 20
================================  ========  ========  ========

The same command at commit 20fd56f, before the laws were measured (the
former rx_slicer, one threshold step from code 64 to 127, linear trims and
taps, code pins tied), gave the figures in the following table. Its vref
less eye centre is computed from that run's parameters and codes with the
linear laws that the former model used. The edge codes are given before and
after.

================================  ========  ========  ========
Figure                            tt        slow      fast
================================  ========  ========  ========
Edge code chosen                  3 / 3     0 / 0     3 / 3
Training (UI)                     30048     27744     59520
FEXT suppression (dB)             17.6      12.2      17.8
Worst of 16 stops (dB)            15.8      10.2      15.9
Eye, PRBS7/9/11 (mV)              120.1     146.6     102.8
Statistical eye at 1e-12 (mV)     89.8      117.8     79.8
Codes vref, threshold             18 50     7 78      27 78
vref less eye centre (mV)         -3.2      0.3       -0.6
================================  ========  ========  ========

Training at fast now takes 66,048 UI, over the specification's 65,536 UI
(59,520 UI before), while the suppression and the eye move by at most 1 dB
and 1 mV at every corner. At slow the trained suppression rose from 12.2 to
13.2 dB, and the worst of the 16 stops fell from 10.2 to 8.8 dB.

vref now ends 7.0, 5.4 and 8.9 mV below the eye centre at tt, slow and fast,
against the 3 mV of the eye budget. The threshold law of each run is given
in the following table (mV at the error sampler's input, trim 32).

================================  ========  ========  ========
Threshold law (mV)                tt        slow      fast
================================  ========  ========  ========
Code 0                            -259.5    -269.7    -257.6
Code 31                           -121.8    -126.5    -120.9
Code 32                           -117.6    -122.3    -116.7
Code 63                           -1.5      -1.5      -1.5
Code 64                           0.8       1.2       1.2
Code 65                           5.6       6.6       6.6
Code 95                           142.0     146.6     142.9
Code 96                           145.2     150.8     146.2
Code 127                          259.5     270.8     257.5
Span 32 to 64 (mV)                118.4     123.5     117.9
Span 64 to 96 (mV)                144.4     149.6     145.0
================================  ========  ========  ========

The law rises at every carry, by 4.2 mV at 31/32, 2.3 to 2.7 mV at 63/64
and 3.2 to 4.2 mV at 95/96. Its half above code 64 is steeper, though, by 21
to 23 % over 32 codes. vref_engine centres the '1' and '0' level codes on
128, so the levels that it balances (codes 78 and 48 in the logic bench's
case on the slow law) lie unequally far from code 64 in volts, and vref ends
below the centre by about half the difference. The
logic bench's vref_law_slow case shows the same miss (Section 7 of the logic
datasheet).

The lines of the eye budget at the sampling instant are given in the
following table (mV, worst-case sums of the cursors). Vref after centring is
vref against the pad's mean, not against the eye centre.

================================  ========  ========  ========
Line                              tt        slow      fast
================================  ========  ========  ========
Main cursor                       129.5     154.0     111.7
Residual ISI with the post tap    -8.3      -6.3      -8.0
Residual FEXT, trained            -5.9      -6.6      -5.3
Wiring allowance                  -20.0     -20.0     -20.0
Drift of 10 ps                    -1.6      -2.0      -4.1
Design eye height                 93.7      119.1     74.3
Half eye                          46.9      59.6      37.1
Vref after centring               -2.5      -3.8      -6.1
Residual offset                   -1.1      -1.0      -0.5
Kickback allowance                -3.0      -3.0      -3.0
Noise, 3 sigma                    -7.6      -7.0      -5.8
Margin per side                   32.7      44.8      21.8
================================  ========  ========  ========

The statistical eye and the bathtub at tt are shown below, from the model
bench at tt in the CI run of commit 2bebab4, which writes them as
eye_model.png.

.. image:: img/model_eye_tt.png

At slow the edge code fixed where tt chose it, edge code 2, gives a pad edge
of 149.5 ps, a FEXT ratio of 6.1 %, 22 codes of margin and 16.0 dB with
least-squares codes, against the trained edge code 0. The sampler noise is
taken from clock levels 10 mV apart (note model-noise-clock-levels).

The block runs cost the counts in the following table at each corner, one
ngspice thread a run, from the same runs, and the bench's own CPU seconds
include the logic's bring-ups in Icarus. Each run shared a machine of eight
cores with about eight other simulations. The slicer's two passes now carry
the logic's buffers on some 200 code pins and cost 562 to 590 CPU seconds
of each corner's total, where the former single pass cost 73 to 86. Before
the laws the block runs took 264, 247 and 299 CPU seconds.

With the sign-and-magnitude DAC and buffered code pins the two passes
cost more, and in the CI run of commit 6ea6d35 the lane at fast, which makes
the same block runs, reached its 45-minute time-out (design note
ci-shared-block-runs). Two changes followed at commit 2bebab4. Each pass now
runs as two decks at once, the trims' law points with the aperture sweeps
and the threshold's law points. And a block run is kept in build/shared_runs
under the hash of what ngspice reads (the deck, .spiceinit, and the header
and cells by their content), so the lane and model benches at one corner
simulate it once: the first run to reach a deck simulates it and the other
waits for it and copies its log and outputs. Each kept run records whether
it was copied ("reused" in the runs of model_params.json), and a bench's
cpu_s counts only what its own process and children spent. In
``signoff sim signoff/biaxo.toml model --corner fast`` at the working tree
of commit 2bebab4, with one other simulation on the machine, the four
sampler decks took 179, 150, 206 and 217 CPU s (trims first pass and second
pass, threshold first pass and second pass), 752 CPU s of the block runs'
1,026, and the sampler passes took 7.1 minutes of wall time. That run gave
18.18 dB, 42,112 UI, edge code 3, an eye of 102.8 mV and vref 2.8 mV below
the eye centre, against 18.27 dB, 42,112 UI, edge code 3, 103.0 mV and
2.7 mV from the single decks of commit dae923f. The bench took 1,116 CPU s.
In the CI run of commit 2bebab4, where the model and lane benches shared
their block runs, the model bench gave 17.54, 10.83 and 18.18 dB, training
of 50,144, 13,536 and 42,112 UI, edge codes 3, 0 and 3, eyes of 120.4, 146.4
and 102.8 mV, and vref -3.0, +2.1 and -2.8 mV from the eye centre at tt,
slow and fast, in 762, 762 and 740 CPU s of its own.

================================  ========  ========  ========
Block runs                        tt        slow      fast
================================  ========  ========  ========
Newton iterations                 65063     64964     70905
Time points                       17514     17449     17556
CPU seconds                       729       774       781
Slicer and law runs (CPU s)       568       590       562
Model bench (CPU s)               792       968       857
================================  ========  ========  ========

5.1 Input duty of the forwarded clock
-------------------------------------

The duty code splits its correction between rx_clk's set and reset ramps,
so the sampling edges move with the forwarded clock's input duty, and
training follows the duty calibration at the moved phase. The following
table gives the model bench at slow (``signoff sim signoff/biaxo.toml model
--corner slow`` at commit a8ae7fd, with rx_clk's complementary sampler
clocks and the logic's chopped duty search), whose bring-ups at 42, 50 and
58 % input ran on the same parameters with an ideal duty detector. The
figures are from the model and are recorded, not judged by a row. A dash
marks a figure that the bench prints only away from 50 %.

====================================  ========  ========  ========
Figure, slow                          42 %      50 %      58 %
====================================  ========  ========  ========
Duty code found                       51        28        8
Duty at the slicer pins (%)           50.36     \-        49.92
Edge code chosen                      0         0         0
Codes post, a0, a1, b0, b1            42 15 43  39 20 38  37 22 35
                                      15 43     19 38     22 35
Canceller margin (codes)              15        19        22
Sample after crossing (ps)            288.7     324.3     356.0
Shift from 50 % input (ps)            -35.7     \-        31.7
FEXT suppression (dB)                 17.4      15.0      15.3
Eye, PRBS7/9/11 (mV)                  141.6     143.8     141.9
Statistical eye at 1e-12 (mV)         117.0     119.0     116.0
Statistical eye at 1e-12 (UI)         0.844     0.856     0.852
====================================  ========  ========  ========

The sampling instant after the crossing is set by the clock path alone in the
model, so its shift is the shift of the sampling edges that the rx_clk budget
holds to 40 ps either way. It is 31.7 ps later with 58 % input than with 50 %
and 35.7 ps earlier with 42 % input, near the 30.3 and -33.9 ps of the rx_clk
testbench at slow (earlier slicer, and capacitors in place of the slicers in
the model's clock run at the time). Training at the moved phase keeps the eye
within 2.2 mV of the 50 % case and the suppression above the specification's
10 dB at both input duties. Before the complementary clocks the model gave
+41.9 and -39.0 ps (note model-duty-shift-slow).

The clock run's delays at 58 % input lie 2.6 to 4.6 ps below the 50 % table
at the same codes, and those at 42 % input within 1.8 ps of it. Without the
58 % table the model would place the shift at 35.4 ps. The two extra
bring-ups cost about 2 CPU minutes at slow, and the other corners do not run
them.

6. Neighbour skew
=================

The neighbours launch 250 ps, half a UI, after the victim, so that the FEXT of
their edges reaches the victim's sampling instants while their bits k and
k - 1, which the canceller taps carry, are on the line (design review R1). The
sweep moves that skew from -250 to +250 ps in 25 ps steps at every corner,
each corner on its own parameter set, and judges the suppression of
Section 1.5 against the specification's 10 dB.

At each skew the codes are those of a model sign-sign LMS run (Section 7.4).
A pass of 65,536 UI starts from mid code at edge code 0, and the next slower
edge code is trained from the codes of the pass before while a canceller code
ends within 12 codes of an end code, as the sequencer steps it. The early end
of a pass is left out, so every pass runs in full. The least-squares codes of
``biaxo.model.optimum_codes``, stepped through the edge codes by the same
rule, are printed beside them as a check.

The sweep is made by ``make skew-sweep``. It runs ``signoff sim
signoff/biaxo.toml model --corner C`` at tt, slow and fast, keeps each
corner's parameter set in build/model/C/, and then runs::

   python3 -m biaxo.skew build/model/tt/model_params.json \
       build/model/slow/model_params.json build/model/fast/model_params.json \
       --plot doc/img/skew_sweep.png

The target stops with an error when the failing case (neighbours half a UI
early) meets the row at any corner. The figures in the following table are
from the model, from that run at commit 9bea052, on parameters from the block
runs of the schematic blocks and the extracted driver. Each corner gives the
suppression in dB and the edge code that training reached, and every
suppression below 10 dB is a miss.

=========  ==============  ==============  ==============  ===============================
Skew (ps)  tt dB, edge     slow dB, edge   fast dB, edge   Case, misses
=========  ==============  ==============  ==============  ===============================
-250       1.7, 0          0.8, 0          1.3, 0          failing case, miss at every
                                                           corner
-225       1.7, 1          1.1, 0          0.1, 0          miss at every corner
-200       1.6, 0          1.4, 0          9.0, 0          miss at every corner
-175       0.8, 0          1.5, 0          16.4, 0         miss at tt and slow
-150       0.2, 0          1.4, 0          17.2, 0         miss at tt and slow
-125       7.4, 0          1.1, 0          16.9, 0         miss at tt and slow
-100       15.2, 0         0.5, 0          17.5, 0         miss at slow
-75        16.4, 0         0.1, 0          18.2, 0         miss at slow
-50        15.3, 0         2.5, 0          15.6, 0         miss at slow
-25        13.4, 0         7.8, 0          12.4, 0         miss at slow
0          14.2, 0         11.9, 0         14.1, 0         lanes in step, met
25         16.3, 0         15.2, 0         16.4, 0
50         16.0, 0         15.9, 0         9.3, 0          miss at fast
75         12.4, 0         14.9, 0         8.3, 0          miss at fast
100        11.0, 0         14.3, 0         11.6, 0
125        11.8, 0         13.4, 0         14.1, 0
150        13.7, 0         13.6, 0         12.3, 0
175        14.5, 0         14.1, 0         17.9, 3
200        13.7, 0         15.3, 0         18.8, 3
225        15.1, 1         15.1, 0         22.9, 3
250        18.2, 2         15.8, 0         12.5, 2         design
=========  ==============  ==============  ==============  ===============================

The optimum codes differ from the trained ones by at most 0.8 dB and end at
the same edge code at every point. The sweep is shown below, the dotted lines being the
optimum codes.

.. image:: img/skew_sweep.png

With the lanes in step the model meets the row at every corner, with 11.9 dB
at slow as the lowest, where the review's estimate on stand-in channels gave
0.9 to 2.4 dB. On the project's channel the FEXT step at the victim's far pad
peaks at -11.4 mV at the far pad's own crossing and then decays slowly, to
-4.5 mV 250 ps later and -2.4 mV after 1 ns (tt, edge code 0). At an in-step
sample, 263 ps after the crossing, the FEXT therefore lies mostly on the
neighbour's current bit (-4.1 mV), which tap a0 carries, and only 0.45 mV on
its next bit. The review's failing geometry, the FEXT peak on the neighbour's
next bit (-11.0 mV at tt), appears with the neighbours half a UI early, and
that point is kept as the failing case. The note model-skew-in-step in
doc/notes gives the details.

The misses lie where the neighbours lead by 125 ps or more at tt, 25 ps or
more at slow, whose sampling instant is 58 ps later after the crossing than at
tt, and 200 ps or more at fast. At fast the neighbours 50 and 75 ps late miss
as well (9.3 and 8.3 dB), because the fast corner samples 55 ps earlier than
tt and the steep side of the FEXT pulse then falls on the sampling instant,
where two taps fit it poorly. At the design skew the model's training gives
18.2, 15.8 and 12.5 dB. The logic's bring-up on the same parameter sets, in
the model bench runs of that make target, gives 18.1, 15.1 and 15.7 dB. At fast the model's
pass at edge code 2 ends with its codes exactly 12 codes from an end code and
stays there, where the logic's pass ended one code nearer and stepped to edge
code 3. The curve is jagged where neighbouring skews end at different edge
codes.

7. Departures from the 10GBASE-T canceller
==========================================

The canceller follows the transmitter-side MISO FEXT canceller of "The
Application of New Far-End Crosstalk Cancellation in 10GBASE-T" (Sections II
and III). In that design every pair sends PAM16 symbols through a
Tomlinson-Harashima precoder. During start-up the receiver trains its
feedforward and feedback equalizers and one FEXT filter for each disturbing
pair jointly by LMS, and the feedback filter and the FEXT filters then move to
the transmitter as the precoder and the canceller. The paper's Section IV
reports 20.99 dB of suppression on its cable model. The slice keeps the
structure (training at the receiver on known sequences, codes relayed back,
cancellation at the transmitter from the neighbours' data) and departs from it
in four ways.

The following table gives each departure, its reason and its cost in the
model at tt and at the worst corner. The cost is the eye height lost to the
departure against the paper's choice on the same channel and lane, as a share
of the departure's own eye, and is held against the model's own error, the
20 % of the model_agreement row.

==================================  ========================================  ==========================================  ===================
Departure                           Reason                                    Figures at tt, and at the worst corner      Cost
==================================  ========================================  ==========================================  ===================
1. NRZ for PAM16 with precoding     A channel of 4 dB at 1 GHz needs no       Statistical eye at 1e-12: NRZ 91.0 mV,      Gains the whole
                                    spectral saving at 2 Gb/s, and a          PAM16 closed. Worst: fast, NRZ 89.4 mV,     eye, more than the
                                    StrongARM slicer decides NRZ, where       PAM16 closed at every corner                model's error
                                    PAM16 needs an ADC, a modulo and a
                                    precoder at 500 MBd
2. One post tap for FFE and FBE     The ISI after the main cursor is mostly   Residual ISI 4.5 against 4.2 mV, eye 121.5  0.3 % at tt, 0.8 %
                                    the first post-cursor, and every TX tap   against 121.9 mV. Worst: slow, 5.5 against  at slow, within the
                                    is a current cell with its own data mux   4.5 mV of ISI                               model's error
3. Two taps a neighbour             The package FEXT lies within two UI       Suppression 18.2 against 18.9 dB (8 taps).  1.5 % at tt, 1.8 %
                                    (99.5 % of its power on bits k and        Worst: fast, 12.6 against 12.7 dB, and      at slow, within the
                                    k-1), and every tap costs a cell, a mux   slow, 15.9 against 17.5 dB                  model's error
                                    and its training
4. Sign-sign LMS for full LMS       One error sampler gives the error's sign  18.2 dB with either rule, training 6,862    0.0 % at tt, a gain
                                    only, and full LMS needs its value at     against 1,414 UI (full LMS, step 1/32).     at slow and fast,
                                    every sample                              Worst: fast, 12.5 dB, 7,966 against 1,746   within the model's
                                                                              UI                                          error
==================================  ========================================  ==========================================  ===================

Departures 2 to 4 cost at most 1.8 % of the eye, well inside both the row's
20 % and the 2.1 to 5.2 % by which the model met the transistor lane, so the
model cannot tell them from no cost at all. Departure 1 changes the eye by
more than the model's error, and in the slice's favour, because PAM16 closes
at 1e-12 at every corner.

The whole table is printed by ``make departures``, which makes the parameter
sets as ``make skew-sweep`` does (Section 6) and then runs::

   python3 -m biaxo.departures build/model/tt/model_params.json \
       build/model/slow/model_params.json build/model/fast/model_params.json

The figures are from the model, from that run at commit 9bea052. Every
departure uses the codes of the model's sign-sign LMS passes of Section 6 at
the design skew of 250 ps. At fast those passes end at edge code 2, where the
logic's bring-up went on to edge code 3 (Section 6). The last column names
the worst corner of each figure, and "equal" where the corners share it. The
run printed the following table.

::

   Figure (model)                                                  tt     slow     fast    worst
   Edge code after sign-sign LMS passes                             2        0        2    
   Post code after sign-sign LMS passes                            44       40       50    
   Sampler noise (mV rms)                                        2.61     2.09     1.40    
   1. Far-pad swing, both lines (mV)                            144.6    163.5    128.4    
   1. NRZ main cursor (mV)                                      131.0    152.4    113.7    
   1. Neighbour's FEXT over its far swing (%)                     7.8     10.6      8.7    
   1. FEXT at the sample, uncancelled (mV rms)                   6.95     4.88     6.19    
   1. NRZ eye, FEXT uncancelled (mV)                             91.1    120.6     77.3    fast
   1. NRZ eye at 1e-12, FEXT uncancelled (mV)                    65.8    102.6     66.4    tt
   1. NRZ eye, trained cancellers (mV)                          118.3    138.5    101.5    fast
   1. NRZ eye at 1e-12, trained cancellers (mV)                  91.0    119.4     89.4    fast
   1. PAM16 sub-eye, FEXT uncancelled (mV)                        0.3      0.7     -0.0    fast
   1. PAM16 sub-eye at 1e-12, FEXT uncancelled (mV)               0.0      0.0      0.0    equal
   1. PAM16 sub-eye, FEXT removed (mV)                            8.8      9.9      7.8    fast
   1. PAM16 sub-eye at 1e-12, FEXT removed (mV)                   0.0      0.0      0.0    equal
   1. Eye at 1e-12 lost by NRZ (%)                               -100     -100     -100    equal
   2. Residual ISI, no FFE tap, worst-case (mV)                  13.4     12.0     15.1    fast
   2. Residual ISI, one post tap, worst-case (mV)                 4.5      5.5      4.4    slow
   2. Residual ISI, 1 pre and 3 post taps, worst-case (mV)        4.2      4.5      3.8    slow
   2. Residual ISI, one post tap (mV rms)                        0.52     0.66     0.50    slow
   2. Residual ISI, 1 pre and 3 post taps (mV rms)               0.46     0.50     0.43    slow
   2. Eye, no FFE tap (mV)                                      111.8    134.2     92.7    fast
   2. Eye, one post tap (mV)                                    121.5    140.5    105.2    fast
   2. Eye, 1 pre and 3 post taps (mV)                           121.9    141.5    105.9    fast
   2. Eye at 1e-12, one post tap (mV)                            93.6    121.0     92.2    fast
   2. Eye at 1e-12, 1 pre and 3 post taps (mV)                   93.8    121.6     92.6    fast
   2. Largest FFE tap weight of 63                                 39       25       53    
   2. Eye lost to one post tap (%)                                0.3      0.8      0.7    slow
   3. FEXT power on bits k and k-1 (%)                           99.5     98.7     99.3    slow
   3. Suppression, 2 taps, least squares on cursors (dB)         24.5     19.6     24.6    slow
   3. Suppression, 8 taps, least squares on cursors (dB)         28.2     24.4     28.1    slow
   3. Suppression, 2 taps, least squares on samples (dB)         18.2     15.9     12.6    fast
   3. Suppression, 8 taps, least squares on samples (dB)         18.9     17.5     12.7    fast
   3. Suppression, 16 taps, least squares on samples (dB)        19.3     18.2     12.8    fast
   3. Suppression, trained codes, Section 1.5 (dB)               18.2     15.8     12.5    fast
   3. Eye, 2 taps (mV)                                          118.6    138.8    101.9    fast
   3. Eye, 8 taps (mV)                                          120.4    141.4    103.5    fast
   3. Eye lost to 2 taps (%)                                      1.5      1.8      1.6    slow
   4. Suppression, sign-sign LMS (dB)                            18.2     15.8     12.5    fast
   4. Suppression, full LMS, step 1/32 (dB)                      17.5     15.6     12.4    fast
   4. Suppression, full LMS, step 1/128 (dB)                     18.2     15.7     12.5    fast
   4. Training until converged, sign-sign LMS (UI)               6862     4296     7966    fast
   4. Training until converged, full LMS, 1/32 (UI)              1414     1160     1746    fast
   4. Training until converged, full LMS, 1/128 (UI)             4966     3784     8028    fast
   4. Eye, sign-sign LMS codes (mV)                             118.3    138.5    101.5    fast
   4. Eye, full LMS codes, the better step (mV)                 118.3    138.3    101.3    fast
   4. Eye lost to sign-sign LMS (%)                               0.0     -0.1     -0.3    tt
   
   1. NRZ in place of PAM16: gains 100 % of the eye, more than the model's 20 % error
   2. One post tap in place of the FFE and FBE: within the model's 20 % error (+0.8 % of the eye)
   3. Two canceller taps in place of long filters: within the model's 20 % error (+1.8 % of the eye)
   4. Sign-sign LMS in place of full LMS: within the model's 20 % error (+0.0 % of the eye)

7.1 NRZ and PAM16
-----------------

Both carry 2 Gb/s over the project's channel from the slice's drivers, NRZ
in 500 ps bits and PAM16 in 2 ns symbols of four bits. Both steer the whole
main tail, so the peak swing is the same, 144.6 mV at the far pad at tt
(163.5 mV at slow and 128.4 mV at fast). Both neighbours carry the victim's
modulation at the same swing, launched 250 ps after the victim, and their
FEXT peaks at 7.8 % of their own far swing at tt, 6.95 mV rms at the NRZ
sampling instant with the canceller off. The sampler noise and the 2 ps of
jitter of Section 3 apply to both.

The precoder is taken as ideal. It removes every post-cursor of the victim,
and its output spreads evenly over the whole drive range, so the 16 levels
leave a sub-eye of 1/16 of the main cursor. The victim's pre-cursors and the
neighbours' FEXT then act as evenly spread cursors, whose density has the
transform sin(w c / 2) / (w c / 2) in place of the cos(w c / 2) of Section 1.4.
NRZ is judged at the lane's sampling instant with the trained codes, or with
the canceller taps off. PAM16 is judged at the instant of its best worst-case
sub-eye within the symbol, with the FEXT as the channel couples it, or removed
whole as the paper's canceller would remove it at best. The eye height is the
worst-case sum of the linear cursors, and the eye at 1e-12 the opening of
Section 1.4 around the mid-level threshold.

PAM16 keeps 8.8 mV of worst-case sub-eye at tt with the FEXT removed and
closes at 1e-12 at every corner. It would open only with a sampler noise below
0.63 mV rms, at which 8.8 mV spans 2 x 6.94 sigma, a quarter of the slicer's
2.61 mV. NRZ is worst at fast, whose main cursor is the smallest (113.7 mV).

7.2 Feedforward taps
--------------------

Longer TX equalizers are built from the post tap's own cell, moved by whole
UIs to carry the victim's bits k + 1, k - 1, k - 2 and k - 3. Each tap's
weight zeroes the cursor at its own lag, as training does for the one post
tap, and is rounded to the 6-bit grid. The neighbours carry the same
equalizer, and their two canceller taps are fitted again by least squares. The
residual ISI is the worst-case sum and the rms of every cursor but the main
one. The largest weight of the longer equalizer is 53 of 63 (fast), within
range.

One post tap leaves 4.5 mV of worst-case ISI at tt, against 13.4 mV with no
tap and 4.2 mV with one pre-cursor and three post-cursor taps. Slow is the
worst corner in mV, with 5.5 against 4.5 mV, because its swing is the
largest. Against the main cursor the residual ISI of one post tap is 3.4, 3.6
and 3.9 % at tt, slow and fast.

7.3 Canceller length
--------------------

Longer cancellers carry the neighbour's bits k - m for m from -2 to 5 (8 taps)
and from -2 to 13 (16 taps), each tap the a0 or a1 cell moved by whole UIs.
Their weights are fitted by least squares within the taps' range of 63 units
and left unrounded, because a balanced 6-bit tap never reaches weight 0, and
on the grid every tap that should be off would add one unit of error. The
suppression is measured two ways, against the lane's two taps at mid code as
in Section 1.5.

- On the linear cursors (the mean of the rising and falling steps), fitted at
  the even instant and judged at the even and odd instants.
- On the FEXT samples themselves, PRBS9 and PRBS11 at the even and odd
  instants with the rising and falling steps, which is the measure of
  Section 1.5.

The uncancelled FEXT puts 99.5 % of its cursors' power on bits k and k - 1 at
tt (98.7 % at slow), so the package FEXT lies within two UI. On the cursors 8
taps gain 3.5 to 4.8 dB over two, but on the samples only 0.1 to 1.6 dB,
because the rest of the residual comes from the neighbours' unequal rising and
falling edges, which no linear canceller of any length removes. That part
dominates at fast, where 16 taps gain 0.2 dB. Fast gives the lowest
suppression, since its early sampling instant sits on the steep side of the
FEXT pulse (note model-fast-edge-suppression), and slow gives the largest
cost, 2.6 mV of eye.

7.4 Sign-sign and full LMS
--------------------------

Both rules train the five taps from mid code at the trained edge code over
131,072 UI of the training sequences, on the same samples and the same noise
(seed 1). The samples are those of the model's lane (Section 1.3), the even
UIs that carry a victim 1, each the sum of every source's rising or falling
steps with the tap weights and the sampler's noise.

- Sign-sign LMS follows the logic. Each tap's accumulator adds +1 where the
  error sample equals the tap's data and -1 otherwise, and steps the code at
  +-32 (the reset LMS_LIMIT). The threshold follows the '1' level by its own
  accumulator, one threshold code at +-16. Each code freezes at its most
  frequent value over its last 16 updates.
- Full LMS moves each code by the step times the error in mV times the tap's
  data (+-1) at every sample, with steps of 1/32 and 1/128 code per mV. The
  code is held as a real number and rounded into the DAC, the '1' level
  follows the error with a time constant of 64 samples, and each code freezes
  at its last value.

Training ends where every code stays within its settled band, widened by one
code, as the logic bench measures it (``biaxo.harness.converged_ui``). The
logic bench counts from the first pass at edge code 0 (48,592 UI at tt),
whereas these runs count one pass from mid code at the final edge code.

Both rules reach the same codes within one code and the same suppression,
18.2 dB at tt. Sign-sign LMS takes 6,862 UI there, against 1,414 UI for full
LMS at a step of 1/32, which leaves 0.7 dB less through its coarser dither,
and 4,966 UI at 1/128, which reaches the same 18.2 dB. Fast is the worst
corner for both figures, 12.5 dB and 7,966 UI for sign-sign LMS. The departure
costs training time, up to five times, and no eye. Full LMS would need the
error's value at every sample, an ADC on the error path or a sweep of the
error sampler's threshold, which the slice does not have.
