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
seconds, and the passes left 4,828, 1,297, 1,298, 11 and 0 violations. The
antenna repair that follows adds 78 violations, which two more passes
clear.

Detailed routing is still most of the flow's CPU time (51 of 66 CPU minutes
in the bench run), most of it in the first two passes. The router's report
after the second pass, taken again from the bench run's global route with
``detailed_route -droute_end_iter 1``, holds 1,307 violations, all on
Metal2: 652 shorts between two signal nets and 655 spacing violations, 443
of them within one net. They lie across the whole height of the rows, most
at the height of the cells' pins, and only 80 touch a supply net. They come
from pin access, most likely from the Via1 landings and the patches that
Metal2's minimum area (0.144 um2) adds to them, and not from the power
grid's via stacks.

Two sites of padding on each side, at 35 % core utilisation and a density of
0.62, were tried by hand in a scratch folder on the same commit. The passes
left 4,619, 1,142, 817, 30, 2, 2 and 0 violations and the antenna repair 32,
and detailed routing took 56 CPU minutes against 51, so the wider padding
was not kept.
