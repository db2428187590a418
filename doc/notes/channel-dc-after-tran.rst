=============================================
Channel: DC analysis after a transient
=============================================

The settled swing of the aggressor was first taken by a ``dc`` analysis of
the drive source in the same control block, after the transient. It gave
1.2013 V at the aggressor's far pad and 0.7987 V at its near pad, as if the
line were open, where the same analysis run alone gives 1.0304 V at the far
pad. The result is the same with ``option sparse``. The cause was not found.

The testbench now carries a second copy of the terminated channel whose
drive is a DC current from the start. Its far pad holds the settled swing
throughout the transient, so one run gives both figures.
