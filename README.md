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
neighbours switching, on the codes that the logic found on the model at each
corner. Every lane figure below comes from the schematic, with no block drawn
yet, and from the lane bench (`signoff sim signoff/biaxo.toml lane --corner
CORNER`, the same script that `make test` runs through `signoff run`). The
bench first makes the block runs at its corner, builds the model, trains the
logic on it in Icarus, and then runs the transistor deck on the codes found.
A short run proves no low error rate, and the bit counts are those simulated.

The following table gives the lane at the three corners. The eye rows of the
specification ask for the extracted driver, which is not drawn yet, so those
rows are met only on the schematic.

| Figure | Specification | tt | slow | fast |
|---|---|---|---|---|
| PRBS7 bit errors, deserialiser words | 0 | 0 | 0 | 0 |
| Bits compared after start-up | >= 127 | 128 | 136 | 136 |
| Slicer decisions compared, errors | | 139, 0 | 139, 0 | 139, 0 |
| Eye height at the sampling edge (mV) | >= 70 at slow, extracted | 121.9 | 142.4 | 103.6 |
| Eye width at the slicer reference (UI) | >= 0.55 at slow, extracted | 0.86 | 0.86 | 0.87 |
| Energy, slice's own supply (pJ/bit) | <= 34 at tt | 13.6 | 12.0 | 15.1 |
| Model's eye at the lane's phase (mV), its error (%) | <= 20 % | 122.9, 0.8 | 145.9, 2.5 | 98.9, 4.5 |
| Edge code, post, a0, a1, b0, b1 | | 0, 44, 7, 51, 7, 51 | 0, 39, 19, 37, 20, 37 | 0, 50, 10, 48, 10, 48 |
| Tail trim, vref, duty codes | | 31, 18, 28 | 42, 7, 27 | 22, 25, 30 |
| TX pad 20-80 % edge, victim and neighbours (ps) | | 71, 72, 75 | 101, 97, 98 | 58, 57, 61 |
| Neighbours' launch after the victim at the TX pads (ps) | 250 | 249 | 256 | 236 |
| Sampling edge after the mean crossing, offset from tt (ps) | | 256, -2 | 321, 63 | 199, -59 |
| vref minus the eye centre (mV) | | -1.0 | 0.3 | 1.8 |
| Newton iterations, time points a bit compared | | 279, 72 | 216, 57 | 281, 68 |
| ngspice CPU seconds a bit compared (benchmark) | | 5.1 | 4.0 | 5.0 |

The forwarded clock has one fixed skew, set at tt, so the sampling edge moves
with the receiver clock's insertion delay (63 ps later at slow, 59 ps earlier
at fast). Training at each corner's own phase keeps the canceller taps
matched to it. The victim's pad edge includes its own taps switching with d.

The following table gives the model's figures at each corner, from the model
stage of the same lane runs (`signoff sim signoff/biaxo.toml model --corner
CORNER` prints the same). The model assumes 2 ps rms of jitter and the
samplers' input-referred noise from a .noise run (2.6, 2.1 and 1.4 mV rms),
and its error rates are estimates.

| Figure (model) | Specification | tt | slow | fast |
|---|---|---|---|---|
| FEXT suppression after training (dB) | >= 10, stretch 14 | 20.4 | 15.7 | 10.6 |
| Worst suppression over 16 stop points (dB) | | 18.1 | 13.7 | 10.3 |
| Training until converged (UI) | stretch <= 65,536 | 12,336 | 15,808 | 15,760 |
| Canceller codes' distance from an end code | >= 4 (own row) | 7 | 19 | 10 |
| Each neighbour's FEXT over its own far swing (%) | >= 5 (own row) | 12.8 | 10.8 | 13.4 |
| Eye lost to 25 ps of drift, early and late (mV) | | 3.3, 5.7 | 5.9, 4.6 | 17.2, 9.5 |
| Statistical eye at 1e-12, height and width | | 91 mV, 0.83 UI | 119 mV, 0.86 UI | 86 mV, 0.88 UI |

The fast corner meets the suppression row by 0.6 dB. There the sequencer keeps
the fastest edge code, because every trained canceller code is 10 or more
codes from an end. The logic bench (`signoff sim signoff/biaxo.toml logic`,
13 cases on the typical model, Icarus) passes every case, and its training
trace is in doc/img/training_tt.png.

The following table gives the channel and the main block figures at tt.

| Figure | Value | Run |
|---|---|---|
| Channel loss at 1 GHz, with pads | 4.00 dB | `python3 -m biaxo.channel --report`, model |
| Driver main tail, pad swing | 7.98 mA, 198 mV | tx_driver bench, schematic |
| Pad 20-80 % edge at edge codes 0 to 3 | 49, 72, 96, 119 ps (rise) | tx_driver bench, schematic |
| Tap step and range | 26.2 uA, +-0.825 mA | tx_driver bench, schematic |
| Slicer clock-to-q at 10 mV | 290 ps | rx_slicer bench, schematic |
| Receiver clock insertion delay, tt/slow/fast | 276/343/224 ps | rx_clk bench, schematic |

The specification rows that are not met or not built yet stand in
signoff/pending with their reasons, and `make test` prints that list. The eye
at tt is in doc/img/eye_tt.png, the model's statistical eye and bathtub at tt
in doc/img/model_eye_tt.png and the channel's loss and FEXT in
doc/img/channel.png.

## 3. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, Python 3.11,
GNU make, and `signoff`, the sign-off command. The Python packages that the
project imports (numpy, scipy, scikit-rf, matplotlib, pillow, pytest and
cocotb) are listed in pyproject.toml, and both make commands below install
them first. `signoff run` judges
every specification row over the corners. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

## 4. Use

The test command installs the Python packages, builds the sizing tables, the
channel and the register package from source, synthesises the logic, runs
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
| rtl/ | SystemVerilog logic, one module a file, the register table and the synthesis script |
| benches/ | ngspice decks a block, the lane and model bench (lane.py) with its bench settings, and the logic bench |
| channel/ | the generated coupled RLGC ladder |
| biaxo/ | channel generator, PRBS, the lane's measurements, the model, its block runs and the logic harness |
| tools/ | sizing-table sweep, the channel-network tap fit and the register generator |
| signoff/ | sign-off configuration, locked limits and the open items |
| doc/ | datasheet sections, design review, design notes and plots |
| tests/ | pytest tests, their input cases and the planted faults of the sign-off run |
