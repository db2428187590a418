.. ==============================================================================
.. rx_clk-delay-lock.rst  delay lock for the sampling edges, three attempts
.. ==============================================================================

rx_clk: delay lock for the sampling edges
=========================================

With the forwarded clock in quadrature, the model's FEXT suppression after
training is 19.5, 12.5 and 6.2 dB at tt, slow and fast (``signoff sim
signoff/biaxo.toml model --corner tt,slow,fast -j 3`` on commit e306796,
schematic with the extracted driver), so the 10 dB row is missed at fast.
rx_clk's path from ck_in to the sampling edges is about one UI of gate delay
and spreads 231 ps from slow to fast, which puts the model's sampling
instant 385 ps after the far pad's crossing at slow and 133 ps at fast.

The model's window was found first. Each corner's parameter set from that
run was trained again by the model's own sign-sign LMS
(``departures.trained_codes``) with the sampling instant moved in 20 ps
steps. The table gives the suppression after training and the edge code.

=================  ===========  ===========  ===========
Instant after the  tt (dB,      slow (dB,    fast (dB,
crossing (ps)      edge code)   edge code)   edge code)
=================  ===========  ===========  ===========
180                3.7 (0)      8.0 (0)      2.8 (0)
200                7.8 (0)      12.9 (0)     5.7 (0)
220                24.7 (2)     23.5 (2)     23.6 (3)
260                17.9 (3)     17.6 (1)     17.6 (3)
300                11.6 (0)     13.4 (0)     11.4 (0)
340                12.8 (0)     13.5 (0)     13.1 (0)
360                11.9 (0)     13.6 (0)     10.3 (0)
400                9.6 (0)      12.1 (0)     7.4 (0)
=================  ===========  ===========  ===========

Every corner holds 10 dB from 220 to 360 ps, a window of 140 ps, and the
clock path spreads 231 ps. A clock path that does not spread, a delay
locked to the forwarded clock's period, was therefore tried. Its loop
compares cksb's rising edge with ck_in's next rising edge, so that cks
rises half a period after ck_in once the duty is corrected, the model's
instant lies near 280 ps at every corner, and the insertion rows stay as
they are. Each loop was built in the cell with a starved delay line ahead
of the corrector, a phase-frequency detector, a charge pump and a 54 to
121 fF cap_cmim, and simulated on the rx_clk testbench's circuit cut down
to single runs from reset (code 32 unless stated, 20 ns, outside
sign-off).

Getting the loop itself to lock took the following steps. The detector's
first flops (rx_clk_dff) returned to 1 after a clear while their clock was
high, because the clear reached only the slave, so set and clear latches
replaced them. One latch could end the clear pulse before the other had
fallen, so the clear is held for two inverters. The pump's source nodes
swung by up to 0.33 V when switched, and their charge put cksb 50 ps early
at fast, so each current is steered between vctl and a node that a
follower holds at vctl, and the switch to vctl turns on before its twin
turns off. A fixed pump current changed the loop gain about 5x over the
corners (estimated from the line's delay slope), so the pump copies the
starving device's current. After these, the loop
settled within 8 to 14 periods with cksb 15, 7 and 3 ps ahead of ck_in at
tt, slow and fast.

==========================================  ==========================================
Attempt                                     Result
==========================================  ==========================================
1. One line of two pull-down-starved        ``signoff sim signoff/biaxo.toml model``:
inverters in place of the four input        13.8 dB at slow (instant 293 ps, edge
inverters                                   code 0) and 16.8 dB at fast (284 ps, edge
                                            code 3); the tt block run failed, its clock
                                            deck lost cks at 42 % input and code 52.
                                            rx_clk bench at ff, 1.14 V, 125 C: 46.2 %
                                            at code 0, and a 58 % input was corrected
                                            only to 51.4 %, because the starved line's
                                            rise and fall differ and move the duty.
2. Two matched lines, one for each edge     The lines' rise and fall mismatch no
of ck_in, so that only rising edges of the  longer enters the duty (49.7, 52.2 and
lines start the ramps                       48.2 % at code 32 at tt, slow and fast).
                                            With 42 % input at tt (codes 40 and 52)
                                            and at fast (code 52), cks was lost after
                                            6 to 8 periods and the loop ran to its end.
3. Two inverted lines of four stages, so    The loop lost the clocks while acquiring
that cksb is started by ck_in's rising      and settled at the shortest delay, cksb
edge and the line's delay no longer         388 ps after ck_in at tt, also with the
depends on the input duty                   pump current cut to 0.4. The cause was not
                                            separated by a run. The pump current
                                            copies the starving device, so it is
                                            largest at the start value (vctl at vdd).
==========================================  ==========================================

The first two attempts fail for one reason. cksb is started by ck_in's
falling edge, so a non-inverting line must give a period less the input's
high time and the corrector's reset path. At slow the loop settled at a
control voltage of 0.69 to 0.73 V, within about 25 ps of the line's
shortest delay (88 ps at 1.14 V in the line's own sweep), and a 58 %
input asks for 80 ps less. At fast and with a 42 % input the line must be
starved so far that its transitions take most of a half period. A line of that kind cannot cover
the corners and the 42 to 58 % input together.

The cell, its benches and the model were left as they were before these
attempts, and fext_suppression stays missed at fast with 6.2 dB
(signoff/pending). Routes not tried: inverted lines with a pump current
bounded at the start value or a start value near lock (the rows of the
corrector's reach at 42 and 58 % input would then be restated for the
inverted input), a lock of cks on ck_in's next rising edge (one period of
insertion, with the insertion rows restated), and a delay trained by the
logic against a phase detector, which is the per-lane deskew that the
specification leaves to later work.
