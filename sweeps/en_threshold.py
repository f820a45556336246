"""EN threshold table"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

from large_signal import CONFIG, RunFailed, check_cells, corner_words, read_figures  # noqa: E402

RUNS = Path("build/sweeps")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
BENCH = "en_threshold"
VIEWS = ("extracted", "schematic")
TABLE = ROOT / "sweeps" / "en_threshold.txt"
PARALLEL = 2
EXTRACTED_FIGURES = (
    "vil_v", "vih_v", "en_switch_v", "idd_off_ua", "idd_on_ma", "idd_en_ma", "idd_en_excess_ua",
    "check_error_pct",
)
COLUMNS = (
    "corner", "vil_v", "vih_v", "en_switch_v", "idd_off_ua", "idd_on_ma", "idd_1v2_ma",
    "excess_1v2_ua", "inverter_1v2_ua", "check_error_pct",
)
PRINTED = re.compile(r"^[a-z0-9_]+=\S+(, [a-z0-9_]+=\S+)*$")


def out_folder(corner, view):
    return RUNS / f"{BENCH}_{corner}_{view}"


def log_path(corner, view):
    return ROOT / RUNS / "logs" / f"{BENCH}_{corner}_{view}.log"


def command(corner, view):
    words = ["signoff", "sim", "-j", "1", CONFIG, BENCH, "--corner", corner]
    if view == "schematic":
        words += ["--schematic", "--at", "inverter=1"]
    return words + ["--out", str(out_folder(corner, view))]


def run_job(job):
    print(f"run {BENCH} at {job[0]} on the {job[1]}", flush=True)
    with open(log_path(*job), "w") as handle:
        status = subprocess.run(command(*job), cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    print(f"done {BENCH} at {job[0]} on the {job[1]} (signoff exit {status})", flush=True)


def collect(corner, view):
    """Return the figures of one run, or RunFailed with the reason."""
    try:
        log = log_path(corner, view)
        if not log.is_file():
            raise RunFailed(f"no log {log}")
        pattern = re.compile(rf"^{BENCH} {corner}( inverter=\S+)?: (.*)$")
        lines = [match for match in map(pattern.match, log.read_text().splitlines()) if match]
        if len(lines) != 1:
            raise RunFailed(f"{len(lines)} results of {BENCH} at {corner} in {log}, expected 1")
        if not PRINTED.match(lines[0].group(2)):
            raise RunFailed(lines[0].group(2))
        runs = sorted((ROOT / out_folder(corner, view) / "spec" / BENCH).glob(f"{corner}*"))
        if len(runs) != 1:
            raise RunFailed(f"{len(runs)} run folders in {out_folder(corner, view)}, expected 1")
        if view == "extracted":
            check_cells(runs[0] / "cells.spice")
        figures = read_figures(runs[0] / "post.log")
        needed = EXTRACTED_FIGURES if view == "extracted" else ("inverter_ua",)
        missing = [name for name in needed if name not in figures]
        if missing:
            raise RunFailed(f"{runs[0] / 'post.log'} has no {', '.join(missing)}")
        return figures
    except RunFailed as error:
        return error


def row_text(corner, extracted, schematic):
    reasons = [f"{view}: {run}" for view, run in (("extracted", extracted), ("schematic", schematic))
               if isinstance(run, RunFailed)]
    if reasons:
        words = [corner, "failed", *" ".join(reasons).split()]
        if len(words) > len(COLUMNS):
            words = words[: len(COLUMNS) - 1] + ["..."]
        return " ".join(words)
    return "  ".join([
        corner,
        f"{extracted['vil_v']:.3f}", f"{extracted['vih_v']:.3f}", f"{extracted['en_switch_v']:.3f}",
        f"{extracted['idd_off_ua']:.4f}", f"{extracted['idd_on_ma']:.4f}",
        f"{extracted['idd_en_ma']:.4f}", f"{extracted['idd_en_excess_ua']:.3f}",
        f"{schematic['inverter_ua']:.3f}", f"{extracted['check_error_pct']:.2e}",
    ])


def write_table(results):
    failed = sum(isinstance(run, RunFailed) for run in results.values())
    header = [
        "# Written by sweeps/en_threshold.py from the runs",
        *[f"#   {' '.join(command(corner, view))}" for corner in CORNERS for view in VIEWS],
        "# Corners:",
        *[f"#   {corner_words(corner)}" for corner in CORNERS],
        "# EN is swept by a DC sweep from 0 V to the corner's supply in 5 mV steps, through",
        "# the bench's 1 kohm driver, at code 0 and with no RF. Every figure but",
        "# inverter_1v2_ua comes from lna_core and output_match extracted by Magic.",
        "# vil_v is the highest EN level up to which the supply current stays within 1% of",
        "# its on-off span above its value at EN = 0 V (idd_off_ua), and vih_v the lowest",
        "# level from which it stays within 1% of the span of its value at EN = VCC",
        "# (idd_on_ma). Both are interpolated linearly between points. en_switch_v is where",
        "# the EN inverter's output (ENB) crosses half the supply.",
        "# idd_1v2_ma is the supply current with EN held at 1.2 V, read at the end of a 3 us",
        "# transient, and check_error_pct its distance from the DC sweep at 1.2 V, which",
        "# must stay within 0.5% (a failed operating point would show there).",
        "# excess_1v2_ua is idd_1v2_ma less idd_on_ma. inverter_1v2_ua is the drain current",
        "# of the EN inverter's NMOS at the end of that transient, from the schematic core,",
        "# because the extracted core renumbers its devices. excess_1v2_ua is the same",
        "# current as the extracted core's supply shows it.",
        f"# {failed} of {len(results)} runs failed.",
    ]
    for (corner, view), run in results.items():
        if isinstance(run, RunFailed):
            header.append(f"# {BENCH} at {corner} on the {view} failed: {run}")
    rows = [row_text(corner, results[corner, "extracted"], results[corner, "schematic"])
            for corner in CORNERS]
    TABLE.write_text("\n".join(header + [" ".join(COLUMNS)] + rows) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}: {failed} failed runs", flush=True)
    for row in rows:
        print(f"  {row}")
    return failed == 0


def main():
    parser = argparse.ArgumentParser(description="Sweep EN at every corner and write its table.")
    parser.add_argument("--table-only", action="store_true", help="read the runs in build/sweeps")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="runs at a time")
    arguments = parser.parse_args()
    if arguments.parallel < 1:
        parser.error("--parallel must be at least 1")

    jobs = [(corner, view) for corner in CORNERS for view in VIEWS]
    if not arguments.table_only:
        (ROOT / RUNS / "logs").mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
            list(pool.map(run_job, jobs))
    return 0 if write_table({job: collect(*job) for job in jobs}) else 1


if __name__ == "__main__":
    sys.exit(main())
