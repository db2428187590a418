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

   i(t) = I_main (1 - d) + sum over taps [ (63 - P) u + (2P - 63) u x ]

where each change of a data signal follows the step shape measured for it,
and P is the tap's code. Data 1 steers the main tail into the replica, so the
pad is high, and a tap whose code rises lowers the pad while its data is 1.
The main pair has one shape for a rising and one for a falling data edge, and
the taps share the post tap's shape. Every current scales with the tail trim
as I_main(T) / I_main(32), because the taps take their tail from the same vbn.

The canceller taps' data switches with d at the driver pins, the post tap's
data one UI later (plus the measured lag of the dd mux), and each neighbour's
own driver, a copy of the victim's with the same post code, half a UI after
the victim at its pad.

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

with I_mean = (I_main + 5 x 63 u) / 2 on each line. A sampler decides 1 when

   v_in + n > offset + (trim - 32) x trim step [+ (threshold - 64) x threshold step]

where the bracket belongs to the error sampler and n is Gaussian noise of the
stated rms. With the calibration switch closed the input is zero.

The even and error samplers take bit k at

   t_k = k UI + t_cross + ((skew + t_clk(duty) + t_ap) mod UI)

from the victim's d crossing of bit 0, where t_cross is the far pad's mean
crossing for a 0101 pattern, skew the clock lane's fixed skew (set at tt in the
lane bench), t_clk the RX clock path's delay at the duty code and t_ap the
aperture delay. The odd sampler takes the next bit D x 2 UI later, D being
the duty at the slicer pins for the duty code and the input duty. Each
sample gets a Gaussian jitter of the stated rms.

The sample of bit k sums, over every source s, its data changes times its
step response:

   v_k = sum_s w_s [ sum_m dx_s(k - m) g_s(t_k - (k - m) UI - t_s) + x_s(k - M - 1) g_s(inf) - g_s(inf) / 2 ]

with lags m from -3 to M = 24, the rising or falling step g_s chosen by the
sign of the change, and w_s the source's weight (1, or the tap weight 2P - 63).
In the word model the next word's bits are not known yet, so the last bits of
a word see no pre-cursor change.

The comparator decides 1 when I_main(T) R_rep - V_ref + offset +
(cmp_trim - 32) x step + n is positive, and the duty detector 1 when the duty
at the slicer pins is above 50 %.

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
           0, 8, 16, 24, 31, 32, 40, 48, 56, 63 (interpolated between), 1 mA    resistance, each tap's unit
           into rep, each tap's data raised alone
front      rx_front at every vref code                                          vref against vdd, termination
slicer     six rx_slicer on one clock through 100 ohm, inputs through 25 ohm    offset, trim step and ends, threshold
           a leg at vdd - 0.15 V: ramps over 24 cycles at trim 32, 0, 63 and    step, aperture delay and width
           threshold 127; input steps swept past the clock edge in 5 ps steps
noise      rx_slicer held as a preamplifier by a DC clock (0.40 to 0.70 V),     input noise density at 1 GHz, taken over
           .noise at each level, SPARSE solver                                  1 / (2 x aperture width)
clock      rx_clk with its dividers in reset, 90 and 51 fF on cks and cksb,     duty at the slicer pins against the code
           forwarded clock through 100 ohm at 50 % (codes 0 to 63), 42 %        at each input duty, delay from the
           and 58 % (codes near their corrections)                              source's mid-swing to cks
=========  ===================================================================  ==========================================

The comparator tx_calcmp is not built. Its reference drop is taken as iref in
80 replica units (8 mA x R_rep), its offset as 0, its trim step as 1 mV and
its noise as the slicer's. The canceller taps are cells identical to the post
tap and their bench sources reproduce the data mux's edge, so they share the
post tap's shape. The clock lane's skew is read from the lane bench's settings.

The typical set in tests/cases/model_tt.json is made by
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
Sampler input noise (rms)       .noise of rx_slicer, white density over 1/(2 aperture)    per corner, Section 5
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
==================================  ====================================================================

The budget lines follow the eye budget of the architecture: main cursor,
residual ISI with the post tap, residual FEXT with the trained codes, the
20 mV wiring allowance of the drawn driver, the height lost to 10 ps of drift,
the design eye height, and on the decision side vref after centring, the
residual offset, the 3 mV kickback allowance and 3 sigma of noise.

5. Results
==========

The figures in the following table are from the model, as the model stage of
the lane bench printed them in its runs of the results table of the
datasheet's front section (``signoff sim signoff/biaxo.toml lane --corner
CORNER``). At each corner the parameters came from the block runs on the
schematic, the codes from the logic's bring-up in Icarus on those parameters,
and the figures from ``biaxo.model.report`` with the fixed-RC case at edge
code 0, where tt chose it.

================================  ========  ========  ========
Figure                            tt        slow      fast
================================  ========  ========  ========
Edge code chosen                  0         0         0
Pad edge, near, 20-80 % (ps)      62.5      81.5      54.0
FEXT ratio, each neighbour (%)    12.8      10.8      13.4
Codes post, a0, a1, b0, b1        44 7 51   39 19 37  50 10 48
                                  7 51      20 37     10 48
Canceller margin (codes)          7         19        10
Training (UI)                     12336     15808     15760
FEXT suppression (dB)             20.4      15.7      10.6
Worst of 16 stops (dB)            18.1      13.7      10.3
Sample after crossing (ps)        264       322       209
Eye, PRBS7/9/11 (mV)              122.4     144.1     101.6
Loss to 25 ps early (mV)          3.3       5.9       17.2
Loss to 25 ps late (mV)           5.7       4.6       9.5
Statistical eye at 1e-12 (mV)     91.0      119.0     86.2
Statistical eye at 1e-12 (UI)     0.83      0.86      0.88
Sampler noise (mV rms)            2.61      2.09      1.40
Largest correlation, victim       0.018     0.018     0.018
Largest correlation, taps         0.016     0.016     0.016
================================  ========  ========  ========

The lines of the eye budget at the sampling instant are given in the following
table (mV, worst-case sums of the cursors).

================================  ========  ========  ========
Line                              tt        slow      fast
================================  ========  ========  ========
Main cursor                       130.8     152.4     113.7
Residual ISI with the post tap    -7.6      -7.8      -7.8
Residual FEXT, trained            -5.5      -6.7      -4.2
Wiring allowance                  -20.0     -20.0     -20.0
Drift of 10 ps                    -3.0      -2.3      -10.1
Design eye height                 94.7      115.6     71.6
Half eye                          47.4      57.8      35.8
Vref after centring               -1.2      -1.9      -2.2
Residual offset                   -0.4      -0.1      -0.3
Kickback allowance                -3.0      -3.0      -3.0
Noise, 3 sigma                    -7.8      -6.3      -4.2
Margin per side                   34.9      46.6      26.2
================================  ========  ========  ========

The statistical eye and the bathtub at tt are shown below.

.. image:: img/model_eye_tt.png

At fast the RX clock path is 55 ps quicker than at tt, so the even sampler
takes the bit 209 ps after the crossing, on the rising side of the FEXT
pulse. The two taps of each neighbour then leave more of it, and the
suppression is 10.6 dB at edge code 0 against 12.0, 14.7 and 18.1 dB for the
least-squares codes at edge codes 1, 2 and 3. The sequencer keeps code 0,
because its codes stand 10 codes from the ends. At slow the edge code fixed
where tt chose it is the code that slow chooses too, so the fixed-RC case
gives the same figures as the trained one (10.8 % and 20 codes with
least-squares codes). The slowest code at slow gives a FEXT ratio of 4.9 %.

The block runs cost the counts in the following table at each corner, one
ngspice thread a run. The CPU seconds were taken with two runs at a time on a
shared machine.

================================  ========  ========  ========
Block runs                        tt        slow      fast
================================  ========  ========  ========
Newton iterations                 47316     46254     47839
Time points                       14290     14290     14290
CPU seconds                       103       111       107
================================  ========  ========  ========
