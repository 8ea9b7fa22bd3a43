import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from juro.kit import snap
from juro.rf import RfError, figures, read_sp

ROOT = Path(__file__).resolve().parents[2]
DECK = Path(__file__).with_name("sp.sp")
LIMITS = ROOT / "signoff" / "unit_core.limits.toml"
SUPPLIES = (2.97, 3.3, 3.63)
JOBS_MOST = 6
OP_LINE = re.compile(r"^op (.*)$")

# rppd and cap_cmim figures of the process specification
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0  # ohm um at each end
RPPD_WIDTH_GAIN = 0.006
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 0.04e-15
CMIM_SIDE_MOST = 30.0


# ELEMENTS

def rppd(name: str, a: str, b: str, ohms: float) -> str:
    """rppd 2 um wide, in parallel segments where one would be shorter than 0.5 um.

    From 1 kohm up it is 0.5 um wide, because the substrate capacitance of a long 2 um body cost gain at 160 GHz.
    """
    width = 0.5 if ohms >= 1000 else 2.0
    heads = 2 * RPPD_HEAD / width
    shortest = heads + RPPD_SHEET * 0.5 / (width + RPPD_WIDTH_GAIN)
    segments = max(1, math.ceil(shortest / ohms))
    length = snap((ohms * segments - heads) * (width + RPPD_WIDTH_GAIN) / RPPD_SHEET)
    return f"x{name} {a} {b} 0 rppd w={width}u l={length:.3f}u b=0 m={segments}"


def cmim(name: str, a: str, b: str, farads: float) -> str:
    """Square cap_cmim units of at most 30 um a side."""
    units = 1
    while True:
        each = farads / units * 1e15
        side = (-4 * CMIM_PERIMETER * 1e15 + math.sqrt((4 * CMIM_PERIMETER * 1e15) ** 2 + 4 * CMIM_AREA * 1e15 * each)) / (2 * CMIM_AREA * 1e15)
        if side <= CMIM_SIDE_MOST:
            break
        units += 1
    side = snap(side)
    if side < 1.14:
        raise ValueError(f"{name}: {farads} F needs a cap_cmim under 1.14 um")
    return f"x{name} {a} {b} cap_cmim w={side:.3f}u l={side:.3f}u m={units}"


def value(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


# NETWORKS
# A network is written as KIND=VALUES joined by '+', for example out=200:1p+rret=20.
# rser    R in series with CBB, between its bottom plate and CBB_RTN
# rret    R from CBB_RTN to ground, across the bench's 3 pH
# out     R:C from RFOUT to ground; a third value adds an ideal series L for reference only
# in      R:C from RFIN to ground
# b1      R:C from Q1's base to ground
# c1      R:C from Q1's collector to ground
# b2      R:C from Q2's base to ground, a damped bypass beside CBB
# fb      R:C from RFOUT back to Q1's base
# fbin    R:C from RFOUT back to RFIN, ahead of the input network

SHUNTS = {"out": "rfout", "in": "rfin", "b1": "b1", "c1": "c1", "b2": "b2"}
FEEDBACKS = {"fb": "b1", "fbin": "rfin"}


def network(text: str) -> str:
    lines = ["* STABILISING NETWORK"]
    series_return = False
    for index, part in enumerate(filter(None, text.split("+"))):
        kind, _, values = part.partition("=")
        numbers = [value(item) for item in values.split(":")] if values else []
        tag = f"{kind}{index}"
        if kind == "none":
            continue
        wanted = (1,) if kind in ("rser", "rret") else (2, 3)
        if len(numbers) not in wanted:
            raise ValueError(f"'{part}' needs {' or '.join(str(count) for count in wanted)} values")
        if kind == "rser":
            lines.append(rppd(tag, "cbb_bot", "cbb_rtn", numbers[0]))
            series_return = True
        elif kind == "rret":
            lines.append(rppd(tag, "cbb_rtn", "0", numbers[0]))
        elif kind in SHUNTS or kind in FEEDBACKS:
            start, end = (SHUNTS[kind], "0") if kind in SHUNTS else ("rfout", FEEDBACKS[kind])
            middle = f"{tag}_mid"
            lines.append(rppd(f"{tag}r", start, middle, numbers[0]))
            if len(numbers) == 3:
                lines.append(f"l{tag} {middle} {tag}_ind {numbers[2]:g}")
                middle = f"{tag}_ind"
            lines.append(cmim(f"{tag}c", middle, end, numbers[1]))
        else:
            raise ValueError(f"unknown network element '{part}'")
    if not series_return:
        lines.append("vnet cbb_bot cbb_rtn 0")
    return "\n".join(lines) + "\n"


# CORNERS

def corners() -> dict[str, dict]:
    found = {}
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        found[corner["name"]] = {
            "process": corner.get("process", "tt"),
            "hbt": corner.get("hbt", "typ"),
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
            "temp": corner["temp"],
        }
    return found


def deck(corner: dict, vdd: float, currents: str, splits: str) -> str:
    return replaced(DECK, {
        "foreach current 14m 16m 18m 20m 22m": f"foreach current {currents}",
        "foreach split 0 0.9 1.1 1.3 1.35": f"foreach split {splits}",
        ".lib cornerHBT.lib hbt_typ": f".lib cornerHBT.lib hbt_{corner['hbt']}",
        ".lib cornerRES.lib res_typ": f".lib cornerRES.lib res_{corner['res']}",
        ".lib cornerCAP.lib cap_typ": f".lib cornerCAP.lib cap_{corner['cap']}",
        ".temp 27": f".temp {corner['temp']}",
        ".param vdd=3.3 ": f".param vdd={vdd} ",
    })


def replaced(path: Path, replacements: dict[str, str]) -> str:
    """The file's text with each line replaced, refusing a line it lacks."""
    text = path.read_text()
    for old, new in replacements.items():
        if old not in text:
            raise ValueError(f"{path.name} has no line '{old}'")
        text = text.replace(old, new)
    return text


# RUNS

def run(folder: Path, text: str, stabiliser: str, files: dict[str, str] | None = None) -> Path:
    """One ngspice run of the deck text in folder, beside the network and any other files it includes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sp.sp").write_text(text)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    (folder / "network.sp").write_text(network(stabiliser))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        result = subprocess.run(["ngspice", "-b", "sp.sp"], cwd=folder, env=environment, stdout=log, stderr=errors)
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice ended with {result.returncode}")
    return folder


def rows(folder: Path, stabiliser: str, corner: str, vdd: float, count: int) -> list[dict]:
    found = []
    for line in (folder / "run.log").read_text().splitlines():
        match = OP_LINE.match(line.strip())
        if not match:
            continue
        fields = dict(item.split("=", 1) for item in match.group(1).split())
        if not all(fields.values()):
            raise RfError(f"{folder}: an operating point failed ({line.strip()})")
        raw = folder / f"sp_{fields['ic']}_{fields['vce1']}.raw"
        row = {"network": stabiliser, "corner": corner, "vdd": vdd, "ic": fields["ic"], "vce1_set": fields["vce1"]}
        row.update({key: float(number) for key, number in fields.items() if key not in ("ic", "vce1")})
        row.update(figures(*read_sp(raw)))
        found.append(row)
    if len(found) != count:
        raise RfError(f"{folder}: {len(found)} operating points where the deck runs {count}")
    return found


def save(path: Path, rows: list[dict], append: bool = False) -> Path:
    """Rows as CSV, with every key that any row has as a column."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a" if append else "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(dict.fromkeys(key for row in rows for key in row)))
        if handle.tell() == 0:
            writer.writeheader()
        writer.writerows(rows)
    return path


# TABLE

FAST = (("fast", 2.97), ("fast", 3.63), ("hbt_fast_res_slow", 2.97), ("hbt_fast_res_slow", 3.63))
SLOW = (("slow", 2.97), ("slow", 3.63), ("hbt_slow_res_fast", 2.97), ("hbt_slow_res_fast", 3.63))
SHORT = {"typ": "typ", "slow": "slow", "fast": "fast", "hbt_fast_res_slow": "hfrs", "hbt_slow_res_fast": "hsrf"}


def table(path: Path) -> str:
    results = list(csv.DictReader(open(path)))
    lines = [
        "K and mu: minimum over 1 to 300 GHz. Gmax: MAG or MSG at 160 GHz. worst: over all five corners and three supplies.",
        "hfrs = hbt_fast_res_slow, hsrf = hbt_slow_res_fast. dT2: Q2's temperature rise, at slow and 3.63 V and the largest of all.",
        "",
        f"{'I_C':>4} {'VCE1':>9} | {'K fast':>13} {'K hfrs':>13} | {'mu fast':>13} {'mu hfrs':>13} | {'worst K':>19} {'worst mu':>19} |"
        f" {'G slow':>11} {'G hsrf':>11} {'worst':>6} | {'dT2 K':>8}",
        f"{'mA':>4} {'V':>9} | {'2.97   3.63':>13} {'2.97   3.63':>13} | {'2.97   3.63':>13} {'2.97   3.63':>13} | {'':>19} {'':>19} |"
        f" {'2.97  3.63':>11} {'2.97  3.63':>11} {'dB':>6} | {'slow max':>8}",
    ]
    order = list(dict.fromkeys((row["network"], row["vce1_set"]) for row in results))
    for stabiliser, split in order:
        lines += ["", f"network {stabiliser}, " + ("VBB held at 2.08 V" if float(split) == 0 else f"VCE1 {split} V")]
        for current in dict.fromkeys(row["ic"] for row in results):
            chosen = [row for row in results if (row["network"], row["vce1_set"], row["ic"]) == (stabiliser, split, current)]
            if not chosen:
                continue

            def at(corner, vdd, key):
                found = [row for row in chosen if row["corner"] == corner and float(row["vdd"]) == vdd]
                return float(found[0][key]) if found else float("nan")

            def worst(key):
                row = min(chosen, key=lambda row: float(row[key]))
                return f"{float(row[key]):.3f}@{float(row[key + '_ghz']):.0f}G {SHORT[row['corner']]}{float(row['vdd']):g}"

            if float(split) == 0:
                spread = [float(row["vce1_v"]) for row in chosen]
                split_text = f"{min(spread):.2f}-{max(spread):.2f}"
            else:
                split_text = f"{float(split):.2f}"
            k = [f"{at(corner, vdd, 'k_min'):6.3f}" for corner, vdd in FAST]
            m = [f"{at(corner, vdd, 'mu_min'):6.3f}" for corner, vdd in FAST]
            g = [f"{at(corner, vdd, 'gmax_160_db'):5.2f}" for corner, vdd in SLOW]
            gain = min(float(row["gmax_160_db"]) for row in chosen)
            hottest = max(float(row["dt2_k"]) for row in chosen)
            lines.append(
                f"{current.rstrip('m'):>4} {split_text:>9} | {k[0]} {k[1]} {k[2]} {k[3]} | {m[0]} {m[1]} {m[2]} {m[3]} |"
                f" {worst('k_min'):>19} {worst('mu_min'):>19} | {g[0]} {g[1]} {g[2]} {g[3]} {gain:6.2f} |"
                f" {at('slow', 3.63, 'dt2_k'):4.0f} {hottest:3.0f}"
            )
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Runs the core sp bench over networks, corners and supplies, or tabulates a study.")
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("run")
    study.add_argument("out", type=Path)
    study.add_argument("networks", nargs="+")
    study.add_argument("--corners", default="typ,slow,fast,hbt_fast_res_slow,hbt_slow_res_fast")
    study.add_argument("--currents", default="14m 16m 18m 20m 22m")
    study.add_argument("--splits", default="0 0.9 1.1 1.3 1.35", help="VCE of Q1; 0 holds VBB at 2.08 V")
    study.add_argument("--jobs", type=int, default=JOBS_MOST)
    summary = commands.add_parser("table")
    summary.add_argument("results", type=Path)
    options = parser.parse_args(argv)

    if options.command == "table":
        print(table(options.results))
        return 0

    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    jobs = min(options.jobs, JOBS_MOST)
    known = corners()
    cases = [
        (stabiliser, name, vdd)
        for stabiliser in options.networks
        for name in options.corners.split(",")
        for vdd in SUPPLIES
    ]
    for stabiliser, name, vdd in cases:
        network(stabiliser)
        if name not in known:
            raise SystemExit(f"unknown corner {name}")

    def one(case):
        stabiliser, name, vdd = case
        folder = options.out / stabiliser.replace("=", "_").replace(":", "_") / f"{name}_{vdd}"
        text = deck(known[name], vdd, options.currents, options.splits)
        count = len(options.currents.split()) * len(options.splits.split())
        return rows(run(folder, text, stabiliser), stabiliser, name, vdd, count)

    with ThreadPoolExecutor(jobs) as pool:
        results = [row for found in pool.map(one, cases) for row in found]

    path = save(options.out / "results.csv", results, append=True)
    print(f"{len(results)} rows added to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
