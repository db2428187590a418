tx_bias: vbc current over the corners
=====================================

The first bias copied iref to the PMOS side with an NMOS of w 4 um and l 0.5 um, matching the iref diode. Its drain sits at vbp, which is 0.2 V below the iref diode's voltage at slow and 0.17 V above it at fast. The copy was then about 5 % low at slow and 6 % high at fast, and the vbc unit and the untrimmed main tail moved with it.

The iref diode and its copy are now w 8 um and l 2 um, which brings the copy to -2.7 % at slow and +3.6 % at fast. This is not fully fixed. The vbc unit still sinks 89 uA at slow with its drain at 0.3 V. A cascode on the copy, or a copy whose drain follows the iref diode, would be needed to go further.
