=====================================
rx_des: margin measures that may fail
=====================================

The first testbench looked for a data crossing before and after every
capture edge and skipped the edge when the measure found none. The sign-off
command voids a run on any failed measure that other figures use, so the
run was voided although every word was right.

Each edge now first reads the level of the node at both ends of the window
with find, which cannot fail, and measures the crossing only when the two
levels differ. A crossing measure that then fails counts as a failure.

A later run with the longer capture clock buffer failed 24 word reads. A low
word bit can settle a fraction of a millivolt below vss, and the read's
sentinel of -1 was tested with "below zero", so good reads counted as
failed. The sentinel is now -10 V and is tested against -5 V.

The second testbench reads how long the words are stable around the falling
edge of ck250, with glitches counted. Crossings were measured on every
output, and an output that did not change in the window voided the run. The
minimum and maximum of each output over the window are now read first, and
the crossing is measured only when they lie on both sides of the threshold.
