.. ==============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================

1. Design review
================

The plan of the slice was reviewed before design by reviewers who had no part
in it. Each finding below was shown with a failing case, and the plan was fixed
as the row says. No requirement was eased. A finding is marked *run* where the
named bench or test runs in CI today, and *pending* where the part that covers
it is not built yet. Every pending finding also stands in signoff/pending.

1.1 First review
----------------

The first review covered ordinary operation, limits and mode changes, and the
budgets. Its findings are listed in the following table.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R1  | With the lanes launched in step, the       | blocker  | Neighbours launch half a UI (250 ps) after | The lane prints the neighbours' skew at the | run     |
|     | neighbour's FEXT lands on its next bit,    |          | the victim, so their FEXT falls on the     | transmit pads (skew_a_ps, skew_b_ps).       |         |
|     | which no tap sees. Two taps then suppress  |          | victim's sampling instants and on the      | Model sweep of suppression against skew,    | pending |
|     | it by only 0.9 to 2.4 dB.                  |          | taps' bits.                                | with the in-step case kept as a failure.    |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R2  | A tap step of 52 uA is coarse next to the  | major    | Six-bit balanced taps with u = 13 uA, a    | tx_driver bench prints the tap step         | run     |
|     | 2 mV of FEXT at the sample, and sign-sign  |          | step of 0.33 % of the main tail. Codes are | (tap_lsb_ua). Model stop at 16 fixed points | pending |
|     | dither drops suppression to 3 to 11 dB.    |          | frozen at their most frequent value.       | with the worst suppression printed.         |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R3  | A neighbour carrying the victim's PRBS7    | major    | Training sends PRBS15 on every lane with   | Model correlation check and zero-coupling   | pending |
|     | shifted by a few bits correlates with the  |          | the neighbours a third of a period apart.  | training case.                              |         |
|     | victim's residual ISI.                     |          | Data mode uses PRBS9 and PRBS11.           |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R4  | A fixed divider can't follow the pad's     | major    | The rppd divider has a 5-bit code over     | rx_front bench prints vref minus the pad    | run     |
|     | mean, which follows the termination's      |          | +-32 mV in 2 mV steps, centred after       | mean at every corner. The lane prints vref  | run     |
|     | rppd: +-21 mV at the extreme corners.      |          | training.                                  | minus the eye centre. Centring by the logic | pending |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R5  | Placing the forwarded clock at each        | blocker  | The forwarded clock follows the launch and | rx_clk bench prints the insertion delay at  | run     |
|     | corner's own optimum is an ideal deskew.   |          | the channel like a clock lane, with one    | every corner. The lane runs at slow and     | run     |
|     |                                            |          | fixed skew set at typical.                 | fast with the fixed skew.                   |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R6  | Taps returning through the replica put     | blocker  | The taps' other side returns to VDD, so    | tx_driver bench prints the replica current  | run     |
|     | 2 mA of data-dependent current into the    |          | the replica carries the main current       | with the neighbours switching. The tailtrim | pending |
|     | tail trim, which ends 20 % low.            |          | alone.                                     | bench is not built.                         |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R7  | A detector averaging cks and cksb from two | major    | An SR latch set by cks and reset by cksb   | dcc bench at slow with 42 and 58 % input,   | pending |
|     | paths can't see the skew between them.     |          | at the slicer pins.                        | and a planted extra inverter in cksb.       |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R8  | The comparator's decision lives on the TX  | major    | Tail and comparator engines run in the TX  | Logic bench case with the comparator on TX  | pending |
|     | die while the relay ran only to the TX.    |          | logic, and the relay is two-way.           | ports only.                                 |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R9  | A trim counter that wraps reports success  | major    | Trims saturate and report a range status.  | Logic bench cases beyond each end of range. | pending |
|     | with 146 mV of offset.                     |          | A step after a failed one is skipped.      |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R10 | A closed-loop DCC search costs 7 to 30 CPU | major    | The logic finds the duty code on the DCC's | Time of one dcc point at slow, recorded     | pending |
|     | minutes a point.                           |          | swept table, and the transistor run at     | beside the CPU table.                       |         |
|     |                                            |          | that code is short.                        |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R11 | The eye budget did not add up.             | minor    | Budget rebuilt with the decision-side      | The lane prints eye height at tt. The model | run     |
|     |                                            |          | lines.                                     | printing each budget line is not built.     | pending |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.2 Second review
-----------------

A second reading of the plan found the cases in the following table. Each was
checked with the shortest run that shows it, where the part exists.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| S1  | The locked eye rows read a schematic lane, | major    | The driver's output stage, taps and        | The slow lane must load the extracted       | pending |
|     | so wiring of the 30 steered segments on    |          | termination get a gdstk layout, a          | driver and fail when it is absent.          |         |
|     | the pad could close the eye unseen.        |          | configuration of kind analog and a         |                                             |         |
|     |                                            |          | parasitic budget.                          |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| S2  | Canceller taps that switch with the        | blocker  | The taps' data (a, ad, b, bd) switches     | The lane drives the taps with the victim's  | run     |
|     | neighbour are half settled at the victim's |          | with the victim's d, 250 ps before the     | timing and prints the measured lead of the  |         |
|     | sample, and two taps then cancel only      |          | neighbour launches the same bit.           | taps over the neighbours (tap_lead_a_ps).   |         |
|     | about 1.8 dB. On the project's channel     |          |                                            | tools/lane_codes.py prints both timings on  | run     |
|     | (tools/lane_codes.py, 60 ps edges) they    |          |                                            | the channel network.                        |         |
|     | leave 2.0 dB, against 35.7 dB for taps     |          |                                            |                                             |         |
|     | switched with d.                           |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| S3  | The duty detector's comparator has no trim | major    | rx_dutydet calibrates once with cks and    | dcc bench with fixed mismatch seeds.        | pending |
|     | and a 30 mV offset leaves 52.5 % duty.     |          | cksb swapped and averages the two codes.   |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| S4  | A level-set SR latch reads 50 % for one    | major    | The latch is set and reset by short pulses | dcc bench with cksb 30 ps early and late.   | pending |
|     | sign of cks-to-cksb skew.                  |          | from the rising edges of cks and cksb. The |                                             |         |
|     |                                            |          | duty figure is the spacing of those edges  |                                             |         |
|     |                                            |          | at the slicer pins.                        |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
