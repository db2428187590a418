===============================
tx_calcmp: latch race
===============================

With the kickback removed, the comparator still carried 4 mV of offset at the
typical corner, although its internal nodes p and r were within 0.02 mV of
each other at zero input. The regeneration devices were 0.5 um long for
matching, and regeneration was so slow that on and op fell together well past
the threshold of the inverters that feed the SR latch. Both latch inputs then
rose together, and the latch's own asymmetry (the output load) chose the
result.

The regeneration devices were made 0.13 um long. The outputs then separate
before they reach the inverters, and the offset without trim units is
0.02 mV. At 2 um wide they set most of the offset, so the nmos pair was later
made 12 um by 0.3 um (see the note on the first tailtrim run), which keeps
the regeneration fast enough and the middle code within 0.7 mV.

The inverters between the StrongARM outputs and the latch are kept from an
earlier step. The latch loaded on and op according to the held state, so a
decision leaked into the next one, and the inverters start every decision
from the same state.
