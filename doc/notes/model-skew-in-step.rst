=============================================
model: lanes in step meet the suppression row
=============================================

The skew sweep was to keep the lanes in step as its failing case, after
design review R1, whose estimate on stand-in channels gave 0.9 to 2.4 dB of
suppression there. On the project's channel the model gives 14.2, 11.9 and
14.1 dB with the lanes in step at tt, slow and fast, so that case passes
(``make skew-sweep`` at commit 9bea052).

The FEXT step at the victim's far pad peaks at -11.4 mV at the far pad's own
crossing and then decays slowly, to -4.5 mV 250 ps later, -2.4 mV after 1 ns
and -1.9 mV after 2 ns (tt, edge code 0). An in-step sample, 263 ps after the
crossing, therefore sees -4.1 mV from the neighbour's current bit, which tap
a0 carries, and only -0.45 mV from its next bit. The next bit carries the
FEXT peak, as the review assumed, only when the neighbours lead by about half
a UI: at -250 ps it holds -11.0 mV and the suppression falls to 1.7, 0.8 and
1.3 dB.

The sweep keeps -250 ps as its failing case and stops with an error if that
point meets the 10 dB row at any corner. It prints the lanes in step with
their figure. The design keeps its 250 ps lag, which gives 18.2, 15.8 and
12.5 dB with the model's training.
