import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from juro.rf import figures, read_sp

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
from study import corners, replaced, run, save  # noqa: E402

DECK = HERE / "sp_bias.sp"
CELL = ROOT / "build" / "spice" / "juro_bias.spice"
SEARCH = ROOT / "benches" / "bias" / "trim_search.inc"
TARGET = ".csparam target=17m"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SUPPLIES = (2.97, 3.3, 3.63)
JOBS_MOST = 6


def deck(corner: dict, vdd: float) -> str:
    process = corner["process"]
    return replaced(DECK, {
        ".lib cornerHBT.lib hbt_typ": f".lib cornerHBT.lib hbt_{corner['hbt']}",
        ".lib cornerMOShv.lib mos_tt": f".lib cornerMOShv.lib mos_{process}",
        ".lib cornerMOSlv.lib mos_tt": f".lib cornerMOSlv.lib mos_{process}",
        ".lib cornerRES.lib res_typ": f".lib cornerRES.lib res_{corner['res']}",
        ".lib cornerCAP.lib cap_typ": f".lib cornerCAP.lib cap_{corner['cap']}",
        ".param vdd=3.3\n": f".param vdd={vdd}\n",
        ".csparam corner_temp=27": f".csparam corner_temp={corner['temp']}",
    })


def one(folder: Path, text: str, stabiliser: str, target: str) -> dict:
    # the bias benches' trim search, aimed at this target instead of the cell's own
    files = {"juro_bias.spice": CELL.read_text(), "trim_search.inc": replaced(SEARCH, {TARGET: f".csparam target={target}"})}
    run(folder, text, stabiliser, files)
    found = {name: float(number) for name, number in FIGURE.findall((folder / "run.log").read_text())}
    for name in ("trim_code", "ic27_ma", "ic_ma", "vce1_v", "dt2_k"):
        if name not in found:
            raise RuntimeError(f"{folder}: no {name} in run.log")
    found.update(figures(*read_sp(folder / "sp.raw")))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Core sp bench fed by juro_bias, trimmed to each target at 27 C by its DAC.")
    parser.add_argument("out", type=Path)
    parser.add_argument("network")
    parser.add_argument("--targets", default="14m 16m 18m 20m")
    parser.add_argument("--corners", default="typ,slow,fast,hbt_fast_res_slow,hbt_slow_res_fast")
    options = parser.parse_args(argv)

    known = corners()
    cases = [(target, name, vdd) for target in options.targets.split() for name in options.corners.split(",") for vdd in SUPPLIES]

    def run(case):
        target, name, vdd = case
        folder = options.out / f"{target}_{name}_{vdd}"
        row = {"target": target, "corner": name, "vdd": vdd}
        row.update(one(folder, deck(known[name], vdd), options.network, target))
        return row

    with ThreadPoolExecutor(JOBS_MOST) as pool:
        rows = list(pool.map(run, cases))
    print(f"{len(rows)} rows in {save(options.out / 'results.csv', rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
