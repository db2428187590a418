=======================================================
rx_clk: insertion delay at slow under the final slicers
=======================================================

The final slicers take more charge on their clock pins. One clock edge at
tt puts 61.8 fF into an rx_slicer_data ck pin and 61.3 fF into an rx_slicer
ck pin, where the earlier rx_slicer took 36.4 fF and the first
rx_slicer_data 46.7 fF. With the even data slicer and the error sampler on
cks, cks now carries about 141 fF and cksb about 80 fF, against 91 and
54 fF before.

The rx_clk testbench at slow (``signoff sim signoff/biaxo.toml rx_clk
--corner slow`` at commit 5cf3f9f, schematic) then misses both
insertion-delay rows. The following table gives the figures that moved.

=====================================  ==========  ==========  ==========
Figure at slow                         earlier     first       final
                                       rx_slicer   version     cells
=====================================  ==========  ==========  ==========
Insertion delay, code 32 (ps)          340.3       342.1       352.0
Insertion delay, 50 % input (ps)       346.5       348.2       356.3
Shortest phase (ps)                    488.4       484.7       486.7
cks rise, 20-80 % (ps)                 66.5        73.9        87.4
=====================================  ==========  ==========  ==========

Both rows hold 351.4 ps, 75 ps above the typical delay, and the final cells
exceed it by 0.6 and 4.9 ps. The slower edges come from the final buffers of
cks and cksb driving the larger pins. The fix belongs to rx_clk (a stronger
last stage on cks and cksb, which the spread budget then has to carry at
fast) or to the slicer's clock load. Unloading the trip nodes met both rows
but moved the model's training at fast to an edge code where the FEXT
suppression misses the specification (design note on the insertion delay
under final slicers), so the cell keeps these sizes and the misses stand as
open rows.
