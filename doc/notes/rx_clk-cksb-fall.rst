.. ==============================================================================
.. rx_clk-cksb-fall.rst  slow falling edge of cksb
.. ==============================================================================

rx_clk: slow falling edge of cksb
=================================

cksb fell in 124.6 ps (80 to 20 %) at slow against a rise of 78.1 ps, and
its low phase at the corrected code for 50 % input was the shortest phase
of the cell, 486.7 ps against the 480 ps of row rx_clk_phase. The pull-down
xnb is driven by the set node, which is pulled up from a slow ramp by a 6 um
pmos, so xnb turns on gradually and fights the keeper's pmos until cks
rises. At 2.5 um it also reached mid-supply about 15 ps after cks did, so
cksb stayed high that much longer than half a period.

The attempts below were simulated at slow on the testbench's circuit, with
the code pins on the kit's buf_1, cut down to single runs outside sign-off.
Code 28 is within one step of the corrected code for 50 % input there. A
phase of 500 ps on both sides means that cksb falls as cks rises.

=============================================  =========  =========  =========  ===============
Change to the cksb drivers                     cksb fall  Insertion  Insertion  cksb low / high
                                               (ps)       code 32    code 28    at code 28 (ps)
                                                          (ps)       (ps)
=============================================  =========  =========  =========  ===============
None, xnb 2.5u on set                          124.3      352.2      356.6      485.4 / 514.6
xnb 4u                                         92.7       358.0      362.7      519.5 / 480.5
xnb 4u, nand pmos on set 0.5u                  91.3       347.2      351.6      529.1 / 470.9
xnb 3u, keeper pmos on cksb 1u                 110.2      353.9      358.4      500.4 / 499.6
Keeper pmos on cksb 1u                         122.8      351.8      356.2      485.6 / 514.4
Keeper nmos on cksb 3u                         129.6      357.7      362.1      481.9 / 518.1
xnb 4u driven by an inverter (1u/2u) on xs     72.1       351.2      355.3      460.9 / 539.1
xnb 6u driven by an inverter (0.5u/3u) on xs   53.0       351.6      355.7      484.1 / 515.9
xnb 5u driven by an inverter (0.5u/4.5u) on    59.3       355.0      359.1      487.2 / 512.8
xs
xnb 2u on set and 4u from the 0.5u/3u          64.1       368.2      372.8      483.6 / 516.4
inverter
Kept: xnb 3u, nand pmos on set 1.5u            111.2      350.4      354.9      503.9 / 496.1
=============================================  =========  =========  =========  ===============

A wider xnb on the set node gives a faster fall, but it starts one gate
before cks rises, so above about 3 um cksb falls well before cks rises and
its high phase becomes the short one. Every micron of gate on the set node
also costs about 8 ps of insertion delay at slow. Driving the pull-down
from an inverter on xs, the nand output that drives cks, gives a fall that
matches or beats the rise, but the inverter loads xs and the fall comes
after cks rises. Each such sizing either shortened the cksb low phase or
added insertion delay at slow.

xnb is therefore 3 um, 0.6 of xna as cksb's load is 0.6 of cks's, and the
nand that drives cks takes a 1.5 um pmos on the set input in place of 2 um,
so the set node carries 8.5 um of gate as before. The code drivers were
changed in the same commit (note rx_clk-carry-step). The following table
gives the figures of ``signoff sim signoff/biaxo.toml rx_clk`` at slow
(``--at temp=125 --at vdd=1.14``, schematic, code pins on buf_1) before, at
commit 6a04db1, and after, at commit f2f317d.

=====================================  ==========  ==========
Figure at slow                         6a04db1     f2f317d
=====================================  ==========  ==========
cksb fall, 80-20 % (ps)                124.3       110.9
cksb rise, 20-80 % (ps)                78.2        78.5
Shortest phase (ps)                    485.8       488.7
cksb low phase (ps)                    485.8       504.7
Insertion delay, code 32 (ps)          352.2       351.0
Insertion delay, 50 % input (ps)       354.7       356.6
=====================================  ==========  ==========

The fall is faster but still 32 ps slower than the rise, so the two edges
do not match. The shortest phase is now a high phase. In the single runs of
the first table the sizing alone took 1.7 ps off the delay at code 28, and
the stiffer code lines added about 2 ps at the corrected code.
