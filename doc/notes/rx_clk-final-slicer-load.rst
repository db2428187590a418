===========================================
rx_clk: insertion delay under final slicers
===========================================

The sampler clock drivers were sized for slicer clock inputs of 36 fF, with
about 91 fF on cks and 54 fF on cksb. The final rx_slicer and rx_slicer_data
cells take about 62 fF on each clock pin, so cks now carries about 141 fF
and cksb about 80 fF. Under that load the rx_clk testbench at slow
(``signoff sim signoff/biaxo.toml rx_clk --corner slow``, schematic) gave an
insertion delay of 352.0 ps at code 32 and 356.3 ps at the corrected code
for 50 % input, against the 351.4 ps limit of rows rx_clk_insertion and
rx_clk_insertion50. cks rose in 87.4 ps from 20 to 80 %, against 66.5 ps
before. The tt and fast corners were met.

The delay is not in the drivers. At slow the set node rises 207 ps after
ck_in, the nand output xs falls 60 ps later and cks crosses mid-supply 84 ps
after that. Each trip node is pulled up by a 6 um pmos from a slow ramp, and
every gate on it costs about 8 ps a micron at slow. Widening xpa loads xs,
and widening the nand or the direct pull-downs loads the trip nodes, so
drivers scaled to the load came out later. The cks edge stayed near 84 ps
whatever the width of xpa, as the slicers' own clock pins shape it.

The attempts below were simulated on the testbench's circuit and
measurements, cut down to single runs outside sign-off: code 32 with 50 %
input at slow for the insertion delay, and code 0 with 50 and 58 % input at
fast, where the duty range is tightest.

==========================================  =========  ===========  ===========
Change from the cell for 36 fF inputs       Insertion  Duty at      Duty at
                                            at slow    code 0,      code 0,
                                            (ps)       fast (%)     58 % input,
                                                                    fast (%)
==========================================  =========  ===========  ===========
None                                        352.0      39.37        47.38
xpa 24u, xpb 14u, xna 7.5u, xnb 3.5u,       379.6
nands 6u/3u
As above, nands kept at 4u/2u               379.7
xpa 20u, xpb 12.5u                          361.8
Nand pmos 1u on both inputs                 342.1
Nand trip-node pmos 0.3u, stacks 3u and 6u  334.6      39.99        48.00
on both trip nodes
Kept: trip-node pmos 0.3u on both nands,    336.5      39.65        47.66
setb nand stack 3u and 6u, keepers 0.5u/1u
==========================================  =========  ===========  ===========

The nand's pmos on the trip node only holds xs high between ck_in rising
and the trip, because the pmos on ck_in releases xpa on the next input
edge, so it was taken to the 0.3 um minimum. A lighter trip node trips
earlier on its ramp, and more so on a slow ramp, which narrows the duty
range. Unloading the set node alone raised the duty at code 0 at fast, so
the setb nand also takes a 3 um nmos on setb with a 6 um nmos on the
inverted input below it. The stack is as strong as before, and the lighter
setb node moves the whole range down. The cross-coupled keepers were halved
to 0.5u/1u, so that each direct pull-down wins sooner. Each clock now falls
within 7 ps of the other rising at slow, where it was 12 ps. With the
keepers halved the high level of cks droops by 77 mV at slow while the
slicers evaluate, against 73 mV with the full keepers.

xpa, xna, xpb and xnb keep their widths. With these sizes
``signoff sim signoff/biaxo.toml rx_clk --corner tt,slow,fast -j 3``
(schematic) meets every rx_clk row at the three corners. The insertion
delay at slow is 336.5 ps at code 32 and 340.8 ps at the corrected code for
50 % input, and cks rises in 82.7 ps. The cost is in the duty range at fast,
where code 0 gives 39.65 % and 47.66 % with 58 % input, against 39.37 % and
47.38 % before, and at ff, 1.14 V, 125 C, where code 0 gives 40.76 % against
40.67 % (row rx_clk_duty_low_hot, still missed).

The deserialiser's testbench was rerun on the new cell with
``signoff sim signoff/biaxo.toml rx_des --corner tt,slow,fast -j 3``
(schematic, at its duty codes of 29, 27 and 31). The capture setup margin
is 289.6, 187.8 and 353.4 ps at tt, slow and fast, and 212.2 ps at slow,
-40 C. The hold margin is 570.0, 595.8 and 554.9 ps. Every rx_des row is
met.

The sizing was then taken out again. In the sign-off run at commit 1fc8b98
(``bash .ci/run``) the sampling edge at fast came about 10 ps earlier than
with the earlier sizing, and the logic's training on the model kept edge
code 0 at fast, where the FEXT ratio is 13.4 % and the trained canceller
codes ended 13 codes from an end code while leaving most of the FEXT. The
model's FEXT suppression at fast was 5.88 dB against the specification's
10 dB. The model bench at fast on the same cells with the earlier rx_clk
sizing (``signoff sim signoff/biaxo.toml model --corner fast``) chose edge
code 3 and gave 18.2 dB. A miss of the specification's suppression costs
more than the insertion window's miss of 0.6 and 4.9 ps at slow, so the
earlier sizing is kept, and the two insertion rows stand open. The training's
edge choice, which tests only the codes' distance from an end code, is the
cause to mend.
