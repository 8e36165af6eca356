"""Print, for each bench with mismatch samples, how many of its sample runs
printed no figure.

    python3 tools/sample_figures.py signoff/annec.toml build/signoff/annec/spec

Reads the configuration and the files it includes for the rows that name
samples, and each sample run's log under the sign-off's spec folder. A
run printed a figure when its log holds a line "name = number" for every
figure of those rows on its bench. This is a count for the reader; the
rows themselves are judged by signoff. Exits with status 1 when a bench
named by such a row has no sample runs, or its folder is missing.
"""
import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


def rows(config: Path) -> list:
    data = tomllib.loads(config.read_text())
    found = list(data.get("spec", []))
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(Path(name))
    return found


def main() -> int:
    config, spec = Path(sys.argv[1]), Path(sys.argv[2])
    figures = {}
    for row in rows(config):
        if row.get("samples"):
            bench, name = row["figure"].split(".", 1)
            figures.setdefault(bench, set()).add(name)
    status = 0
    for bench in sorted(figures):
        folder = spec / bench
        runs = sorted(path for path in folder.glob("*_sample_*") if path.is_dir()) if folder.is_dir() else []
        if not runs:
            print(f"samples: {bench} has no sample runs under {folder}")
            status = 1
            continue
        missing = []
        for run in runs:
            log = run / "run.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            if not all(re.search(rf"^{re.escape(name)}\s*=\s*{NUMBER}\s*$", text, re.M)
                       for name in figures[bench]):
                missing.append(run.name)
        names = ", ".join(missing) if missing else "none"
        print(f"samples: {bench}: {len(missing)} of {len(runs)} sample runs printed no figure ({names})")
    return status


if __name__ == "__main__":
    sys.exit(main())
