=================================
tx_mux_cml: pad edge for the taps
=================================

The first lane ran with the canceller codes at their end codes (a0 = b0 = 0,
a1 = b1 = 63). The driver's pad edge was 22 to 34 ps (20-80 %) from a 40 ps
bench source and 44 to 64 ps from the mux itself, and at those edges the
neighbours' FEXT at the victim's samples asks more than a tap's 10 % of the
main tail. On the channel network the least-squares codes leave their end
codes only above about 63 ps, and the FEXT peak falls below 5 % of the
aggressor's far swing above about 130 ps.

A fixed cap_cmim on the mux outputs was tried first in a sweep of added
capacitance at three corners. With 250 fF a side the pad edge was 75, 83 and
108 ps at fast, tt and slow, inside the window, but the pad edge moves about
0.9 to 1.3 times its typical value from fast to slow (the RC's 0.8 to 1.24
and the mux's own speed), which leaves little margin at either end of the
window for a model whose edge shapes differ from linear ramps.

The mux now switches 0, 2, 4 or 6 units of 75 fF a side by a 2-bit edge code,
in steps of about 24 ps on the pad at tt, and the sequencer takes the
fastest code that keeps every canceller code 4 or more from its ends. On the
schematic this is code 2 at fast (78 to 82 ps), code 1 at tt (68 to 72 ps)
and code 1 at slow (90 to 99 ps). The switches are NMOS to vss on the bottom
plates. In the first sweep a switch width written as w={SW}u was read as
metres and the transient stopped on a time step too small. Widths are now
plain values in the cell.
