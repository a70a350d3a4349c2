import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure import touchstone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# the case deck's two l sections, ports ordered INP, INN, OUTP, OUTN
EXPECTED = np.array(
    [
        [1 / 5, 0, 2 / 5, 0],
        [0, 5 / 11, 0, 4 / 11],
        [2 / 5, 0, -1 / 5, 0],
        [0, 4 / 11, 0, 1 / 11],
    ]
)
SDD11 = 18 / 55
SDD11_DB = 20 * math.log10(SDD11)

RUN_DECK = """* run at ss, 1.14 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
cport1 port1 inp 100p
cport2 port2 outp 1u
cport3 port3 inn 100p
cport4 port4 outn 1u
"""


@pytest.fixture
def lines_run(tmp_path):
    """A run folder of corner slow_cold holding the case deck's sparam.dat."""
    folder = tmp_path / "runs" / "spec" / "sparam" / "slow_cold"
    folder.mkdir(parents=True)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "touchstone_lines.sp")],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    (folder / "run.sp").write_text(RUN_DECK)
    return folder


def test_file_holds_pins_in_paired_order(lines_run, tmp_path):
    frequency, s = touchstone.read_bench(lines_run / "sparam.dat")
    path = tmp_path / "lna_case.s4p"
    touchstone.write(path, frequency, s, ["case"])

    result = touchstone.read_back(path)
    assert result.port_names == ["INP", "INN", "OUTP", "OUTN"]
    assert result.z0 == pytest.approx(np.full((len(frequency), 4), 50.0))
    assert result.s == pytest.approx(np.broadcast_to(EXPECTED, s.shape), abs=1e-8)


def test_differential_reflection_of_file(lines_run, tmp_path):
    frequency, s = touchstone.read_bench(lines_run / "sparam.dat")
    path = tmp_path / "lna_case.s4p"
    touchstone.write(path, frequency, s, ["case"])
    result = skrf.Network(str(path))

    # INP and INN are the first two ports, so Sdd11 = (S11 - S12 - S21 + S22) / 2
    by_hand = (result.s[:, 0, 0] - result.s[:, 0, 1] - result.s[:, 1, 0] + result.s[:, 1, 1]) / 2
    assert by_hand == pytest.approx(SDD11, abs=1e-8)
    assert touchstone.differential_reflection(result) == pytest.approx(SDD11, abs=1e-8)
    assert touchstone.check(path, frequency, s, round(SDD11_DB, 3)) == pytest.approx(SDD11_DB, abs=1e-6)

    with pytest.raises(MeasureError, match="printed"):
        touchstone.check(path, frequency, s, SDD11_DB + 0.02)


def test_cut_file_is_unreadable(lines_run, tmp_path):
    frequency, s = touchstone.read_bench(lines_run / "sparam.dat")
    path = tmp_path / "lna_case.s4p"
    touchstone.write(path, frequency, s, ["case"])
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-2]))

    with pytest.raises(MeasureError, match="unreadable"):
        touchstone.check(path, frequency, s, SDD11_DB)


def test_comments_state_corner_and_coupling():
    lines = touchstone.comments("slow_cold", RUN_DECK)
    assert lines[0].startswith("twincross-lna at corner slow_cold: ss transistors, 1.14 V supply, -40 C")
    assert "res wcs, cap wcs, hbt wcs" in lines[0]
    assert any("100 pF coupling capacitor" in line for line in lines)
    assert any("behind 1 uF" in line for line in lines)

    swapped = RUN_DECK.replace("port2 outp", "port2 inn").replace("port3 inn", "port3 outp")
    with pytest.raises(MeasureError, match="couples ports"):
        touchstone.comments("slow_cold", swapped)


def run_cli(tmp_path, corners, printed_db):
    log = tmp_path / "sim.log"
    log.write_text(f"sparam slow_cold: out_dc_v=0.8, s11_max_db={printed_db:.5g}, k_min=40\n")
    return subprocess.run(
        [sys.executable, "-m", "measure.touchstone", "--runs", tmp_path / "runs", "--log", log,
         "--out", tmp_path, "--corners", corners],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_cli_writes_and_checks_every_corner(lines_run, tmp_path):
    result = run_cli(tmp_path, "slow_cold", SDD11_DB)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "lna_slow_cold.s4p").read_text(encoding="ascii")
    assert text.startswith("! twincross-lna at corner slow_cold: ss transistors")

    missing = run_cli(tmp_path, "slow_cold,tt", SDD11_DB)
    assert missing.returncode == 1
    assert "touchstone tt:" in missing.stderr

    off = run_cli(tmp_path, "slow_cold", SDD11_DB - 0.05)
    assert off.returncode == 1
    assert "the bench printed" in off.stderr
