==============================================
offset: samplers that alternate their decision
==============================================

With a constant input near its threshold, a sampler in the offset testbench
does not give a constant decision. Over a band of input levels it decides
opposite to its previous decision in every cycle, so its threshold after a 1
(t1) lies above its threshold after a 0 (t0). The band was found while the
residual probes were cut to three, when single decisions at one level
depended on the path that the probes took.

The band was measured with a slow ramp of the TX end's current (about
0.1 mV of pad minus vref a cycle, calibration switch open, codes of the
search), reading every decision. The following table gives the bands on seed
2 at tt, with the first version of rx_slicer_data for the even and odd
samplers and rx_slicer for the error sampler (codes 26, 27 and 26). The ramp
ended at +3.5 to +4.1 mV, so the upper ends are lower bounds.

==========================================  ==========================
Netlist                                     Band of the even sampler
==========================================  ==========================
offset testbench as committed               -1.9 to above +3.5 mV
slicers' inn on an ideal source             -1.7 to above +3.8 mV
q disconnected from rx_des                  -1.8 to above +3.8 mV
even sampler alone (odd and error removed)  +1.0 to above +4.1 mV
==========================================  ==========================

The odd and error samplers alternate over bands of 3 mV or more in the same
run. The earlier rx_slicer at code 32 showed a band of 1.8 mV (seed 1, tt).
Neither vref's 15 pF, nor the deserialiser's flops on q, nor the other two
samplers cause the band, since it stays when each is taken away. Removing
the whole rx_des (which also unloads cks and cksb, and draws other
mismatch, so the thresholds moved) left a band under 0.5 mV. The cause
inside the slicer or its clock was not found here, and the cells were not
changed.

The band affects the calibration in two ways. The search votes with one
decision, so it stops where the band's near end (t0 when the code falls, t1
when it rises) crosses zero, and leaves the band's middle half a band from
zero. The logic votes with the majority of 56 decisions, and a tie counts as
0, so without noise it would stop where t1 crosses zero. With the samplers'
input noise (1.4 to 2.6 mV rms in the model, earlier cell) both lie closer
to the middle. The residual
probes now take two decisions at each level and bracket the band's middle
(offset testbench, Section 5 of the slicer datasheet). A band wider than the
inner probes needs the wide probes at +-8.5 mV, which widen the bracket to
about 4 mV and add 3.5 ns each.

The slicer's resolution test alternates its input each cycle, which the
band helps rather than hinders, so it does not show the band. A test at a
constant input near the threshold would.
