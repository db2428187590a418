tx_driver: pad and tail wiring of the first floorplan
=====================================================

The first DRC-clean and LVS-matching layout carried 299 fF of extracted wiring capacitance on the pad, where the schematic had estimated 20 fF, and 383 fF on the main tail node. On the pad, 125 fF went to the ten tap tail nodes, 54 fF to the main tail and 85 fF to vss. Every tap pair brought its drains and its sources up to two adjacent Metal2 tracks, so each drain stub ran beside two source stubs and the pad track ran 72 um beside a tail track 0.3 um away. In the main pair, Metal1 to Metal3 were stacked over every drain and source strip for their whole length, three layers of interleaved pad and tail 0.25 um apart.

The tap pairs now take their drains to one side and their sources to the other, with the gate fingers joined by a poly bar on the source side and contacted at both ends. Each tap tail node went from 12.5 to 3.5 fF on the pad. The main pair's Metal2 and Metal3 over a drain and over a source overlap only over the middle of the finger, which keeps the current in each layer within the kit's limit and took the pad's share of the main tail from 54 to 25 fF. The pad band over the taps went from 3.5 to 2.5 um of Metal5, which still carries the taps' 4.1 mA, and it now starts at the termination's end rather than at the left edge of the block. The pad's wiring was 163 fF after these changes, and is 168 fF with the TopMetal1 plate that now carries the pad port over the termination.

The main tail rows first had 0.8 um tracks and five risers. Six risers no more than 25 um apart let the tracks shrink to 0.4 um, since a row's 1.6 mA leaves them within a few um, and the tail node went from 324 to 263 fF. Wider risers beside each device of the main pair, which keep the 8 mA of the tail within the kit's limit, brought it back to 279 fF.

Against the schematic without wire loads, the extracted driver at tt has a pad edge at code 0 of 50 ps against 47 ps, and its fall is delayed 27.7 ps after the input crossing against 20.2 ps (the rise is unchanged), because the tail node's wiring deepens the sag of the tail during the crossing. driver_swing holds at every corner (198.8, 210.4 and 189.4 mV at tt, slow and fast).
