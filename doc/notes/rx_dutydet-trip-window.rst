==================================
rx_dutydet: trip outside the ramp
==================================

The trip deck ramps the spacing at the sources, and the bench drivers'
own skew is measured at the start. With mismatch on, the drivers' skew
moved from -3.4 ps to between -1.6 and -5.2 ps over the first three seeds,
and the ramp's window at the pins moved with it. On the third seed the
detector had not toggled when the upward ramp with swap low ended, and the
run failed.

The ramp is now set at the pins, the source shift being the pin shift less
the measured skew, and its reach was widened from 8 to 10 ps either side of
50 % beyond the ramp's lag, because the third seed's trip with swap low lay
6 ps above 50 %.
