===================================
logic: training longer than a pass
===================================

Training steps the edge code one slower while a canceller code ends within 4
codes of an end code, and every pass of the first version ran the whole of
TRAIN_WORDS. On the typical model parameters the codes chose edge code 2, so
three whole passes ran. The training length in the following table is the
logic testbench harness's training_ui, from the start of training to the
point after which the codes stay in their settled band, for a bring-up on
the typical model parameters in a scratch folder.

==============================================================  ============
Version                                                         training_ui
==============================================================  ============
Every pass runs TRAIN_WORDS (4096 words)                        137,648
Pass ends when a canceller tap steps against an end code        101,680
Also ends when a code stays within 4 of an end for 1024 words   45,232
==============================================================  ============

At edge code 1 the canceller codes settled at 0 to 2 and 58 to 60, inside the
margin but not against the end code, so only the second rule ends that pass
early. Both rules apply at edge codes 0 to 2 only, and the pass at edge code 3
runs in full, because its codes are kept whatever they are.
