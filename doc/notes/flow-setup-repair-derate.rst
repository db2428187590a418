==========================================
flow: setup repaired without the derate
==========================================

The first runs set the 5 % derate only in the timing script after the flow,
so the flow repaired setup against delays without it. After global routing,
repair brought the worst setup slack at the slow corner to +0.03 ns on the
LMS taps' freeze path (lms_tap, entry to best_code through the history
multiplexer, sixteen comparators and the match count), about 7 ns long at
the slow corner. A 5 % derate adds about 0.35 ns to such a path, so the
routed design would have missed setup at the slow corner.

The SDC now sets the derate (-early 0.95, -late 1.05) itself, so every
repair in the flow works against it. With it, global routing found 299
endpoints short by up to 0.76 ns and repaired them to +0.04 ns, and the
routed freeze path takes 7.11 ns with the derate and has 0.65 ns of slack
at the slow corner.
