===========================================
logic: second START from the held tap codes
===========================================

A second START on a trained lane, as after a temperature change, set the
edge code back to 0, but the post and canceller codes kept the values of the
earlier training, because lms_clear clears only each tap's accumulator and
history (design review R34). The trial at edge code 0 then started from codes
trained at the edge code that the earlier training kept, while its length of
half of TRAIN_WORDS assumes codes that start from mid code, as the
sequencer's own description said.

1. Fix
======

The training step loads 32 into the post and canceller codes through the
taps' load port (lms_reset) when it starts, in the same cycle as the edge
code returns to 0, and the relay carries them to the TX before the checker
is restarted. A training step that is disabled or skipped keeps the codes,
so codes written on the bus survive a START with STEPS.TRAIN at 0.

Training from the held codes was not chosen. Those codes belong to the
slower edge code of the earlier training, and a retrain that keeps them
would have to start at that edge code too and could then never return to a
faster one. A START from mid code gives the same sequence as the first START
after reset, which is what a recalibration after a temperature change is
expected to do. The search engines of the offset, tail and duty steps
already start from code 32 at every START.

2. Test
=======

The logic testbench case restart runs the sampler and training steps twice
on the typical model, the second START once the first sequence has ended.
The figures in the following table are from ``signoff sim
signoff/biaxo.toml logic`` at commit 85a6a4e. The held codes are the RX
registers read just before each START, and the start codes are the TX pins
as the first pass of that START began.

=======  ==============================  ==============================  ===========  ========
START    Held (post, a0, a1, b0, b1)     Start (post, a0, a1, b0, b1)    Edge codes   Training
=======  ==============================  ==============================  ===========  ========
1        32, 32, 32, 32, 32 at edge 0    32, 32, 32, 32, 32 at edge 0    0 to 3       58,528 UI
2        43, 14, 43, 14, 43 at edge 3    32, 32, 32, 32, 32 at edge 0    0 to 3       30,880 UI
=======  ==============================  ==============================  ===========  ========

On the sequencer before the fix, the same case in a scratch folder trained
the second START from 43, 14, 43, 14, 43 at edge code 0 and failed.
