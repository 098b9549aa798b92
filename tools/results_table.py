"""Markdown table of the spec rows of signoff runs: python3 tools/results_table.py build/signoff/*/spec/values.csv"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
CONFIGS = ("signoff/cedtick.limits.toml", "signoff/cedtick.toml", "signoff/cedtick_timing.toml")


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "none"


def spec_rows():
    rows = []
    for path in CONFIGS:
        rows += [row | {"project": path != CONFIGS[0]} for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
    return rows


def main(paths):
    if not paths:
        raise SystemExit("no values.csv given")
    found = {}
    for path in paths:
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                # "tt temp=27 vdd=1.2", or "tt, sigma/mean of 30 samples" for a row with a statistic
                corner = record["where"].replace(",", " ").split()[0]
                found.setdefault((record["row"], corner), []).append(record)
    print("| row | limit | unit | tt | slow | fast | from |")
    print("|---|---|---|---|---|---|---|")
    for row in spec_rows():
        cells, sources = [], set()
        for corner in CORNERS:
            records = found.get((row["name"], corner), [])
            if row.get("statistic") and records:
                cells.append(" / ".join(f"{float(record['value']):.4g} ({record['where'].partition(',')[2].strip()})" for record in records))
            elif row.get("samples") and records:
                values = [float(record["value"]) for record in records]
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)")
            elif records:
                cells.append(" / ".join(f"{float(record['value']):.4g}" for record in records))
            else:
                # a row with samples and no corners runs at the typical corner alone
                only = row.get("corners") or (["tt"] if row.get("samples") else None)
                cells.append("not run" if only and corner not in only else "no value")
            sources.update(record["netlist"] for record in records)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (project)" if row["project"] else "")
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {', '.join(sorted(sources)) or '-'} |")


if __name__ == "__main__":
    main(sys.argv[1:])
