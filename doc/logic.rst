=========================================
logic  TX and RX calibration and training
=========================================

1. Design
=========

The logic of the slice is two synthesisable tops, one on each die. tx_logic
runs on the TX word clock. It generates the PRBS words, steps them down to
8-bit words for tx_ser, holds the pad edge code, the post and canceller tap
codes, and trims the comparator offset and the tail current from the
comparator's own decision. rx_logic runs on the RX word clock. It steps the
deserialiser words up to 16 bits, checks the PRBS, calibrates the three
sampler offsets, the duty code and vref, trains the post and canceller taps
by sign-sign LMS, and holds the register block of the 16-bit bus. The two
word clocks are mesochronous, so the codes go to the TX and the status comes
back over a two-way relay that takes every signal of the other clock through
two flops. biaxo_logic joins both tops through the relay wires and is the
testbench and synthesis top.

Each side's ck250 rises with every rising edge of its ck125. The gearboxes
find the phase of ck125 by sampling a toggle of ck125 on the falling edge of
ck250, and they move words between the clocks only on the ck250 edge that
falls half-way through the ck125 cycle. No flop therefore samples a signal of
the other clock on an edge that the two clocks share. Parallel words are bit
0 first in time on both sides, and the error bit j of an RX word belongs to
data bit 2j.

The PRBS generators and the checker use x^7+x^6+1, x^9+x^5+1, x^11+x^9+1 and
x^15+x^14+1 as Fibonacci registers whose output is the bit shifted out. A
seed is written as the first bits sent, most significant bit first, so a
neighbour lane can start at any offset. Every reset is asserted
asynchronously and released synchronously in each clock domain, and every
output is defined while reset is asserted.

2. Ports
========

The ports of tx_logic are listed in the following table. Codes are offset
binary as in the blocks they drive.

===============  =========  =====  =====  ====================================================
Port             Direction  Width  Clock  Function
===============  =========  =====  =====  ====================================================
ck125            in         1             TX word clock
ck250            in         1             serialiser clock, rising with every rising ck125
rst_n            in         1             reset, asserted low
ser_d            out        8      ck250  word to tx_ser, bit 0 sent first
edge_code        out        2      ck125  tx_mux_cml pad edge, 0 fastest
tail_trim        out        6      ck125  tx_bias trim, reset 32
cmp_trim         out        6      ck125  tx_calcmp offset trim, reset 32
post             out        6      ck125  post tap, reset 32
a0, a1, b0, b1   out        6      ck125  canceller taps, reset 32
cmp_cal          out        1      ck125  tx_calcmp input short
cmp_dec          in         1      ck125  tx_calcmp decision, through two flops
rly_rx2tx_req    in         1      RX     relay request toggle
rly_rx2tx_data   in         16     RX     relay command
rly_tx2rx_ack    out        1      ck125  relay reply toggle
rly_tx2rx_data   out        16     ck125  relay reply
tx_status        out        8      ck125  TX STATUS register
===============  =========  =====  =====  ====================================================

The ports of rx_logic are listed in the following table.

===================================  =========  =====  =====  =======================================================
Port                                 Direction  Width  Clock  Function
===================================  =========  =====  =====  =======================================================
ck125                                in         1             RX word clock, any phase to the TX word clock
ck250                                in         1             deserialiser clock, rising with every rising ck125
rst_n                                in         1             reset, asserted low
des_d                                in         8      ck250  rx_des data decisions, bit 0 oldest
des_e                                in         4      ck250  rx_des error decisions of data bits 0, 2, 4, 6
duty_q                               in         1      ck125  duty detector decision, through two flops
vref                                 out        5      ck125  rx_front vref code, reset 16
duty                                 out        6      ck125  rx_clk duty code, reset 32
duty_swap                            out        1      ck125  rx_dutydet input swap, 1 during the swapped duty search
trim_even, trim_odd, trim_err        out        6      ck125  rx_slicer offset trims, reset 32
threshold                            out        7      ck125  error sampler threshold, reset 64
cal                                  out        1      ck125  rx_front calibration switch
bus_addr                             in         8      ck125  register address
bus_wdata                            in         16     ck125  write data, taken where bus_we is 1
bus_we, bus_re                       in         1      ck125  write and read strobes
bus_rdata                            out        16     ck125  read data, loaded on the edge where bus_re is 1
rly_rx2tx_req, rly_rx2tx_data        out        1, 16  ck125  relay request toggle and command
rly_tx2rx_ack, rly_tx2rx_data        in         1, 16  TX     relay reply toggle and reply
seq_step                             out        4      ck125  sequencer state, as in Section 4
seq_busy                             out        1      ck125  sequence running
seq_done                             out        1      ck125  data mode reached, or sequence ended
lock                                 out        1      ck125  PRBS checker locked
===================================  =========  =====  =====  =======================================================

biaxo_logic has the clocks tx_ck125, tx_ck250, rx_ck125 and rx_ck250, one
rst_n for both tops, and every other port of the two tops under the same name,
apart from the relay.

3. Relay
========

The relay carries one transfer at a time. The RX drives a command of a write
bit, a 4-bit TX register address and 11 bits of data, and then toggles its
request. The TX takes the toggle through two flops, writes the register if
the write bit is set, and replies with the addressed register after the
write, then toggles its acknowledge. The RX takes that toggle through two
flops in turn. Each side holds its data from before its toggle until the next
transfer, so the transfer works at any phase between the word clocks. One transfer, from a
request toggle to the next, takes 7 or 8 RX word clock cycles, depending on
the phase between the clocks.

The RX keeps a copy of every TX register that it owns (pattern, seed, edge
code, taps and engine settings) and writes a register again whenever its copy
changes. Commands and bus writes of the two TX trims go first. When nothing
is due it reads STATUS, TAIL_TRIM and CMP_TRIM in turn, and those replies are
read back through the RX registers TX_STATUS, TAIL_TRIM and CMP_TRIM. A
reply that is missing after 1023 cycles sets RELAY_TIMEOUT. The TX registers
are listed in the following table. A write of PATTERN restarts the pattern
from the seed.

.. tx register table begin, generated by tools/registers.py from rtl/registers.toml, do not edit

=======  =========  ======  ====  ============  =====  ============================================================
Address  Register   Access  Bits  Field         Reset  Function
=======  =========  ======  ====  ============  =====  ============================================================
0x0      COMMAND    pulse   0     CMP           0      Run the comparator offset step
0x0                         1     TAIL          0      Run the tail step, after the comparator step if both are set
0x0                         2     RESTART       0      Restart the pattern from the seed
0x1      STATUS     ro      0     BUSY          0      An engine is running
0x1                         1     CMP_DONE      0      Comparator step ended
0x1                         2     CMP_RANGE     0      Comparator trim reached an end code
0x1                         3     CMP_TIMEOUT   0      Comparator step timed out
0x1                         4     TAIL_DONE     0      Tail step ended
0x1                         5     TAIL_RANGE    0      Tail trim reached an end code
0x1                         6     TAIL_TIMEOUT  0      Tail step timed out
0x1                         7     TAIL_SKIPPED  0      Tail step skipped, comparator step failed
0x2      PATTERN    rw      1:0   ORDER         0      0 PRBS7, 1 PRBS9, 2 PRBS11, 3 PRBS15
0x2                         2     QUIET         0      Send all ones
0x2                         3     LEVEL         0      Hold the line at the data's mean level, over QUIET
0x3      SEED_LOW   rw      10:0  SEED          2047   Seed, MSB first
0x4      SEED_HIGH  rw      3:0   SEED          15     Seed bits 14 to 11
0x5      EDGE       rw      1:0   CODE          0      edge
0x6      TAIL_TRIM  hw      5:0   CODE          32     tail_trim
0x7      CMP_TRIM   hw      5:0   CODE          32     cmp_trim
0x8      POST       rw      5:0   CODE          32     post
0x9      A0         rw      5:0   CODE          32     a0
0xA      A1         rw      5:0   CODE          32     a1
0xB      B0         rw      5:0   CODE          32     b0
0xC      B1         rw      5:0   CODE          32     b1
0xD      SETTLE     rw      7:0   CYCLES        16     Word clock cycles
0xE      VOTES      rw      3:0   COUNT         15     Decisions, 1 to 15
0xF      TIMEOUT    rw      10:0  CYCLES16      512    Units of 16 word clock cycles
=======  =========  ======  ====  ============  =====  ============================================================

.. tx register table end

4. Sequencer
============

A write of CONTROL.START runs the steps in the order of the following table.
A step whose bit in STEPS is 0 is passed over without a flag. A step whose
prerequisite failed is skipped and flagged, and a failed step leaves its code
where it stopped.

====  ===================  ===========================================================  ===============================  ===================================
STEP  State                Action                                                        Time-out                         Flags
====  ===================  ===========================================================  ===============================  ===================================
0     S_IDLE               waits for START
1     S_TX_SEND            sends the comparator and tail command to the TX               TX_WAIT cycles from START        CMP_TIMEOUT, TAIL_TIMEOUT
2     S_TX_WAIT            waits for a STATUS reply with BUSY at 0                       TX_WAIT cycles from START        CMP_RANGE, TAIL_RANGE, TAIL_SKIPPED
3     S_SAMPLERS           even, odd and error sampler offsets together, cal at 1,      CAL_TIMEOUT cycles each engine   EVEN_RANGE, EVEN_TIMEOUT, ODD_RANGE,
                           TX at the data level, threshold at 64                                                         ODD_TIMEOUT, ERR_RANGE, ERR_TIMEOUT
4     S_DUTY               duty code, cal at 0, searched straight and swapped           CAL_TIMEOUT cycles each search   DUTY_RANGE, DUTY_TIMEOUT
5     S_TRAIN_START        PRBS15 on the TX, edge code 0, post and canceller codes 32,  none                             TRAIN_SKIPPED
                           skipped unless all three sampler offsets passed
6     S_TRAIN_LOCK         waits for the checker to lock on PRBS15                      LOCK_TIMEOUT words               TRAIN_TIMEOUT
7     S_TRAIN_RUN          one training pass, a trial or the final pass                 TRAIN_WORDS words
8     S_TRAIN_FREEZE       freezes the taps, checks the canceller codes                 none                             EDGE
9     S_TRAIN_EDGE         moves canceller codes out to STEP_MARGIN, sends the next     none
                           slower edge code, then trains again
10    S_VREF               vref centring, skipped unless the even and error offsets     VREF_STEPS iterations            VREF_RANGE, VREF_TIMEOUT,
                           passed                                                                                        VREF_SKIPPED
11    S_DATA_START         PRBS7 on the TX
12    S_DATA_LOCK          waits for the checker to lock on PRBS7                       LOCK_TIMEOUT words               DATA_TIMEOUT
13    S_DATA               counts checker errors until STOP or START
====  ===================  ===========================================================  ===============================  ===================================

A write of CONTROL.STOP returns the sequencer to S_IDLE within one cycle and
stops every RX engine. The sampler trims, vref and the tap codes keep the
codes at which they stopped. The duty code instead returns to the code that
it held before the duty step, and STATUS2.DUTY_ABORTED is set when a duty
search was running, because a half-finished search can leave the sampling
clock further from 50 % than the code before it. A STOP in the same cycle as
a step's start starts no engine.

The TX runs its two steps itself, so the comparator's decision never leaves
the TX die. The tail step runs only after a comparator step that ended
without a flag. Otherwise the TX sets TAIL_SKIPPED and keeps the tail trim.
While the TX runs, the RX waits for a STATUS reply that follows the command's
own reply and shows BUSY at 0.

Every training step starts at edge code 0 with the post and canceller codes
at 32 (mid code), also on a lane that has been trained before. A second
START, as after a temperature change, therefore trains from the same codes as
the first START after reset, and its result does not depend on the codes
held. Codes held from an earlier training belong to the edge code at which
that training ended, not to edge code 0, and the trial lengths below assume
codes that start from mid code. A training step that is disabled or skipped
leaves the edge and tap codes as they were, so codes written on the bus are
kept when STEPS.TRAIN is 0.

The logic testbench's restart case runs the sampler and training steps, and
once the sequence has ended it gives START again. It checks that both STARTs
trained from code 32 at edge code 0 at the TX pins, that the first left
other codes in the registers, and that the second passed. At commit 85a6a4e
the second START found 43, 14, 43, 14 and 43 (post, a0, a1, b0, b1) at edge
code 3 and trained from mid code in 30,880 UI, against 58,528 UI for the
first (design note, logic: second START from the held tap codes).

After each pass at edge code 0, 1 or 2, a frozen canceller code below 12 or
above 51 (STEP_MARGIN) sends the next slower edge code to the TX and trains
again from the codes reached, with every canceller code below 12 raised to 12
and every one above 51 lowered to 51. After a whole pass at edge code 3, or a
whole pass that leaves every canceller code 12 or more codes from both end
codes, PASSED.TRAIN is set when every canceller code is 4 or more codes from
both end codes (END_MARGIN), and EDGE is set otherwise, with the codes kept.

The step margin is wider than the 4 codes that the taps need for range. With
the drawn driver at the fast corner, training at edge code 0 left its codes
9 codes from an end, where the two taps fit the FEXT pulse of the fastest
edge poorly (9.3 dB of suppression in the model, against 12.6 dB at edge
code 2).

A pass at edge code 0, 1 or 2 is a trial of that edge code for its first
half of TRAIN_WORDS at edge code 0, whose codes start from mid code, and for
its first quarter at edge codes 1 and 2. When every canceller code is 12 or
more codes from both end codes at the trial's end, the trial goes on as the
whole pass, and otherwise the pass ends there. The trial ends earlier when a
canceller tap has stepped against an end code 8 times in a row, or when a
canceller code has stayed within 12 codes of an end code for a sixteenth of
TRAIN_WORDS in a row. The freeze and the check then follow as after a whole
pass, and a trial whose frozen canceller codes are all clear of the step
margin is followed by a whole pass at the same edge code, which ends early by
the same rules, apart from the trial's length. A whole pass that a trial
went on into ends early only after a code has stayed within the margin for a
quarter of TRAIN_WORDS in a row, so that the dither of a trained code about
the margin does not leave its edge code. The pass at edge code 3 always runs
in full.

The canceller codes are raised to 12 (or lowered to 51) at a step because a
code carried from the faster edge would otherwise start inside the margin,
and could end the trial while it still climbs towards an optimum outside it.

5. Calibration engines
======================

The comparator offset, the tail, the three sampler offsets and the duty code
are each found by one search engine. It starts at code 32, waits CAL_SETTLE
cycles (TX_SETTLE on the TX, DUTY_SETTLE for the duty) after every code
change, and then takes the majority of the decisions of CAL_VOTES words
(TX_VOTES decisions on the TX), so that noise cannot end the search early. The first vote sets the direction
of the search, and the engine steps one code at a time until a vote differs
from the first. It then keeps the code at which the decision toggled. A trim
that reaches 0 or 63 without a toggle stays there and sets its range flag.
It never wraps. The direction of each search is given in the following table.

==========  ==========  ===========================  ===========================
Trim        Decision    A larger code moves it to    First decision 1 steps
==========  ==========  ===========================  ===========================
cmp_trim    cmp_dec     1                            down
tail_trim   cmp_dec     1 (tail too large)           down
trim_even   des_d even  0                            up
trim_odd    des_d odd   0                            up
trim_err    des_e       0                            up
duty        duty_q      1 (duty above 50 %)          down, with duty_swap low
duty        duty_q      0 (duty below 50 %)          up, with duty_swap high
==========  ==========  ===========================  ===========================

The comparator step holds cmp_cal at 1. The tail step holds every bit of
ser_d at 1, so the main current flows into the replica. The sampler step
holds cal at 1 with the line at the data's mean level. Each word gives eight
decisions of each sampler, so the three sampler engines start in the same
cycle, each only when its bit in STEPS is set, and the error sampler's
threshold is loaded with 64 at that cycle. Every engine counts its own
CAL_TIMEOUT. The step ends once every started engine has stopped, and only
then are the three PASSED bits and range and time-out flags written, so the
step lasts as long as the longest of the three searches.

For the sampler and duty steps the sequencer sets PATTERN.LEVEL on the TX, and
each engine starts once the relay has carried it (or after TX_WAIT cycles if
the relay has not synchronised), so the engine's first settle wait also covers
the TX's change. While LEVEL is set and no TX engine runs, the TX sends all
zeros, so the main tail flows into the pad, sets every tap's code pins to 63,
where a tap sends nothing to the pad with zeros, and sets the tail's pins 28
codes below its trimmed code (saturating at 0). The pad then carries
8 mA x (1 - 28 x 0.87 %) = 6.05 mA, the mean of the data's two levels
(8 mA + 5 x 63 x 13 uA)/2, and the pad sits where the samplers slice data.
The trimmed code stays in the TX register and returns to the pins with LEVEL
low. A slicer's trim moves its threshold about five times more at the data
level than at the '1' level, where the samplers were calibrated before
(design review R22). The neighbour lanes run the same sequence and send zeros
as well; the model answers a decision during calibration without the line.

5.1 Chopped duty search
-----------------------

The duty detector (rx_dutydet) compares the spacing from cks rising to cksb
rising with half the period, and an offset of its latch or comparator moves
that comparison. The duty step therefore runs the search engine twice. The
first search runs with duty_swap low, where duty_q is 1 when the spacing
exceeds half the period. The second starts again at code 32 with duty_swap
high, where the detector's inputs are exchanged and duty_q is 1 below half
the period, so that search runs in the opposite sense. The duty code kept is
the rounded mean of the two end codes, (straight + swapped + 1) / 2.

A detector that reads the spacing o % of duty high toggles at a pin duty of
50 - o % with duty_swap low and at 50 + o % with duty_swap high. Its offset
moves the two end codes by the same number of codes in opposite directions,
so it cancels in the mean. A trim of the detector at swapped inputs would
instead land the loop on 100 % less the starting duty (design review R26).
Each search stops at the first code past its toggle in the direction in
which it runs, so the kept code can lie up to one code plus the rounding
past the crossing, as a single search does.

If a search reaches code 0 or 63 without a toggle, or runs for CAL_TIMEOUT
cycles, it stops there, and the mean is still kept. DUTY_RANGE or
DUTY_TIMEOUT is then set and PASSED.DUTY stays 0. DUTY_SEARCH holds both end
codes with each search's own flags, and STATE.SWAP shows the duty_swap pin.
The bit only shows the pin and cannot force it. duty_q cannot be read on the
bus, so a forced swap would serve no procedure, and a force left set would
turn the straight search into a second swapped one.

A STOP during either search returns the duty code to its value from before
the step, sets duty_swap low and sets STATUS2.DUTY_ABORTED. The codes in
DUTY_SEARCH are then those of the last searches that ended, which can
belong to an earlier duty step.

The detector's decision is valid within 200 ns of a change of the spacing.
The duty engine therefore waits DUTY_SETTLE cycles, 32 (256 ns) at reset,
after each code change. The swap changes on the edge that returns the code
to 32 for the second search, so the same wait covers it. duty_q passes two
flops, so the first decision of a vote shows the detector as it was
DUTY_SETTLE cycles after the change. The sampler engines keep CAL_SETTLE,
whose 16 cycles (128 ns) left both searches one code late (design note,
logic: duty search ahead of its detector).

The duty cases of the logic testbench are listed in the following table. On
the testbench the model's detector answers from the duty code and duty_swap
that the logic drove 200 ns before, and a detector offset is given as the
two trips (straight, swapped) in pin duty. Every case compares both end
codes, the kept code and the flags with the same two searches run on the
model's detector, and checks that duty_swap went high once and low again.
The cases of an ideal detector and of a 3 % offset also check that the pins
end within 48 to 52 %. The figures are from ``signoff sim
signoff/biaxo.toml logic`` on the typical set made with rx_clk's quadrature
delay (tests/cases/model_tt.json), with the vref step of Section 7 and the
time-out given below.

=====================  =========  =========  ========  =======  ====  ============  ============
Case                   Input (%)  Trips (%)  Straight  Swapped  Kept  Pin duty (%)  Flags
=====================  =========  =========  ========  =======  ====  ============  ============
duty_42                42         50, 50     49        49       49    50.37
duty_58                58         50, 50     8         8        8     49.87
duty_offset_plus3_42   42         47, 53     41        56       49    50.37
duty_offset_plus3_58   58         47, 53     0         15       8     49.87
duty_offset_minus3_42  42         53, 47     56        41       49    50.37
duty_offset_minus3_58  58         53, 47     15        0        8     49.87
duty_search_range      42         57, 43     63, end   29       46    49.21         DUTY_RANGE
duty_search_timeout    50         47, 53     30        34       32    51.68         DUTY_TIMEOUT
=====================  =========  =========  ========  =======  ====  ============  ============

With a 58 % input the pins reach 46.86 % at code 0 on the typical model, so
the search that looks for 47 % ends exactly at code 0 without the range
flag. A detector 7 % low at 42 % input runs its straight search to code 63
and sets DUTY_RANGE (design note, logic: duty search at an end code). The
time-out case sets CAL_TIMEOUT to 115 cycles, which stops each search two
codes from 32 on the way to its end code (20 and 36 on the model). The 200
cycles that the case had used let the swapped search reach code 36 in the
step where it timed out, once the typical set was made with the quadrature
delay, so the case no longer saw a search cut short (design note, logic:
vref stop band and duty time-out).

The cases duty_abort_straight and duty_abort_swapped write 20 to DUTY, run
the duty step at 42 % input and give STOP once the named search is 4 codes
from 32. Each checks that the duty pins return to 20 with duty_swap low and
stay there, that DUTY reads 20, that DUTY_ABORTED is set and PASSED.DUTY is
0, and that the search had reached those 4 codes before the STOP. Both pass
at commit 85a6a4e (design note, logic: duty code after a STOP in a search).

``biaxo.harness.duty_step`` runs the duty step alone in Icarus on a given
model parameter set, input duty, pair of trips and detector sense, and
returns the kept code, both end codes, each search's flags and the step's
status (its docstring gives the fields).

6. Training
===========

During training the three lanes send PRBS15, and neighbour A's bit k equals
the victim's bit k + 10922 and neighbour B's the victim's bit k + 21845. Once
the checker has locked, the state of the victim's register in each word is
known, and the states of the neighbours are two fixed GF(2) maps of it, so
the RX has the bits of all three lanes for every UI.

The error sample e is 1 when the error sampler input is above its threshold.
Only the even UIs whose data decision is 1 are used. For each tap with data
x (post: victim bit k-1, a0: a[k], a1: a[k-1], b0: b[k], b1: b[k-1]), the
accumulator adds +1 where e equals x and -1 otherwise. At +LMS_LIMIT the code
steps up one code, at -LMS_LIMIT it steps down, and the accumulator clears.
Codes saturate at 0 and 63. The threshold follows the mean '1' level through
its own accumulator of +1 for e = 1 and -1 for e = 0, which moves it one code
at LEVEL_LIMIT.

Each tap keeps its last 16 updates in the pass, an update being every time
its accumulator reaches the limit, also at an end code. At the end of the
pass each code is frozen at the value that occurs most often there. A tie
goes to the newer value, and a tap that made no update keeps its code.

.. figure:: img/training_tt.png

   Post and canceller codes and the edge code against UI during the training
   of a bring-up on the typical model parameters, from the logic testbench.

A word holds about four gated samples, so a tap whose samples agree with its
data by a margin of one in 16 (correlation 1/16) steps once every 128 words
at the reset LMS_LIMIT of 32. The 32 codes from mid code to an end code then
take the reset TRAIN_WORDS of 4096 words (65,536 UI), and a tap with
a stronger correlation takes less.

Near its optimum a tap's accumulator only wanders, and it reaches the limit
about once every 256 words. A trial therefore tells a code a few codes inside
the step margin within a sixteenth of TRAIN_WORDS, and a code on the margin
within a quarter. At fast the codes took 12,700 and 17,400 UI from mid code
to within the margin with two noise seeds of the model, so the trial at edge
code 0 is longer than the quarter. LMS_LIMIT is not lowered for the trials,
because the relay writes one TX register every 7 or 8 word clock cycles,
lowest address first, and at a quarter of the limit the TX's b0 and b1 fell
more than 20 codes behind the RX's copies.

The training length, the suppression and the codes on the model are given in
the following table, from the model bench at each corner (``signoff sim
signoff/biaxo.toml model --corner CORNER`` at commit ea96775, with the
extracted driver and every other block's schematic), which makes the block
runs at the corner, builds the model from them and trains this logic on it in
Icarus. The training length is the harness's training_ui, from the start of
training to the point after which every tap code stays within one code of its
band over the second half of the last pass.

=====================================================  ==========  ==========  ==========
Figure (model)                                         tt          slow        fast
=====================================================  ==========  ==========  ==========
Training until converged (UI), stretch <= 65,536       21,712      9,408       48,752
FEXT suppression after training (dB)                   18.1        15.1        15.5
Edge code chosen                                       2           0           3
Passes run                                             3           1           4
Canceller codes' distance from an end code             12          19          13
=====================================================  ==========  ==========  ==========

At fast the least-squares optimum of a0 and b0 at edge code 2 lies on the
step margin itself (12 codes from an end), so the step from edge code 2 there
follows the codes' dither, and a run that keeps edge code 2 leaves about
12.6 dB of suppression with the model's optimum codes. With the model's noise
seeds 2 to 6 instead of the bench's seed 1, training at fast took 41,072 to
56,560 UI and ended at edge code 3 (design note, logic: training over its
stretch length). The logic testbench (``signoff sim signoff/biaxo.toml
logic`` at commit 85a6a4e, 22 cases on the typical model) passes every case,
and its bring-up converges after 24,288 UI at edge code 2.

7. Vref centring
================

Vref is centred from the threshold codes of the mean '1' and '0' levels,
which the threshold finds by following the error samples of the even UIs
with data 1 and with data 0 in turn. Each level is averaged over 64 words
after VREF_WORDS words of settling, or a quarter of that for the level that
the threshold already sits at. While the mean of the two levels lies on one
side of code 64, the vref code steps one code towards it and both levels
are measured again. Once the side changes, the step keeps whichever of the
last two vref codes left the mean nearer to 64, in 1/64 of a threshold
code. It also ends with the mean exactly at 64, at an end code with
VREF_RANGE, or after VREF_STEPS iterations with VREF_TIMEOUT. Only the sign
and the size of the mean's distance from 64 in threshold codes are used, so
the scale of the threshold DAC does not enter the vref code. LEVELS holds
the two levels of the kept code.

The step does rely on the threshold law being symmetric about code 64. A law
whose codes below 64 sit higher than those above it by a carry's step-back
moves the centre of the two levels, and vref with it, by about half that
step. The logic bench therefore runs one case (vref_law_slow) on the typical
model with the error sampler's threshold and trim laws as measured at slow
(tests/cases/sampler_laws_slow.json, written by ``python3 -m
biaxo.blockruns --corner slow --laws --out tests/cases/sampler_laws_slow.json``
from rx_slicer's schematic). The case runs the whole calibration and fails
where vref ends more than 3 mV from the model's eye centre at the even
sampling instant, the vref line of the eye budget. The bench prints that
distance as vref_law_slow_mv.

On the typical set made with rx_clk's quadrature delay, ``signoff sim
signoff/biaxo.toml logic`` with the step above ends the case 2.0 mV
below the eye centre at vref code 19, and every one of the 23 cases passes.
Before the step kept the nearer code, it ended when the mean came within
half a threshold code of 64, about 2.7 mV on the slow law, while a vref step
is 2 mV. The same bench then stopped at vref code 18, 4.0 mV below the eye
centre. A run of the model at those codes split the 4.0 mV: the mean levels'
midpoint lay 1.8 mV above vref (0.3 of a threshold code, inside the old stop
band), and the eye centre lay 2.2 mV above that midpoint, because at the new
sampling phase the '0' level spreads further towards the centre than the '1'
level (design note, logic: vref stop band and duty time-out). On the
offset-binary DAC with scaled drivers (commit af5ce72) the same case ended
8.9 mV below the eye centre and the bring-up case missed with vref 4.7 mV
below the pad's mean, since that law's half above code 64 was 21 % steeper
than its half below near code 64 (design note on vref below the eye centre).

8. Checker
==========

The checker predicts every word from the previous one with the polynomial of
the current step. Without lock it reseeds from each word, and four words in a
row that the previous word predicts in full, none of them all zeros, give
lock. Four words in a row with 4 or more errors each lose it. In data mode
the errors and the bits of every locked word are counted in 32-bit
saturating counters, and CONTROL.SNAPSHOT copies both to ERRORS and BITS for
reading.

9. Registers
============

The registers of the bus are listed in the following table. rw registers are
held in the register block, ro registers are driven by the logic, and hw
registers are held by the logic and loaded by a bus write. A pulse bit gives
a one-cycle strobe and reads 0. Unused addresses read 0.

.. rx register table begin, generated by tools/registers.py from rtl/registers.toml, do not edit

=======  ============  ======  =====  ================  =====  ==========================================================================
Address  Register      Access  Bits   Field             Reset  Function
=======  ============  ======  =====  ================  =====  ==========================================================================
0x00     CONTROL       pulse   0      START             0      Start the sequence from its first enabled step
0x00                           1      STOP              0      Stop the sequence and return to idle
0x00                           2      SNAPSHOT          0      Copy the error and bit counts to ERRORS and BITS
0x00                           3      CLEAR             0      Clear the error and bit counts
0x01     STEPS         rw      0      CMP               1      Comparator offset (TX)
0x01                           1      TAIL              1      Tail current (TX)
0x01                           2      EVEN              1      Even sampler offset
0x01                           3      ODD               1      Odd sampler offset
0x01                           4      ERR               1      Error sampler offset
0x01                           5      DUTY              1      Duty code
0x01                           6      TRAIN             1      Edge code, post and canceller taps, trained from edge code 0 and code 32
0x01                           7      VREF              1      Vref centring
0x01                           8      DATA              1      Data mode with the checker
0x02     STATE         ro      3:0    STEP              0      Current step, numbered as in the sequencer table
0x02                           4      BUSY              0      Sequence running
0x02                           5      DONE              0      Data mode reached
0x02                           6      LOCK              0      Checker locked
0x02                           7      SWAP              0      Duty detector's inputs swapped (duty_swap)
0x02                           9:8    EDGE              0      Edge code of the last training pass
0x02                           12:10  PASS              0      Training passes run
0x03     PASSED        ro      8:0    STEPS             0      Completed steps
0x04     STATUS        ro      0      CMP_RANGE         0      Comparator trim reached an end code
0x04                           1      CMP_TIMEOUT       0      Comparator step timed out
0x04                           2      TAIL_RANGE        0      Tail trim reached an end code
0x04                           3      TAIL_TIMEOUT      0      Tail step timed out
0x04                           4      TAIL_SKIPPED      0      Tail step skipped, comparator step failed
0x04                           5      EVEN_RANGE        0      Even trim reached an end code
0x04                           6      EVEN_TIMEOUT      0      Even step timed out
0x04                           7      ODD_RANGE         0      Odd trim reached an end code
0x04                           8      ODD_TIMEOUT       0      Odd step timed out
0x04                           9      ERR_RANGE         0      Error trim reached an end code
0x04                           10     ERR_TIMEOUT       0      Error step timed out
0x04                           11     DUTY_RANGE        0      A duty search reached an end code
0x04                           12     DUTY_TIMEOUT      0      A duty search timed out
0x04                           13     TRAIN_TIMEOUT     0      Checker did not lock on the training sequence
0x04                           14     TRAIN_SKIPPED     0      Training skipped, a sampler offset step failed
0x04                           15     EDGE              0      A canceller code within 4 of an end code at edge code 3
0x05     STATUS2       ro      0      VREF_RANGE        0      Vref code reached an end code
0x05                           1      VREF_TIMEOUT      0      Vref step used all of VREF_STEPS
0x05                           2      VREF_SKIPPED      0      Vref step skipped, even or error offset step failed
0x05                           3      DATA_TIMEOUT      0      Checker did not lock on the data sequence
0x05                           4      RELAY_TIMEOUT     0      TX did not answer a relay transfer
0x05                           5      DUTY_ABORTED      0      STOP during a duty search, duty code restored to its value before the step
0x06     FORCE         rw      0      CAL               0      Calibration switch on, ORed with the sequencer's
0x10     TRIM_EVEN     hw      5:0    CODE              32     trim_even
0x11     TRIM_ODD      hw      5:0    CODE              32     trim_odd
0x12     TRIM_ERR      hw      5:0    CODE              32     trim_err
0x13     DUTY          hw      5:0    CODE              32     duty
0x14     VREF          hw      4:0    CODE              16     vref
0x15     THRESHOLD     hw      6:0    CODE              64     threshold
0x16     EDGE          hw      1:0    CODE              0      edge
0x17     POST          hw      5:0    CODE              32     post
0x18     A0            hw      5:0    CODE              32     a0
0x19     A1            hw      5:0    CODE              32     a1
0x1A     B0            hw      5:0    CODE              32     b0
0x1B     B1            hw      5:0    CODE              32     b1
0x1C     TAIL_TRIM     hw      5:0    CODE              32     tail_trim
0x1D     CMP_TRIM      hw      5:0    CODE              32     cmp_trim
0x1E     TX_STATUS     ro      7:0    VALUE             0      TX STATUS
0x1F     DUTY_SEARCH   ro      5:0    STRAIGHT          0      Code where the search with duty_swap low ended
0x1F                           6      STRAIGHT_RANGE    0      That search reached an end code
0x1F                           7      STRAIGHT_TIMEOUT  0      That search timed out
0x1F                           13:8   SWAPPED           0      Code where the search with duty_swap high ended
0x1F                           14     SWAPPED_RANGE     0      That search reached an end code
0x1F                           15     SWAPPED_TIMEOUT   0      That search timed out
0x20     TRAIN_WORDS   rw      15:0   COUNT             4096   Words, 4096 is 65,536 UI
0x21     LMS_LIMIT     rw      9:0    COUNT             32     A tap code steps when its accumulator reaches +T or -T
0x22     LEVEL_LIMIT   rw      7:0    COUNT             8      The threshold code steps when its accumulator reaches this count
0x23     CAL_SETTLE    rw      7:0    CYCLES            16     Word clock cycles
0x24     CAL_VOTES     rw      3:0    WORDS             7      Words, 1 to 15
0x25     CAL_TIMEOUT   rw      15:0   CYCLES            4096   Word clock cycles
0x26     LOCK_TIMEOUT  rw      15:0   WORDS             1024   Words
0x27     VREF_WORDS    rw      15:0   WORDS             256    Words, followed by 64 words of averaging
0x28     VREF_STEPS    rw      5:0    COUNT             40     Vref iterations
0x29     TX_WAIT       rw      15:0   CYCLES            16384  RX word clock cycles
0x2A     TX_PATTERN    rw      1:0    ORDER             0      0 PRBS7, 1 PRBS9, 2 PRBS11, 3 PRBS15
0x2A                           2      QUIET             0      Send all ones
0x2A                           3      LEVEL             0      Hold the line at the data's mean level, over QUIET
0x2B     TX_SEED_LOW   rw      10:0   SEED              2047   Seed as the first bits sent, MSB first
0x2C     TX_SEED_HIGH  rw      3:0    SEED              15     Seed bits 14 to 11
0x2D     TX_SETTLE     rw      7:0    CYCLES            16     TX word clock cycles
0x2E     TX_VOTES      rw      3:0    COUNT             15     Decisions, 1 to 15
0x2F     TX_TIMEOUT    rw      10:0   CYCLES16          512    Units of 16 TX word clock cycles
0x30     ERRORS_LOW    ro      15:0   COUNT             0      Errors
0x31     ERRORS_HIGH   ro      15:0   COUNT             0      Errors
0x32     BITS_LOW      ro      15:0   COUNT             0      Bits
0x33     BITS_HIGH     ro      15:0   COUNT             0      Bits
0x34     LEVELS        ro      6:0    ONE               0      Mean '1' level
0x34                           14:8   ZERO              0      Mean '0' level
0x35     DUTY_SETTLE   rw      7:0    CYCLES            32     Word clock cycles, 32 is 256 ns
=======  ============  ======  =====  ================  =====  ==========================================================================

.. rx register table end

10. Synthesis
=============

``make synth`` synthesises biaxo_logic with Yosys onto the typical library of
the SG13G2 standard cells. It stops with an error on a latch, on a net with
more than one driver, on a used net without a driver and on a variable that
nothing assigns, both right after elaboration and after mapping. The result
at commit 85a6a4e is given in the following table.

=====================================  ==========
Figure                                 Value
=====================================  ==========
cells                                  13055
flip-flops (sg13g2_dfrbpq_1)           2040
area (um2)                             215809
sequential area                        46 %
latches, multiple drivers, undriven    0
=====================================  ==========

Timing, placement and routing belong to the flow and are not covered here.
On each die ck250 and ck125 are one synchronous pair, with ck125 at half the
rate and rising together with ck250. The two dies' clocks are asynchronous
to each other, and every path between them runs through the relay, whose
data is held while its toggle passes two flops, so those paths carry no
hold check and only a bound of one word clock period (flow datasheet,
Section 3).
