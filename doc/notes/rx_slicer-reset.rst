==========================
rx_slicer: partial reset
==========================

With wider regeneration devices (3 um and more) and 1 um reset pmos devices,
the StrongARM outputs ended the 500 ps reset phase about 40 mV apart at the
slow corner. The previous decision then leaked into the next one, and q stopped
following a +-10 mV input.

The four reset devices were widened to 2 um, which restores every internal node
to within a millivolt of vdd before the next rising edge at slow.
