.. ==============================================================================
.. lane.rst  whole-lane transistor bench
.. ==============================================================================

1. Lane bench
=============

The lane bench carries PRBS7 at 2 Gb/s through the victim slice and the coupled
channel with both neighbours switching. benches/lane.py runs as the command
bench ``lane`` of signoff/biaxo.toml. It writes the corner's deck from the
models and cells that ``signoff`` hands it, runs ngspice on one thread, and
prints the figures. Every block of the data path is a transistor subcircuit
from cells/, and no ideal source, switch or delay stands between the blocks.

1.1 Deck
--------

The deck contains the following parts.

======================  ==============================================================
Part                    Contents
======================  ==============================================================
Victim transmitter      tx_clkgen, tx_ser, two tx_mux_cml (d and dd), tx_bias, tx_driver
Victim receiver         rx_front, rx_clk, three rx_slicer (even, odd, error), rx_des
Neighbours              one tx_bias and one tx_driver each, on the bench supply
Channel                 the generated three-line ladder, 50 ohm far terminations of
                        the neighbours' lines
Bench sources           1 GHz clock and resets through kit buffers, parallel data
                        through kit buffers, neighbours' CML data through resistors
                        equal to the mux load, 100 uA reference with 1 Mohm,
                        forwarded clock through 100 ohm
======================  ==============================================================

The slice has its own supply (vslice), and every bench part runs from a
second one, so that the energy figure holds the slice alone.

Every cell carries estimated wire loads on its long nets (capacitors named
cw_NET, 5 to 20 fF), which will be dropped once the block is drawn. They were
added after the block testbenches were run, so the block sections of this
datasheet give figures without them, while the lane's figures include them.

1.2 Timing
----------

A short launch run of the victim transmitter, the channel and rx_front from
their operating point comes first. It sends a fixed 0101 word and gives the
phase of ck250, of d at the driver pins and of the far pad, and the bias and
reference voltages that the lane then takes as nodesets. The lane run uses
these phases as follows.

* Each parallel word changes 300 ps after a rising edge of the serialiser's
  ck250, as the logic's flops would launch it.
* The canceller taps' data (a, ad, b, bd) switches with the victim's d at the
  driver pins. The neighbours launch the same bits half a UI (250 ps) later,
  so that their FEXT lands on the victim's sampling instants while the taps
  have settled.
* The forwarded clock follows the far pad's crossings like a clock lane, with
  one fixed skew (clock_skew_ps in benches/lane_codes.toml) chosen at tt and
  used at every corner. The spread of the receiver's clock insertion delay
  over the corners is therefore a real loss of margin.

The victim sends PRBS7 from the all-ones seed, neighbour A PRBS9 and neighbour
B PRBS11.

1.3 Codes
---------

Until the logic trains them on the model, the lane's codes are set by hand in
benches/lane_codes.toml. The post tap and the canceller taps come from
tools/lane_codes.py, which takes the victim's pulse and the neighbours' FEXT
at the sampling instants from the channel network and fits the two taps of
each neighbour by least squares. The tail trim and duty codes are those that
the tx_driver and rx_clk benches find at each corner, and the slicer trims,
vref code and error threshold sit at their middle or nominal codes.

1.4 Figures
-----------

The lane prints the following figures. Their definitions are those of the
measurement section of this datasheet.

==========================  ===============================================================
Figure                      Meaning
==========================  ===============================================================
errors, bits                deserialiser words against PRBS7, after the start-up
slicer_errors, slicer_bits  slicer decisions against PRBS7 at every sampling edge
eye_height_mv               opening of pad minus vref at the sampling edges
eye_width_ui                opening at the slicer reference
energy_pj_per_bit           mean vslice current times VDD over 2 Gb/s
skew_a_ps, skew_b_ps        neighbours' crossings after the victim's, at the TX pads
tap_lead_a_ps, _b_ps        taps' data crossings ahead of the neighbours' own launch, at
                            the driver pins
tap_after_d_a_ps, _b_ps     taps' data crossings after d, at the driver pins
vref_minus_centre_mv        vref against the centre of the eye at the sampling edges
sample_after_crossing_ps    sampling edges after the mean crossing at the reference
cpu_s_per_bit               ngspice CPU seconds over the bits compared (gates nothing)
==========================  ===============================================================

The script exits non-zero when ngspice fails, a waveform is missing or the
slicer decisions do not align with the PRBS sent.

1.5 Results
-----------

The lane carries PRBS7 with no error at tt, slow and fast on the schematic.
Its figures at each corner are in the results table at the front of the
datasheet (Section 2), each with the run that made it. The eye at tt is shown
in doc/img/eye_tt.png, from the same run (`make lane` writes it again).

At tt the lane took 9.9 CPU minutes in a sign-off run with only the three
corners on the machine (4.37 s a bit over 136 bits, launch run included), and
14.3 minutes (6.31 s a bit) while a second sign-off run loaded the machine.
The CPU time follows the load, and the 10-minute target is met only on a
quiet machine. The
attempts that brought it down are in the design note on the lane's CPU time.
