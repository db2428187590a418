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
                                  duty code ^   | cks, cksb at the slicer pins
                                            |   v
                   duty_q, duty_swap <--> +------------+
                       (RX logic)         | rx_dutydet |
                                          +------------+
```

## 2. Results

The lane carries PRBS7 at 2 Gb/s through the channel on transistors with both
neighbours switching, on the codes that the logic found on the model at each
corner. The driver is the drawn one, simulated from its extracted netlist
(wiring capacitance only), and every other block is its schematic. The lane
figures come from the lane bench (`signoff sim signoff/biaxo.toml lane
--corner CORNER`, the same script that `make test` runs through `signoff
run`). Every column is from `signoff sim signoff/biaxo.toml lane --corner
tt,slow,fast -j 3` on the tree of the commit that added rx_clk's quadrature
delay, on the samplers with the sign-and-magnitude threshold DAC
(rx_slicer_data for the even and odd data, rx_slicer for the error
sampler). The bench first makes the block
runs at its corner, builds the model, trains the logic on it in Icarus, and
then runs the transistor deck on the codes found. A short run proves no low
error rate, and the bit counts are those simulated.

The following table gives the lane at the three corners. The eye rows of the
specification are judged at slow on the extracted driver.

| Figure | Specification | tt | slow | fast |
|---|---|---|---|---|
| PRBS7 bit errors, deserialiser words | 0 | 0 | 0 | 0 |
| Bits compared after start-up | >= 127 | 128 | 128 | 128 |
| Slicer decisions compared, errors | | 139, 0 | 139, 0 | 139, 0 |
| Eye height at the sampling edge (mV), extracted driver | >= 70 at slow | 114.6 | 134.5 | 94.7 |
| Eye width at the slicer reference (UI), extracted driver | >= 0.55 at slow | 0.78 | 0.85 | 0.87 |
| Energy, slice's own supply (pJ/bit) | <= 34 at tt | 13.7 | 12.3 | 15.2 |
| Model's eye at the lane's phase (mV), its error (%) | <= 20 % | 110.2, 3.8 | 141.4, 5.1 | 101.1, 6.8 |
| Edge code, post, a0, a1, b0, b1 | | 3, 46, 13, 45, 12, 45 | 0, 36, 25, 32, 25, 32 | 0, 61, 34, 22, 32, 23 |
| Tail trim, vref, duty codes | | 31, 18, 27 | 42, 8, 27 | 22, 26, 28 |
| Forwarded clock's rising edge at rx_clk after the far pad's crossing (ps) | | 258 | 255 | 262 |
| Sampling edge after the mean crossing (ps) | | 202 | 326 | 107 |
| vref minus the eye centre (mV) | | 1.2 | 0.6 | 1.0 |
| Driver's extracted wiring on the pad (fF) | | 169 | 169 | 169 |
| Newton iterations, time points a bit compared | | 270, 68 | 230, 60 | 331, 81 |
| ngspice CPU seconds a bit compared (benchmark) | | 4.0 | 3.5 | 4.9 |

The lane's cost at fast, 331 Newton iterations a bit compared, misses the
project's goal of 309 (the worst schematic lane plus 10 %). That goal stands
in signoff/pending.

The forwarded clock arrives in quadrature, its rising edges half a UI after
the far pad's mean crossings. rx_clk's path from its input to the sampling
edges is about one UI long, so the sampling edge sits 202 ps after the
crossing at tt (0.40 UI), 326 ps at slow (0.65 UI) and 107 ps at fast
(0.21 UI); it moves with the receiver clock's insertion delay, which spreads
231 ps from slow to fast. Training at each corner's own phase keeps the
canceller taps matched to it. The victim's pad edge includes its own taps switching with d.
The drawn driver's wiring adds 169 fF on the pad, where the schematic had
estimated 20 fF. The slow eye on the first floorplan, with 299 fF there, was
136.6 mV, against 142.4 mV on the schematic before the layout, so the wiring
costs less than the 20 mV that the eye budget allows for it.

The following table gives the model's figures at each corner, from the model
bench (`signoff sim signoff/biaxo.toml model --corner tt,slow,fast -j 3`)
on the block runs of the lane runs above, which gave the same figures. The model assumes 2 ps rms of jitter and the
samplers' input-referred noise from a .noise run of the data slicer (2.5,
2.3 and 1.9 mV rms at tt, slow and fast), and its error rates are
estimates.

| Figure (model) | Specification | tt | slow | fast |
|---|---|---|---|---|
| FEXT suppression after training (dB) | >= 10, stretch 14 | 19.5 | 12.5 | 6.2 (missed) |
| Worst suppression over 16 stop points (dB) | | 14.9 | 7.2 | 5.2 |
| Training until converged (UI) | stretch <= 65,536 | 30,016 | 16,192 | 31,456 |
| Edge code chosen | | 3 | 0 | 0 |
| Canceller codes' distance from an end code | >= 4 (own row) | 12 | 25 | 22 |
| Sampling edge after the far pad's crossing, model (ps) | | 238 | 385 | 133 |
| Statistical eye at 1e-12, height and width | | 86 mV, 0.78 UI | 117 mV, 0.87 UI | 79 mV, 0.88 UI |

At fast the suppression, 6.2 dB, misses the specification's 10 dB, and it
stands in signoff/pending. With the forwarded clock in quadrature the fast
sampling edge comes 133 ps after the crossing in the model, where the
trained canceller codes do not end near an end code, so training keeps the
fastest edge code. A scan of rx_clk's added delay on the model gave edge
code 3 and 13.8 dB at fast only with the fast edge 204 ps or more after the
crossing, where slow fell below 10 dB (design note rx_clk-quadrature). The
cause is the spread of the receiver clock's insertion delay over the
corners. Three delay locks for the sampling edges were tried and none held
every corner with 42 to 58 % input (design note rx_clk-delay-lock), so the
row stays missed after three recorded attempts. At slow the suppression,
12.5 dB, misses the stretch goal of 14 dB. The training length moves by
up to a factor of three between bring-ups of the same design, and the cause
of that spread was not separated by a run.

Training tries each edge code from the fastest. A trial ends early once a
canceller code has stayed within 12 codes of an end code, and training then
steps one edge code slower, so the edge codes that will be left cost a few
thousand UI each (doc/logic.rst, Section 6). The logic bench (`signoff sim
signoff/biaxo.toml logic`, 23 cases on the typical model, Icarus) passes
every case on the typical set made with the quadrature delay in rx_clk.
vref_law_slow ends 2.0 mV below the eye centre against its 3 mV budget,
since the vref step keeps the nearer of the two codes about the levels'
midpoint, and the time-out case stops both duty searches two codes from 32
(doc/logic.rst, Sections 5 and 7). The training trace in
doc/img/training_tt.png is from the typical set before that change.

The model also costs the departures from the 10GBASE-T canceller and sweeps
the neighbours' skew (doc/model.rst, Sections 6 and 7, from `make departures`
and `make skew-sweep` at commit 9bea052, model). NRZ keeps a 91.0 mV
statistical eye at 1e-12 at tt where PAM16 with precoding is closed at every
corner. One post tap, two canceller taps a neighbour and sign-sign LMS each
cost at most 1.8 % of the eye against a longer FFE, an 8-tap least-squares
canceller and full LMS, which is within the model's own error. With the
neighbours launched half a UI late the model's trained suppression is 18.2,
15.8 and 12.5 dB at tt, slow and fast. With the lanes in step it is still
14.2, 11.9 and 14.1 dB on the project's channel, so the failing case kept in
the sweep is the neighbours half a UI early (1.7, 0.8 and 1.3 dB).

The logic goes through the stock OpenROAD flow on the SG13G2 cells (`make
flow`, doc/flow.rst, routed layout). The following table gives its figures
from that bench (`signoff sim signoff/biaxo.toml flow`) at commit 22f7a73,
with training from mid codes at every START and the duty code restored after
a STOP, each slack with a 5 % derate and one Liberty corner loaded. The run
took 78.2 CPU minutes and 38.5 minutes of wall time on 4 threads beside other
simulations.

| Figure (routed logic) | Specification | Value |
|---|---|---|
| Detailed-route violations | 0 | 0 |
| Worst setup and hold slack, slow Liberty corner (ns) | >= 0 | 0.224, 0.201 |
| Worst setup and hold slack, fast Liberty corner (ns) | >= 0 | 1.255, 0.079 |
| Cells, core area, utilisation | | 16,554, 631,357 um2, 43.2 % |

The following table gives the calibrations, the drawn driver and the main
block figures at tt.

| Figure | Value | Run |
|---|---|---|
| Tail-current error after trim, worst of 20 seeds (spec <= 4 %) | 2.74 % at tt; missed at fast, open in signoff/pending | tailtrim bench, extracted driver, schematic tx_bias and tx_calcmp |
| tx_calcmp trim step, residual offset after trim | 0.86 mV, -0.33 mV | tx_calcmp bench, schematic |
| Drawn driver: DRC, LVS, pad swing with the tail at 8 mA | 0 errors, match, 198.8 mV | `signoff run signoff/tx_driver.toml`, extracted |
| Drawn driver: area, wiring on the pad and the main tail | 28,032 um2, 169 fF, 282 fF | `make layout`, extracted |
| Channel loss at 1 GHz, with pads | 4.00 dB | `python3 -m biaxo.channel --report`, model |
| Pad 20-80 % edge at edge codes 0 and 3, rise and fall | 50.6/45.8 and 127.3/120.8 ps | tx_driver bench, extracted |
| Tap step and range | 26.2 uA, +-0.825 mA | tx_driver bench, schematic |
| Slicer residual offset after trim, worst of 20 seeds (spec <= 8 mV); seeds above 8 mV | 3.06 mV; 0 of 20 | `signoff sim signoff/biaxo.toml offset --corner tt --at vdd=1.2 --at temp=25 --samples 20 -j 3` at commit 0dfde6a, redesigned samplers, schematic |
| Slicer residual offset, worst of 5 seeds at slow, fast and ff 1.14 V 125 C (own rows, <= 8 mV) | 3.63, 3.68, 3.30 mV | offset bench at the same commit, schematic |
| Data slicer offset sigma by the kit's mismatch figures, trim step and range | 6.0 mV, 1.007 mV, -32.2/+31.2 mV | rx_slicer bench, schematic |
| Data slicer clock-to-q at 10 mV, tt and slow | 255 and 370 ps | rx_slicer bench, schematic |
| Data slicer kickback at inp behind 25 ohm (own row <= 3 mV) | 18.0 mV | rx_slicer bench, schematic, open in signoff/pending |
| Receiver clock insertion delay at code 32, and at the code for 50 % input, tt/slow/fast (own rows 425 to 575 ps, one UI +- 0.15 UI) | 436/567/341 ps, 443/576/346 ps | `signoff sim signoff/biaxo.toml rx_clk` with the quadrature delay, code pins on the logic's buffers, schematic; fast, and the 50 % code at slow, missed, open in signoff/pending |
| Error sampler threshold law, steps across 31/32, 63/64 and 95/96 at tt (own rows 0.5 to 1.5 mean steps, rising) | 0.95, 1.27, 0.95 mean steps; rising at every corner | `signoff sim signoff/biaxo.toml rx_slicer` at commit dae923f, sign-and-magnitude DAC, code pins on the logic's buffers, schematic |
| Every code law across its major carries, tt/slow/fast (own rows 0.5 to 1.5 mean steps, rising) | 0.74 to 1.27 mean steps, rising | block testbenches, code pins on the logic's buffers (lane datasheet, Section 1.8) |
| Duty detector's chopped offset at its pins, worst of 3 seeds at tt (own row <= 0.5 %) | 0.383 % | `signoff sim signoff/biaxo.toml dutydet_offset --corner tt -j 3` at commit bf75bdd, schematic |

The duty corrector holds the sampling clocks' duty at the slicer pins within
the specification's 50 +-2 % for every input duty from 42 to 58 %, at every
corner. The following table gives the duty after correction from the dcc
bench (`signoff sim signoff/biaxo.toml dcc --corner tt,slow,fast -j 3`,
schematic, on rx_clk with its quadrature delay). Each point sweeps rx_clk's own table at that corner and input
duty, takes rx_dutydet's trips on transistors (simulated once a corner and
shared by its five points), lets the logic's chopped
duty search find the code on that table, and then runs rx_clk, three slicers
and the detector at that code.

| Input duty (%) | Specification | tt | slow | fast |
|---|---|---|---|---|
| 42 | 48 to 52 % | 50.41 | 50.18 | 50.46 |
| 46 | 48 to 52 % | 50.50 | 50.17 | 50.34 |
| 50 | 48 to 52 % | 50.09 | 49.81 | 50.10 |
| 54 | 48 to 52 % | 50.02 | 50.05 | 50.19 |
| 58 | 48 to 52 % | 49.91 | 49.85 | 50.19 |

The sampler clocks are complementary, so each is high and low for at least
490 ps at the corrected codes (rx_clk bench, slow, schematic). The sampling
edges move with the input duty by up to -38 ps at 42 % and +33 ps at 58 %
(rx_clk bench). The slow lane with a 58 % forwarded clock (`make
lane-duty58`, extracted driver, commit a8ae7fd, before the clock arrived in
quadrature) compared 136 bits with no error and a 134.2 mV eye, and has not
been run since.
Two inverters added to the cksb path (`make dcc-delay`) add 72 ps at slow,
which the loop corrects with 42 % input (49.63 %) but not with 58 % (53.38 %
at code 0), a miss that stands in signoff/pending.

The receiver's samplers were redesigned for offset (doc/rx_slicer.rst): an
8u/0.26u input pair, a capacitive trim whose step does not follow a device
current (0.69 to 1.21 mV from ss, 1.14 V, -40 C to ff, 1.14 V, 125 C), and
data slicers without the threshold DAC. Their residual offset after
calibration is 3.06 mV at worst over 20 seeds at tt and at most 3.68 mV over
5 seeds at each of slow, fast and ff, 1.14 V, 125 C (doc/offset.rst). The
logic searches the three trims at once, and the offset testbench does the
same on transistors for at most 74 CPU s a seed. The
kickback of the larger pair and the trim's range at ss, 1.14 V, -40 C are
missed. The rows that are not met or not built yet stand in signoff/pending with their
reasons, and `make test` prints that list.
The blocks were also run once at six crossed corners, outside CI (`make
crossed`, doc/crossed_corners.rst). The eyes of the lane runs above are in
doc/img/eye_tt.png, eye_slow.png and eye_fast.png,
the model's statistical eye and bathtub at tt in doc/img/model_eye_tt.png, the
channel's loss and FEXT in doc/img/channel.png and the driver's layout in
doc/img/tx_driver_layout.png.

## 3. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11,
GNU make, and `signoff`, the sign-off command. The Python packages that the
project imports (numpy, scipy, scikit-rf, matplotlib, pillow, pytest and
cocotb, and gdstk for the layout) are listed in pyproject.toml. Both make
commands below install them first into a virtual environment under
build/venv, made from the first python3 on the PATH (a distribution's own
interpreter, which refuses pip installs, serves as well as a user-installed
one), and every make recipe runs with build/venv/bin first on the PATH. A
bench started by hand with `signoff sim` needs the same PATH (`export
PATH=$PWD/build/venv/bin:$PATH` after a first `make build`). `signoff run` judges
every specification row over the corners. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.
The lane and model benches at a corner make the same block runs, and the five
dcc points of a corner the same detector trips: each such deck is simulated
once a build and kept in build/shared_runs under the hash of what ngspice
reads, and a run that finds it there copies it (design note
ci-shared-block-runs). `make clean` or a fresh clone starts without them.

## 4. Use

The test command installs the Python packages, builds the sizing tables, the
channel, the register package and the drawn driver from source, synthesises
the logic, runs pytest, runs `signoff run` whole on each configuration in
signoff/ (the logic's flow included; the drawn driver's small configuration
on two cores beside the slice's, its output after the slice's), and prints
the open items.

```
make test
```

The lane at the typical corner, with its eye plot written to doc/img/eye_tt.png,
builds the drawn driver's layout and extraction first:

```
make lane
```

Longer runs outside the test command: `make departures` and `make skew-sweep`
(the model at three corners), `make flow` (the logic through the OpenROAD
flow alone), `make crossed` (the block testbenches at the crossed corners),
`make lane-duty58` (the slow lane with a 58 % forwarded clock) and `make
dcc-delay` (the duty loop at slow with two extra inverters in the cksb path).

## 5. Layout of the repository

The following table lists the folders.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | SystemVerilog logic, one module a file, the register table and the synthesis script |
| flow/ | the OpenROAD flow settings, SDC and script of the logic |
| benches/ | ngspice decks a block, the lane and model bench (lane.py) with its bench settings, and the logic bench |
| channel/ | the generated coupled RLGC ladder |
| biaxo/ | channel generator, PRBS, the lane's measurements, the model, its block runs, the logic harness, and the duty detector's and dcc bench's decks and measurements |
| tools/ | sizing-table sweep, the channel-network tap fit and the register generator |
| signoff/ | sign-off configuration, locked limits and the open items |
| doc/ | datasheet sections, design review, design notes and plots |
| tests/ | pytest tests, their input cases and the planted faults of the sign-off run |
