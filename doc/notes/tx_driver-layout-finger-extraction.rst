tx_driver: ten times the devices after extraction
=================================================

Magic extracts every gate finger of the drawn driver as a transistor of its own, so the first extracted netlist held 2779 devices where the schematic has 263 instances (the main tail alone became 615 devices instead of one with m=41). The tx_driver testbench at tt took 535 CPU seconds on that netlist against 46 on the schematic, and the lane, which holds the same driver, would have grown by a similar share of its driver part.

Fingers that share all four nets, the model, the width and the length are in parallel, and ngspice gives the same currents and charges for one instance with m and the mean drain and source areas. layout/fold.py writes Magic's netlist that way, 275 instances for the 2755 fingers, with every wiring capacitor copied unchanged, and the configuration signs off on it through its extracted key. The testbench at tt took 50 CPU seconds on the folded netlist and printed the same figures as on Magic's own to the fourth digit (swing 198.80 mV, pad edge at code 0 51.17 ps on both).

signoff extract refuses to write a netlist for a layout that does not match its schematic. ``make layout`` therefore goes on past a failed extraction and leaves no netlist behind, so that sign-off's LVS reports the mismatch, which is also how the layout fault is built.
