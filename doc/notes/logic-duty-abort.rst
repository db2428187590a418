=========================================
logic: duty code after a STOP in a search
=========================================

A STOP during either duty search ended the search and kept the code that it
had reached as the duty code, with no flag (design review R35). A search
stopped half-way leaves rx_clk at a code that neither search chose, which
can lie further from 50 % than the code held before the step, and nothing
in the status showed it.

1. Fix
======

duty_search now leaves its kept code untouched on an abort, so the duty pins
return to the code held before the step and duty_swap goes low. The
sequencer sets STATUS2.DUTY_ABORTED when a STOP arrives while the duty engine
is busy, and START clears it with the other flags. The search engines take a
start ahead of an abort, so a STOP in the same cycle as an engine's start
would have let that engine run on after the sequence had stopped. The
sequencer therefore gives no entry strobe in a cycle with STOP.

2. Test
=======

The logic testbench cases duty_abort_straight and duty_abort_swapped write
20 to DUTY, run the duty step alone at 42 % input and give STOP once the
named search is 4 codes from 32. Both searches run up from 32 there. The
results in the following table are from ``signoff sim signoff/biaxo.toml
logic`` at commit 85a6a4e.

====================  ===========  ===================  ============  ============
Case                  Held code    Code at the STOP     After STOP    DUTY_ABORTED
====================  ===========  ===================  ============  ============
duty_abort_straight   20           36, swap low         20, swap low  1
duty_abort_swapped    20           36, swap high        20, swap low  1
====================  ===========  ===================  ============  ============

With duty_search before the fix, the same cases in a scratch folder left
the duty code at 36 and failed.
