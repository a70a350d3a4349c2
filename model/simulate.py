import os
import subprocess
from pathlib import Path

from model import netlist
from model.errors import ModelError

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
SIMULATION_MINUTES = 10


def environment():
    """The corner's files and values that signoff hands to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def prepare(directory, header, cells):
    """Write the files that every model deck includes, and return how many
    devices make up m1 and m5, and the sign of the bleeder's coupling."""
    directory = Path(directory)
    blocks, probes, fingers, top, sign = netlist.write_blocks(cells, ROOT / "circuits" / "lna.spice")
    (directory / "blocks.spice").write_text(blocks)
    (directory / "probes.spice").write_text(probes)
    (directory / "top.spice").write_text(top)

    write_spiceinit(directory)

    # the header's parameters come after the choke's own, so that a row's
    # choke_resistance wins
    includes = [ROOT / "circuits" / "lna_choke.spice", ROOT / "benches" / "fixture.spice", header,
                cells, directory / "blocks.spice", directory / "top.spice"]
    (directory / "model.spice").write_text("".join(f".include {path}\n" for path in includes))
    return fingers, sign


def write_spiceinit(directory):
    """One thread and the kit's compiled models, as signoff's own runs have them."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi = sorted(kit.glob("*.osdi"))
    if not osdi:
        raise ModelError(f"{kit}: no compiled device models")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in osdi]
    (Path(directory) / ".spiceinit").write_text("\n".join(init) + "\n")


def write_bias(directory, values):
    lines = [f".param {name}={value:.9e}" for name, value in values.items()]
    (Path(directory) / "bias.spice").write_text("\n".join(lines) + "\n")


def run(directory, deck):
    """Run one of the model's decks in batch mode; any ngspice error voids the model."""
    directory = Path(directory)
    source = DECKS / f"{deck}.sp"
    (directory / f"{deck}.sp").write_text(source.read_text())
    run_written(directory, deck)


def run_written(directory, deck, minutes=SIMULATION_MINUTES):
    """Run a deck already written into the run folder."""
    directory = Path(directory)
    log = directory / f"{deck}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{deck}.sp"], cwd=directory, capture_output=True, text=True,
            timeout=minutes * 60,
        )
    except FileNotFoundError:
        raise ModelError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck}: ngspice ran past {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)

    errors = [
        line for line in (result.stdout + result.stderr).splitlines()
        if line.lower().startswith("error") or "fatal" in line.lower()
    ]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise ModelError(f"{deck}: ngspice failed ({detail}); see {log}")
