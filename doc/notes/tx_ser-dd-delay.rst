========================
tx_ser: dd delay
========================

With the stronger mux, dd still crossed 463 ps after d on every other edge
at the typical corner, and 503 ps after it on the others. Two causes add.

The CML clock had a duty cycle of 48.8 %, so its half periods were 488 ps and
512 ps. d switches on one clock edge and dd on the next, so the duty error
appears in the dd delay with alternating sign. The pmos of the input buffer
xi2 in ``tx_clkgen`` was widened from 4 um to 4.5 um, which brings the duty
to 49.8 % at tt and 49.6 to 49.8 % at the other corners.

The d mux drives 121 fF and the dd mux 27 fF. From the same clock edge the
d mux crosses 43 to 50 ps after the clock and the dd mux 27 to 32 ps after
it, and the difference depends on the direction of the clock edge. After
the duty correction dd lags d by 473 ps at tt, 468 ps at slow and 476 ps at
fast on the worse edges. Removing the rest would need equal loads on d and
dd, for example dummy gates on the post tap inputs of the driver.
