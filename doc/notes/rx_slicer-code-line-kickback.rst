====================================
rx_slicer: code-line kickback
====================================

With the units gated straight from the code lines, a slicer at the middle
codes (every unit off) still decided +10 mV inputs as ones. The MSB units on p
were gated by a minimum inverter, and the units on r by the bench's ideal
sources. At each clock edge the inverter's output dipped by 0.2 V, which
unloaded p and gave more than 10 mV of offset. Tying the same gates to vss
removed it.

The units now have their gates at vdd behind code switches, and the two
inverters that drive the MSB switches are sized 1.5 um and 3 um. With minimum
inverters the off switches on p still leaked during the dip and the slicer
failed at tt. Note that the code lines from the logic must hold their level as
firmly as these inverters do, and a weak driver should be given local
decoupling.
