import argparse
import math
import os
import sys

from measure import benches
from measure.constants import TONE
from measure.errors import MeasureError

POSTS = {
    "ac": benches.post_ac,
    "noise": benches.post_noise,
    "sparam": benches.post_sparam,
    "tran": benches.post_tran,
    "enable": benches.post_enable,
    "disable": benches.post_disable,
    "bleeder": benches.post_bleeder,
    "twotone": benches.post_twotone,
    "compression": benches.post_compression,
}


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"usage: {message}")


def _parser():
    parser = _Parser(prog="python3 -m measure", description="Figures from a bench run.")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--tone", type=float, default=TONE, help="tran tone in Hz")
    return parser


def main(argv=None):
    bench = "measure"
    try:
        arguments = _parser().parse_args(argv)
        bench = arguments.bench
        directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
        if not os.path.isdir(directory):
            raise MeasureError(f"{directory}: run folder not found")

        if bench == "tran":
            figures, notes = benches.post_tran(directory, arguments.tone)
        else:
            figures, notes = POSTS[bench](directory)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}, not a finite number")
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"{bench}: {message}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"{bench}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
