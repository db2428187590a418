tx_bias
=======

1. Design
---------

The bench reference current iref (100 uA) enters a diode of L 2 um and is copied once into a PMOS diode of 52 units. The PMOS units then feed two outputs.

The trimmed output vbn is the gate of a diode of 15 driver tail fingers (w 1.5 um, l 0.5 um). The diode current is 70 fixed units plus the trim code in units, each unit carrying iref/52. The main tail in tx_driver is 615 of the same fingers, so it runs at 41 times the diode current. Code 32 gives 102 units and a main tail of 7.98 mA at the typical corner. One code step is 0.98 % by the unit count and 0.87 % in the driver, because the main pair takes more of the tail's headroom as the current rises. Each trim bit switches its PMOS units with a series PMOS switch scaled with the bit.

The untrimmed output vbc is the gate of one shared CML unit (w 4 um, l 0.5 um) fed with 54 PMOS units (104 uA) and decoupled by 0.6 pF of cap_cmim. The extra 4 % centres the unit's current between drain voltages of 0.3 and 0.6 V at the typical corner.

2. Ports
--------

The cell's ports are listed in the following table.

======================  =========  ====================================================
Port                    Direction  Function
======================  =========  ====================================================
iref                    in         reference current, 100 uA into the pin
trim0 ... trim5         in         trim code, CMOS, LSB first, code 32 nominal
vbn                     out        trimmed gate bias of the driver's tails
vbc                     out        untrimmed gate bias of the CML tails (100 uA unit)
vdd, vss                supply     1.2 V and ground
======================  =========  ====================================================

3. Trim law
-----------

The main tail current follows the code T as given in the following table, where I32 is the current at code 32 at the same corner.

=================================  ===============================================
Quantity                           Value
=================================  ===============================================
Diode current                      (70 + T) x iref / 52
Main tail current, ideal           41 x (70 + T) x iref / 52 = I32 x (70 + T) / 102
Code 32 at typical                 7.98 mA
=================================  ===============================================

4. Results
----------

The testbench drives iref from a 100 uA source with 1 Mohm in parallel and loads vbn with the driver itself, held with d at 1 and every tap at mid code. The main tail current is the replica current, whose resistance the bench finds from a 1 mA step into rep. Every code from 0 to 63 is run as an operating point. Two shared CML units with their drains at 0.3 and 0.6 V probe vbc. The figures in the following table come from ``signoff sim signoff/biaxo.toml tx_bias --corner tt`` (and ``slow``, ``fast``) on the schematic, with the estimated wire loads of the cells. The rows tx_bias_trim_low, tx_bias_trim_high and tx_bias_trim_step of the sign-off configuration hold the range and the largest step at every corner.

===========================  ========  ========  ========  ===================
Figure                       tt        slow      fast      Budget
===========================  ========  ========  ========  ===================
vbn_v (V)                    0.447     0.465     0.420
vbc_v (V)                    0.558     0.610     0.514
main_code0_ma                5.72      5.32      6.27
main_code32_ma               7.98      7.40      8.71      8 at tt
main_code63_ma               10.11     9.32      11.02
trim_min_pct                 -28.3     -28.1     -28.1     -25 or below
trim_max_pct                 26.7      26.0      26.5      +25 or above
trim_lsb_pct                 0.87      0.86      0.87      1 or below
trim_step_max_pct            0.90      0.90      0.89      1 or below
trim_step_min_pct            0.85      0.81      0.84
vbc_unit_ua (drain 0.3 V)    95.0      89.1      100.1     100
vbc_unit_hi_ua (0.6 V)       105.5     100.1     111.5     100
bias_supply_ua               402       388       418
CPU time of the run (s)      16.5      7.0       26.3
===========================  ========  ========  ========  ===================

The trim range and step are stated against the code-32 current at the same corner. Every step is positive, so the trim is monotonic at all three corners. The CPU times are user and system seconds of ``signoff sim`` under /usr/bin/time, with other simulations sharing the machine, which accounts for most of their spread.

The trim law is also judged at its major carry, with the six trim pins driven as the placed logic drives them: the kit's sg13g2_buf_1 from an ideal source, with 10 fF on its output and the core supply. The carry step is the step from code 31 to 32 in units of the mean step from code 0 to 63, and the law counts as rising when every one of the 63 steps is positive. The following table gives the figures of ``signoff sim signoff/biaxo.toml tx_bias --corner tt`` (and ``slow``, ``fast``) at commit b004b3a, schematic, with the driver's extracted netlist as the load. The rows tx_bias_trim_carry (0.5 to 1.5 steps) and tx_bias_trim_rising hold them at every corner.

===========================  ========  ========  ========  ===================
Figure                       tt        slow      fast      Budget
===========================  ========  ========  ========  ===================
main_code0_ma                5.72      5.32      6.27
main_code63_ma               10.11     9.32      11.02
trim_carry (steps)           0.999     1.003     0.998     0.5 to 1.5
trim_rising                  1         1         1         1
cpu_s, analysis only (s)     28.0      17.1      49.9
===========================  ========  ========  ========  ===================

The step at the carry is within 0.3 % of the mean step at every corner. Every bit is built from one PMOS unit with its series switch scaled with the bit, and the gates are static, so the drivers on the pins do not move the law.

5. Limits
---------

The vbc unit does not hold 100 uA at every corner and drain voltage. Between drains of 0.3 and 0.6 V it sinks 95 to 106 uA at typical, 89 to 100 uA at slow and 100 to 112 uA at fast. Part of this is the unit's own channel-length modulation (about 35 uA/V at L 0.5 um). The rest is the copy of iref into the PMOS side, which is 2.7 % low at slow and 3.6 % high at fast because its drain sits at vbp. A cascoded copy would remove the second part. The CML blocks must allow for it.

The slow corner leaves 1 % of margin at the top of the trim range. Mismatch of the tail against the vbn diode and corners of iref itself were not run.
