#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_tables.py   gm/ID, switch and gate-delay tables for sizing
# ------------------------------------------------------------------------------
"""Runs the sweep decks beside this file in ngspice and writes the tables."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
LENGTHS = ["0.13", "0.3", "0.5", "1", "2"]
# long units for the multiplier's matched copies
GMID_LENGTHS = LENGTHS + ["4", "8", "12", "16"]
GM_ID = [6, 8, 10, 12, 15, 20]
CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss_cold": ("mos_ss", 0, 1.08), "ff_hot": ("mos_ff", 85, 1.32)}


def run_deck(name, corner, workdir, lengths=LENGTHS):
    lib, temp, vdd = CORNERS[corner]
    text = (HERE / name).read_text()
    text = text.replace("{corner}", lib).replace("{temp}", str(temp)).replace("{vdd}", str(vdd)).replace("{vhalf}", str(vdd / 2))
    text = text.replace("{lengths}", " ".join(lengths))
    deck = workdir / name
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", name], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        sys.exit(f"ngspice failed on {name} at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def gmid_rows(path):
    data = np.loadtxt(path)
    vgs = data[:, 0]
    ids, gm, gds, cgg, vth = (np.abs(data[:, k]) for k in (1, 3, 5, 7, 9))
    if path.name.startswith("pmos"):
        vgs = 1.2 - vgs
    order = np.argsort(vgs)
    vgs, ids, gm, gds, cgg, vth = (a[order] for a in (vgs, ids, gm, gds, cgg, vth))
    ratio = gm / ids
    strong = vgs > vth[0] - 0.3
    rows = []
    for target in GM_ID:
        # gm/ID falls monotonically with VGS above weak inversion
        sel = np.where(strong & (ratio <= target))[0]
        if len(sel) == 0:
            rows.append(None)
            continue
        k = sel[0]
        ft = gm[k] / (2 * np.pi * cgg[k])
        rows.append((target, vgs[k], ids[k] * 1e6, gm[k] / gds[k], ft / 1e9, vth[k]))
    return rows


def write_gmid(workdir, out):
    for kind in ("nmos", "pmos"):
        lines = [f"# sg13_lv_{kind}, tt 27 C, |VDS| = 0.3 V, W = 1 um; made by tables/make_tables.py",
                 f"# {'L_um':>6} {'gm/ID':>6} {'VGS_V':>7} {'ID/W_uA':>9} {'gm/gds':>7} {'fT_GHz':>7} {'VTH_V':>6}"]
        for length in GMID_LENGTHS:
            for row in gmid_rows(workdir / f"{kind}_{length}.dat"):
                if row is None:
                    continue
                target, vgs, idw, gain, ft, vth = row
                lines.append(f"  {float(length):6.2f} {target:6.0f} {vgs:7.3f} {idw:9.3f} {gain:7.1f} {ft:7.2f} {vth:6.3f}")
        (out / f"gmid_{kind}.txt").write_text("\n".join(lines) + "\n")


def main():
    out = HERE
    with tempfile.TemporaryDirectory() as tmp:
        workdir = pathlib.Path(tmp)
        shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", workdir)
        run_deck("sweep.sp", "tt", workdir, GMID_LENGTHS)
        write_gmid(workdir, out)

        lines = ["# switch on-resistance per um of width, terminals at 0.55 V, gate at the rail; made by tables/make_tables.py",
                 f"# {'corner':>8} {'L_um':>6} {'Rn_kohm_um':>11} {'Rp_kohm_um':>11}"]
        for corner in CORNERS:
            for line in run_deck("switch.sp", corner, workdir).splitlines():
                if line.startswith("ron "):
                    _, length, rn, rp = line.split()
                    lines.append(f"  {corner:>8} {float(length):6.2f} {float(rn) / 1e3:11.2f} {float(rp) / 1e3:11.2f}")
        (out / "switch_ron.txt").write_text("\n".join(lines) + "\n")

        lines = ["# fan-out-of-4 delay of an inverter Wn 0.5 um, Wp 1 um, L 0.13 um; made by tables/make_tables.py",
                 f"# {'corner':>8} {'rise_ps':>8} {'fall_ps':>8}"]
        for corner in CORNERS:
            for line in run_deck("inverter.sp", corner, workdir).splitlines():
                if line.startswith("fo4 "):
                    _, rise, fall = line.split()
                    lines.append(f"  {corner:>8} {float(rise) * 1e12:8.1f} {float(fall) * 1e12:8.1f}")
        (out / "inverter_fo4.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
