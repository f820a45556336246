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
CODES = (0, 3)
BENCHES = ("twotone", "onetone")
LOWEST_DBM = -40
STEP_DB = 2

# code 3 compresses about 18 dB higher, so its sweep goes further
HIGHEST_DBM = {0: 0, 3: 10}
PARALLEL = 2
VCE_LIMIT = 1.6
VCB_LIMIT = 5.1

# the power that the source delivers must be the one that the sweep set
PIN_TOLERANCE_DB = 0.05

# bias drift allowed between the last two windows
SETTLE_IDD_PCT = 0.5
SETTLE_POUT_DB = 0.05

JUNCTIONS = (
    "vce_q1_peak_v", "vce_q2_peak_v", "vce_qd_peak_v", "vcb_q2_peak_v", "vcb_qd_peak_v",
    "vcb_qd_min_v", "dump_mean_v", "dump_peak_v", "dump_min_v",
)
FIGURES = {
    "twotone": (
        "pin_dbm", "pout_dbm", "im3_dbm", "gain_db", "idd_ma", *JUNCTIONS,
        "settle_idd_pct", "settle_pout_db",
    ),
    "onetone": (
        "pin_dbm", "pout_dbm", "gain_db", "idd_ma", *JUNCTIONS,
        "settle_idd_pct", "settle_pout_db",
    ),
}
COLUMNS = (
    "pin_dbm", "pout_dbm", "im3_dbm", "gain_db", "idd_ma", "vce_q1_peak_v", "vce_q2_peak_v",
    "vce_qd_peak_v", "vcb_q2_peak_v", "vcb_qd_peak_v", "vcb_qd_min_v", "dump_mean_v",
    "dump_peak_v", "pout_1tone_dbm", "gain_1tone_db", "idd_1tone_ma", "vce_peak_1tone_v",
    "vcb_q2_peak_1tone_v", "vcb_qd_peak_1tone_v", "vcb_qd_min_1tone_v", "dump_mean_1tone_v",
    "dump_peak_1tone_v", "settle_idd_pct", "settle_pout_db",
)
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
PRINTED = re.compile(r"^[a-z0-9_]+=\S+(, [a-z0-9_]+=\S+)*$")
RESULT_LINE = re.compile(r"^(\w+) (\w+) ((?:[a-z_]+=\S+ ?)+): (.*)$")


class RunFailed(Exception):
    pass


def powers(code, lowest=LOWEST_DBM, step=STEP_DB):
    """Return the input powers of one code's sweep, its highest power always included."""
    top = HIGHEST_DBM[code]
    grid = list(range(lowest, top + 1, step))
    if grid[-1] != top:
        grid.append(top)
    return grid


def jobs(lowest=LOWEST_DBM, step=STEP_DB):
    """Return one job a run, the strongest inputs first because they take longest."""
    result = [
        (bench, corner, code, power)
        for corner in CORNERS
        for code in CODES
        for bench in BENCHES
        for power in powers(code, lowest, step)
    ]
    return sorted(result, key=lambda job: -job[3])


def out_folder(bench, corner, code, power):
    return RUNS / f"{bench}_{corner}_code{code}_{power}"


def log_path(bench, corner, code, power):
    return ROOT / RUNS / "logs" / f"{bench}_{corner}_code{code}_{power}.log"


def command(bench, corner, code, power):
    return [
        "signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner,
        "--at", f"code={code}", "--at", f"pin_dbm={power}",
        "--out", str(out_folder(bench, corner, code, power)),
    ]


def run_job(job):
    bench, corner, code, power = job
    print(f"run {bench} at {corner}, code {code}, pin_dbm {power}", flush=True)
    start = time.monotonic()
    with open(log_path(*job), "w") as handle:
        status = subprocess.run(
            command(*job), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT
        ).returncode
    print(f"done {bench} at {corner}, code {code}, pin_dbm {power} in"
          f" {time.monotonic() - start:.0f} s (signoff exit {status})", flush=True)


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
    if "* output_match, extracted by Magic" not in text:
        raise RunFailed(f"{path}: output_match is not the netlist extracted by Magic")


def result_line(log, bench, corner, code, power):
    """Return the run's summary line that signoff printed, checked against the job."""
    if not log.is_file():
        raise RunFailed(f"no log {log}")
    for line in log.read_text().splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        settings = dict(word.split("=") for word in match.group(3).split())
        try:
            if float(settings["code"]) == code and float(settings["pin_dbm"]) == power:
                return match.group(4)
        except (KeyError, ValueError):
            continue
    raise RunFailed(f"no result for code {code} and pin_dbm {power} in {log}")


def collect(bench, corner, code, power):
    """Return the figures of one run, or RunFailed with the reason."""
    folder = ROOT / out_folder(bench, corner, code, power)
    try:
        summary = result_line(log_path(bench, corner, code, power), bench, corner, code, power)
        if not PRINTED.match(summary):
            raise RunFailed(summary)
        runs = sorted((folder / "spec" / bench).glob(f"{corner}_*"))
        if len(runs) != 1:
            raise RunFailed(f"{len(runs)} run folders of {bench} in {folder}, expected 1")
        run = runs[0]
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
        return figures
    except RunFailed as error:
        return error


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

    onetone_vce = max(onetone[name] for name in ("vce_q1_peak_v", "vce_q2_peak_v", "vce_qd_peak_v"))
    cells = [
        f"{power:d}",
        number(twotone["pout_dbm"], 3), number(twotone["im3_dbm"], 3),
        number(twotone["gain_db"], 3), number(twotone["idd_ma"], 4),
        *(number(twotone[name], 4) for name in JUNCTIONS[:-1]),
        number(onetone["pout_dbm"], 3), number(onetone["gain_db"], 3),
        number(onetone["idd_ma"], 4), number(onetone_vce, 4),
        *(number(onetone[name], 4) for name in JUNCTIONS[3:-1]),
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


def series(results, pick):
    """Return (power, value) pairs, value None for a failed run."""
    return [
        (power, None if isinstance(run, RunFailed) else pick(run))
        for power, run in sorted(results.items())
    ]


def vce_peak(run):
    return max(run["vce_q1_peak_v"], run["vce_q2_peak_v"], run["vce_qd_peak_v"])


def extreme(results, name, function):
    """Return the largest or least figure over the runs, naming any that failed."""
    values = [run[name] for runs in results for run in runs.values()
              if not isinstance(run, RunFailed)]
    failed = sum(isinstance(run, RunFailed) for runs in results for run in runs.values())
    if not values:
        return "failed: every run failed"
    text = f"{function(values):.3f}"
    return f"{text} over the runs that converged, {failed} failed" if failed else text


def summaries(twotone, onetone, lowest, top):
    """Return the summary lines of one table, and whether all could be read."""
    p1db = summary_value(largesignal.compression_point, series(onetone, lambda run: run["gain_db"]))
    safe = summary_value(largesignal.safe_input_power, series(twotone, vce_peak), VCE_LIMIT)
    safe_1tone = summary_value(largesignal.safe_input_power, series(onetone, vce_peak), VCE_LIMIT)
    vcb_two = summary_value(
        largesignal.first_crossing,
        series(twotone, lambda run: max(run["vcb_q2_peak_v"], run["vcb_qd_peak_v"])), VCB_LIMIT,
        "peak VCB",
    )
    vcb_one = summary_value(
        largesignal.first_crossing,
        series(onetone, lambda run: max(run["vcb_q2_peak_v"], run["vcb_qd_peak_v"])), VCB_LIMIT,
        "peak VCB",
    )

    # QD's collector-base junction turns forward where its least VCB falls below 0 V
    forward = summary_value(
        largesignal.first_crossing, series(twotone, lambda run: -run["vcb_qd_min_v"]), 0.0,
        "QD's least VCB",
    )
    forward_1tone = summary_value(
        largesignal.first_crossing, series(onetone, lambda run: -run["vcb_qd_min_v"]), 0.0,
        "QD's least VCB",
    )

    # add the compressed gain to the input P1dB
    lowest_run = onetone[lowest]
    if p1db == largesignal.ABOVE:
        op1db = p1db
    elif isinstance(lowest_run, RunFailed) or p1db.startswith("failed"):
        op1db = f"failed: needs the input P1dB and the gain at {lowest} dBm"
    else:
        op1db = f"{float(p1db) + lowest_run['gain_db'] - 1.0:.2f}"

    # read the peaks, DUMP and the current at the highest input power whose two-tone run converged
    converged = [power for power, run in twotone.items() if not isinstance(run, RunFailed)]
    if not converged:
        top_power = peak_top = device = idd_top = dump_top = "failed: every two-tone run failed"
    else:
        top_power = max(converged)
        top_run = twotone[top_power]
        peaks = {
            "Q1": top_run["vce_q1_peak_v"], "Q2": top_run["vce_q2_peak_v"],
            "QD": top_run["vce_qd_peak_v"],
        }
        device = max(peaks, key=peaks.get)
        peak_top = f"{peaks[device]:.3f}"
        idd_top = f"{top_run['idd_ma']:.2f}"
        dump_top = f"{top_run['dump_mean_v']:.3f}"

    # check that every run had settled
    settled = [run for results in (twotone, onetone) for run in results.values()
               if not isinstance(run, RunFailed)]
    idd_drift = max((run["settle_idd_pct"] for run in settled), default=math.nan)
    pout_drift = max((run["settle_pout_db"] for run in settled), default=math.nan)
    is_settled = idd_drift <= SETTLE_IDD_PCT and pout_drift <= SETTLE_POUT_DB

    both = (twotone, onetone)
    values = {
        "input_p1db_dbm": p1db,
        "output_p1db_dbm": op1db,
        "pin_max_vce_1v6_dbm": safe,
        "pin_max_vce_1v6_1tone_dbm": safe_1tone,
        "pin_max_vcb_5v1_dbm": vcb_two,
        "pin_max_vcb_5v1_1tone_dbm": vcb_one,
        "vcb_q2_peak_max_v": extreme(both, "vcb_q2_peak_v", max),
        "vcb_qd_peak_max_v": extreme(both, "vcb_qd_peak_v", max),
        "pin_qd_forward_dbm": forward,
        "pin_qd_forward_1tone_dbm": forward_1tone,
        "vcb_qd_min_v": extreme(both, "vcb_qd_min_v", min),
        "dump_mean_min_v": extreme(both, "dump_mean_v", min),
        "dump_peak_max_v": extreme(both, "dump_peak_v", max),
        "dump_min_v": extreme(both, "dump_min_v", min),
        "top_dbm": str(top_power),
        "vce_peak_top_v": peak_top,
        "vce_peak_top_device": device,
        "dump_mean_top_v": dump_top,
        "idd_top_ma": idd_top,
    }
    lines = [f"# {name} = {value}" for name, value in values.items()]
    lines += [
        f"# settle_idd_pct_max = {idd_drift:.2e}",
        f"# settle_pout_db_max = {pout_drift:.2e}",
        f"# settled = {'yes' if is_settled else 'no'}",
    ]
    complete = (
        not any("failed" in str(value) for value in values.values())
        and top_power == top
        and is_settled
    )
    return lines, complete


def corner_words(corner):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for entry in config["corner"]:
        if entry["name"] == corner:
            words = [f"process {entry['process']}", f"{entry['vdd']:g} V", f"{entry['temp']:g} C"]
            words += [f"{key} {entry[key]}" for key in ("res", "cap", "hbt") if key in entry]
            return f"{corner} ({', '.join(words)})"
    raise SystemExit(f"{CONFIG}: no corner {corner}")


def write_table(corner, code, grid, results):
    twotone = {power: results[("twotone", corner, code, power)] for power in grid}
    onetone = {power: results[("onetone", corner, code, power)] for power in grid}
    rows = [row_text(power, twotone[power], onetone[power]) for power in grid]
    lines, complete = summaries(twotone, onetone, grid[0], grid[-1])
    failed = sum(
        isinstance(run, RunFailed) for results in (twotone, onetone) for run in results.values()
    )
    example = " ".join(command("twotone", corner, code, grid[0]))
    units = {0: 8, 3: 1}[code]

    header = [
        "# Written by sweeps/large_signal.py from the runs below.",
        f"# Corner {corner_words(corner)}, gain code {code} ({units} of the 8 common-base units to C2).",
        "# Figures come from the transistors, with lna_core and output_match extracted by",
        "# Magic. One run a bench and input power:",
        f"#   {example}",
        f"# and the same for onetone, at pin_dbm = {', '.join(str(power) for power in grid)}.",
        "# Each run lasts 500 ns and is measured over its last two 25 ns windows. The",
        "# source of every run is measured too, and must deliver pin_dbm within",
        f"# {PIN_TOLERANCE_DB:g} dB.",
        "# Two-tone columns: 1.60 and 1.64 GHz, pin_dbm available in each tone from 50 ohm,",
        "# pout_dbm the mean of the two tones at RFOUT, im3_dbm the larger product, and",
        "# gain_db their difference. idd_ma is the mean supply current, and the peaks",
        "# are the largest v(cx)-v(e1) (Q1), v(c2)-v(cx) (Q2, the QL units and unit 0) and",
        "# v(dump)-v(cx) (the QD units) in the windows. vcb_q2_peak_v is the largest",
        "# collector-base voltage of unit 0 and the QL units, v(c2) less each unit's base,",
        "# and vcb_qd_peak_v and vcb_qd_min_v the largest and least of the QD units, v(dump)",
        "# less each unit's base. dump_mean_v is DUMP's mean and dump_peak_v its peak.",
        "# The 1tone columns hold one tone of pin_dbm at 1.6 GHz, with the largest VCE peak",
        "# of Q1, Q2 and QD.",
        "# settle_idd_pct and settle_pout_db give the larger change of either run between",
        "# its last two windows, and a run has settled within"
        f" {SETTLE_IDD_PCT:g}% and {SETTLE_POUT_DB:g} dB.",
        "# A row with a failed run reads 'failed' and its reason, which is given in full",
        "# below if the row has too few fields for it.",
        "# input_p1db_dbm is read from the single-tone gain against that at the lowest",
        "# input power. pin_max_vce_1v6_dbm is the power per tone where a peak VCE of Q1, Q2",
        f"# or QD first passes {VCE_LIMIT:g} V with two tones, and pin_max_vce_1v6_1tone_dbm the same",
        "# with one. pin_max_vcb_5v1_dbm gives the same for the peak VCB of Q2 and QD against",
        f"# the model's vbc_max of {VCB_LIMIT:g} V. pin_qd_forward_dbm is where QD's least VCB first",
        "# falls below 0 V, the onset of its saturation. All are interpolated linearly",
        "# between rows. The _top figures are those of the two-tone run at top_dbm, the",
        "# highest power whose two-tone run converged.",
        f"# {failed} of {2 * len(grid)} runs failed.",
    ]
    for results, bench in ((twotone, "twotone"), (onetone, "onetone")):
        for power, run in sorted(results.items()):
            if isinstance(run, RunFailed):
                header.append(f"# {bench} at {power} dBm failed: {run}")
    path = ROOT / "sweeps" / f"large_signal_{corner}_code{code}.txt"
    path.write_text("\n".join(header + [" ".join(COLUMNS)] + rows + lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}: {failed} failed runs", flush=True)
    for line in lines:
        print(f"  {corner} code {code} {line[2:]}")
    return failed == 0 and complete


def main():
    parser = argparse.ArgumentParser(description="Run the large-signal sweeps and write their tables.")
    parser.add_argument(
        "--tables-only", action="store_true", help="write the tables from the runs in build/sweeps"
    )
    parser.add_argument("--lowest", type=int, default=LOWEST_DBM, help="lowest input power, dBm")
    parser.add_argument("--step", type=int, default=STEP_DB, help="power step, dB")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="runs at a time")
    arguments = parser.parse_args()
    if arguments.step < 1 or arguments.parallel < 1:
        parser.error("--step and --parallel must be at least 1")
    if any(arguments.lowest >= top for top in HIGHEST_DBM.values()):
        parser.error(f"--lowest must lie below {min(HIGHEST_DBM.values())} dBm")

    # run the sims, one ngspice each
    start = time.monotonic()
    all_jobs = jobs(arguments.lowest, arguments.step)
    if not arguments.tables_only:
        (ROOT / RUNS / "logs").mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
            list(pool.map(run_job, all_jobs))
        print(f"runs took {(time.monotonic() - start) / 60:.1f} min", flush=True)

    # read every run, then write one table a corner and code
    results = {job: collect(*job) for job in all_jobs}
    complete = [
        write_table(corner, code, powers(code, arguments.lowest, arguments.step), results)
        for corner in CORNERS
        for code in CODES
    ]
    return 0 if all(complete) else 1


if __name__ == "__main__":
    sys.exit(main())
