.. ==============================================================================
.. rx_clk-quadrature.rst  sampling edges with the forwarded clock in quadrature
.. ==============================================================================

rx_clk: sampling edges with the forwarded clock in quadrature
=============================================================

The forwarded clock arrives in quadrature, its edges half a UI after the far
pad's crossings. The lane bench had placed it 61 ps ahead of the crossings
with one skew set at tt, where the receiver clock path's insertion delay
(282 ps at code 32) then put the sampling edge mid-eye. Nothing matched that
delay in quadrature, so the sampling edges landed 250 ps plus the insertion
delay after the crossings, close to the next crossing. With the lane bench
placing the clock in quadrature and the cell unchanged, the logic's training
on the model at fast did not lock (8,703 of 34,896 line bits wrong), so the
fast lane gave no figure, and the tt lane ran error-free with a 62.9 mV eye
at a sampling edge 50 ps after the crossing (``signoff sim signoff/biaxo.toml
lane --corner tt,slow,fast -j 3`` on commit 73b329d, schematic with the
extracted driver).

The path from ck_in to the sampling edges must therefore come to about one
UI. The delay to add is about 200 ps, and what matters is how far it moves
over the corners, because the slow corner samples later than tt and the fast
corner earlier by the whole path's spread. The model, with the delay table
of each corner's block runs moved by an added delay, trains to edge code 3
and at least 13.8 dB of FEXT suppression only where the fast sampling edge
lies 204 ps or more after the crossing (model's crossing), and holds 10 dB at
slow only up to about 435 ps. That window is 231 ps wide, and the path
before the change already spread 149 ps from slow to fast in the model, so
about 200 ps could be added only if it spread by no more than 0.4 of itself.

The attempts below were simulated on the rx_clk testbench's circuit, cut
down to single runs (insertion delay from ck_in to cks at code 32, 50 %
input).

============================================  =======  =======  =======  ==============================
Added delay                                   tt (ps)  slow     fast     Result
============================================  =======  =======  =======  ==============================
130 and 92 fixed units on the set and reset   +260     lost     +211     ramps did not trip within half
ramps, precharge pmos doubled                          edges             a period at slow
75 and 54 fixed units, precharge scaled       +152     +167     +130     lost edges at slow with code 63
                                                                         and 42 % input, duty at code 0
                                                                         41.1 % at fast
60 and 43 fixed units                         +115     +123     +99      code 0 brings 58 % input only
                                                                         to 49.4 % at slow
A second ramp pair with trip nodes ahead of   +346     +421     +283     trip and gates set most of the
the corrector (80 units a ramp)                                          delay
Two rppd and MOS-cap sections between four    +200     +264     +158     gates set most of the delay
inverters
Four inverters, 2u pmos in the light stage    +156     +220     +115     42 % edge shift -40.7 ps at
                                                                         slow
Four inverters, 2.2u pmos (kept)              +154     +216     +113
============================================  =======  =======  =======  ==============================

The ramp units move least over the corners (+6 % at slow, -11 % at fast),
but each ramp must trip within the half period of a 42 or 58 % input, and
60 units already cost the corrector its range at slow. Every stage that
sits outside the corrector is set by gate delays (+32 to +41 % at slow),
whatever its RC. The four inverters were kept as the simplest, and sized for
a slow sampling edge that keeps the eye rows there.

The clock deck of the model's block runs ended one period after the last
measured ck_in edge, and with about one UI of insertion the last cksb edge
fell after it. The deck now runs one period longer.

With the kept cell (``signoff sim signoff/biaxo.toml lane --corner
tt,slow,fast -j 3``, schematic with the extracted driver) every lane is
error-free, the slow eye is 135.0 mV and 0.85 UI, and the sampling edges lie
202, 326 and 107 ps after the crossing at tt, slow and fast. The model's
FEXT suppression is 19.5, 12.5 and 6.2 dB, so the 10 dB row is missed at
fast, where training keeps edge code 0 (signoff/pending). The rx_des
testbench's input stream, which was centred on the sampling edges of the
earlier path, gave 26 wrong bits of 60 at slow and now centres each bit
460 ps into its UI. Routes not tried: a delay with
less spread than gates (a bias that rises with temperature for a starved
stage, or a ramp pair that shares the corrector's half period), a training
edge choice that judges the residual FEXT, and a smaller insertion delay in
the corrector itself. Per-lane deskew is later work.
