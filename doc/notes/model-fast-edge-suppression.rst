==============================================
model: suppression at fast on the drawn driver
==============================================

With the drawn driver's extracted netlist in every bench, the model bench at
fast trained at edge code 0 and gave 9.3 dB of FEXT suppression against the
specification's 10 dB (``signoff sim signoff/biaxo.toml model --corner fast``
at commit acc04c6). The schematic driver had given 10.6 dB there. The
canceller codes ended 9 codes from an end code, so the sequencer's rule of
4 codes kept the fastest edge.

The optimum codes at that edge, from the model's least-squares fit, give
9.4 dB, so training was not at fault. The two UI-spaced taps fit the FEXT
pulse of the fastest edge poorly at the fast corner's early sampling phase.
With optimum codes the model gives 9.4, 10.3, 12.6 and 16.4 dB at edge codes
0 to 3 there, and at tt 18.7, 18.3, 18.5 and 19.5 dB.

The sequencer now steps to a slower edge code while a canceller code is within
12 codes of an end code. The model bench then takes edge code 2 at tt and
fast and edge code 0 at slow, with 18.2, 12.4 and 15.7 dB, and the status bit
and the own row keep the 4-code range margin (commit e5e29c5). Training takes
44,464 UI at tt and 50,832 UI at fast. On the typical set of the logic
testbench, made from the schematic, tt steps once more, to edge code 3,
because a0 sits at 11 after the pass at edge code 2.
