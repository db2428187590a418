tx_driver: slow tail gate with a selector on the vbn rail
==========================================================

A four-device selector per segment was tried to save the code inverter. The gate of the pair B tail was driven by an inverter between vbn and vss, and the gate of the pair A tail by an NMOS pass from vbn with a pull-down gated by the pair B tail gate. The PMOS of that inverter has only vbn (0.42 to 0.47 V) across its gate and source, so it works in weak inversion. After a code bit went from 1 to 0, the 32-unit tail took 1.1 us at slow, 3.2 us at typical and 6.3 us at fast to reach 95 % of its current, and at fast its gate was still 0.5 mV short of vbn after 8 us.

Code updates during training must settle far faster than that, so every segment keeps a full inverter on vdd for the complement, and each tail gate has an NMOS pass from vbn and an NMOS pull-down, both driven rail to rail. This costs two devices per segment over the rejected selector (263 instead of 203 in the cell).
