#!/usr/bin/env python3
# ==============================================================================
# sweep_tables.py  gm/ID and inverter delay tables from the kit
# ==============================================================================
"""Sweep sg13_lv devices and a fanout-of-four inverter in ngspice.

Writes CSV tables to build/tables/ (never committed):
  mos_<type>_<corner>.csv   vgs, l, id/w, gm/id, gds/id, ft per device
  inv_<corner>.csv          fo4 delay against nmos width
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "tt":   ("mos_tt", "res_typ", 1.20, 25),
    "slow": ("mos_ss", "res_wcs", 1.14, 125),
    "fast": ("mos_ff", "res_bcs", 1.26, -40),
}
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0]
WIDTH = 10.0


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        lines.append(f"osdi {PDK / 'osdi' / model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(corner):
    mos, res, vdd, temp = CORNERS[corner]
    return (f".lib {PDK}/models/cornerMOSlv.lib {mos}\n"
            f".lib {PDK}/models/cornerRES.lib {res}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def sweep_mos(folder, corner, kind):
    vdd = CORNERS[corner][2]
    rows = []
    for length in LENGTHS:
        # nmos: source at 0; pmos: source at vdd, gate swept down
        if kind == "nmos":
            dut = f"xm d g 0 0 sg13_lv_nmos w={WIDTH}u l={length}u\nvd d 0 {vdd/2}\nvg g 0 0\n"
        else:
            dut = (f"xm d g s s sg13_lv_pmos w={WIDTH}u l={length}u\nvs s 0 {vdd}\n"
                   f"vd d 0 {vdd/2}\nvg g 0 {vdd}\n")
        deck = (f"* {kind} sweep\n{header(corner)}{dut}"
                ".control\n"
                f"let vstep = 0.01\nlet n = {int(round(vdd / 0.01))}\nlet k = 0\n"
                "while k <= n\n"
                + ("  alter vg = k*vstep\n" if kind == "nmos" else f"  alter vg = {vdd} - k*vstep\n")
                + "  op\n"
                "  print @n.xm.nsg13_lv_{k}[ids] @n.xm.nsg13_lv_{k}[gm] @n.xm.nsg13_lv_{k}[gds] "
                "@n.xm.nsg13_lv_{k}[cgg]\n".replace("{k}", kind)
                + "  let k = k + 1\nend\n.endc\n.end\n")
        out = run(folder, f"{kind}_{corner}_{length}", deck)
        values = [float(line.split("=")[1]) for line in out.splitlines()
                  if line.strip().startswith("@n.xm")]
        table = np.array(values).reshape(-1, 4)
        for step, (ids, gm, gds, cgg) in enumerate(table):
            ids = abs(ids)
            if ids < 1e-12:
                continue
            ft = gm / (2 * np.pi * abs(cgg)) if cgg else 0.0
            rows.append((step * 0.01, length, ids / WIDTH, gm / ids, gds / ids, ft))
    return rows


def sweep_inverter(folder, corner):
    vdd = CORNERS[corner][2]
    rows = []
    for wn in [0.5, 1.0, 2.0, 4.0]:
        wp = 2 * wn
        deck = (f"* fo4 inverter\n{header(corner)}"
                ".subckt inv a y vdd\n"
                f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u\n"
                f"xn y a 0 0 sg13_lv_nmos w={wn}u l=0.13u\n.ends\n"
                f"vdd vdd 0 {vdd}\nvin in 0 pulse(0 {vdd} 100p 30p 30p 1n 2n)\n"
                "x1 in a vdd inv\nx2 a b vdd inv m=4\nx3 b c vdd inv m=16\nx4 c e vdd inv m=64\n"
                ".control\ntran 1p 4n\n"
                f"meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(b) val={vdd/2} fall=1\n"
                f"meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(b) val={vdd/2} rise=1\n"
                "print tphl tplh\n.endc\n.end\n")
        out = run(folder, f"inv_{corner}_{wn}", deck)
        found = {}
        for line in out.splitlines():
            parts = line.replace("=", " ").split()
            if len(parts) == 2 and parts[0] in ("tphl", "tplh"):
                found[parts[0]] = float(parts[1])
        if len(found) != 2:
            sys.exit(f"fo4 measure missing at {corner}, wn={wn}")
        rows.append((wn, found["tphl"], found["tplh"]))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    for corner in args.corners:
        for kind in ("nmos", "pmos"):
            rows = sweep_mos(folder, corner, kind)
            with open(folder / f"mos_{kind}_{corner}.csv", "w") as table:
                table.write("vgs_v,l_um,id_per_w_a_per_um,gm_over_id_per_v,gds_over_id_per_v,ft_hz\n")
                for row in rows:
                    table.write(",".join(f"{value:.6g}" for value in row) + "\n")
        with open(folder / f"inv_{corner}.csv", "w") as table:
            table.write("wn_um,tphl_s,tplh_s\n")
            for row in sweep_inverter(folder, corner):
                table.write(",".join(f"{value:.6g}" for value in row) + "\n")
        print(f"tables for {corner} written to {folder}")


if __name__ == "__main__":
    main()
