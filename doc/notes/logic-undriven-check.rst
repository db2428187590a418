=======================================
logic: unassigned variables pass check
=======================================

The slang front end of Yosys drives a variable that nothing assigns from a
buffer of x, and Yosys's check does not report it as undriven, where it does
report an undriven net. After optimisation the x simply disappears, so a
missing assignment would have passed synthesis. The synthesis script
therefore writes the elaborated netlist and stops on any buffer whose input
holds x, before check and the latch search run.

Each of three faults planted in a copy of the RTL stopped the script with an
error: a latch (a combinational assignment under an if without else), a
second continuous assignment to a signal, and a deleted assignment.
