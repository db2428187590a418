===========================================
rx_clk: slow detection of the ramp crossing
===========================================

A ramp that spans 130 ps of trim crosses vdd/2 slowly (about 3 mV/ps), and
whatever detects it adds a delay that grows with the ramp's length and with
the transistor corner. That delay enters the code step and the insertion
delay. Three detectors were simulated at tt with code 0, the slowest set
ramp.

====================================================  ============  ==============
Detector                                              Ramp to trip  Insertion
                                                      at code 0     at code 32
====================================================  ============  ==============
Nand latch, ramp-side pmos 3u, two inverters to cks   77 ps         276 ps
Balanced inverter, nor latch, one driver              99 ps         285 ps
Nand latch driving the clock drivers directly         256 ps        416 ps
====================================================  ============  ==============

The balanced inverter trips later because its switching point sits lower on
the falling ramp than that of the skewed nand. The third latch had to pull a
13 fF driver gate through a stack of two 1 um nmos against the pmos that was
turning off. The first detector was kept. At slow its trip still moves by
36 ps over the code range, against 10 ps at fast, which is why the code step
at slow is larger than at fast.
