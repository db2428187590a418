# Biaxo

Biaxo is a single-ended die-to-die bit slice, the transmitter and receiver of one
data bit, at 2 Gb/s NRZ over 25 mm of organic-package microstrip. It is built in
IHP SG13G2 with sg13_lv devices, rppd resistors and cap_cmim capacitors, runs
from one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 C, and receives a
forwarded half-rate 1 GHz clock.

The slice cancels far-end crosstalk at the transmitter. Each neighbour's data,
and its one-UI-delayed copy, drives a small signed current tap in the victim's
driver, so that the coupled FEXT cancels at the far pad. The taps' data switches
with the victim's own data, and the neighbours launch half a UI later, so that
their FEXT lands on the victim's sampling instants where the taps have settled.

## 1. Block diagram

The data path is shown below. Every analog block is a hand-written SPICE
subcircuit in cells/, one block a file.

```
 8b @250M  +-----------+ E,O,E',O' +------------+ d,dd +-----------+ pad  25 mm, 3 lines  pad +----------+
 --------->| tx_ser    |---------->| tx_mux_cml |----->| tx_driver |-------[channel]--------->| rx_front |
  (bench   | 8:2 latch |  1 Gb/s   |    x2      |2Gb/s | main+5taps|  A and B neighbours      | term,vref|
   flops)  +-----------+           +------------+      +-----------+  half a UI late          +----------+
                 ^ ck250,ck500,ck1g     ^ ck1g (CML)     ^ vbn   ^ a,ad,b,bd (CML)                 |
           +-----------+                          +---------+                           +---------------+
  1 GHz -->| tx_clkgen |                 iref --->| tx_bias |                           | rx_slicer x3  |
           +-----------+                          +---------+                           | even,odd,error|
                                                                                        +---------------+
 8b+4e @250M  +--------+   cks, cksb    +--------+   forwarded 1 GHz                          | q
 <------------| rx_des |<---------------| rx_clk |<-----------------                          v
              | 2:8,1:4|<-- slicer q    | DCC,/2,/4
              +--------+                +--------+
```

## 2. Results

The lane carries PRBS7 at 2 Gb/s through the channel on transistors with both
neighbours switching. Every figure below comes from the schematic, with no
block drawn yet, and from the lane bench run by `signoff run
signoff/biaxo.toml` (bench `lane`), unless the row names another run. A short
run proves no low error rate: the bit counts are those simulated.

The following table gives the lane's figures at the three corners, all from
one `signoff run signoff/biaxo.toml` (bench `lane`, as `make test` runs it) on
the schematic with wire loads, with the hand-set codes of benches/lane_codes.toml. The eye rows
of the specification ask for the extracted driver, which is not drawn yet, so
those rows are met only on the schematic.

| Figure | Specification | tt | slow | fast |
|---|---|---|---|---|
| PRBS7 bit errors, deserialiser words | 0 | 0 | 0 | 0 |
| Bits compared after start-up | >= 127 | 136 | 144 | 144 |
| Slicer decisions compared, errors | | 147, 0 | 147, 0 | 147, 0 |
| Eye height at the sampling edge (mV) | >= 70 at slow, extracted | 119.8 | 74.6 | 88.2 |
| Eye width at the slicer reference (UI) | >= 0.55 at slow, extracted | 0.83 | 0.80 | 0.84 |
| Energy, slice's own supply (pJ/bit) | <= 34 at tt | 13.6 | 12.0 | 15.1 |
| Neighbours' launch after the victim at the TX pads (ps) | 250 | 243 | 232 | 239 |
| Taps' data ahead of the neighbours' launch (ps) | 250 | 246 | 245 | 246 |
| Sampling edge after the mean crossing (ps) | | 258 | 319 | 198 |
| vref minus the eye centre (mV) | | -5.5 | 3.1 | 4.0 |
| ngspice CPU time per bit compared (s) | | 4.37 | 3.84 | 5.08 |

The clock skew is fixed at tt, so the sampling edge moves by the receiver
clock's insertion-delay spread at the other corners (61 ps later than at tt
at slow, 60 ps earlier at fast), which costs eye height at slow. The CPU
figures vary with the machine's load (see the lane's section); those above
come from a run with only the three corners on the machine. The block figures are in the
block sections of doc/, each with its run.

The following table gives the channel and the main block figures at tt.

| Figure | Value | Run |
|---|---|---|
| Channel loss at 1 GHz, with pads | 4.00 dB | `python3 -m biaxo.channel --report`, model |
| FEXT peak of each neighbour, 60 ps and 80 ps edges | -8.7 %, -6.9 % | tests/test_channel.py, ladder in ngspice |
| Driver main tail, pad swing, 20-80 % edge | 7.98 mA, 197 mV, 33 ps | tx_driver bench, schematic |
| Tap step and range | 26.2 uA, +-0.825 mA | tx_driver bench, schematic |
| Slicer clock-to-q at 10 mV | 282 ps | rx_slicer bench, schematic |
| Receiver clock insertion delay, tt/slow/fast | 272/336/221 ps | rx_clk bench, schematic |

The specification rows that are not met or not built yet stand in
signoff/pending with their reasons, and `make test` prints that list. The eye
at tt is in doc/img/eye_tt.png and the channel's loss and FEXT in
doc/img/channel.png.

## 3. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, scikit-rf, matplotlib,
pillow and pytest, GNU make, and `signoff`, the sign-off command. `signoff run` judges
every specification row over the corners. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

## 4. Use

The test command builds the sizing tables and the channel from source, runs
pytest, runs `signoff run` whole on each configuration in signoff/, and prints
the open items.

```
make test
```

The lane at the typical corner, with its eye plot written to doc/img/eye_tt.png:

```
make lane
```

## 5. Layout of the repository

The following table lists the folders.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks a block, and the lane bench (lane.py) with its codes |
| channel/ | the generated coupled RLGC ladder |
| biaxo/ | channel generator, PRBS and the lane's measurements |
| tools/ | sizing-table sweep and the hand-set tap codes |
| signoff/ | sign-off configuration, locked limits and the open items |
| doc/ | datasheet sections, design review, design notes and plots |
| tests/ | pytest tests and their input cases |
