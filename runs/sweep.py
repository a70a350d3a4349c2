import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.readers import read_sim_figures  # noqa: E402

BUILD = ROOT / "build" / "sweep"
RESULT = ROOT / "runs" / "sweep.txt"

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CROSSINGS = ["fast_wcs_hot_low", "fast_hot_low", "slow_bcs_cold_high"]
HOT = ["fast_hot", "fast_hot_low"]
BLOCKS = ["lna_input_pair", "lna_cascode", "lna_bleeder", "lna_load", "lna_bias"]
WORKERS = 3

I1 = 1.445e-3
# the load drop at tt that leaves m3 about 90 mV at the headroom crossing
LOAD_DROP = 0.325
# near the present sink current, which keeps xmnb and xmnbm in weak inversion
REPLICA_CURRENT = 45e-6
PRESENT_SHARE = 0.25
PRESENT_GM_OVER_ID = 3.7
PRESENT_LOAD_LENGTH = 87.7
LENGTHS = {0.5: "i(vdrain050)", 0.8: "i(vdrain080)", 1.2: "i(vdrain120)", 2.0: "i(vdrain200)"}

# rsil at w=2u: 7 ohm/sq over an electrical width of 2.02 um, plus 4.5 ohm
# of heads (427.27 ohm at l=122u and 177.77 ohm at l=50u, tt, 27 C)
RSIL_SHEET = 7.0
RSIL_WIDTH = 2.02
RSIL_HEADS = 4.5

NF_LIMIT = 4.0
NEAR_EQUAL_DB = 0.03
# 10 mV over the headroom rows' 50 mV is kept for the extracted wiring
MARGIN_MIN = 60.0
MARGIN_PREFERRED = 70.0
GAIN_MIN = 15.0

MARGINS = [
    "margin_m1_mv", "margin_m3_mv", "margin_m5_mv", "margin_replica1_mv",
    "margin_replica2_mv", "margin_m5_replica_mv", "margin_replica_feed_mv",
    "margin_m5_replica_sink_mv",
]


def grid():
    points = [(share, 0.5, 3.7) for share in [0.25, 0.35, 0.45, 0.55, 0.65, 0.75]]
    for length in [0.8, 1.2, 2.0]:
        points += [(share, length, 3.7) for share in [0.35, 0.55, 0.75]]
    for gm_over_id in [3.4, 3.0]:
        points += [(share, 0.5, gm_over_id) for share in [0.25, 0.35, 0.45, 0.55, 0.75]]
        for length in [0.8, 2.0]:
            points += [(share, length, gm_over_id) for share in [0.35, 0.55, 0.75]]
    points.append((0.55, 0.5, 2.5))
    references = [dict(reference=reference, share=PRESENT_SHARE, length=0.5,
                       gm_over_id=PRESENT_GM_OVER_ID, choke=27)
                  for reference in ["present", "present load"]]
    return references + [dict(reference=None, share=share, length=length,
                              gm_over_id=gm_over_id, choke=27)
                         for share, length, gm_over_id in points]


def point_name(point):
    if point["reference"] == "present":
        return f"present-choke{point['choke']:.0f}n"
    if point["reference"] == "present load":
        return f"present-load{LOAD_DROP:.2f}V-choke{point['choke']:.0f}n"
    return (f"share{point['share']:.2f}-length{point['length']:.1f}u-"
            f"gmid{point['gm_over_id']:.1f}-choke{point['choke']:.0f}n")


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def junctions(finger_width, fingers):
    """as, ad, ps, pd in um and um2, outer diffusions as sources."""
    end, inner = 0.34, 0.38
    if fingers == 1:
        area = finger_width * end
        perimeter = 2 * (finger_width + end)
        return area, area, perimeter, perimeter
    if fingers % 2:
        raise ValueError("odd finger counts above one are not used")
    pairs = (fingers - 2) / 2
    source_area = finger_width * (2 * end + pairs * inner)
    drain_area = finger_width * inner * fingers / 2
    source_perimeter = 2 * (finger_width * (2 + pairs) + 2 * end + pairs * inner)
    drain_perimeter = (finger_width + inner) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def device(name, drain, gate, source, bulk, model, finger_width, fingers, length):
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(finger_width, fingers)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={number(finger_width * fingers)}u "
            f"l={number(length)}u ng={fingers} as={number(source_area)}p ad={number(drain_area)}p "
            f"ps={number(source_perimeter)}u pd={number(drain_perimeter)}u")


def signoff(config, benches, corners, out):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches,
               "--corner", ",".join(corners), "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.log").write_text(run.stdout + run.stderr)

    figures = read_sim_figures(run.stdout)
    missing = [(bench, corner) for bench in benches for corner in corners
               if (bench, corner) not in figures]
    if run.returncode > 1 or missing:
        raise RuntimeError(f"{out}: signoff sim failed, missing {missing}, see {out}.log")
    return figures


def sizing():
    """Current density of the bleeder finger against gm/id at each length, tt."""
    folder = BUILD / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "sizing.toml"
    config.write_text(
        'include = "signoff/lna.toml"\nname = "lna-bleeder-sizing"\n\n'
        '[[bench]]\nname = "bleeder_sizing"\ndeck = "benches/bleeder_sizing.sp"\n'
    )
    signoff(config, ["bleeder_sizing"], ["tt"], folder / "run")

    table = (folder / "run" / "spec" / "bleeder_sizing" / "tt" / "bleeder_sizing.dat")
    lines = table.read_text().splitlines()
    header = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    gate = data[:, 0]

    density = {}
    for length, column in LENGTHS.items():
        current = np.abs(data[:, header.index(column)])
        ratio = np.gradient(current, gate) / current
        density[length] = (ratio, current / 24.0)
    return density


def bleeder_width(density, length, gm_over_id, current):
    ratio, per_um = density[length]
    # gm/id falls monotonically above threshold, so interpolate on the reversed arrays
    strong = ratio < 8
    per_um = float(np.interp(gm_over_id, ratio[strong][::-1], per_um[strong][::-1]))
    return current / per_um


def present_design(point, load):
    if point["reference"] == "present" or load is None:
        load_length = PRESENT_LOAD_LENGTH
        load = RSIL_SHEET * load_length / RSIL_WIDTH + RSIL_HEADS
    else:
        load_length = round((load - RSIL_HEADS) * RSIL_WIDTH / RSIL_SHEET, 2)
    return dict(width=16.8, finger_width=2.1, fingers=8, replica_fingers=1,
                mirror_finger_width=1.97, mirror_scale=1.0, load=load, load_length=load_length)


def design(point, density, mirror_scale=1.0, load=None):
    if point["reference"]:
        return present_design(point, load)
    share, length = point["share"], point["length"]
    current = share * I1
    width = bleeder_width(density, length, point["gm_over_id"], current)
    fingers = max(2, 2 * round(width / 4.0))
    finger_width = round(width / fingers, 2)

    replica_fingers = max(1, round(fingers * REPLICA_CURRENT / current))
    if replica_fingers > 1 and replica_fingers % 2:
        replica_fingers += 1

    # i5 = (w5 / w5rep) (wpbm / wpb) i1 / 20 with wpb = 14 um
    mirror_width = 14.0 * 20 * share * replica_fingers / fingers * mirror_scale
    if load is None:
        load = LOAD_DROP / (I1 * (1 - share))
    return dict(
        width=finger_width * fingers, finger_width=finger_width, fingers=fingers,
        replica_fingers=replica_fingers, mirror_finger_width=round(mirror_width / 4, 3),
        mirror_scale=mirror_scale, load=load,
        load_length=round((load - RSIL_HEADS) * RSIL_WIDTH / RSIL_SHEET, 2),
    )


def device_lines(point, sizes):
    length = point["length"]
    finger_width, fingers = sizes["finger_width"], sizes["fingers"]
    return {
        "xm5": device("xm5", "xp", "g5", "vdd", "vdd", "sg13_lv_pmos", finger_width, fingers, length),
        "xm6": device("xm6", "xn", "g6", "vdd", "vdd", "sg13_lv_pmos", finger_width, fingers, length),
        "xmpbm": device("xmpbm", "nb", "bleed", "vdd", "vdd", "sg13_lv_pmos",
                        sizes["mirror_finger_width"], 4, 1.0),
        "xmp5rep": device("xmp5rep", "vbp", "vbp", "vdd", "vdd", "sg13_lv_pmos",
                          finger_width, sizes["replica_fingers"], length),
        "xprobe_m5": probe("m5", "sg13_lv_pmos", finger_width, fingers, length),
        "xprobe_m5_replica": probe("m5_replica", "sg13_lv_pmos", finger_width,
                                   sizes["replica_fingers"], length),
        "xrl1": f"xrl1 vdd outp vss rsil w=2u l={number(sizes['load_length'])}u",
        "xrl2": f"xrl2 vdd outn vss rsil w=2u l={number(sizes['load_length'])}u",
    }


def probe(name, model, finger_width, fingers, length):
    terminals = " ".join(f"{name}_{part}" for part in ("d", "g", "s", "b"))
    return device(f"xprobe_{name}", *terminals.split(), model, finger_width, fingers, length)


def replace_instance(text, line):
    name = line.split()[0]
    pattern = re.compile(rf"^{name} .*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise RuntimeError(f"instance {name} not found once")
    return pattern.sub(line, text)


def write_variant(folder, point, sizes):
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "circuits", folder / "circuits")
    shutil.copytree(ROOT / "benches", folder / "benches")

    lines = device_lines(point, sizes)
    edits = {
        "lna_bleeder.spice": ["xm5", "xm6"],
        "lna_bias.spice": ["xmpbm", "xmp5rep"],
        "lna_load.spice": ["xrl1", "xrl2"],
    }
    # the op bench's copies of m5 and its replica follow the variant
    edits["op.sp"] = ["xprobe_m5", "xprobe_m5_replica"]
    for name, instances in edits.items():
        path = folder / ("benches" if name.endswith(".sp") else "circuits") / name
        text = path.read_text()
        for instance in instances:
            text = replace_instance(text, lines[instance])
        path.write_text(text)

    choke = folder / "circuits" / "lna_choke.spice"
    text, count = re.subn(r"^\.param choke_inductance = .*$",
                          f".param choke_inductance = {point['choke']:g}n",
                          choke.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError("choke_inductance not found once")
    choke.write_text(text)

    # the replica source resistors are drawn as numbers, twenty choke resistances
    resistance = 2 * np.pi * 2e9 * point["choke"] * 1e-9 / 10
    length = number(round(2 * (20 * resistance - 35) / 260, 2))
    bias = folder / "circuits" / "lna_bias.spice"
    text = bias.read_text()
    for name, source in (("xrs1", "source1"), ("xrs2", "source2")):
        text = replace_instance(text, f"{name} {source} vss vss rppd w=2u l={length}u")
    bias.write_text(text)

    crossings = [corner for source in ("signoff/lna.toml", "runs/crossings.toml")
                 for corner in tomllib.loads((ROOT / source).read_text())["corner"]]
    relative = folder.relative_to(ROOT)
    config = ['include = "signoff/lna.limits.toml"', 'name = "lna-sweep"', ""]
    for block in BLOCKS:
        config += ["[[cell]]", f'name = "{block}"',
                   f'schematic = "{relative}/circuits/{block}.spice"', ""]
    benches = {"op": None, "noise": "noise", "ac": "ac", "bleeder": "bleeder", "bleeder_bias": None}
    for bench, post in benches.items():
        config += ["[[bench]]", f'name = "{bench}"', f'deck = "{relative}/benches/{bench}.sp"']
        if post:
            config.append(f'post = "python3 -m measure {post}"')
        config.append("")
    for corner in crossings:
        config.append("[[corner]]")
        config += [f'{key} = {value!r}'.replace("'", '"') for key, value in corner.items()]
        config.append("")
    path = folder / "sweep.toml"
    path.write_text("\n".join(config))
    return path


def run_point(point, density):
    folder = BUILD / point_name(point)
    started = time.time()

    # trim the mirror to the wanted share, then size the load for its drop
    sizes = design(point, density)
    config = write_variant(folder, point, sizes)
    first = signoff(config, ["op"], ["tt"], folder / "trim")["op", "tt"]
    measured = first["i5_ma"] / first["i1_ma"]
    scale = 1.0 if point["reference"] else float(np.clip(point["share"] / measured, 0.5, 2.0))
    sizes = design(point, density, mirror_scale=scale)
    config = write_variant(folder, point, sizes)
    second = signoff(config, ["op"], ["tt"], folder / "load")["op", "tt"]
    sizes = design(point, density, mirror_scale=scale, load=LOAD_DROP / (second["il_ma"] * 1e-3))
    config = write_variant(folder, point, sizes)

    figures = {}
    figures.update(signoff(config, ["op", "bleeder_bias"], CORNERS + CROSSINGS, folder / "op"))
    figures.update(signoff(config, ["noise"], ["tt"] + HOT, folder / "noise"))
    figures.update(signoff(config, ["ac"], ["tt", "slow_hot"], folder / "ac"))
    figures.update(signoff(config, ["bleeder"], ["tt"], folder / "bleeder"))
    return summarize(point, sizes, figures, time.time() - started)


def summarize(point, sizes, figures, seconds):
    op = figures["op", "tt"]
    bias = figures["bleeder_bias", "tt"]
    hot = max(HOT, key=lambda corner: figures["noise", corner]["nf_max_db"])
    hot_band = max(HOT, key=lambda corner: figures["noise", corner]["nf_band_max_db"])

    margins = {}
    for margin in MARGINS:
        corner = min(CORNERS + CROSSINGS, key=lambda corner: figures["op", corner][margin])
        margins[margin] = (figures["op", corner][margin], corner)
    least = min(margins, key=lambda margin: margins[margin][0])

    return dict(
        point=point, sizes=sizes, seconds=seconds, lines=device_lines(point, sizes),
        i1=op["i1_ma"], i5=op["i5_ma"], il=op["il_ma"], share=op["i5_ma"] / op["i1_ma"],
        gm_over_id=bias["gm_over_id5"], load=bias["load_ohm"],
        choke_ohm=bias["choke_ohm"], replica_source_ohm=bias["replica_source_ohm"],
        vbp_least=min(figures["bleeder_bias", corner]["vbp_v"] for corner in CORNERS + CROSSINGS),
        nf_tt=figures["noise", "tt"]["nf_max_db"],
        nf_band_tt=figures["noise", "tt"]["nf_band_max_db"],
        nf_hot=figures["noise", hot]["nf_max_db"], hot=hot,
        nf_band_hot=figures["noise", hot_band]["nf_band_max_db"],
        benefit=figures["bleeder", "tt"].get("nf_reduction_db", float("nan")),
        gain_tt=figures["ac", "tt"]["gain_2g7_db"],
        gain_slow_hot=figures["ac", "slow_hot"]["gain_2g7_db"],
        margins=margins, least=least,
    )


def eligible(row):
    return row["margins"][row["least"]][0] >= MARGIN_MIN and row["gain_slow_hot"] >= GAIN_MIN


def choose(rows):
    candidates = [row for row in rows if eligible(row) and np.isfinite(row["benefit"])]
    if not candidates:
        return None, []
    best = min(row["nf_hot"] for row in candidates)
    near = [row for row in candidates if row["nf_hot"] <= best + NEAR_EQUAL_DB]
    roomy = [row for row in near if row["margins"][row["least"]][0] >= MARGIN_PREFERRED]
    pool = roomy or near
    return max(pool, key=lambda row: row["benefit"]), near


def run_all(points, density):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda point: run_point(point, density), points))


def table(rows):
    header = [
        "point", "s set", "L um", "gm/Id set", "choke nH", "W5 um", "I1 mA", "I5 mA", "IL mA",
        "s", "gm/Id", "RL ohm", "NF tt", "NF band tt", "NF hot", "hot corner", "NF band hot",
        "benefit dB", "gain 2.7 tt", "gain 2.7 slow_hot", "least margin mV", "row, corner",
    ]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for index, row in enumerate(rows, start=1):
        point, sizes = row["point"], row["sizes"]
        value, corner = row["margins"][row["least"]]
        if point["reference"]:
            settings = [point["reference"]] * 3
        else:
            settings = [f"{point['share']:.2f}", f"{point['length']:.1f}",
                        f"{point['gm_over_id']:.1f}"]
        fields = [
            str(index), *settings, f"{point['choke']:.0f}", f"{sizes['width']:.2f}",
            f"{row['i1']:.3f}", f"{row['i5']:.3f}", f"{row['il']:.3f}", f"{row['share']:.3f}",
            f"{row['gm_over_id']:.2f}", f"{row['load']:.0f}", f"{row['nf_tt']:.3f}",
            f"{row['nf_band_tt']:.3f}", f"{row['nf_hot']:.3f}", row["hot"],
            f"{row['nf_band_hot']:.3f}", f"{row['benefit']:.3f}", f"{row['gain_tt']:.2f}",
            f"{row['gain_slow_hot']:.2f}", f"{value:.1f}",
            f"{row['least'][len('margin_'):-len('_mv')]}, {corner}",
        ]
        lines.append("| " + " | ".join(fields) + " |")
    return lines


def margin_table(rows):
    names = [margin[len("margin_"):-len("_mv")] for margin in MARGINS]
    lines = ["| point | " + " | ".join(names) + " | least VBP V |",
             "|" + "---|" * (len(names) + 2)]
    for index, row in enumerate(rows, start=1):
        fields = [f"{row['margins'][margin][0]:.0f} ({row['margins'][margin][1]})"
                  for margin in MARGINS]
        lines.append(f"| {index} | " + " | ".join(fields) + f" | {row['vbp_least']:.3f} |")
    return lines


def find(rows, share, length, gm_over_id, choke=27):
    for row in rows:
        point = row["point"]
        if not point["reference"] and (
                point["share"], point["length"], point["gm_over_id"], point["choke"]) == (
                share, length, gm_over_id, choke):
            return row
    raise KeyError((share, length, gm_over_id, choke))


def sink(row):
    return row["margins"]["margin_m5_replica_sink_mv"][0]


def series(steps, value, form):
    return " / ".join(format(value(row), form) for row in steps)


def hypothesis(rows):
    lines = ["## Lower gm/Id and a larger share", ""]
    for share in [0.35, 0.55]:
        steps = [find(rows, share, 0.5, gm_over_id) for gm_over_id in [3.7, 3.4, 3.0]]
        if share == 0.55:
            steps.append(find(rows, share, 0.5, 2.5))
        lines.append(
            f"- Share {share}, L 0.5 um, gm/Id {series(steps, lambda row: row['gm_over_id'], '.2f')}"
            f": NF at tt {series(steps, lambda row: row['nf_tt'], '.3f')}"
            f" dB, NF hot {series(steps, lambda row: row['nf_hot'], '.3f')}"
            f" dB, least sink margin {series(steps, sink, '.0f')}"
            f" mV, least VBP {series(steps, lambda row: row['vbp_least'], '.3f')} V."
        )
    for gm_over_id in [3.7, 3.0]:
        steps = [find(rows, share, 0.5, gm_over_id) for share in [0.35, 0.55, 0.75]]
        lines.append(
            f"- gm/Id {gm_over_id}, L 0.5 um, share {series(steps, lambda row: row['share'], '.2f')}"
            f": RL {series(steps, lambda row: row['load'], '.0f')}"
            f" ohm, NF at tt {series(steps, lambda row: row['nf_tt'], '.3f')}"
            f" dB, NF hot {series(steps, lambda row: row['nf_hot'], '.3f')}"
            f" dB, benefit {series(steps, lambda row: row['benefit'], '.3f')}"
            f" dB, least M3 margin {series(steps, lambda row: row['margins']['margin_m3_mv'][0], '.0f')} mV."
        )
    steps = [find(rows, 0.35, length, 3.7) for length in [0.5, 0.8, 1.2, 2.0]]
    lines.append(
        "- Share 0.35, gm/Id 3.7, L 0.5 / 0.8 / 1.2 / 2.0 um: NF at tt "
        f"{series(steps, lambda row: row['nf_tt'], '.3f')}"
        f" dB, benefit {series(steps, lambda row: row['benefit'], '.3f')} dB."
    )
    return lines


def choke_check(rows):
    lines = ["Series resistance of the choke and source resistance of the first M1 replica "
             "at tt, which both follow the choke of the point:", "",
             "| choke nH | choke ohm | replica source ohm | ratio |", "|---|---|---|---|"]
    for choke in sorted({row["point"]["choke"] for row in rows}):
        row = next(row for row in rows if row["point"]["choke"] == choke)
        lines.append(f"| {choke:.0f} | {row['choke_ohm']:.2f} | {row['replica_source_ohm']:.1f} | "
                     f"{row['replica_source_ohm'] / row['choke_ohm']:.2f} |")
    return lines


def main():
    started = time.time()
    BUILD.mkdir(parents=True, exist_ok=True)
    density = sizing()

    rows = run_all(grid(), density)
    leader, _ = choose(rows)
    if leader is None:
        raise SystemExit("no bleeder point meets the headroom and gain bounds")
    chokes = [dict(leader["point"], choke=choke) for choke in [22, 33]]
    rows += run_all(chokes, density)
    chosen, near = choose(rows)

    command = "make sweep (python3 runs/sweep.py)"
    text = [
        f"# generated by: {command}, signoff sim with --samples 0 on variant copies of the "
        "block schematics under build/sweep, schematic netlists",
        "",
        "Every point keeps the input pair, cascode and bias of the present design, so I1 stays "
        f"near {I1 * 1e3:.3f} mA. The bleeder width follows the wanted gm/Id at its length "
        "(bleeder_sizing bench, tt, |vds| 0.85 V), the M5 replica is a whole number of M5 "
        "fingers, so it runs at M5's current density, and the mirror xmpbm is trimmed at tt "
        f"to the wanted share. RL is {LOAD_DROP} V over IL at tt, with rsil of {RSIL_SHEET} "
        f"ohm/sq over {RSIL_WIDTH} um and {RSIL_HEADS} ohm of heads. The bleeder coupling "
        "caps stay at 1 pF.",
        "",
        "NF is the most from 0.9 to 2.7 GHz (band: 0.7 to 2.7 GHz), hot is the worse of "
        f"{' and '.join(HOT)}, benefit is nf_reduction_db of the bleeder bench at tt, and the "
        "margins are the least vds - vdsat over the five corners and the three crossings.",
        "",
        *table(rows),
        "",
        "Least of each headroom margin in mV, with its corner:",
        "",
        *margin_table(rows),
        "",
        *choke_check(rows),
        "",
        *hypothesis(rows),
        "",
    ]

    index = rows.index(chosen) + 1
    value, corner = chosen["margins"][chosen["least"]]
    others = [str(rows.index(row) + 1) for row in near if row is not chosen]
    roomy = [row for row in near if row["margins"][row["least"]][0] >= MARGIN_PREFERRED]
    if others:
        named = (f"Point {others[0]} comes" if len(others) == 1
                 else f"Points {', '.join(others)} come")
        ties = (f"{named} within {NEAR_EQUAL_DB} dB of it, and it has "
                f"the largest bleeder benefit of those"
                + (f" that keep {MARGIN_PREFERRED:.0f} mV at every corner." if roomy else "."))
    else:
        ties = f"No other eligible point comes within {NEAR_EQUAL_DB} dB of it."
    text += [
        "## Choice",
        "",
        f"Point {index} ({point_name(chosen['point'])}) is chosen. Of the points that keep every "
        f"margin at {MARGIN_MIN:.0f} mV or more at every corner and crossing and {GAIN_MIN:.0f} dB "
        f"or more of gain at 2.7 GHz at slow_hot, it has the widest NF margin at the worst hot "
        f"corner, {NF_LIMIT - chosen['nf_hot']:.3f} dB ({chosen['nf_hot']:.3f} dB at "
        f"{chosen['hot']}). {ties} Its NF at tt is {chosen['nf_tt']:.3f} dB, its bleeder benefit "
        f"{chosen['benefit']:.3f} dB and its least margin {value:.1f} mV "
        f"({chosen['least'][len('margin_'):-len('_mv')]}, {corner})"
        + ("." if value >= MARGIN_PREFERRED else f", below the {MARGIN_PREFERRED:.0f} mV preferred."),
        "",
        "Device lines of the chosen point:",
        "",
        *[f"    {line}" for line in chosen["lines"].values()],
        "",
        f"Run time {time.time() - started:.0f} s for {len(rows)} points.",
    ]
    RESULT.write_text("\n".join(text) + "\n")
    print(RESULT.read_text(), end="")


if __name__ == "__main__":
    main()
