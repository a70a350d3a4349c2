import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sparam  # noqa: E402
from measure.benches import differential_gain, differential_s, pin_noise_figure  # noqa: E402
from measure.constants import BAND_START, BAND_STOP, NOISE_BAND_START  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.readers import read_table  # noqa: E402
from model.bench import in_band  # noqa: E402

RUN = ROOT / "build" / "plots" / "spec"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TWOTONE = ROOT / "build" / "twotone" / "lines.txt"
TWOTONE_MODEL = ROOT / "build" / "twotone_model" / "spec" / "model"
TWOTONE_RECORD = ROOT / "runs" / "twotone.txt"
TWOTONE_CORNERS = ["tt", "fast_wcs_hot_low", "fast_cold"]
DOC = ROOT / "doc"

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
VIEW = (0.3e9, 4.0e9)
SIZE = (7.0, 4.5)
DPI = 100
GHZ = 1e9
MHZ = 1e6
BOUND_WORDS = {"min": "at least", "max": "at most"}


class PlotError(Exception):
    pass


def limit(row):
    """The bound of a specification row, as (value, 'min' or 'max')."""
    rows = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["spec"]}
    if row not in rows:
        raise PlotError(f"{LIMITS}: no row {row}")
    bounds = [kind for kind in ("min", "max") if kind in rows[row]]
    if len(bounds) != 1:
        raise PlotError(f"{LIMITS}: row {row} has no single bound")
    return rows[row][bounds[0]], bounds[0]


def model_error(frequency, model_nf, transistor_nf):
    """Largest |model - transistors| in the band, as the nf_model row takes it."""
    inside = in_band(frequency)
    if not inside.any():
        raise PlotError("no frequency of the model table lies in the band")
    return float(abs(model_nf - transistor_nf)[inside].max())


def worst_corner(errors):
    """The corner with the largest error; the first listed wins a tie."""
    if not errors:
        raise PlotError("no corner to choose from")
    return max(errors, key=lambda corner: errors[corner])


def save(figure, target):
    figure.savefig(target, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return target


def in_view(frequency, values):
    shown = (frequency >= VIEW[0]) & (frequency <= VIEW[1])
    return frequency[shown] / GHZ, values[shown]


def corner_figure(curves, label, row, start, target):
    value, kind = limit(row)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(BAND_START / GHZ, BAND_STOP / GHZ, color="0.92", label="band")
    for corner, (frequency, values) in curves.items():
        axis.plot(*in_view(frequency, values), label=corner)
    axis.hlines(value, start / GHZ, BAND_STOP / GHZ, colors="black", linestyles="dashed",
                label=f"limit, {BOUND_WORDS[kind]} {value:g} dB")
    axis.set_xlim(VIEW[0] / GHZ, VIEW[1] / GHZ)
    axis.margins(y=0.1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(label)
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small")
    figure.tight_layout()
    return save(figure, target)


def draw_gain(run=RUN, target=DOC / "gain.png"):
    curves = {corner: differential_gain(run / "ac" / corner) for corner in CORNERS}
    return corner_figure(curves, "differential gain (dB)", "gain", BAND_START, target)


def draw_noise_figure(run=RUN, target=DOC / "noise_figure.png"):
    curves = {corner: pin_noise_figure(run / "noise" / corner / "noise.dat") for corner in CORNERS}
    return corner_figure(curves, "noise figure (dB)", "nf", NOISE_BAND_START, target)


def draw_s11(run=RUN, target=DOC / "s11.png"):
    curves = {}
    for corner in CORNERS:
        frequency, sdd = differential_s(run / "sparam" / corner)
        curves[corner] = (frequency, sparam.magnitude_db(sdd[:, 0, 0]))
    return corner_figure(curves, "Sdd11 (dB)", "s11", BAND_START, target)


def read_model(directory):
    names = ["nf_model_db", "nf_transistors_db"]
    frequency, columns = read_table(Path(directory) / "model_nf.dat", names)
    return frequency, columns["nf_model_db"], columns["nf_transistors_db"]


def draw_model(run=RUN, target=DOC / "model_nf.png"):
    tables = {corner: read_model(run / "model" / corner) for corner in CORNERS}
    errors = {corner: model_error(*table) for corner, table in tables.items()}
    worst = worst_corner(errors)
    bound, _ = limit("nf_model")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    colours = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))

    # both curves at tt and at the corner of the largest error
    for corner in dict.fromkeys(["tt", worst]):
        frequency, model_nf, transistor_nf = tables[corner]
        inside = in_band(frequency)
        upper.plot(frequency[inside] / GHZ, model_nf[inside], color=colours[corner],
                   label=f"{corner}, model")
        upper.plot(frequency[inside] / GHZ, transistor_nf[inside], color=colours[corner],
                   linestyle="dashed", label=f"{corner}, transistors")
    upper.set_ylabel("noise figure (dB)")
    upper.grid(alpha=0.3)
    upper.legend(fontsize="small")

    for corner, (frequency, model_nf, transistor_nf) in tables.items():
        inside = in_band(frequency)
        lower.plot(frequency[inside] / GHZ, (model_nf - transistor_nf)[inside],
                   color=colours[corner], label=corner)
    lower.axhline(bound, color="black", linestyle="dashed")
    lower.axhline(-bound, color="black", linestyle="dashed")
    lower.set_ylim(-2 * bound, 2 * bound)
    lower.set_xlim(BAND_START / GHZ, BAND_STOP / GHZ)
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("model - transistors (dB)")
    lower.grid(alpha=0.3)
    lower.legend(fontsize="small", ncol=5, loc="lower center")
    figure.tight_layout()
    return save(figure, target)


def read_twotone(path):
    """Fitted output lines of the two-tone run: frequency in Hz, level in dBV peak."""
    if not path.is_file():
        raise PlotError(f"{path}: not found, run make twotone first")
    frequency, columns = read_table(path, ["level_dbv"])
    return frequency, columns["level_dbv"]


def draw_twotone(target=DOC / "twotone.png"):
    frequency, level = read_twotone(TWOTONE)
    floor = 10 * np.floor(level.min() / 10) - 10

    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(frequency / MHZ, floor, level, colors="C0")
    axis.plot(frequency / MHZ, level, "o", color="C0")
    axis.set_ylim(floor, 10 * np.ceil(level.max() / 10) + 10)
    margin = 0.25 * (frequency[-1] - frequency[0]) / MHZ
    axis.set_xlim(frequency[0] / MHZ - margin, frequency[-1] / MHZ + margin)
    axis.ticklabel_format(axis="x", useOffset=False)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("differential output (dBV peak)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, target)


def read_iip3_record(path):
    """{corner: (centres in Hz, transistor IIP3 in dBm)} from the two-tone record's table."""
    if not path.is_file():
        raise PlotError(f"{path}: not found, run make twotone first")
    points = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6 or cells[0] not in TWOTONE_CORNERS:
            continue
        try:
            centre, transistors = float(cells[1]) * GHZ, float(cells[2])
        except ValueError:
            raise PlotError(f"{path}: unreadable row '{line}'") from None
        points.setdefault(cells[0], ([], []))
        points[cells[0]][0].append(centre)
        points[cells[0]][1].append(transistors)
    missing = [corner for corner in TWOTONE_CORNERS if corner not in points]
    if missing:
        raise PlotError(f"{path}: no two-tone rows for {', '.join(missing)}")
    return {corner: tuple(map(np.array, values)) for corner, values in points.items()}


def read_model_iip3(directory):
    path = Path(directory) / "model_iip3.dat"
    frequency, columns = read_table(path, ["iip3_dbm"])
    return frequency, columns["iip3_dbm"]


def draw_iip3(run=TWOTONE_MODEL, record=TWOTONE_RECORD, target=DOC / "iip3.png"):
    points = read_iip3_record(record)
    value, _ = limit("iip3")
    figure, axis = plt.subplots(figsize=SIZE)
    for colour, corner in zip(plt.rcParams["axes.prop_cycle"].by_key()["color"], TWOTONE_CORNERS):
        frequency, model = read_model_iip3(run / corner)
        axis.plot(frequency / GHZ, model, color=colour, label=f"{corner}, model")
        axis.plot(points[corner][0] / GHZ, points[corner][1], "o", color=colour,
                  label=f"{corner}, transistors")
    axis.axhline(value, color="black", linestyle="dashed", label=f"limit, at least {value:g} dBm")
    axis.set_xlim(BAND_START / GHZ - 0.1, BAND_STOP / GHZ + 0.1)
    axis.set_xlabel("centre of the two tones (GHz)")
    axis.set_ylabel("IIP3 at the pins (dBm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small")
    figure.tight_layout()
    return save(figure, target)


def main():
    failures = []

    # the two-tone plots go last, so that the others are drawn when its run is missing
    for draw in [draw_gain, draw_noise_figure, draw_s11, draw_model, draw_twotone, draw_iip3]:
        try:
            target = draw()
        except (MeasureError, PlotError, OSError) as error:
            failures.append(f"{draw.__name__}: {error}")
            continue
        print(f"wrote {Path(target).relative_to(ROOT)}")

    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
