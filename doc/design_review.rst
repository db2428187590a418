.. ==============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================

1. Design review
================

The plan of the slice was reviewed before design by reviewers who had no part
in it. Each finding below was shown with a failing case, and the plan was fixed
as the row says. No requirement was eased. A finding is marked *run* where the
named bench or test runs in CI today, or, for a make target outside CI, where
its recorded result stands in the datasheet, and *pending* where the part that
covers it is not built yet. Every pending finding also stands in signoff/pending.

1.1 First review
----------------

The first review covered ordinary operation, limits and mode changes, and the
budgets. Its findings are listed in the following table.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R1  | With the lanes launched in step, the       | blocker  | Neighbours launch half a UI (250 ps) after | The lane prints the neighbours' skew at the | run     |
|     | neighbour's FEXT lands on its next bit,    |          | the victim, so their FEXT falls on the     | transmit pads (skew_a_ps, skew_b_ps). make  |         |
|     | which no tap sees. Two taps then suppress  |          | victim's sampling instants and on the      | skew-sweep runs the model from -250 to +250 |         |
|     | it by only 0.9 to 2.4 dB.                  |          | taps' bits.                                | ps at every corner (model datasheet,        |         |
|     |                                            |          |                                            | Section 6). The lanes in step meet 10 dB    |         |
|     |                                            |          |                                            | there (11.9 dB at slow, the lowest), so the |         |
|     |                                            |          |                                            | neighbours half a UI early, whose FEXT      |         |
|     |                                            |          |                                            | falls on their next bit (0.8 to 1.7 dB),    |         |
|     |                                            |          |                                            | are kept as the failing case.               |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R2  | A tap step of 52 uA is coarse next to the  | major    | Six-bit balanced taps with u = 13 uA, a    | tx_driver bench prints the tap step         | run     |
|     | 2 mV of FEXT at the sample, and sign-sign  |          | step of 0.33 % of the main tail. Codes are | (tap_lsb_ua). The model bench prints the    |         |
|     | dither drops suppression to 3 to 11 dB.    |          | frozen at their most frequent value.       | worst suppression over 16 stop points of    |         |
|     |                                            |          |                                            | converged training                          |         |
|     |                                            |          |                                            | (fext_suppression_worst_stop_db).           |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R3  | A neighbour carrying the victim's PRBS7    | major    | Training sends PRBS15 on every lane with   | The model bench prints the correlations     | run     |
|     | shifted by a few bits correlates with the  |          | the neighbours a third of a period apart.  | (corr_victim_max, corr_taps_max). The logic |         |
|     | victim's residual ISI.                     |          | Data mode uses PRBS9 and PRBS11.           | bench trains with the coupling set to zero  |         |
|     |                                            |          |                                            | (case zero_coupling).                       |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R4  | A fixed divider can't follow the pad's     | major    | The rppd divider has a 5-bit code over     | rx_front bench prints vref minus the pad    | run     |
|     | mean, which follows the termination's      |          | +-32 mV in 2 mV steps, centred after       | mean at every corner. The logic centres     |         |
|     | rppd: +-21 mV at the extreme corners.      |          | training.                                  | vref on the model in every bring-up, and    |         |
|     |                                            |          |                                            | the lane prints vref minus the eye centre.  |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R5  | Placing the forwarded clock at each        | blocker  | The forwarded clock follows the launch and | rx_clk bench prints the insertion delay at  | run     |
|     | corner's own optimum is an ideal deskew.   |          | the channel like a clock lane, with one    | every corner (row rx_clk_insertion). The    |         |
|     |                                            |          | fixed skew set at typical.                 | lane runs at slow and fast with the fixed   |         |
|     |                                            |          |                                            | skew.                                       |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R6  | Taps returning through the replica put 2   | blocker  | The taps' other side returns to VDD, so    | tx_driver bench prints the replica current  | run     |
|     | mA of data-dependent current into the tail |          | the replica carries the main current       | with the neighbours switching. The tailtrim |         |
|     | trim, which ends 20 % low.                 |          | alone.                                     | bench trims the tail with the neighbours    |         |
|     |                                            |          |                                            | switching and the taps at reset codes over  |         |
|     |                                            |          |                                            | 20 seeds and measures the main tail itself  |         |
|     |                                            |          |                                            | (worst error 2.74 %).                       |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R7  | A detector averaging cks and cksb from two | major    | An SR latch set by cks and reset by cksb   | dcc bench at slow with 42 and 58 % input:   | run     |
|     | paths can't see the skew between them.     |          | at the slicer pins.                        | 50.18 and 49.94 % at the slicer pins (rows  |         |
|     |                                            |          |                                            | duty_cycle and duty_cycle_42, schematic),   |         |
|     |                                            |          |                                            | and the delay case of R20.                  |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R8  | The comparator's decision lives on the TX  | major    | Tail and comparator engines run in the TX  | Logic bench cases tx_phase_0 to             | run     |
|     | die while the relay ran only to the TX.    |          | logic, and the relay is two-way.           | tx_phase_7990: the comparator on TX ports   |         |
|     |                                            |          |                                            | only, five phases of the word clocks, both  |         |
|     |                                            |          |                                            | TX steps converge.                          |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R9  | A trim counter that wraps reports success  | major    | Trims saturate and report a range status.  | Logic bench cases sampler_range,            | run     |
|     | with 146 mV of offset.                     |          | A step after a failed one is skipped and   | comparator_range and comparator_timeout.    |         |
|     |                                            |          | flagged.                                   | Fault logic_trim_wrap must fail the logic   |         |
|     |                                            |          |                                            | bench.                                      |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R10 | A closed-loop DCC search costs 7 to 30 CPU | major    | The logic finds the duty code on the DCC's | The model takes the DCC's table from rx_clk | run     |
|     | minutes a point.                           |          | own swept table, and the transistor run at | runs at the corner, and the logic bench     |         |
|     |                                            |          | that code is short.                        | finds the code at 42 and 58 % input. One    |         |
|     |                                            |          |                                            | dcc point at slow simulates 249 ns (22.5 ns |         |
|     |                                            |          |                                            | of table, 28 ns of polarity probe, 192 ns   |         |
|     |                                            |          |                                            | of trip deck, 6.5 ns at the code found) and |         |
|     |                                            |          |                                            | takes 167 CPU s of ngspice, about 2.8 CPU   |         |
|     |                                            |          |                                            | minutes with the logic (dcc datasheet,      |         |
|     |                                            |          |                                            | Section 5; CPU table in the lane            |         |
|     |                                            |          |                                            | datasheet).                                 |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R11 | The eye budget did not add up.             | minor    | Budget rebuilt with the decision-side      | The model bench prints each budget line at  | run     |
|     |                                            |          | lines.                                     | every corner (budget_*), beside the lane's  |         |
|     |                                            |          |                                            | eye height.                                 |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.2 Second review
-----------------

A second reading of the plan found the cases in the following table. Each was
checked with the shortest run that shows it, where the part exists.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| S1  | The locked eye rows read a schematic lane, | major    | The driver's output stage, taps and        | Every bench of the slice simulates the      | run     |
|     | so wiring of the 30 steered segments on    |          | termination get a gdstk layout, a          | extracted driver, and the lane prints its   |         |
|     | the pad could close the eye unseen.        |          | configuration of kind analog and a         | wiring on the pad and fails without an      |         |
|     |                                            |          | parasitic budget.                          | extracted netlist (169 fF; slow eye 138.5   |         |
|     |                                            |          |                                            | mV, 0.85 UI). DRC, LVS and driver_swing in  |         |
|     |                                            |          |                                            | the drawn driver's own sign-off.            |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| S2  | Canceller taps that switch with the        | blocker  | The taps' data (a, ad, b, bd) switches     | The lane drives the taps with the victim's  | run     |
|     | neighbour are half settled at the victim's |          | with the victim's d, 250 ps before the     | timing and prints the measured lead of the  |         |
|     | sample, and two taps then cancel only      |          | neighbour launches the same bit.           | taps over the neighbours (tap_lead_a_ps).   |         |
|     | about 1.8 dB. On the project's channel     |          |                                            | tools/lane_codes.py prints both timings on  | run     |
|     | (tools/lane_codes.py, 60 ps edges) they    |          |                                            | the channel network.                        |         |
|     | leave 2.0 dB, against 35.7 dB for taps     |          |                                            |                                             |         |
|     | switched with d.                           |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| S3  | The duty detector's comparator has no trim | major    | The duty code is searched once with the    | rx_dutydet_offset: chopped offset at the    | run     |
|     | and a 30 mV offset leaves 52.5 % duty.     |          | detector's inputs straight and once        | detector's pins 0.325, 0.383 and 0.295 % on |         |
|     |                                            |          | swapped, and the rounded mean of the two   | seeds 1 to 3 at tt (row 0.5 %), trips       |         |
|     |                                            |          | codes is kept, so the comparator's offset  | measured on transistors at commit bf75bdd,  |         |
|     |                                            |          | cancels.                                   | after the input inverters were enlarged and |         |
|     |                                            |          |                                            | lightly loaded (design note on the input    |         |
|     |                                            |          |                                            | stage and edge rate).                       |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| S4  | A level-set SR latch reads 50 % for one    | major    | The latch is set and reset by short pulses | rx_dutydet bench with cksb 30 ps early and  | run     |
|     | sign of cks-to-cksb skew.                  |          | from the rising edges of cks and cksb. The | late and at 49.5 and 50.5 %, both swap      |         |
|     |                                            |          | duty figure is the spacing of those edges  | states: 0 wrong decisions at every corner   |         |
|     |                                            |          | at the slicer pins.                        | (rx_dutydet_resolve, schematic).            |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.3 Review of the first lane
----------------------------

The first transistor lane, with codes set by hand at typical, was read as a
designer would read it: its netlists, its eyes at three corners, a phase scan
of its waveforms and one run with every canceller code at mid code. The plan
was changed as each row of the following table says.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R12 | The hand-set canceller codes sat at their  | blocker  | tx_mux_cml sets the pad's edge with its    | The model prints each trained canceller     | run     |
|     | end codes (a0 = b0 = 0, a1 = b1 = 63),     |          | rppd load and cap_cmim units switched by a | code's distance from the nearer end code at |         |
|     | because the driver's 22 to 34 ps pad edges |          | 2-bit edge code, and training picks the    | every corner, held by the own row           |         |
|     | make more FEXT at the samples than a tap's |          | code.                                      | canceller_margin (4 or more). The lane      |         |
|     | 10 % reaches.                              |          |                                            | prints the 20-80 % edge of each TX pad.     |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R13 | The taps cancel the FEXT only near the     | major    | Training at every corner at that corner's  | Lane at slow on trained codes. Model phase  | run     |
|     | phase at which their codes were set, and   |          | own sampling phase, through the error      | scan after training, printing the eye lost  |         |
|     | the slow corner samples 61 ps later than   |          | sampler. A drift line in the eye budget.   | to 25 ps of drift either way.               |         |
|     | tt.                                        |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R14 | The lane's cost was held by a limit in CPU | minor    | The lane prints Newton iterations and time | A goal on lane.newton_iterations_per_bit;   | run     |
|     | seconds, which moved from 9.9 to 14.3      |          | points per bit compared. CPU seconds are a | lane-cpu left the open items.               |         |
|     | minutes with the machine's load.           |          | benchmark.                                 |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R15 | No row used the nine block benches, so     | major    | Each block bench has an own row for its    | The block rows in the sign-off              | run     |
|     | sign-off skipped them.                     |          | main budget.                               | configuration, at every corner.             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R16 | Neither of the README's two commands       | minor    | A make prerequisite installs them from     | make lane and make test on a machine with   | run     |
|     | installed the Python packages that the     |          | pyproject.toml.                            | only the system tools.                      |         |
|     | project imports.                           |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R17 | An RC edge still moves 0.80 to 1.24 times  | major    | The 2-bit edge code. The sequencer starts  | The model prints the chosen edge code, the  | run     |
|     | from fast to slow, which takes it out of   |          | at the fastest edge and steps slower while | pad edge and the FEXT ratio (own row        |         |
|     | the canceller's window at one end or the   |          | a trained canceller code ends within 4     | fext_ratio) at every corner, and a fixed-RC |         |
|     | other.                                     |          | codes of an end code, with a status bit if | case at slow.                               |         |
|     |                                            |          | the slowest still does. The 5 % is equal-  |                                             |         |
|     |                                            |          | level FEXT against the aggressor's own     |                                             |         |
|     |                                            |          | far-pad swing.                             |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R18 | The CPU table costed the lane at the quiet | major    | Every transistor run is costed at the      | CI's wall time and each bench's CPU minutes | run     |
|     | rate.                                      |          | loaded rate, and the lane sends only the   | recorded beside the CPU table.              |         |
|     |                                            |          | bits that 127 compared bits and its start- |                                             |         |
|     |                                            |          | up need.                                   |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R19 | The RX clock path's spread had been        | minor    | The spread budget stays at 120 ps.         | rx_clk rows on the insertion delay at every | run     |
|     | tightened to 80 ps, against the timing     |          |                                            | corner (typical +-75 ps). The lane prints   |         |
|     | budget of 0.15 UI either side of typical.  |          |                                            | its sampling offset from typical.           |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R20 | R7's planted extra inverter in the cksb    | minor    | The extra delay becomes a test that the    | make dcc-delay: two inverters add 72 ps at  | run     |
|     | path would be corrected by a detector that |          | duty loop corrects it. The planted fault   | slow, where 42 % input is corrected to      |         |
|     | sees the sampling edges, so on a correct   |          | is a slip in the duty loop itself, aimed   | 49.63 % and 58 % input is missed at 53.38 % |         |
|     | design it is no fault, and a single        |          | at a short duty row.                       | (code 0, range status), a listed miss.      |         |
|     | inverter would invert cksb.                |          |                                            | Fault rx_dutydet_pulse_swap fails           |         |
|     |                                            |          |                                            | duty_cycle_42 on its duty at every corner:  |         |
|     |                                            |          |                                            | the dcc bench measures the detector's sense |         |
|     |                                            |          |                                            | as -1, both searches end at code 0 with     |         |
|     |                                            |          |                                            | range status, and the pins read 29.27,      |         |
|     |                                            |          |                                            | 30.46 and 31.61 % at slow, tt and fast.     |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.4 Review of the drawn driver
------------------------------

The lane on the drawn driver's extracted netlist was read again at every
corner, with the model's suppression against edge code and the trained codes
against the optimum codes. The plan was changed as the row of the following
table says.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R21 | With the drawn driver's extracted netlist, | blocker  | The sequencer steps to a slower edge code  | Model bench at every corner on the          | run     |
|     | training at the fast corner kept edge code |          | while a canceller code is within 12 codes  | extracted driver: edge code 2 at tt and     |         |
|     | 0, whose canceller codes ended 9 codes     |          | of an end code (STEP_MARGIN). The status   | fast, 0 at slow, with 18.2, 15.7 and 12.4   |         |
|     | from an end, and the model's FEXT          |          | bit and the own row keep the 4-code range  | dB. Logic bench, 23 cases.                  |         |
|     | suppression fell to 9.3 dB against the 10  |          | margin.                                    |                                             |         |
|     | dB row. Optimum codes at that edge give    |          |                                            |                                             |         |
|     | 9.4 dB, so the two taps' fit to the        |          |                                            |                                             |         |
|     | fastest FEXT pulse, not their range, was   |          |                                            |                                             |         |
|     | the limit (9.4, 10.3, 12.6 and 16.4 dB at  |          |                                            |                                             |         |
|     | edge codes 0 to 3 with optimum codes).     |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.5 Review of the offset calibration
------------------------------------

The offset testbench's first run over 20 seeds was read again with the
slicer's trim range measured at several input levels. The plan was changed as
the row of the following table says; the row slicer_offset stays open after
it (rx_slicer datasheet, Section 5).

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R22 | The samplers were calibrated with the TX   | major    | The TX holds the line at the data's mean   | Offset bench at tt, 20 seeds: worst 7.34 mV | run     |
|     | sending all ones, so the pad and vref sat  |          | level during the sampler and duty steps    | in the sign-off run at commit bf3e835, with |         |
|     | at the '1' level (about vdd - 39 mV),      |          | (PATTERN.LEVEL: all zeros, the tail 28     | the complementary sampler clocks (17.9 mV   |         |
|     | where the slicer's trim spans about 6 mV   |          | trim steps below its trimmed code, every   | with 2 of 20 seeds above 8 mV before them,  |         |
|     | and moves the threshold five times less    |          | tap at code 63), and the sequencer starts  | 9 of 60 trims at an end code). Logic bench, |         |
|     | than at the data level. 49 of 60 trims ran |          | each engine once the relay has carried the | 23 cases.                                   |         |
|     | to an end code on the offset bench and the |          | pattern.                                   |                                             |         |
|     | worst residual was 17.8 mV.                |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.6 Review after the drawn driver
---------------------------------

The slice as built after the drawn driver (extracted driver, trained codes,
the tail and offset calibrations on transistors) was read again with five
short simulations: clock-to-q of changed slicers at tt and slow, rx_clk at
slow at the corrected codes, and the tailtrim bench at tt and fast on the same
seeds. The mismatch figures are the kit's own (lv nmos Avt 3.9 mV um, pmos
2.2 mV um, current factor 0.5 %/sqrt(WL), and an absolute dL of 2 nm). The
plan was changed as the following table says. Each row stays pending until
the run that covers it is built.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R23 | The slicer's 4u/0.13u input pair gives an  | major    | The data slicers become a variant without  | Offset bench, 20 seeds at tt: 3.06 mV at    | run     |
|     | offset sigma of about 10 mV by the kit's   |          | the threshold DAC. Every sampler's offset  | worst, 0 of 20 above 8 mV (`signoff sim     |         |
|     | mismatch figures, and its trim reaches     |          | sigma is budgeted at 6 mV or less (R32),   | signoff/biaxo.toml offset --corner tt       |         |
|     | -18.3/+14.3 mV at the data level, so about |          | with a trim that reaches 4 sigma either    | --samples 20`, cells of commit 389aaeb,     |         |
|     | 2 of 60 slicers miss 8 mV (2 seen on the   |          | side at the data level in steps of 1.5 mV  | schematic). rx_slicer_data has no threshold |         |
|     | offset bench). The data slicers also carry |          | or less.                                   | DAC. Offset sigma 6.0 mV by the kit's       |         |
|     | the idle 7-bit threshold DAC.              |          |                                            | figures, the regeneration nmos 6u/0.2u      |         |
|     |                                            |          |                                            | included. Trim -32.2/+31.2 mV at tt, but    |         |
|     |                                            |          |                                            | -22.0/+21.4 mV at ss, 1.14 V, -40 C against |         |
|     |                                            |          |                                            | 24 mV, open after three attempts. Slicer    |         |
|     |                                            |          |                                            | bench: clock-to-q at 10 mV 369.5 ps and at  |         |
|     |                                            |          |                                            | 1 mV 467.9 ps at slow. Kickback 14.5 to     |         |
|     |                                            |          |                                            | 21.8 mV against 3 mV, open.                 |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R24 | The slicer trim is a current steered by    | major    | The trim step is held within 0.5 to 1.5 mV | Capacitive trim of switched pmos units with | run     |
|     | long nmos units, so its step follows their |          | at every corner and crossing, by a trim    | fixed load units. Mean step 0.690 to 1.211  |         |
|     | current: 0.198 mV at ff, 1.14 V, 125 C and |          | that does not follow a device current      | mV and single steps 0.66 to 1.31 mV over    |         |
|     | 1.75 mV at ss, 1.14 V, -40 C. At the hot   |          | (capacitive, or a voltage step from rppd). | tt, slow, fast and both crossings           |         |
|     | fast crossing the trim spans about         |          |                                            | (rx_slicer bench, rows at every corner and  |         |
|     | -4.1/+3.2 mV, and about a quarter of the   |          |                                            | crossing). Offset bench, 5 seeds each: 2.70 |         |
|     | slicers would miss 8 mV.                   |          |                                            | mV at slow, 2.66 mV at fast, 3.36 mV at ff, |         |
|     |                                            |          |                                            | 1.14 V, 125 C (own rows offset_slow,        |         |
|     |                                            |          |                                            | offset_fast, offset_hot).                   |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R25 | The duty code moves capacitor units        | major    | The correction stays split between the two | rx_clk rows at every corner (schematic, on  | run     |
|     | between the set and reset ramps, so cks    |          | ramps, which keeps the insertion delay at  | rx_slicer instances): insertion at the      |         |
|     | moves with the input duty as well as cksb. |          | its minimum. The shift of the sampling     | corrected code for 50 % input               |         |
|     | At slow the code that corrects a 50 %      |          | edges with input duty is held to 40 ps     | 279.0/346.5/225.4 ps (rx_clk_insertion50),  |         |
|     | input (26) gives 352.5 ps of insertion     |          | either way (0.08 UI in the timing budget), | sampling-edge shift -33.0/-33.9/-34.1 ps at |         |
|     | delay against the 351.4 ps window, and a   |          | training follows the duty calibration, and | 42 % and +32.6/+30.3/+31.5 ps at 58 % input |         |
|     | 58 % input gives 388.8 ps. The insertion   |          | the insertion window applies at the        | (rx_clk_shift42, rx_clk_shift58). The model |         |
|     | row is taken only at code 32 with 50 %     |          | corrected code for 50 % input.             | at 42 and 58 % input at slow (model         |         |
|     | input, and the lane and model run a 50 %   |          |                                            | datasheet, Section 5.1) and the slow lane   |         |
|     | clock only.                                |          |                                            | with a 58 % forwarded clock (make lane-     |         |
|     |                                            |          |                                            | duty58: 0 errors in 136 bits, 134.2 mV,     |         |
|     |                                            |          |                                            | edge moved 28.2 ps; lane datasheet, Section |         |
|     |                                            |          |                                            | 1.7).                                       |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R26 | A detector offset cancelled by a trim at   | major    | A chopped search. rx_logic drives the      | Logic bench cases duty_offset_plus3_42/58   | run     |
|     | swapped inputs lands the duty loop on 1 -  |          | detector's swap pin, the duty code is      | and duty_offset_minus3_42/58 end at 50.18   |         |
|     | D of the starting duty: at slow with 42 %  |          | searched once straight and once swapped,   | and 50.17 % on the typical model (the 58 %  |         |
|     | input the loop ends at 55.9 %. The logic   |          | and the rounded mean of the two codes is   | cases with DUTY_RANGE, one search at code   |         |
|     | has no swap output and one duty search,    |          | kept. The model's detector carries an      | 0); duty_search_range keeps the mean with   |         |
|     | and the model's detector is ideal.         |          | offset.                                    | DUTY_RANGE. The rx_dutydet bench decides    |         |
|     |                                            |          |                                            | 49.5 and 50.5 % in both swap states at      |         |
|     |                                            |          |                                            | every corner (rx_dutydet_resolve).          |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R27 | tail_error is judged at tt only, while     | major    | The reference copy holds its ratio within  | Own rows tail_error at slow and at fast,    | pending |
|     | tx_calcmp's copy of iref runs 2.1 % low at |          | 1 % at every corner (drain held at the     | each over fixed seeds, on the extracted     |         |
|     | slow and 3.0 % high at fast. On two seeds  |          | diode's voltage, or longer devices with    | driver. Not built.                          |         |
|     | the error after trim grew from 1.56 and    |          | the tx_bias diode lengthened to match).    |                                             |         |
|     | 0.52 % at tt to 3.60 and 2.46 % at fast,   |          |                                            |                                             |         |
|     | so the worst tt seed (2.74 %) would be     |          |                                            |                                             |         |
|     | about 4.7 % at fast against 4 %.           |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.7 Review of the fixes after the drawn driver
----------------------------------------------

The plan as fixed in Section 1.6 was read again with two short runs at slow
(rx_clk with the correction on the cksb ramp alone, and rx_slicer clocked by
pulses high for 174, 303 and 394 ps). Its findings changed the fixes of R25
and R27, as the following table says. The chopped duty search was also
worked through: both searches stop one code past their crossings in the same
direction, so the mean keeps up to one code plus rounding (about 0.6 % at
slow), and where one search ends at a range end or times out the mean is
still kept and the duty step reports that search's status.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R28 | With the correction on the cksb ramp       | blocker  | cks and cksb become complementary, each    | rx_clk_phase at every corner: shortest high | run     |
|     | alone, cks still falls two gates after     |          | falling when the other rises, so every     | or low phase of cks and cksb at the         |         |
|     | ck_in falls, so with a 42 % input it is    |          | sampler has half a period to decide and    | corrected codes for 42, 50 and 58 % input   |         |
|     | high for 174 ps at slow, where the slicer  |          | half to reset at any input duty. The       | 495.4/488.4/496.0 ps (rx_clk bench,         |         |
|     | resolves nothing. The cell as built is     |          | correction stays split between the ramps.  | schematic, on rx_slicer instances).         |         |
|     | high for 345 ps at slow with a 42 % input, |          |                                            |                                             |         |
|     | and a slicer clocked high for 303 ps       |          |                                            |                                             |         |
|     | resolves +-10 mV but not +-3 mV.           |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R29 | A fixed cks ramp about 80 ps heavier,      | major    | Withdrawn with the cksb-only correction.   | rx_clk_insertion50 at every corner:         | run     |
|     | which a cksb-only correction needs for a   |          | The split correction keeps the insertion   | 279.0/346.5/225.4 ps at the corrected code  |         |
|     | 58 % input, gives 426 to 431 ps of         |          | delay of the cell as built.                | for 50 % input (rx_clk bench, schematic).   |         |
|     | insertion at slow against the 351.4 ps     |          |                                            |                                             |         |
|     | window and a slow-to-fast spread of about  |          |                                            |                                             |         |
|     | 135 ps against 120 ps.                     |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R30 | A doubled cksb ramp is not fully           | major    | Withdrawn with the cksb-only correction. A | rx_clk_reach42 and rx_clk_reach58 at every  | run     |
|     | precharged by the device sized for 130 fF. |          | ramp that grows keeps its precharge and    | corner: duty at code 63 with 42 % input     |         |
|     | At slow with 42 % input it starts from     |          | discharge devices scaled with its units.   | 55.23/54.77/53.55 % and at code 0 with 58 % |         |
|     | 1.08 V, and the duty reaches only 45.96 %  |          |                                            | input 46.58/46.61/47.55 % (rx_clk bench,    |         |
|     | at code 63.                                |          |                                            | schematic).                                 |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R31 | The offset bench probes the residual 11 to | major    | The residual is bracketed from the         | The three trims are searched at once, as    | run     |
|     | 23 times a seed at about 2 ns each, 5.3    |          | search's last two codes (3 to 4 probes),   | the logic does it, and the samplers drive   |         |
|     | CPU minutes a seed, and the new rows at    |          | at most 1.5 CPU minutes a seed, and the    | rx_des's input stage with the later flops   |         |
|     | the corners add about 75 CPU minutes,      |          | CPU table carries every new row.           | as kit capacitors of their measured charge. |         |
|     | about 48 minutes of CI against 30.         |          |                                            | The residual is bracketed in 3 to 5 probes  |         |
|     |                                            |          |                                            | of two decisions each. Newton iterations a  |         |
|     |                                            |          |                                            | seed 8,684 at tt and 11,655 at fast (mean), |         |
|     |                                            |          |                                            | at most 63.1 CPU s a seed at tt and 73.7 at |         |
|     |                                            |          |                                            | fast, so the budget is met (offset          |         |
|     |                                            |          |                                            | calibration datasheet, Section 4, commit    |         |
|     |                                            |          |                                            | 0dfde6a).                                   |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R32 | An offset sigma of 5 mV needs about a      | major    | The sigma budget is 6 mV (an 8u/0.26u      | Offset rows at tt, slow, fast and ff, 1.14  | run     |
|     | 16u/0.26u pair, eight times today's gate   |          | pair), with the trim covering 4 sigma and  | V, 125 C as above. rx_clk, dcc, rx_dutydet  |         |
|     | area. The rx_clk and dcc benches load cks  |          | kickback held at 3 mV. The rx_clk and dcc  | and the model's clock run load cks and cksb |         |
|     | and cksb with fixed capacitors taken from  |          | benches load the clocks with rx_slicer     | with rx_slicer_data and rx_slicer           |         |
|     | today's slicer, which a new slicer         |          | instances.                                 | instances. Under the new pins (62 fF a      |         |
|     | changes. The tracking cascode for the      |          |                                            | slicer clock pin against 36 fF) rx_clk's    |         |
|     | reference copy was already tried, and a    |          |                                            | insertion delay at slow misses its window   |         |
|     | longer copy needs the tx_bias diode        |          |                                            | by 0.6 and 4.9 ps, open. Kickback at 3 mV   |         |
|     | lengthened too.                            |          |                                            | is missed. The tail copy is left to the     |         |
|     |                                            |          |                                            | tail at the corners.                        |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+

1.8 Review after duty correction and the redesigned samplers
-------------------------------------------------------------

The slice after duty correction on transistors and the redesigned samplers
was read again with three short simulations of the error sampler's threshold
law (schematic, trim code 32, code pins on ideal sources): at tt, at ss with
1.14 V and 125 C, and at tt with the 64-unit block's gate node driven
ideally. The plan was changed as the following table says. No requirement
was eased.

+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| #   | Failing case                               | Severity | Fix                                        | Test or run                                 | Status  |
+=====+============================================+==========+============================================+=============================================+=========+
| R33 | The error sampler's threshold DAC steps    | blocker  | Every switch gate is driven through a      | rx_slicer bench at codes 0, 31, 32, 63, 64, | run     |
|     | back at mid-scale: at tt code 63 sits at   |          | local inverter scaled with its unit count. | 65, 95, 96 and 127 at every corner and both |         |
|     | +44.1 mV and code 64 at +0.05 mV, since    |          | The offset-binary DAC with scaled drivers  | crossings (commit dae923f, schematic):      |         |
|     | the 64-unit block's switch gates hang on   |          | still had a lower half about 20 % flatter  | carry steps 0.91 to 1.27 mean steps, rising |         |
|     | an n=8 inverter and the other bits' gates  |          | than its upper half near code 64, which    | everywhere. Fault rx_slicer_thr_carry.      |         |
|     | on the code pins, where the fall of p      |          | left vref 5 to 9 mV off centre, so the DAC | Logic bench case vref_law_slow on the slow  |         |
|     | kicks them. The logic centres the two      |          | became sign and magnitude: code 64 + k     | law measured by the model's block runs:     |         |
|     | level codes on 128, so vref would sit 31   |          | puts k units on r and code 64 - k puts k   | -2.3 mV from the eye centre. Code-law table |         |
|     | to 34 mV off the eye centre. The testbench |          | units on p. Every code law is measured at  | in the lane datasheet, Section 1.8.         |         |
|     | measured codes 0, 64 and 127 only, and the |          | its carries with the logic's sg13g2_buf_1  |                                             |         |
|     | model took one linear step.                |          | on its pins, and the model trains on the   |                                             |         |
|     |                                            |          | laws as measured.                          |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R34 | A second START on a trained lane resets    | major    | Every training step starts at edge code 0  | Logic bench case restart (two STARTs): the  | run     |
|     | the edge code to 0 but not the canceller   |          | with the post and canceller codes at 32    | second START held 43, 14, 43, 14, 43 at     |         |
|     | codes, so the edge-code-0 trial starts     |          | (lms_reset), so a second START trains as   | edge code 3 and trained from 32 at edge     |         |
|     | from the previous codes, not from mid code |          | the first after reset.                     | code 0, 30,880 UI after 58,528 for the      |         |
|     | as the sequencer's comment says.           |          |                                            | first (commit 85a6a4e).                     |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R35 | An abort during either duty search keeps   | major    | An abort restores the duty code held       | Logic bench cases duty_abort_straight and   | run     |
|     | the half-finished search's code as the     |          | before the step and sets                   | duty_abort_swapped: stopped at code 36,     |         |
|     | duty code, with no status.                 |          | STATUS2.DUTY_ABORTED. A STOP in the same   | back to the held 20 with the flag set       |         |
|     |                                            |          | cycle as an engine's start starts no       | (commit 85a6a4e).                           |         |
|     |                                            |          | engine.                                    |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R36 | cksb falls in 124.6 ps (80-20 %) at slow   | minor    | The pull-down is 3u with a 1.5u nand pmos  | rx_clk phase rows at every corner, shortest | pending |
|     | against a 78.1 ps rise, since xnb is 2.5u, |          | on set. A wider pull-down made cksb fall   | phase 494.4/488.7/497.4 ps (rx_clk bench,   |         |
|     | which leaves 6.7 ps on the 480 ps phase    |          | before cks rose, so the fall is 110.9 ps   | schematic, commit f2f317d). The matched     |         |
|     | row there.                                 |          | against a 78.5 ps rise, and the phase room | fall is open (rx-clk-cksb-fall in the open  |         |
|     |                                            |          | at slow is 8.7 ps.                         | list).                                      |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R37 | The error sampler is calibrated at         | minor    | Removed by R33's fix: no unit conducts at  | rx_slicer bench prints the thresholds at    | run     |
|     | threshold code 64 with the 64-unit block   |          | code 64, and the law is symmetric about    | the lanes' level codes; they centre 1.4 to  |         |
|     | off, so its calibrated offset does not     |          | it.                                        | 3.0 mV below code 64 on codes that add up   |         |
|     | carry to the codes below 64 where the '0'  |          |                                            | to 127, half a step from the 128 the logic  |         |
|     | level is measured.                         |          |                                            | uses (commit dae923f).                      |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
| R38 | Clock in quadrature: 282 ps insertion put  | blocker  | Four input inverters bring rx_clk to about | Quadrature lanes at every corner: 0 errors. | pending |
|     | the fast sampling edge 13 ps before the    |          | one UI. Fast FEXT misses 10 dB.            |                                             |         |
|     | next crossing.                             |          |                                            |                                             |         |
+-----+--------------------------------------------+----------+--------------------------------------------+---------------------------------------------+---------+
