"""Large-signal sweep tables"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna_meas import largesignal  # noqa: E402

CONFIG = "sweeps/lna.toml"
RUNS = Path("build/sweeps")
CORNERS = ("tt", "fast_cold")
BENCHES = ("twotone", "onetone")
POWERS = list(range(-40, 1, 2))
CHUNKS = 3
PARALLEL = 3
VCE_LIMIT = 1.6

# the power that the source delivers must be the one that the sweep set
PIN_TOLERANCE_DB = 0.05

# bias drift allowed between the last two windows
SETTLE_IDD_PCT = 0.5
SETTLE_POUT_DB = 0.05

FIGURES = {
    "twotone": (
        "pin_dbm", "pout_dbm", "im3_dbm", "gain_db", "idd_ma",
        "vce_q1_peak_v", "vce_q2_peak_v", "settle_idd_pct", "settle_pout_db",
    ),
    "onetone": (
        "pin_dbm", "pout_dbm", "gain_db", "idd_ma",
        "vce_q1_peak_v", "vce_q2_peak_v", "settle_idd_pct", "settle_pout_db",
    ),
}
COLUMNS = (
    "pin_dbm", "pout_dbm", "im3_dbm", "gain_db", "idd_ma", "vce_q1_peak_v", "vce_q2_peak_v",
    "pout_1tone_dbm", "gain_1tone_db", "idd_1tone_ma", "vce_peak_1tone_v",
    "settle_idd_pct", "settle_pout_db",
)
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
PRINTED = re.compile(r"^[a-z0-9_]+=\S+(, [a-z0-9_]+=\S+)*$")


class RunFailed(Exception):
    pass


def jobs():
    """Split each bench and corner into interleaved chunks of the power sweep."""
    result = []
    for corner in CORNERS:
        for bench in BENCHES:
            for chunk in range(CHUNKS):
                powers = POWERS[chunk::CHUNKS]
                result.append((bench, corner, chunk + 1, powers))
    return result


def out_folder(bench, corner, chunk):
    return RUNS / f"{bench}_{corner}_{chunk}"


def command(bench, corner, chunk, powers):
    at = "pin_dbm=" + ",".join(str(power) for power in powers)
    return [
        "signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner,
        "--at", at, "--out", str(out_folder(bench, corner, chunk)),
    ]


def run_job(job):
    bench, corner, chunk, powers = job
    log = ROOT / RUNS / "logs" / f"{bench}_{corner}_{chunk}.log"
    print(f"run {bench} at {corner}, pin_dbm {', '.join(map(str, powers))}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(
            command(*job), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT
        ).returncode
    print(f"done {bench} at {corner} chunk {chunk} in {time.monotonic() - start:.0f} s"
          f" (signoff exit {status})", flush=True)


def read_figures(path):
    """Return the figures of a post.log, which must hold nothing else."""
    if not path.is_file():
        raise RunFailed(f"no {path.name} in {path.parent}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise RunFailed(f"{path}: line {number} is not 'name = number': {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunFailed(f"{path}: line {number} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise RunFailed(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def check_cells(path):
    """Fail unless the run simulated the extracted core and the output match."""
    if not path.is_file():
        raise RunFailed(f"no {path.name} in {path.parent}")
    text = path.read_text()
    if "* lna_core, extracted by Magic" not in text:
        raise RunFailed(f"{path}: lna_core is not the netlist extracted by Magic")
    if ".subckt output_match " not in text:
        raise RunFailed(f"{path}: no output_match")


def collect(bench, corner, chunk, powers):
    """Return {power: figures or RunFailed} for one chunk's runs."""
    folder = ROOT / out_folder(bench, corner, chunk)
    log = ROOT / RUNS / "logs" / f"{bench}_{corner}_{chunk}.log"
    lines = {}
    pattern = re.compile(rf"^{bench} {corner} pin_dbm=(\S+): (.*)$")
    if log.is_file():
        for line in log.read_text().splitlines():
            match = pattern.match(line)
            if match:
                lines[float(match.group(1))] = (match.group(1), match.group(2))

    results = {}
    for power in powers:
        try:
            if power not in lines:
                raise RunFailed(f"no result for pin_dbm={power} in {log}")
            text, summary = lines[power]
            if not PRINTED.match(summary):
                raise RunFailed(summary)
            run = folder / "spec" / bench / f"{corner}_pin_dbm_{text}"
            check_cells(run / "cells.spice")
            figures = read_figures(run / "post.log")
            missing = [name for name in FIGURES[bench] if name not in figures]
            if missing:
                raise RunFailed(f"{run / 'post.log'} has no {', '.join(missing)}")
            if abs(figures["pin_dbm"] - power) > PIN_TOLERANCE_DB:
                raise RunFailed(
                    f"the source delivers {figures['pin_dbm']:.3f} dBm a tone,"
                    f" not the {power} dBm that the sweep set"
                )
            results[power] = figures
        except RunFailed as error:
            results[power] = error
    return results


def number(value, digits):
    return f"{value:.{digits}f}"


def row_text(power, twotone, onetone):
    # a failed run makes the whole row a miss, with the reason in as many
    # fields as the header has
    reasons = [
        f"{bench}: {run}" for bench, run in (("twotone", twotone), ("onetone", onetone))
        if isinstance(run, RunFailed)
    ]
    if reasons:
        words = [f"{power:d}", "failed", *" ".join(reasons).split()]
        if len(words) > len(COLUMNS):
            words = words[: len(COLUMNS) - 1] + ["..."]
        return " ".join(words)

    cells = [
        f"{power:d}",
        number(twotone["pout_dbm"], 3), number(twotone["im3_dbm"], 3),
        number(twotone["gain_db"], 3), number(twotone["idd_ma"], 4),
        number(twotone["vce_q1_peak_v"], 4), number(twotone["vce_q2_peak_v"], 4),
        number(onetone["pout_dbm"], 3), number(onetone["gain_db"], 3),
        number(onetone["idd_ma"], 4),
        number(max(onetone["vce_q1_peak_v"], onetone["vce_q2_peak_v"]), 4),
        f"{max(twotone['settle_idd_pct'], onetone['settle_idd_pct']):.2e}",
        f"{max(twotone['settle_pout_db'], onetone['settle_pout_db']):.2e}",
    ]
    return "  ".join(cells)


def summary_value(function, *arguments):
    try:
        value = function(*arguments)
    except largesignal.SweepError as error:
        return f"failed: {error}"
    return value if isinstance(value, str) else f"{value:.2f}"


def summaries(twotone, onetone):
    """Return the summary lines of one corner's table, and whether all could be read."""
    def series(results, name):
        return [
            (power, None if isinstance(run, RunFailed) else run[name])
            for power, run in sorted(results.items())
        ]

    def peaks(results):
        return [
            (power, None if isinstance(run, RunFailed)
             else max(run["vce_q1_peak_v"], run["vce_q2_peak_v"]))
            for power, run in sorted(results.items())
        ]

    p1db = summary_value(largesignal.compression_point, series(onetone, "gain_db"))
    safe = summary_value(largesignal.safe_input_power, peaks(twotone), VCE_LIMIT)
    safe_1tone = summary_value(largesignal.safe_input_power, peaks(onetone), VCE_LIMIT)

    # add the compressed gain to the input P1dB
    lowest = onetone[POWERS[0]]
    if p1db == largesignal.ABOVE:
        op1db = p1db
    elif isinstance(lowest, RunFailed) or p1db.startswith("failed"):
        op1db = f"failed: needs the input P1dB and the gain at {POWERS[0]} dBm"
    else:
        op1db = f"{float(p1db) + lowest['gain_db'] - 1.0:.2f}"

    # read the peak and the current at the highest input power

    top = twotone[POWERS[-1]]
    if isinstance(top, RunFailed):
        peak_top, device, idd_top = (f"failed: {top}",) * 3
    else:
        q1, q2 = top["vce_q1_peak_v"], top["vce_q2_peak_v"]
        peak_top = f"{max(q1, q2):.3f}"
        device = "Q2" if q2 >= q1 else "Q1"
        idd_top = f"{top['idd_ma']:.2f}"

    # check that every run had settled
    settled = [run for results in (twotone, onetone) for run in results.values()
               if not isinstance(run, RunFailed)]
    idd_drift = max((run["settle_idd_pct"] for run in settled), default=math.nan)
    pout_drift = max((run["settle_pout_db"] for run in settled), default=math.nan)
    is_settled = idd_drift <= SETTLE_IDD_PCT and pout_drift <= SETTLE_POUT_DB

    lines = [
        f"# input_p1db_dbm = {p1db}",
        f"# output_p1db_dbm = {op1db}",
        f"# pin_max_vce_1v6_dbm = {safe}",
        f"# pin_max_vce_1v6_1tone_dbm = {safe_1tone}",
        f"# vce_peak_0dbm_v = {peak_top}",
        f"# vce_peak_0dbm_device = {device}",
        f"# idd_0dbm_ma = {idd_top}",
        f"# settle_idd_pct_max = {idd_drift:.2e}",
        f"# settle_pout_db_max = {pout_drift:.2e}",
        f"# settled = {'yes' if is_settled else 'no'}",
    ]
    values = [p1db, op1db, safe, safe_1tone, peak_top]
    complete = not any(value.startswith("failed") for value in values) and is_settled
    return lines, complete


def corner_words(corner):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for entry in config["corner"]:
        if entry["name"] == corner:
            words = [f"process {entry['process']}", f"{entry['vdd']:g} V", f"{entry['temp']:g} C"]
            words += [f"{key} {entry[key]}" for key in ("res", "cap", "hbt") if key in entry]
            return f"{corner} ({', '.join(words)})"
    raise SystemExit(f"{CONFIG}: no corner {corner}")


def write_table(corner, results):
    twotone = {}
    onetone = {}
    commands = []
    for (bench, job_corner, chunk, powers), runs in results:
        if job_corner != corner:
            continue
        (twotone if bench == "twotone" else onetone).update(runs)
        commands.append(" ".join(command(bench, job_corner, chunk, powers)))

    rows = [row_text(power, twotone[power], onetone[power]) for power in POWERS]
    lines, complete = summaries(twotone, onetone)
    failed = sum(
        isinstance(run, RunFailed) for results in (twotone, onetone) for run in results.values()
    )

    header = [
        "# Written by sweeps/large_signal.py from the runs below.",
        f"# Corner {corner_words(corner)}.",
        "# Figures come from the transistors, with lna_core extracted by Magic and",
        "# output_match simulated from its schematic.",
        *[f"#   {line}" for line in commands],
        "# Each run lasts 500 ns and is measured over its last two 25 ns windows. The",
        "# source of every run is measured too, and must deliver pin_dbm within",
        f"# {PIN_TOLERANCE_DB:g} dB.",
        "# Two-tone columns: 1.60 and 1.64 GHz, pin_dbm available in each tone from 50 ohm,",
        "# pout_dbm the mean of the two tones at RFOUT, im3_dbm the larger product, and",
        "# gain_db their difference. idd_ma is the mean supply current, and the peaks",
        "# are the largest v(cx)-v(e1) (Q1) and v(c2)-v(cx) (Q2) in the windows.",
        "# The 1tone columns hold one tone of pin_dbm at 1.6 GHz, with the larger peak",
        "# of Q1 and Q2.",
        "# settle_idd_pct and settle_pout_db give the larger change of either run between",
        "# its last two windows, and a run has settled within"
        f" {SETTLE_IDD_PCT:g}% and {SETTLE_POUT_DB:g} dB.",
        "# A row with a failed run reads 'failed' and its reason, which is given in full",
        "# below if the row has too few fields for it.",
        "# input_p1db_dbm is read from the single-tone gain against that at the lowest",
        "# input power. pin_max_vce_1v6_dbm is the power per tone where a peak VCE first",
        f"# passes {VCE_LIMIT:g} V with two tones, and pin_max_vce_1v6_1tone_dbm the same with",
        "# one. Both are interpolated linearly between rows.",
        f"# {failed} of {2 * len(POWERS)} runs failed.",
    ]
    for results, bench in ((twotone, "twotone"), (onetone, "onetone")):
        for power, run in sorted(results.items()):
            if isinstance(run, RunFailed):
                header.append(f"# {bench} at {power} dBm failed: {run}")
    path = ROOT / "sweeps" / f"large_signal_{corner}.txt"
    path.write_text("\n".join(header + [" ".join(COLUMNS)] + rows + lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}: {failed} failed runs", flush=True)
    for line in lines:
        print(f"  {corner} {line[2:]}")
    return failed == 0 and complete


def main():
    parser = argparse.ArgumentParser(description="Run the large-signal sweeps and write their tables.")
    parser.add_argument(
        "--tables-only", action="store_true", help="write the tables from the runs in build/sweeps"
    )
    arguments = parser.parse_args()

    # run three signoff sims at a time
    start = time.monotonic()
    all_jobs = jobs()
    if not arguments.tables_only:
        (ROOT / RUNS / "logs").mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            list(pool.map(run_job, all_jobs))
        print(f"runs took {(time.monotonic() - start) / 60:.1f} min", flush=True)

    # read every run, then write one table a corner
    results = [(job, collect(*job)) for job in all_jobs]
    complete = [write_table(corner, results) for corner in CORNERS]
    return 0 if all(complete) else 1


if __name__ == "__main__":
    sys.exit(main())
