tx_bias: trim range short of 25 %
=================================

With 87 fixed units, code 32 gave 119 units and a nominal step of 0.84 %, which would have spanned -26.9 to +26.1 %. The tx_bias testbench at the typical corner measured -24.1 to +23.2 % instead. The main tail does not follow the vbn diode's current linearly, because a higher tail current lowers the main pair's source node and with it the tail's drain voltage. The step measured in the driver is 0.91 times the unit count's.

The fixed part is now 70 units, so code 32 gives 102 units and a nominal step of 0.98 %. The PMOS diode went from 60 to 52 units so that code 32 still gives 7.98 mA at typical. The measured range is -28.3 to +26.7 % at typical and -28.1 to +26.0 % at slow, with the largest step 0.90 %.
