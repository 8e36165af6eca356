#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings.py    Shortest bench of each block at the crossings
# ----------------------------------------------------------------------
"""Run each block's shortest bench at the crossing corners, judge its rows
against the specification's limits and write doc/crossings.rst."""
import csv
import datetime
import math
import pathlib
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/annec_crossings.toml"
LIMITS = ROOT / "signoff" / "annec.limits.toml"
OUT = ROOT / "build" / "crossings"
PAGE = ROOT / "doc" / "crossings.rst"

# ----------------------------------------------------------------------
# Blocks and crossings
# ----------------------------------------------------------------------
BLOCKS = [
    ("LNA",        "passband",   ["band_low", "band_high"]),
    ("VGA",        "gain_steps", ["gain_step1", "gain_step2", "gain_step3", "gain_step4", "gain_step5"]),
    ("DAC",        "dac_range",  ["dac_range"]),
    ("Comparator", "comparator", ["comparator_offset"]),
    ("Bias",       "startup",    ["startup"]),
]

CROSSINGS = [
    ("cross_slow_cold",    "ss, 1.71 V, 0 C, typical passives"),
    ("cross_fast_hot_low", "ff, 1.71 V, 70 C, typical passives"),
    ("cross_slow_rc_low",  "ss, 1.71 V, 0 C, resistors and capacitors low"),
    ("cross_fast_rc_high", "ff, 1.89 V, 70 C, resistors and capacitors high"),
]

PARALLEL = 2


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------
# Limits and judgement
# ----------------------------------------------------------------------
def load_limits(path=LIMITS):
    with open(path, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return {spec["name"]: spec for spec in specs}


def parse_value(text):
    """A figure as printed, or None when it is missing or not a finite number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def margin(value, spec):
    """Distance to the nearer limit, as a fraction of that limit; negative
    when a limit is missed and minus infinity without a figure."""
    if value is None:
        return -math.inf
    margins = []
    if "min" in spec:
        margins.append((value - spec["min"]) / (abs(spec["min"]) or 1))
    if "max" in spec:
        margins.append((spec["max"] - value) / (abs(spec["max"]) or 1))
    if not margins:
        raise CrossingError(f"row {spec['name']} has no limit")
    return min(margins)


def is_met(value, spec):
    return margin(value, spec) >= 0


def expected_count(spec):
    """Values that one corner gives a row: one for each combination of its
    at lists, and one statistic over all samples."""
    count = 1
    for points in spec.get("at", {}).values():
        count *= len(points) if isinstance(points, list) else 1
    return count


def worst(values, spec):
    """The value of a row nearest to (or furthest past) its limit, from its
    values by condition (signoff lists each printed copy). A row with a
    condition that printed no figure is worst at None."""
    found = [value for copies in values.values() for value in copies]
    if len(values) != expected_count(spec) or not found or None in found:
        return None
    return min(found, key=lambda value: margin(value, spec))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    text = ", ".join(parts)
    return f"{spec['statistic']} {text}" if spec.get("statistic") else text


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def command(bench, corner, out):
    return ["signoff", "sim", "-j", "1", "--out", str(out), CONFIG, bench, "--corner", corner]


def read_values(path, rows):
    """Values of the wanted rows in a signoff values.csv, by row name and
    then by condition (the where column)."""
    values = {row: {} for row in rows}
    if not path.exists():
        return values
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") in values:
                copies = values[record["row"]].setdefault(record.get("where"), [])
                copies.append(parse_value(record.get("value")))
    return values


def run_one(bench, corner, rows):
    out = OUT / f"{bench}.{corner}"
    done = subprocess.run(command(bench, corner, out), cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}.{corner}.log").write_text(done.stdout + done.stderr)
    return read_values(out / "spec" / "values.csv", rows)


def judge_block(rows, values, limits):
    """The worst row of a block at one crossing: (row, value, met)."""
    results = []
    for row in rows:
        value = worst(values.get(row, {}), limits[row])
        results.append((margin(value, limits[row]), row, value))
    _, row, value = min(results, key=lambda item: item[0])
    return row, value, is_met(value, limits[row])


# ----------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------
def figure_text(value, spec):
    if value is None:
        return "no figure"
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return f"{value:.4g}{unit}"


def write_page(results, limits, run_line, path=PAGE):
    lines = [
        "Crossings",
        "=========",
        "",
        "The sign-off corners hold the transistor corner, supply and passives",
        "together. The crossings below are taken outside continuous",
        "integration, with the shortest bench of each block, to find a block",
        "that stops working where the specification's ranges cross.",
        "",
        "1. Crossing corners",
        "-------------------",
        "",
        "Each crossing is a corner of ``crossings/annec_crossings.toml``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Conditions",
    ]
    for corner, about in CROSSINGS:
        lines += [f"   * - {corner}", f"     - {about}"]
    lines += [
        "",
        "2. Results",
        "----------",
        "",
        "The table below gives, for each block and crossing, the row of the",
        "block's bench with the least margin. A bench that printed no figure",
        "is a miss.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Bench",
        "     - Crossing",
        "     - Row",
        "     - Figure",
        "     - Limit",
        "     - Result",
    ]
    for block, bench, corner, row, value, met in results:
        spec = limits[row]
        lines += [f"   * - {block}", f"     - {bench}", f"     - {corner}", f"     - {row}",
                  f"     - {figure_text(value, spec)}", f"     - {limit_text(spec)}",
                  f"     - {'met' if met else 'missed'}"]
    lines += ["", run_line, ""]
    path.write_text("\n".join(lines))


def run_line():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with local changes"
    date = datetime.date.today().isoformat()
    return (f"Run of {date} on commit {commit} by ``make crossings``, which calls"
            f" ``signoff sim {CONFIG} BENCH --corner CROSSING`` for each row.")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    limits = load_limits()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(block, bench, rows, corner) for block, bench, rows in BLOCKS for corner, _ in CROSSINGS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = list(pool.map(lambda job: run_one(job[1], job[3], job[2]), jobs))

    results = []
    for (block, bench, rows, corner), values in zip(jobs, runs):
        row, value, met = judge_block(rows, values, limits)
        results.append((block, bench, corner, row, value, met))
        print(f"{block:<11} {corner:<19} {row:<18} {figure_text(value, limits[row]):<14} "
              f"{'met' if met else 'missed'}")
    write_page(results, limits, run_line())
    print(f"wrote {PAGE.relative_to(ROOT)}")
    return 0 if all(result[-1] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
