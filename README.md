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

RESULTS_TABLE

The specification rows that are not met or not built yet stand in
signoff/pending with their reasons, and `make test` prints that list. The eye
at tt is in doc/img/eye_tt.png and the channel's loss and FEXT in
doc/img/channel.png.

## 3. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and
pytest, GNU make, and `signoff`, the sign-off command. `signoff run` judges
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
