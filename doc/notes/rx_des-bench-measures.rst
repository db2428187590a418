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
