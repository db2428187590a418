* hand-written stand-in of an extracted netlist, for tests/test_measure.py
.subckt tx_other pad vdd vss
C0 pad vss 100f
.ends

.subckt tx_driver d_p d_n pad rep vdd vss
X0 pad d_n tail vss sg13_lv_nmos w=100u l=0.13u
C1 pad vss 10f
C2 d_p pad
+ 2.5f
C3 tail vss 7f
c4 rep pad c=0.5fF
C5 pad_1 vss 3f
* C6 pad vss 40f
C7 vdd vss 1p $ supply
.ends tx_driver
