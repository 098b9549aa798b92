"""Each block's shortest bench at the crossed corners of bench/crossed.toml, outside CI.

python3 tools/crossed.py writes doc/crossed_corners.rst from the runs it makes under build/crossed;
with --table-only it writes the page from the runs already there.
"""
import csv
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossed.toml"
CROSSINGS = {
    "ss_cold_high": "ss devices, wcs R and C, 1.32 V, 0 C",
    "ss_hot_low": "ss devices, wcs R and C, 1.08 V, 70 C",
    "ff_hot_low": "ff devices, bcs R and C, 1.08 V, 70 C",
    "ff_cold_high": "ff devices, bcs R and C, 1.32 V, 0 C",
    "ss_bcs": "ss devices, bcs R and C, 1.2 V, 27 C",
    "ff_wcs": "ff devices, wcs R and C, 1.2 V, 27 C",
}
BLOCK_BENCHES = ["startup", "loop", "xdet_delay", "timing", "stretch", "pd"]
TRIM_CROSSINGS = ["ss_bcs", "ff_wcs"]


def rows_by_about():
    names = {}
    for path in ("signoff/cedtick.limits.toml", "signoff/cedtick.toml", CONFIG):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            names[row.get("about", row["name"])] = row["name"]
    return names


def simulate(benches, corner, out):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "2", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    return done.returncode


def results(out, names):
    table = out / "spec/table.md"
    if not table.is_file():
        return [("(no table)", "", "", "", "bench did not run, see the log")]
    found = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{table}: unexpected line {line!r}")
        about, limit, worst, unit, _, _, _, status = cells
        found.append((names.get(about, about), worst, unit, limit, status))
    return found


def main():
    build = ROOT / "build/crossed"
    build.mkdir(parents=True, exist_ok=True)
    jobs = [(BLOCK_BENCHES, corner, build / f"blocks_{corner}") for corner in CROSSINGS]
    jobs += [(["trim"], corner, build / f"trim_{corner}") for corner in TRIM_CROSSINGS]
    if "--table-only" in sys.argv:
        started = datetime.datetime.fromtimestamp(min(out.stat().st_mtime for _, _, out in jobs), datetime.timezone.utc)
        codes = [0] * len(jobs)
    else:
        started = datetime.datetime.now(datetime.timezone.utc)
        with ThreadPoolExecutor(3) as pool:
            codes = list(pool.map(lambda job: simulate(*job), jobs))
    names = rows_by_about()

    lines = ["Crossed corners", "===============", "",
             "Each block's shortest bench was run once at the crossings of process, passives, supply and temperature "
             "that the three sign-off corners leave out. The runs are not part of CI. "
             f"This page is written by ``python3 tools/crossed.py`` from its runs of {started:%Y-%m-%d %H:%M} UTC "
             "(``signoff sim bench/crossed.toml``, schematic of vi_bias, idac and pd_stretch, and the timing core as "
             "signoff/cedtick.toml gives it, no mismatch). The trim bench ran at the two crossings of passives against "
             "transistors only, where it sets the code range.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - crossing", "     - conditions"]
    for corner, text in CROSSINGS.items():
        lines += [f"   * - {corner}", f"     - {text}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - crossing", "     - benches", "     - row", "     - figure", "     - limit", "     - status"]
    for (benches, corner, out), code in zip(jobs, codes):
        for name, worst, unit, limit, status in results(out, names):
            lines += [f"   * - {corner}", f"     - {', '.join(benches)}", f"     - {name}", f"     - {worst} {unit}".rstrip(),
                      f"     - {limit}", f"     - {status}"]
        if code != 0:
            lines += [f"   * - {corner}", f"     - {', '.join(benches)}", "     - (run)", f"     - exit code {code}", "     - 0",
                      "     - signoff sim failed, see build/crossed"]
    (ROOT / "doc/crossed_corners.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
