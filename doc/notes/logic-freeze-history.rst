===========================================
logic: freeze held at the pass's start code
===========================================

The first version filled each tap's history of 16 updates with the tap's code
at the start of a pass. With LMS_LIMIT at 32 a tap near its optimum updates
only when its accumulator's random walk of about 4 samples a word reaches 32,
about once every 4,000 UI, so a tap that had moved 8 codes in a short pass
had made only about 10 updates, and the 8 copies of the start code still won
the freeze. In a scratch Icarus testbench with a word-level linear stand-in
for the lane and TRAIN_WORDS at 1024, a1, b0 and b1 were frozen at 32 while
their codes had settled near 24, 38 and 22.

The history now starts empty at every pass, the freeze counts only the
pass's own updates, a tie goes to the newer value, and a tap without an
update keeps its code. The same testbench then froze a1, b0 and b1 at 24, 37
and 22, their settled codes.
