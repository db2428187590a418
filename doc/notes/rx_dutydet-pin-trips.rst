================================================
rx_dutydet: trips at the pins with sampler loads
================================================

With sampler instances on cks and cksb, the row rx_dutydet_offset gave
0.400 % on seed 2 and 0.650 % on seed 3, and on seed 1 q did not toggle in
the upward run with swap high, so that seed gave no value. The deck then
took each toggle as the source shift plus the drivers' skew, measured once
in a 3.2 ns run at s = 0.

Three causes were found on seed 1, in runs of the deck copied out of the
sign-off run folder (outside the sign-off, schematic, 10 ps steps).

- The pins' skew over an 80 ns run at a fixed shift held 1.2 ps away from
  the skew of the 3.2 ns run. The skew calibrated at the start therefore
  moves each trip by up to about 0.1 % against the pins, not by the load
  mismatch as a whole, which it already contained.
- Held at 49.88 % pin duty for 80 ns, the averages settled at -2.9 mV with
  swap low and +32.0 mV with swap high. Their mean (14.6 mV, about 0.5 %
  of duty) is offset after the swap, which chopping cancels. Their
  half-difference holds about 0.5 % of duty ahead of the swap, which it
  does not. The input inverter on cks took 59.7 ps from the pin's
  mid-supply crossing and the one on cksb 54.0 ps, on pin edges of 72 and
  59 ps (10 to 90 %). The four swap gates, each of which carries one
  clock only, left 0.4 ps.
- The swap-high trip lies 1.49 % above 50 % (below), beyond the 10 ps
  reach. Each run also started the averages from the
  nominal gain and common mode, so the offset after the swap (14.6 mV)
  was missing at the start and decayed with the 13.5 ns mode. A toggle
  early in a run was pulled towards the presets, which made the chopped
  offset read small.

The deck now measures the pin duty at each toggle, as the dcc testbench
measures it, and prints the source trips beside it. Each swap state starts
with an upward run over 20 ps either side of 50 %, which only locates the
trip. A downward and an upward run over 8 ps either side of the located
trip follow, each started from the end state of the run before, moved
along the ramp, and they give the trip. A run without a toggle, with a
second toggle or without the pin edges at the toggle fails the deck. The
deck simulates 339 ns where it simulated 195.

``signoff sim signoff/biaxo.toml dutydet_offset --corner tt --samples 3 -j
2`` on the deck of commit 85bf038 (schematic) gave the following figures.
Every run toggled once.

======  ==================  ==================  ===============
Seed    Trips at the pins   Trips at the        Chopped offset
        (%)                 sources (%)         at the pins (%)
======  ==================  ==================  ===============
1       49.769, 51.490      50.414, 52.073      0.630
2       49.420, 49.583      49.597, 49.737      0.498
3       50.744, 50.956      50.938, 51.178      0.850
======  ==================  ==================  ===============

The row is still missed on seeds 1 and 3. Against the sources the
offsets are 1.244, 0.333 and 1.058 %, so taking the trips at the pins
removes the skew of the drivers and loads but leaves the offset. Settled starts make the offsets larger than the earlier
deck showed (0.400 and 0.650 % on seeds 2 and 3). Without mismatch the
deck gives 0.377 % at the pins at tt (the dcc testbench's trips). In a
short run of the same circuit without mismatch, the input inverters took
58.0 ps on cks and 54.9 ps on cksb from the pin's mid-supply crossing, on
pin edges of 72.5 and 63.5 ps, and a and b rose 3.6 ps apart after their
pins in both swap states. The unequal edges of cks and cksb therefore
take 0.36 % of the limit before any mismatch, and the seeds spread about
it by the detector's mismatch ahead of the swap, mostly in its input
inverters (0.5/1 um).

Routes not tried, each of which changes the cell or the load on rx_clk's
sampler clocks:

- larger input inverters, for less mismatch and faster edges after them;
- an input inverter threshold at half the supply, so that the unequal
  pin edges cross it together;
- the swap gates at the pins, ahead of the input inverters, so that
  chopping cancels the inverters' mismatch too.
