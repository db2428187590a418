tx_driver: the drawn driver's row judged on schematics
======================================================

The drawn driver's configuration first listed tx_bias and tx_mux_cml as cells with no layout, because the driver testbench instantiates both. Sign-off then failed driver_swing at every corner with "tx_bias, tx_mux_cml has no layout yet", although the swing was met (198.8, 210.3 and 189.3 mV at tt, slow and fast): a row of an analog block counts as met only when every cell of its testbench is simulated from a layout.

The testbench now reads cells/tx_bias.spice and cells/tx_mux_cml.spice with .include, and the drawn driver's configuration lists tx_driver alone. There the bias and the mux are part of the testbench, and the row is judged on the driver's extracted netlist. In the configuration of the whole slice both are cells, so sign-off drops the testbench's copies and simulates its own, and the testbench's figures there did not change (main_ma 7.980 mA and swing 198.37 mV at tt on the schematic, before and after).
