# ------------------------------------------------------------------------------
# test_tables.py   gm/ID table extraction on known devices
# ------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tables"))
import make_tables  # noqa: E402

VT = 0.3
K = 100e-6


def square_law(vgs):
    overdrive = np.clip(vgs - VT, 1e-3, None)
    ids = K * overdrive ** 2
    gm = 2 * K * overdrive
    return ids, gm


def write_sweep(path, sweep, ids, gm):
    # wrdata layout: a (sweep, value) pair for ids, gm, gds, cgg and vth
    gds = ids / 10
    cgg = np.full_like(sweep, 1e-15)
    vth = np.full_like(sweep, VT)
    columns = []
    for vector in (ids, gm, gds, cgg, vth):
        columns += [sweep, vector]
    np.savetxt(path, np.column_stack(columns))


def test_nmos_square_law(tmp_path):
    vgs = np.arange(0, 1.2001, 0.005)
    ids, gm = square_law(vgs)
    path = tmp_path / "nmos_1.dat"
    write_sweep(path, vgs, ids, gm)
    rows = {row[0]: row for row in make_tables.gmid_rows(path) if row}
    # gm/ID = 2 / (VGS - VT): 10 /V at 0.2 V of overdrive, 20 /V at 0.1 V
    assert rows[10][1] == pytest.approx(VT + 0.2, abs=0.006)
    assert rows[20][1] == pytest.approx(VT + 0.1, abs=0.006)
    assert rows[10][2] == pytest.approx(K * 0.2 ** 2 * 1e6, rel=0.06)
    # gds = ID / 10, so gm/gds = 10 gm/ID
    assert rows[10][3] == pytest.approx(100, rel=0.06)


def test_pmos_sweep_runs_from_the_rail(tmp_path):
    # the PMOS gate is swept down from 1.2 V and its drain current is negative
    vsg = np.arange(0, 1.2001, 0.005)
    ids, gm = square_law(vsg)
    path = tmp_path / "pmos_1.dat"
    write_sweep(path, 1.2 - vsg, -ids, gm)
    rows = {row[0]: row for row in make_tables.gmid_rows(path) if row}
    assert rows[10][1] == pytest.approx(VT + 0.2, abs=0.006)
    assert rows[10][2] > 0


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        make_tables.gmid_rows(tmp_path / "nmos_1.dat")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "nmos_1.dat"
    path.write_text("Error: no such vector\n")
    with pytest.raises(ValueError):
        make_tables.gmid_rows(path)
