==============================================
offset: samplers that alternate their decision
==============================================

With a constant input near its threshold, a sampler in the offset testbench
does not give a constant decision. Over a band of input levels it decides
opposite to its previous decision in every cycle, so its threshold after a 1
(t1) lies above its threshold after a 0 (t0). The band was found while the
residual probes were cut to three, when single decisions at one level
depended on the path that the probes took.

The band was measured with a slow ramp of pad minus vref (0.1 to 0.33 mV a
cycle, calibration switch open), reading every decision. The following table
gives the bands on seed 2 at tt, with the first version of rx_slicer_data for
the even and odd samplers and rx_slicer for the error sampler. The ramps
ended at +3.5 to +13.6 mV, so an upper end given as "above" is a lower bound.

==========================================  =====  =============================
Netlist                                     Codes  Band
==========================================  =====  =============================
offset testbench as committed               26     even: -1.9 to above +3.5 mV
slicers' inn on an ideal source             26     even: -1.7 to above +3.8 mV
q disconnected from rx_des                  26     even: -1.8 to above +3.8 mV
even sampler alone (odd and error removed)  26     even: +1.0 to above +4.1 mV
offset testbench as committed               32     odd: +8.2 to above +13.6 mV
inp and inn on ideal sources                32     even: +4.3 to +11.3 mV
inp, inn and both clocks on ideal sources   32     even: +2.6 to +8.3 mV
==========================================  =====  =============================

The odd and error samplers alternate over bands of 3 mV or more in the runs
at code 26. With inputs and clocks on ideal sources the odd sampler's band
is +2.3 to +7.3 mV, and the error sampler's (rx_slicer) is about 1 mV, as
the earlier rx_slicer's 1.8 mV at code 32 (seed 1, tt). The band stays
without vref's 15 pF, without the deserialiser's flops on q, without the
other two samplers, with every trim unit switched off (code 32), and with
inputs and clocks on ideal sources, so it comes from the data slicer
itself. Its cause inside the cell was not found here, and the cells were
not changed.

The band affects the calibration in two ways. The search votes with one
decision, so it stops where the band's near end (t0 when the code falls, t1
when it rises) crosses zero, and leaves the band's middle half a band from
zero. The logic votes with the majority of 56 decisions, and a tie counts as
0, so without noise it would stop where t1 crosses zero. With the samplers'
input noise (1.4 to 2.6 mV rms in the model, earlier cell) both lie closer
to the middle. In data the threshold moves by half the band with the
sampler's previous decision, for which the eye budget has no line.

The residual probes now take two decisions at each level and bracket the
band's middle (offset calibration datasheet, Section 3). A band wider than the
inner probes at +-1.5 mV needs further probes at 4.5 and 8.5 mV, which add
3.5 ns each. The slicer's resolution test alternates its input each cycle,
which the band helps rather than hinders, so it does not show the band. A
test at a constant input near the threshold would.

On the cells of commit 389aaeb (isolated NOR latch) the band is much
narrower. In the
20-seed run at tt, 23 of the 60 samplers still decided both ways at one
probe level, and every bracket closed within the probes at 4.5 mV (offset
calibration datasheet, Section 4).
