.. ==============================================================================
.. lane-cpu-time.rst  CPU time of the transistor lane
.. ==============================================================================

Lane: CPU time over the 10-minute target
========================================

The lane at tt must run within 10 CPU minutes. The first whole deck held about
3300 transistor and resistor instances. Every PSP transistor (and every rppd,
through the r3_cmc model) costs about 13 us per Newton iteration in ngspice
whether it switches or not, and the lane takes about 100 time points and 3.8
iterations a point for every nanosecond. The first 30 ns debugging run cost
about 20 CPU seconds a nanosecond, so a whole run of about 85 ns would have
taken close to half an hour.

Three attempts were made.

1. Solver options, on a 8 ns run of the transmitter alone: reltol 2e-3,
   trtol 10, Gear integration, looser charge and current tolerances and a
   smaller itl4 all changed the CPU time by less than 8 %. A maximum step of
   40 ps instead of 20 ps saved about 20 % and was kept. A start from zero
   with ramped supplies was tried to skip the operating point, but the slow
   bias and reference filters then need tens of nanoseconds to settle, and
   the initial conditions on those nodes were not held by ngspice. The
   launch run's bias and reference voltages now serve as nodesets for the
   lane's operating point instead.
2. Lean cells: the static code logic of tx_driver (used three times), the
   deserialiser's flops, the slicers' trim logic and the vref tap tree were
   cut, and parallel devices are single instances with m. The deck fell to
   about 1750 instances.
3. A shorter window: the comparison starts 9 ns after time zero and the
   deserialiser's words 4 ns later, and the run stops as soon as 17 words
   are out.

With all three, a sign-off run in a clean clone took 9.8 CPU minutes at tt
(cpu_s_per_bit 4.31 over 136 bits) with only the three corners on the
machine, and 9.9 minutes (4.37) once the wire loads were added. The same deck
took 11.9 minutes in a `signoff sim` while other simulations ran, and 14.3
minutes with the wire loads while a second sign-off run shared the machine.
The target is met only on a quiet machine, so it stays on the open list.

The lane's cost is now held by ngspice's counts, which do not move with the
machine's load, and the limit in seconds was withdrawn. The lane prints its
Newton iterations and time points a bit compared, and a goal holds the
iterations at the worst corner's figure on trained codes plus 10 %. The window
was cut to 16 words, which still gives 128 or more bits compared after the
start-up. CPU seconds stay printed as a benchmark (see the lane's section of
the datasheet).
