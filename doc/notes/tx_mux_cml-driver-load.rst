================================
tx_mux_cml: driver input load
================================

The first mux was sized for 60 fF a side. The main pair of ``tx_driver``
presents 118 to 124 fF a side at d with its Miller capacitance, and its post
tap 26 to 28 fF at dd. With the 694 ohm load and 0.9 mA tail the d edge into
120 fF was 147 ps at the slow corner, far over the 90 ps budget, and the dd
mux crossed tens of picoseconds earlier than the d mux from the same clock.

The load was lowered to 235 ohm (rppd 2 um by 1.55 um) and the tail raised to
thirty units. The switches were widened to 40 um (data) and 32 um (clock) to
keep the tail node above 0.19 V at slow. The slow edge is now 89 ps with
the swing at 0.566 V. A wider data switch lifts the tail further but its
drain capacitance slows the edge, so no margin was found in either
direction.
