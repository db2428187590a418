=================================
rx_des: slicer stuck at slow
=================================

The testbench first drove rx_des from three rx_slicer instances clocked by
rx_clk. At slow every slicer output stayed high and every word read all
ones, while tt gave no errors.

Each slicer clock input is about 36 fF (charge of one clock edge at tt),
where 15 fF was assumed when rx_clk was sized. Under two slicers, cks falls
about 230 ps after its set-reset latch at slow, and its low phase shrinks to
about 230 ps. The StrongARM needs about 400 ps to reset at slow, so its
outputs start each evaluation half reset and it repeats the last decision.
The same load is present in the lane.

The testbench now uses a bench flop with the slicer's clock-to-q in place of
each slicer, and loads cks and cksb with capacitors for the real slicer
inputs. The fix belongs to the clock path and the slicer. Either the cks
falling edge must be as fast as its rising edge under the full load, or
the slicer must reset in the low phase that remains.

rx_clk now ends each sampler clock's high phase through a nand gate with its
half of ck_in, so the low phases stay between about 500 and 580 ps under the
full slicer load. The testbench drives rx_des from three rx_slicer cells again,
at the lane's duty codes, and at slow every word is read without error
(``signoff sim signoff/biaxo.toml rx_des --corner slow``, schematic).
