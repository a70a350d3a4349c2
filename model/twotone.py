"""The model's IIP3 at the band centre held to a transistor two-tone run of
the same corner, the bench's own deck on the same netlist."""

import re
import sys
from pathlib import Path

from measure.benches import post_twotone
from measure.constants import BAND_CENTER
from measure.errors import MeasureError
from model import intermodulation, simulate
from model.errors import ModelError

DECK = simulate.ROOT / "benches" / "twotone.sp"
TWO_TONE_MINUTES = 40

# what signoff drops from a deck and the model's own include brings back
DROPPED = re.compile(r"(?i)^\s*(\.lib\s|\.include\s+(\.\./circuits/lna\.spice|fixture\.spice)\s*$|\.param\s+vdd\s*=)")


def write_deck(directory):
    lines = DECK.read_text().splitlines()
    kept = [line for line in lines[1:] if not DROPPED.match(line)]
    if len(lines) - 1 - len(kept) != 6:
        raise ModelError(f"{DECK}: expected six lines of models, cells and supply to replace")
    text = "\n".join([lines[0], ".include model.spice", *kept]) + "\n"
    (Path(directory) / "twotone.sp").write_text(text)


def main():
    corner = simulate.environment()
    directory = Path(corner["SIGNOFF_DIR"])
    simulate.prepare(directory, corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"])

    write_deck(directory)
    simulate.run_written(directory, "twotone", TWO_TONE_MINUTES)
    transistors, _ = post_twotone(directory)

    results, _ = intermodulation.analyse(directory, corner["SIGNOFF_NETLIST"],
                                         simulate.ROOT / "circuits" / "lna.spice")
    model, bound, _ = intermodulation.judged(dict(results)[BAND_CENTER])

    figures = {
        "transistor_iip3_dbm": transistors["iip3_dbm"],
        "model_iip3_dbm": model,
        "model_bound": float(bound),
        "iip3_difference_db": abs(model - transistors["iip3_dbm"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasureError) as error:
        print(f"model.twotone: {error}", file=sys.stderr)
        sys.exit(1)
