============================================
rx_slicer: partial reset with the trim load
============================================

With the fixed trim units on p and r the 2 um reset pmos left p and r at
1.054 and 1.059 V before the next edge at slow, 85 mV below vdd, and 5 mV
apart with the sign of the previous decision. The trim then spanned only
-15.5 to +13.5 mV at slow in steady clocking (slow ramp over 100 edges),
against -28.5 to +26.5 mV at tt.

The reset pmos on p and r are now 6 um. p and r end within 2 mV of vdd and
within 25 uV of each other at slow, and the trim spans -30.4 to +29.6 mV
there. The wider devices cost about 15 ps of clock-to-q at slow.
