==============================
rx_front: slow code sweep
==============================

The first testbench stepped the vref code with alterparam and reset. Every
reset re-reads the whole PDK model library, so the 35 operating points took
about three minutes, and a parameter reached through a const vector was not
substituted inside the loop.

The code inputs are now plain voltage sources whose values are changed with
alter between operating points, and every loop vector lives in the const plot.
The 32-code sweep no longer re-reads the models.
