#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd_mismatch.py    Table of THD with each sample's own trim
# ----------------------------------------------------------------------
import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = [1, 2, 3, 4]
LIMIT_DB = -40.0

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
MESSAGE = re.compile(r"^(\w+): (.+)$")
MARKER = re.compile(r"^thd_trimmed: gain code (\d+)$")
SEED = re.compile(r"(?m)^\.option\b.*\bseed=(\d+)")
SAMPLE = re.compile(r"_sample_(\d+)$")


class RecordError(Exception):
    pass


def number(name, text, where):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{where}: {name} = {text} is not a number")


def read_sample(folder):
    """Trim, offsets and THD of one sample's run, with the messages that
    explain any code without a figure."""
    match = SAMPLE.search(folder.name)
    if not match:
        raise RecordError(f"{folder} is not a sample's run folder")
    sample = {"sample": int(match.group(1)), "seed": None, "trim": None, "trim_mv": None,
              "thd": {}, "offset": {}, "why": {}, "messages": []}
    deck = folder / "run.sp"
    if deck.exists():
        seed = SEED.search(deck.read_text())
        sample["seed"] = int(seed.group(1)) if seed else None
    log = folder / "run.log"
    if not log.exists():
        sample["messages"].append("no run log")
        return sample

    code = None
    for line in log.read_text(errors="replace").splitlines():
        marker = MARKER.match(line)
        if marker:
            code = int(marker.group(1))
            continue
        figure = FIGURE.match(line)
        if figure:
            name, value = figure.group(1), figure.group(2)
            where = f"{log}"
            if name == "trim_code":
                sample["trim"] = int(number(name, value, where))
            elif name == "trim_mv":
                sample["trim_mv"] = number(name, value, where)
            elif re.fullmatch(r"thd_db_\d", name):
                sample["thd"][int(name[-1])] = number(name, value, where)
            elif re.fullmatch(r"offset_mv_\d", name):
                sample["offset"][int(name[-1])] = number(name, value, where)
            continue
        message = MESSAGE.match(line)
        if message and message.group(1) in ("thd_trimmed", "recording", "opcheck", "latchcheck",
                                             "searchcheck", "thd"):
            if code is None:
                sample["messages"].append(line)
            else:
                sample["why"].setdefault(code, []).append(line)
        elif line.startswith("Error"):
            (sample["why"].setdefault(code, []) if code else sample["messages"]).append(line.strip())
    return sample


def read_samples(runs):
    folders = sorted((folder for folder in Path(runs).glob("*_sample_*") if folder.is_dir()),
                     key=lambda folder: int(SAMPLE.search(folder.name).group(1)))
    if not folders:
        raise RecordError(f"{runs} holds no sample's run folder")
    return [read_sample(folder) for folder in folders]


def missed(value):
    return not (value <= LIMIT_DB)


def table(samples, command, stamp, cpu_s=None):
    lines = [f"# Written by {command} (records/thd_mismatch.py from the runs of records/thd_trimmed.sp), {stamp}",
             "# THD in dB at 1 kHz and 1 Vpp differential output at tt, each mismatch sample with the trim",
             f"# that its own calibration found in the same run; limit {LIMIT_DB:g} dB"]
    if cpu_s is not None:
        lines.append(f"# CPU time of the simulations: {cpu_s:.0f} s")
    lines.append("sample  seed  trim  trim_mV  " + "  ".join(f"code{code:d}" for code in CODES) + "   worst")
    notes = []
    for sample in samples:
        cells = []
        for code in CODES:
            value = sample["thd"].get(code)
            cells.append(f"{value:5.1f}" if value is not None else "    -")
        found = [sample["thd"][code] for code in CODES if code in sample["thd"]]
        worst = max(found, key=lambda value: math.inf if math.isnan(value) else value) if found else None
        seed = f"{sample['seed']:4d}" if sample["seed"] is not None else "   -"
        trim = f"{sample['trim']:4d}" if sample["trim"] is not None else "   -"
        trim_mv = f"{sample['trim_mv']:7.2f}" if sample["trim_mv"] is not None else "      -"
        worst_text = f"{worst:6.1f}" if worst is not None and len(found) == len(CODES) else "     -"
        lines.append(f"{sample['sample']:6d}  {seed}  {trim}  {trim_mv}  " + "  ".join(cells)
                     + f"  {worst_text}")

        for code in CODES:
            value = sample["thd"].get(code)
            if value is not None and missed(value):
                notes.append(f"# miss: sample {sample['sample']} code {code} at {value:.1f} dB, "
                             f"{value - LIMIT_DB:.1f} dB over the limit")
            elif value is None:
                why = "; ".join(sample["why"].get(code, []) or sample["messages"]) or "no figure printed"
                notes.append(f"# miss: sample {sample['sample']} code {code} gave no THD ({why})")

    lines.append("# output offset in mV after the trim, at each code")
    lines.append("sample  " + "  ".join(f"  code{code:d}" for code in CODES))
    for sample in samples:
        cells = [f"{sample['offset'][code]:7.2f}" if code in sample["offset"] else "      -" for code in CODES]
        lines.append(f"{sample['sample']:6d}  " + "  ".join(cells))
    lines += notes or ["# every sample within the limit at every code"]
    return lines


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def read_cpu(path):
    """User and system seconds from the last line of /usr/bin/time -f '%U %S'."""
    fields = Path(path).read_text().split("\n")
    last = [line for line in fields if line.strip()][-1].split()
    if len(last) != 2:
        raise RecordError(f"{path} does not end in 'user system'")
    return sum(number("cpu", value, str(path)) for value in last)


def main(argv):
    parser = argparse.ArgumentParser(description="table of THD with each sample's own trim")
    parser.add_argument("runs", help="the bench's folder of sample runs (spec/thd_trimmed)")
    parser.add_argument("table", help="text table to write")
    parser.add_argument("--cpu", help="/usr/bin/time output of the simulation")
    parser.add_argument("--command", default="make thd-mismatch", help="command named in the header")
    args = parser.parse_args(argv)
    try:
        samples = read_samples(args.runs)
        cpu_s = read_cpu(args.cpu) if args.cpu else None
    except (RecordError, OSError, IndexError) as error:
        print(f"thd_mismatch: {error}", file=sys.stderr)
        return 1
    stamp = f"commit {commit()}, {datetime.date.today():%Y-%m-%d}"
    lines = table(samples, args.command, stamp, cpu_s)
    Path(args.table).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
