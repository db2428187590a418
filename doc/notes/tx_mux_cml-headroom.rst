===========================
tx_mux_cml: tail headroom
===========================

The first mux had 12 um data switches, 16 um clock switches and nine tail
units. At the slow corner its tail node sat at 0.22 V, so the unit devices
left saturation and the tail gave 0.73 mA instead of 0.9 mA. The swing fell
to 0.545 V, below the 0.55 V floor, and the 20-80 % edge was 95 ps.

The cause is the stack. The output sits 0.6 V below VDD, and the data switch
and the clock switch below it both have their gates at VDD at best, so the
two switches and the tail unit share about 0.3 V at 1.14 V supply.

The switches were widened to 16 um (data) and 20 um (clock) and the tail was
raised to ten units with the 694 ohm load kept. A width sweep at the slow
corner showed that wider switches raise the tail node but slow the edge
through their drain capacitance, and 16 um and 20 um were the best balance
found. The tail still runs compressed at slow (about 0.8 mA), which partly
offsets the 10 % rise of the rppd load there.
