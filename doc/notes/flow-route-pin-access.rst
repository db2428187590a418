====================================================
flow: detailed routing stuck on Metal2 at pin access
====================================================

The first routed run placed the logic at 50 % core utilisation and a
placement density of 0.62, with no space between cells. Pin access took
8 CPU minutes (2 minutes of wall time) in global routing and again in
detailed routing. The router's first pass took 32 CPU minutes and left 6,515
violations, almost all on Metal2 (2,607 shorts, 1,875 spacing, 1,131 still to
be checked), while global routing had filled only 39 % of Metal2. The second
pass still had about 4,000 violations after 7 minutes, and the run was
stopped.

Every cell's pins are on Metal1, so each connection lands on Metal2 through
Via1, and with cells abutting, neighbouring landings met on the same or the
adjacent Metal2 track. Global routing does not see that crowding. The fix
pads every cell by one site on each side in global and detailed placement,
at 40 % core utilisation and a density of 0.56. Pin access then took 54 CPU
seconds, and the passes left 4,828, 1,297, 1,298, 11 and 0 violations (the
third pass rips up and reroutes whole regions). The antenna repair that
follows adds 78 violations, which two more passes clear.

Detailed routing is still the larger part of the flow's CPU time (65 of 84
CPU minutes in that run), most of it in the first two passes.
