# ==============================================================================
# devices.py  kit PCells of the driver, written for tx_driver.py
# ==============================================================================
# Runs inside KLayout (klayout -zz -r), where the kit's SG13_dev library lives.
# The output GDS path comes in as the variable "out" (-rd out=...).

import pya

DEVICES = {
    "tail_tap":  ("nmos", {"w": "97.5u",  "l": "0.5u",  "ng": 65}),
    "tail_main": ("nmos", {"w": "187.5u", "l": "0.5u",  "ng": 125}),
    "pair":      ("nmos", {"w": "9.45u",  "l": "0.13u", "ng": 63}),
    "main_pair": ("nmos", {"w": "100u",   "l": "0.13u", "ng": 20}),
    "logic_n":   ("nmos", {"w": "1.5u",   "l": "0.13u", "ng": 5}),
    "logic_p":   ("pmos", {"w": "0.3u",   "l": "0.13u", "ng": 1}),
    "resistor":  ("rppd", {"w": "4u",     "l": "5.9u",  "b": 0}),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
for name, (pcell, params) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    holder.flatten(True)
layout.write(out)  # noqa: F821, set by -rd
