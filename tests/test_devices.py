import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "devices.sp"
FIGURE = re.compile(r"^([a-z]\w*)\s*=\s*(\S+)\s*$")
INSTANCE = re.compile(r"^@n\.(\w+)\.\w+\[(\w+)\]\s*=\s*(\S+)\s*$")
GEOMETRY = ("as", "ad", "ps", "pd")
DEVICES = {"xm1": "nsg13_lv_nmos", "xm5": "nsg13_lv_pmos", "xm3": "nsg13_lv_nmos"}

NAMES = {
    "vgs_n_v", "vsg_p_v", "vgs_cascode_v",
    "gm_n_ms", "gm_p_ms", "gm_cascode_ms",
    "rsil_ohm", "rppd_ohm",
    "choke_q_2g", "choke_l_nh", "choke_r_ohm",
    "rsil_noise_ratio", "rppd_noise_ratio", "pad_noise_temp_k",
    "gamma_n", "gamma_p", "gamma_cascode",
}


def kit_folder():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (folder / ".spiceinit").is_file(), f"no ihp-sg13g2 kit under {folder}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return folder


def simulate(text, folder):
    kit = kit_folder()
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    (folder / "devices.sp").write_text(text.replace("../circuits/", f"{ROOT}/circuits/"))
    environment = dict(os.environ, PDK_ROOT=str(kit.parents[2]), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", "devices.sp"],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?im)^\s*(error|warning)", log), log
    return result.stdout.splitlines()


def with_control(text, lines):
    start = text.index(".control")
    end = text.index(".endc")
    return text[:start] + ".control\n" + "\n".join(lines) + "\n" + text[end:]


def instance_geometry(text, folder):
    probes = [f"@n.{name}.{model}[{key}]" for name, model in DEVICES.items() for key in GEOMETRY]
    found = {}
    for line in simulate(with_control(text, ["op", "print " + " ".join(probes)]), folder):
        if match := INSTANCE.match(line):
            found[match[1], match[2]] = float(match[3])
    assert len(found) == len(probes)
    return found


def test_figures_at_typical_corner(tmp_path):
    figures = {}
    for line in simulate(DECK.read_text(), tmp_path):
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])

    assert set(figures) == NAMES
    assert 0.98 <= figures["rsil_noise_ratio"] <= 1.02
    assert 0.98 <= figures["rppd_noise_ratio"] <= 1.02
    assert figures["pad_noise_temp_k"] == pytest.approx(290.0, abs=0.5)
    assert 9.9 <= figures["choke_q_2g"] <= 10.1
    for device in ("n", "p", "cascode"):
        assert figures[f"gm_{device}_ms"] > 0
        assert 0.5 < figures[f"gamma_{device}"] < 2.5


def test_gate_bias_gives_drain_current(tmp_path):
    text = DECK.read_text()
    control = text[text.index(".control") + len(".control"):text.index("* transconductance")]
    lines = control.strip().splitlines() + ["op", "print i(vsense_n) i(vsense_p) i(vsense_c)"]
    currents = {}
    for line in simulate(with_control(text, lines), tmp_path):
        if match := re.match(r"^i\((vsense_\w)\)\s*=\s*(\S+)", line):
            currents[match[1]] = float(match[2])

    assert currents["vsense_n"] == pytest.approx(1.4e-3, rel=1e-3)
    assert currents["vsense_p"] == pytest.approx(0.7e-3, rel=1e-3)
    assert currents["vsense_c"] == pytest.approx(0.7e-3, rel=1e-3)


def test_junction_geometry_matches_kit(tmp_path):
    text = DECK.read_text()
    written = instance_geometry(text, tmp_path)

    # without as, ad, ps and pd the kit works them out itself
    bare = re.sub(r"(?m)^\+ (as|ps)=.*\n", "", text)
    assert bare.count("\n") == text.count("\n") - 6
    computed = instance_geometry(bare, tmp_path)

    for key, value in computed.items():
        assert value > 0
        assert written[key] == pytest.approx(value, rel=1e-9), key
