"""Large-signal, EN-low and jammer sweep tables"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna_meas import MeasurementError, largesignal  # noqa: E402

CONFIG = "sweeps/lna.toml"
BENCH = "steps"
RUNS = Path("build/sweeps")
TABLES = ROOT / "sweeps"
CORNERS = ("tt", "slow_hot", "fast_cold")
CODES = (0, 3)
PARALLEL = 2
VCE_LIMIT = 1.6
VCB_LIMIT = 5.1
DESENSE_DB = 1.0

# diode currents that mark the onset of conduction, A
ONSETS = {"1ua": 1e-6, "1ma": 1e-3}

# bias drift allowed between the last two windows of a step
SETTLE_IDD_PCT = 0.5
SETTLE_POUT_DB = 0.05

# Each signal is one run a corner, code and EN state, which steps the input
# power up and reads the end of every step. Steps from long_from on last
# long_time and from top_from on top_time, because there the rectified base
# current moves the bias, which settles with a time constant of about 22 ns
# after an overshoot that grows with the power. The windows are whole common
# periods of the tones read.
TWO_TONES = {
    "tones": 2, "f1": 1.60e9, "f2": 1.64e9, "grid": 0, "steps": 13, "window": 25e-9,
    "first_time": 80e-9, "step_time": 80e-9, "long_time": 125e-9, "long_from": 3,
    "top_time": 160e-9, "top_from": 9,
}
JAMMER = {
    "tones": 3, "f1": 0.85e9, "f2": 1.60e9, "grid": 1, "steps": 9, "window": 20e-9,
    "first_time": 115e-9, "step_time": 115e-9, "long_time": 115e-9, "long_from": 1,
    "top_time": 200e-9, "top_from": 8,
}
SIGNALS = {
    "twotone": TWO_TONES,
    "onetone": {**TWO_TONES, "tones": 1},
    "jammer_085": JAMMER,
    "jammer_185": {**JAMMER, "f1": 1.85e9},
}

# With EN low the bias is off, so every step only holds its windows. A strong
# input still drives Q1's junction through Cdc, so the supply current can move
# between the windows; that drift is printed, not held to the bound.
OFF_SIGNALS = {
    "twotone": {
        "tones": 2, "f1": 1.60e9, "f2": 1.64e9, "grid": 2, "steps": 13, "window": 25e-9,
        "first_time": 55e-9, "step_time": 55e-9, "long_time": 55e-9, "long_from": 13,
        "top_time": 55e-9, "top_from": 13,
    },
    "onetone": {
        "tones": 1, "f1": 1.60e9, "f2": 1.64e9, "grid": 2, "steps": 13, "window": 10e-9,
        "first_time": 25e-9, "step_time": 25e-9, "long_time": 25e-9, "long_from": 13,
        "top_time": 25e-9, "top_from": 13,
    },
    "onetone_085": {
        "tones": 1, "f1": 0.85e9, "f2": 1.64e9, "grid": 2, "steps": 13, "window": 20e-9,
        "first_time": 45e-9, "step_time": 45e-9, "long_time": 45e-9, "long_from": 13,
        "top_time": 45e-9, "top_from": 13,
    },
}

# signals at EN high; the 1.85 GHz jammer only where the jammer figures are wanted
ON_SIGNALS = ("twotone", "onetone", "jammer_085")
JAMMER_185 = (("tt", 0), ("tt", 3), ("slow_hot", 0))

# Each step starts with a ramp in dB from the power before, and the first
# brings the tones in from nothing.
RAMP_TIME = 3e-9

# grids of the deck, which the runs must give back
GRIDS = {
    0: (-40, -32, -28, -24, -20, -16, -12, -8, -4, 0, 4, 8, 10),
    1: (-30, -25, -20, -15, -10, -5, 0, 5, 10),
    2: (-20, -16, -12, -8, -6, -4, -2, 0, 2, 4, 6, 8, 10),
}

STEP_FIGURES = (
    "set_dbm", "pin_dbm", "pout_dbm", "gain_db", "idd_ma", "settle_idd_pct", "settle_pout_db",
    "vce_q1_peak_v", "vce_q2_peak_v", "vce_qd_peak_v", "vcb_q2_peak_v", "vcb_qd_peak_v",
    "vcb_qd_min_v", "vbe_q1_min_v", "dump_mean_v", "dump_peak_v", "dump_min_v", "rfin_peak_v",
    "rfin_min_v", "rfout_peak_v", "rfout_min_v",
    *(f"esd_{diode}_{kind}_ma" for diode in largesignal.DIODES for kind in ("peak", "mean")),
)
EXTRA_FIGURES = {2: ("im3_dbm",), 3: ("probe_in_dbm", "probe_out_dbm", "probe_gain_db")}

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
PRINTED = re.compile(r"^[a-z0-9_]+=\S+(, [a-z0-9_]+=\S+)*$")
RESULT_LINE = re.compile(r"^(\w+) (\w+) ((?:[a-z0-9_]+=\S+ ?)+): (.*)$")
STEP_NAME = re.compile(r"^([a-z0-9_]+?)_(\d+)$")


class RunFailed(Exception):
    pass


def jobs():
    """Return every run as (signal, enable, corner, code), in the order they must run."""
    result = []
    for corner in CORNERS:
        for code in CODES:
            result += [(signal, 1, corner, code) for signal in ON_SIGNALS]
            result += [(signal, 0, corner, code) for signal in OFF_SIGNALS]
            if (corner, code) in JAMMER_185:
                result.append(("jammer_185", 1, corner, code))
    return sorted(result, key=priority)


def priority(job):
    """Rank a run, the longest first within a rank.

    The two-tone run of code 3 at tt comes first, then the jammer at code 0
    at tt, the rest of tt with EN high and then low, the jammer at code 0
    at slow_hot, the other corners with EN high and then low, their 0.85 GHz
    jammer, and EN low at code 3 last.
    """
    signal, enable, corner, code = job
    jammer = signal.startswith("jammer")
    if job == ("twotone", 1, "tt", 3):
        rank = 0
    elif jammer and corner == "tt" and code == 0:
        rank = 1
    elif corner == "tt" and enable:
        rank = 2
    elif corner == "tt" and code == 0:
        rank = 3
    elif jammer and (corner, code) in JAMMER_185:
        rank = 4
    elif enable and not jammer:
        rank = 5 if corner == "fast_cold" else 6
    elif code == 0 and not enable:
        rank = 7
    elif jammer:
        rank = 8
    else:
        rank = 9
    return rank, -run_length(job), corner, code, signal


def settings(job):
    signal, enable, _, _ = job
    return {**(SIGNALS if enable else OFF_SIGNALS)[signal], "ramp_time": RAMP_TIME}


def step_ends(values):
    ends = [values["first_time"]]
    for index in range(1, values["steps"]):
        if index >= values["top_from"]:
            length = values["top_time"]
        elif index >= values["long_from"]:
            length = values["long_time"]
        else:
            length = values["step_time"]
        ends.append(ends[-1] + length)
    return ends


def run_length(job):
    return step_ends(settings(job))[-1]


def name_of(job):
    signal, enable, corner, code = job
    return f"{signal}_{'on' if enable else 'off'}_{corner}_code{code}"


def out_folder(job):
    return RUNS / name_of(job)


def log_path(job):
    return ROOT / RUNS / "logs" / f"{name_of(job)}.log"


def spice_number(value):
    """Write a setting as a SPICE number: times in ns, frequencies in GHz."""
    if isinstance(value, int):
        return str(value)
    if value >= 1e6:
        return f"{value / 1e9:g}g"
    if value < 1e-6:
        return f"{value * 1e9:g}n"
    return f"{value:g}"


def command(job):
    signal, enable, corner, code = job
    words = ["signoff", "sim", "-j", "1", CONFIG, BENCH, "--corner", corner,
             "--at", f"code={code}", "--at", f"enable={enable}"]
    for key, value in settings(job).items():
        words += ["--at", f"{key}={spice_number(value)}"]
    return words + ["--out", str(out_folder(job))]


def run_job(job, start_by=None):
    if start_by is not None and datetime.datetime.now() > start_by:
        log_path(job).write_text(f"not run: it would have started after {start_by:%H:%M}\n")
        print(f"skip {name_of(job)}: after {start_by:%H:%M}", flush=True)
        return
    print(f"run {name_of(job)}", flush=True)
    start = time.monotonic()

    # wait4 gives the run's own CPU time, the simulator's included
    with open(log_path(job), "w") as handle:
        process = subprocess.Popen(command(job), cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"done {name_of(job)} in {time.monotonic() - start:.0f} s, {cpu:.0f} s of CPU"
          f" (signoff exit {process.returncode})", flush=True)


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


def esd_source(path):
    """Return how the run's cells give rf_esd: extracted by whom, or its schematic."""
    for line in path.read_text().splitlines():
        if line.startswith("* rf_esd, "):
            return line[len("* rf_esd, "):].strip()
        if line.strip() == "* rf_esd":
            return "from its schematic"
    raise RunFailed(f"{path}: no rf_esd")


def result_line(log, job):
    """Return the run's summary line that signoff printed, checked against the job."""
    _, enable, corner, code = job
    if not log.is_file():
        raise RunFailed(f"not run (no log {log.relative_to(ROOT)})")
    text = log.read_text()
    if text.startswith("not run: "):
        raise RunFailed(text.strip())
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) != BENCH or match.group(2) != corner:
            continue
        values = dict(word.split("=", 1) for word in match.group(3).split())
        try:
            if float(values["code"]) == code and float(values["enable"]) == enable:
                return match.group(4)
        except (KeyError, ValueError):
            continue
    raise RunFailed(f"no result for {name_of(job)} in {log.relative_to(ROOT)}")


def run_folder(job):
    folder = ROOT / out_folder(job)
    runs = sorted((folder / "spec" / BENCH).glob(f"{job[2]}_*"))
    if len(runs) != 1:
        raise RunFailed(f"{len(runs)} run folders of {BENCH} in {folder}, expected 1")
    return runs[0]


def partial_figures(run):
    """Measure the whole steps of a record that stopped, or fail with the reason."""
    output = subprocess.run(
        [str(ROOT / "bin" / "venv-python"), "-m", "lna_meas.largesignal", "--partial",
         "--dir", str(run)],
        cwd=ROOT, capture_output=True, text=True,
    )
    if output.returncode != 0:
        raise RunFailed(" ".join(output.stderr.split()) or "the partial record gave nothing")
    path = run / "partial.log"
    path.write_text(output.stdout)
    return read_figures(path)


def split_steps(figures, job, reason=None):
    """Return {set power: figures or RunFailed} for every step of the run's grid."""
    values = settings(job)
    grid = GRIDS[values["grid"]]
    count = int(figures.get("steps", -1))
    if count < 0 or count > len(grid) or (reason is None and count != len(grid)):
        raise RunFailed(f"{count} steps measured, the grid has {len(grid)}")
    steps = [{} for _ in range(count)]
    for name, value in figures.items():
        match = STEP_NAME.match(name)
        if name == "steps":
            continue
        if not match or int(match.group(2)) >= count:
            raise RunFailed(f"unexpected figure {name}")
        steps[int(match.group(2))][match.group(1)] = value
    needed = STEP_FIGURES + EXTRA_FIGURES.get(values["tones"], ())
    result = {}
    for index, power in enumerate(grid):
        if index >= count:
            result[power] = RunFailed(reason)
            continue
        step = steps[index]
        missing = [name for name in needed if name not in step]
        if missing:
            raise RunFailed(f"step {index} has no {', '.join(missing)}")
        if abs(step["set_dbm"] - power) > 1e-6:
            raise RunFailed(f"step {index} was set to {step['set_dbm']:g} dBm, not {power} dBm")
        result[power] = step
    return result


def collect(job):
    """Return ({power: figures or RunFailed}, rf_esd's netlist) of one run."""
    grid = GRIDS[settings(job)["grid"]]
    try:
        summary = result_line(log_path(job), job)
        run = run_folder(job)
        check_cells(run / "cells.spice")
        source = esd_source(run / "cells.spice")
        if PRINTED.match(summary):
            return split_steps(read_figures(run / "post.log"), job), source

        # keep the steps that a stopped run finished
        try:
            figures = partial_figures(run)
        except RunFailed as error:
            raise RunFailed(f"{summary} (and its record: {error})") from None
        return split_steps(figures, job, summary), source
    except RunFailed as error:
        return {power: error for power in grid}, None


def number(value, digits):
    return f"{value:.{digits}f}"


def failed_row(power, runs, width):
    """Return a row that reads 'failed' and the reasons, in as many fields as the header has."""
    reasons = [f"{label}: {run}" for label, run in runs if isinstance(run, RunFailed)]
    words = [f"{power:d}", "failed", *" ".join(reasons).split()]
    if len(words) > width:
        words = words[: width - 1] + ["..."]
    return " ".join(words)


def vce_peak(step):
    return max(step["vce_q1_peak_v"], step["vce_q2_peak_v"], step["vce_qd_peak_v"])


def series(results, pick):
    """Return (power, value) pairs, value None for a failed step."""
    return [
        (power, None if isinstance(step, RunFailed) else pick(step))
        for power, step in sorted(results.items())
    ]


def summary_value(function, *arguments):
    try:
        value = function(*arguments)
    except largesignal.SweepError as error:
        return f"failed: {error}"
    return value if isinstance(value, str) else f"{value:.2f}"


def extreme(results, name, function, style=".3f"):
    """Return the largest or least figure over the steps, naming any that failed."""
    steps = [step for runs in results for step in runs.values()]
    values = [step[name] for step in steps if not isinstance(step, RunFailed)]
    failed = sum(isinstance(step, RunFailed) for step in steps)
    if not values:
        return "failed: every step failed"
    text = f"{function(values):{style}}"
    return f"{text} over the steps that converged, {failed} failed" if failed else text


def onsets(results, suffix):
    """Return each diode's largest peak current, its mean at the top step and its onsets."""
    values = {}
    converged = [power for power, step in results.items() if not isinstance(step, RunFailed)]
    for diode in largesignal.DIODES:
        name = f"esd_{diode}_peak_ma"
        values[f"esd_{diode}_peak_max{suffix}_ma"] = extreme([results], name, max, ".3e")
        values[f"esd_{diode}_mean_top{suffix}_ma"] = (
            f"{results[max(converged)][f'esd_{diode}_mean_ma']:.3e}" if converged
            else "failed: every step failed")
        for label, level in ONSETS.items():
            values[f"pin_esd_{diode}_{label}{suffix}_dbm"] = summary_value(
                largesignal.current_onset,
                series(results, lambda step, name=name: step[name] * 1e-3), level,
                f"{diode} diode current",
            )
    return values


def settled(results):
    """Return the largest drifts of the steps and whether every step settled."""
    steps = [step for runs in results for step in runs.values() if not isinstance(step, RunFailed)]
    idd = max((step["settle_idd_pct"] for step in steps), default=math.nan)
    pout = max((step["settle_pout_db"] for step in steps), default=math.nan)
    return idd, pout, idd <= SETTLE_IDD_PCT and pout <= SETTLE_POUT_DB


def corner_words(corner):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for entry in config["corner"]:
        if entry["name"] == corner:
            words = [f"process {entry['process']}", f"{entry['vdd']:g} V", f"{entry['temp']:g} C"]
            words += [f"{key} {entry[key]}" for key in ("res", "cap", "hbt") if key in entry]
            return f"{corner} ({', '.join(words)})"
    raise SystemExit(f"{CONFIG}: no corner {corner}")


def netlist_words(sources):
    """Return the header line that names the netlists the runs simulated."""
    found = sorted({source for source in sources if source})
    if not found:
        return "# No run could be read, so no netlist is named."
    return ("# lna_core and output_match extracted by Magic, rf_esd "
            + " and ".join(found) + ".")


def schedule_words(job):
    """Return the schedule of a run in words."""
    values = settings(job)
    grid = GRIDS[values["grid"]]
    words = f"{values['steps']} steps of {values['step_time'] * 1e9:g} ns"
    before = values["step_time"]
    for tier in ("long", "top"):
        start, length = values[f"{tier}_from"], values[f"{tier}_time"]
        if start < values["steps"] and length != before:
            words += f", {length * 1e9:g} ns from {grid[start]} dBm on"
        before = length
    return f"{words}, read over the last two {values['window'] * 1e9:g} ns windows of each"


def run_lines(runs):
    """Return header lines for each run: its command and schedule, and its failure if any."""
    lines = []
    for job, _ in runs:
        lines.append(f"#   {' '.join(command(job))}")
        lines.append(f"#     ({name_of(job)}: {schedule_words(job)})")
    for job, results in runs:
        reasons = sorted({str(step) for step in results.values() if isinstance(step, RunFailed)})
        for reason in reasons:
            powers = [power for power, step in results.items() if str(step) == reason]
            lines.append(f"# {name_of(job)} failed from {min(powers)} dBm: {reason}")
    return lines


def header_lines(title, corner, code, runs, sources, notes):
    units = {0: 8, 3: 1}[code]
    return [
        f"# Written by sweeps/large_signal.py from the runs below. {title}",
        f"# Corner {corner_words(corner)}, gain code {code} ({units} of the 8 common-base units to C2).",
        netlist_words(sources),
        "# One ngspice run a signal steps the input power up in place and reads the end of",
        "# every step over whole common periods of its tones:",
        *run_lines(runs),
        f"# Each step starts with a {RAMP_TIME * 1e9:g} ns ramp in dB from the power before, and the",
        "# first brings the tones in from the operating point. Gear integration at",
        "# reltol=1e-4 with a time step of at most 10 ps. The source must deliver the",
        f"# set power within {largesignal.PIN_TOLERANCE_DB:g} dB in every step.",
        *notes,
    ]


def write(path, header, columns, rows, summary):
    path.write_text("\n".join(header + [" ".join(columns)] + rows + summary) + "\n")
    print(f"wrote {path}", flush=True)
    for line in summary:
        print(f"  {path.stem} {line[2:]}")


LARGE_COLUMNS = (
    "pin_dbm", "pout_dbm", "im3_dbm", "gain_db", "idd_ma", "vce_q1_peak_v", "vce_q2_peak_v",
    "vce_qd_peak_v", "vcb_q2_peak_v", "vcb_qd_peak_v", "vcb_qd_min_v", "dump_mean_v",
    "dump_peak_v", "pout_1tone_dbm", "gain_1tone_db", "idd_1tone_ma", "vce_peak_1tone_v",
    "vcb_q2_peak_1tone_v", "vcb_qd_peak_1tone_v", "vcb_qd_min_1tone_v", "dump_mean_1tone_v",
    "dump_peak_1tone_v", "settle_idd_pct", "settle_pout_db", "vbe_q1_min_v", "rfin_min_v",
    "rfout_peak_v", *(f"esd_{diode}_peak_ma" for diode in largesignal.DIODES),
    "vbe_q1_min_1tone_v", "rfin_min_1tone_v", "rfout_peak_1tone_v",
    *(f"esd_{diode}_peak_1tone_ma" for diode in largesignal.DIODES),
)


def large_row(power, twotone, onetone):
    if isinstance(twotone, RunFailed) or isinstance(onetone, RunFailed):
        return failed_row(power, (("twotone", twotone), ("onetone", onetone)), len(LARGE_COLUMNS))
    cells = [
        f"{power:d}",
        number(twotone["pout_dbm"], 3), number(twotone["im3_dbm"], 3),
        number(twotone["gain_db"], 3), number(twotone["idd_ma"], 4),
        *(number(twotone[name], 4) for name in (
            "vce_q1_peak_v", "vce_q2_peak_v", "vce_qd_peak_v", "vcb_q2_peak_v", "vcb_qd_peak_v",
            "vcb_qd_min_v", "dump_mean_v", "dump_peak_v")),
        number(onetone["pout_dbm"], 3), number(onetone["gain_db"], 3),
        number(onetone["idd_ma"], 4), number(vce_peak(onetone), 4),
        *(number(onetone[name], 4) for name in (
            "vcb_q2_peak_v", "vcb_qd_peak_v", "vcb_qd_min_v", "dump_mean_v", "dump_peak_v")),
        f"{max(twotone['settle_idd_pct'], onetone['settle_idd_pct']):.2e}",
        f"{max(twotone['settle_pout_db'], onetone['settle_pout_db']):.2e}",
    ]
    for step in (twotone, onetone):
        cells += [number(step[name], 4) for name in ("vbe_q1_min_v", "rfin_min_v", "rfout_peak_v")]
        cells += [f"{step[f'esd_{diode}_peak_ma']:.3e}" for diode in largesignal.DIODES]
    return "  ".join(cells)


def large_summary(twotone, onetone):
    """Return the summary lines of an EN-high table, and whether all could be read."""
    grid = sorted(twotone)
    lowest, top = grid[0], grid[-1]
    p1db = summary_value(largesignal.compression_point, series(onetone, lambda step: step["gain_db"]))
    vcb = lambda step: max(step["vcb_q2_peak_v"], step["vcb_qd_peak_v"])  # noqa: E731
    qd = lambda step: -step["vcb_qd_min_v"]  # noqa: E731

    # add the compressed gain to the input P1dB
    lowest_step = onetone[lowest]
    if p1db == largesignal.ABOVE:
        op1db = p1db
    elif isinstance(lowest_step, RunFailed) or p1db.startswith("failed"):
        op1db = f"failed: needs the input P1dB and the gain at {lowest} dBm"
    else:
        op1db = f"{float(p1db) + lowest_step['gain_db'] - 1.0:.2f}"

    # read the peaks, DUMP and the current at the highest power whose two-tone step converged
    converged = [power for power, step in twotone.items() if not isinstance(step, RunFailed)]
    if not converged:
        top_power = peak_top = device = idd_top = dump_top = "failed: every two-tone step failed"
    else:
        top_power = max(converged)
        top_step = twotone[top_power]
        peaks = {
            "Q1": top_step["vce_q1_peak_v"], "Q2": top_step["vce_q2_peak_v"],
            "QD": top_step["vce_qd_peak_v"],
        }
        device = max(peaks, key=peaks.get)
        peak_top = f"{peaks[device]:.3f}"
        idd_top = f"{top_step['idd_ma']:.2f}"
        dump_top = f"{top_step['dump_mean_v']:.3f}"

    both = (twotone, onetone)
    values = {
        "input_p1db_dbm": p1db,
        "output_p1db_dbm": op1db,
        "pin_max_vce_1v6_dbm": summary_value(
            largesignal.safe_input_power, series(twotone, vce_peak), VCE_LIMIT),
        "pin_max_vce_1v6_1tone_dbm": summary_value(
            largesignal.safe_input_power, series(onetone, vce_peak), VCE_LIMIT),
        "pin_max_vcb_5v1_dbm": summary_value(
            largesignal.first_crossing, series(twotone, vcb), VCB_LIMIT, "peak VCB"),
        "pin_max_vcb_5v1_1tone_dbm": summary_value(
            largesignal.first_crossing, series(onetone, vcb), VCB_LIMIT, "peak VCB"),
        "vcb_q2_peak_max_v": extreme(both, "vcb_q2_peak_v", max),
        "vcb_qd_peak_max_v": extreme(both, "vcb_qd_peak_v", max),
        "pin_qd_forward_dbm": summary_value(
            largesignal.first_crossing, series(twotone, qd), 0.0, "QD's least VCB"),
        "pin_qd_forward_1tone_dbm": summary_value(
            largesignal.first_crossing, series(onetone, qd), 0.0, "QD's least VCB"),
        "vcb_qd_min_v": extreme(both, "vcb_qd_min_v", min),
        "vbe_q1_min_v": extreme(both, "vbe_q1_min_v", min),
        "dump_mean_min_v": extreme(both, "dump_mean_v", min),
        "dump_peak_max_v": extreme(both, "dump_peak_v", max),
        "dump_min_v": extreme(both, "dump_min_v", min),
        "top_dbm": str(top_power),
        "vce_peak_top_v": peak_top,
        "vce_peak_top_device": device,
        "dump_mean_top_v": dump_top,
        "idd_top_ma": idd_top,
        **onsets(twotone, ""),
        **onsets(onetone, "_1tone"),
    }
    idd_drift, pout_drift, is_settled = settled(both)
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


LARGE_NOTES = (
    "# Two-tone columns: 1.60 and 1.64 GHz, pin_dbm available in each tone from 50 ohm,",
    "# pout_dbm the mean of the two tones at RFOUT, im3_dbm the larger product, and",
    "# gain_db their difference. idd_ma is the mean supply current, and the peaks",
    "# are the largest v(cx)-v(e1) (Q1), v(c2)-v(cx) (Q2, the QL units and unit 0) and",
    "# v(dump)-v(cx) (the QD units) in the windows. vcb_q2_peak_v is the largest",
    "# collector-base voltage of unit 0 and the QL units, v(c2) less each unit's base,",
    "# and vcb_qd_peak_v and vcb_qd_min_v the largest and least of the QD units, v(dump)",
    "# less each unit's base. dump_mean_v is DUMP's mean and dump_peak_v its peak.",
    "# vbe_q1_min_v is Q1's least base-emitter voltage (negative is reverse), rfin_min_v",
    "# the least voltage at the RFIN pad and rfout_peak_v the largest at RFOUT. The",
    "# esd columns give each diode's peak forward current in mA: in_vss and out_vss",
    "# from GND to the RFIN and RFOUT pads, in_vdd and out_vdd from the pads to VCC.",
    "# The 1tone columns hold one tone of pin_dbm at 1.6 GHz, with the largest VCE peak",
    "# of Q1, Q2 and QD.",
    "# settle_idd_pct and settle_pout_db give the larger change of either run between",
    "# the last two windows of the step, and a step has settled within"
    f" {SETTLE_IDD_PCT:g}% and {SETTLE_POUT_DB:g} dB.",
    "# A row with a failed step reads 'failed' and its reason, which is given in full",
    "# above if the row has too few fields for it.",
    "# input_p1db_dbm is read from the single-tone gain against that at the lowest",
    "# input power. pin_max_vce_1v6_dbm is the power per tone where a peak VCE of Q1, Q2",
    f"# or QD first passes {VCE_LIMIT:g} V with two tones, and pin_max_vce_1v6_1tone_dbm the same",
    "# with one. pin_max_vcb_5v1_dbm gives the same for the peak VCB of Q2 and QD against",
    f"# the model's vbc_max of {VCB_LIMIT:g} V. pin_qd_forward_dbm is where QD's least VCB first",
    "# falls below 0 V, the onset of its saturation. All are interpolated linearly",
    "# between rows. pin_esd_DIODE_1ua_dbm and _1ma_dbm are the powers where the",
    "# diode's peak current first passes 1 uA and 1 mA, interpolated in the log of the",
    "# current, and esd_DIODE_mean_top_ma is its mean current at the highest step that",
    "# converged. The other _top figures are those of the two-tone step at top_dbm, the",
    "# highest power whose two-tone step converged.",
)


def large_table(corner, code, results, sources, folder=TABLES):
    twotone_job = ("twotone", 1, corner, code)
    onetone_job = ("onetone", 1, corner, code)
    twotone, onetone = results[twotone_job], results[onetone_job]
    rows = [large_row(power, twotone[power], onetone[power]) for power in sorted(twotone)]
    summary, complete = large_summary(twotone, onetone)
    header = header_lines(
        "EN high.", corner, code, ((twotone_job, twotone), (onetone_job, onetone)), sources,
        LARGE_NOTES,
    )
    write(folder / f"large_signal_{corner}_code{code}.txt", header, LARGE_COLUMNS, rows,
          summary)
    return complete


OFF_SIGNAL_LABELS = {"twotone": "", "onetone": "_1tone", "onetone_085": "_085"}
OFF_FIGURES = ("rfin_peak_v", "rfin_min_v", "vbe_q1_min_v", "vce_peak_v", "vcb_q2_peak_v",
               "idd_ua")
OFF_COLUMNS = ("pin_dbm", *(
    name.replace("_v", f"{label}_v", 1) if name.endswith("_v")
    else name.replace("_ua", f"{label}_ua")
    for label in OFF_SIGNAL_LABELS.values()
    for name in OFF_FIGURES
), *(
    f"esd_{diode}_peak{label}_ma"
    for label in OFF_SIGNAL_LABELS.values()
    for diode in largesignal.DIODES
), "settle_idd_pct")


def off_row(power, steps):
    if any(isinstance(step, RunFailed) for step in steps.values()):
        return failed_row(power, list(steps.items()), len(OFF_COLUMNS))
    cells = [f"{power:d}"]
    for step in steps.values():
        cells += [number(step[name], 4) for name in ("rfin_peak_v", "rfin_min_v", "vbe_q1_min_v")]
        cells += [number(vce_peak(step), 4), number(step["vcb_q2_peak_v"], 4),
                  number(step["idd_ma"] * 1e3, 4)]
    for step in steps.values():
        cells += [f"{step[f'esd_{diode}_peak_ma']:.3e}" for diode in largesignal.DIODES]
    cells.append(f"{max(step['settle_idd_pct'] for step in steps.values()):.2e}")
    return "  ".join(cells)


def off_summary(runs):
    values = {}
    for signal, results in runs.items():
        label = OFF_SIGNAL_LABELS[signal]
        values[f"vce_peak_max{label}_v"] = extreme(
            [{power: step if isinstance(step, RunFailed) else {"vce": vce_peak(step)}
              for power, step in results.items()}], "vce", max)
        values[f"vcb_q2_peak_max{label}_v"] = extreme([results], "vcb_q2_peak_v", max)
        values[f"vbe_q1_min{label}_v"] = extreme([results], "vbe_q1_min_v", min)
        values[f"rfin_peak_max{label}_v"] = extreme([results], "rfin_peak_v", max)
        values[f"pin_max_vce_1v6{label}_dbm"] = summary_value(
            largesignal.safe_input_power, series(results, vce_peak), VCE_LIMIT)
        values.update(onsets(results, label))
    lines = [f"# {name} = {value}" for name, value in values.items()]
    complete = not any("failed" in str(value) for value in values.values())
    return lines, complete


OFF_NOTES = (
    "# EN is driven low through its 1 kohm, so the amplifier draws no bias and its",
    "# input reflects. Columns without a suffix hold two tones at 1.60 and 1.64 GHz,",
    "# pin_dbm available in each tone from 50 ohm; _1tone one tone at 1.6 GHz and _085",
    "# one tone at 0.85 GHz. rfin_peak_v and rfin_min_v are the extremes at the RFIN pad,",
    "# vbe_q1_min_v Q1's least base-emitter voltage (negative is reverse), vce_peak_v",
    "# the largest peak VCE of Q1, Q2 and QD, vcb_q2_peak_v the largest collector-base",
    "# voltage of unit 0 and the QL units, and idd_ua the mean supply current. The esd",
    "# columns give each diode's peak forward current in mA: in_vss and out_vss from",
    "# GND to the RFIN and RFOUT pads, in_vdd and out_vdd from the pads to VCC.",
    "# pin_esd_DIODE_1ua_dbm and _1ma_dbm are the powers where the diode's peak current",
    "# first passes 1 uA and 1 mA, interpolated in the log of the current,",
    "# esd_DIODE_mean_top_ma its mean current at the highest step that converged, and",
    f"# pin_max_vce_1v6_dbm is where a peak VCE first passes {VCE_LIMIT:g} V, interpolated",
    "# linearly. settle_idd_pct is the largest change of the supply current between the",
    "# last two windows of the step over the three runs, against its mean or 1 uA,",
    "# whichever is larger. It is printed and not held to a bound.",
)


def off_table(corner, code, results, sources, folder=TABLES):
    runs = {signal: results[(signal, 0, corner, code)] for signal in OFF_SIGNALS}
    grid = sorted(runs["twotone"])
    rows = [off_row(power, {signal: runs[signal][power] for signal in OFF_SIGNALS})
            for power in grid]
    summary, complete = off_summary(runs)
    header = header_lines(
        "EN low.", corner, code,
        [((signal, 0, corner, code), runs[signal]) for signal in OFF_SIGNALS], sources, OFF_NOTES,
    )
    write(folder / f"large_signal_off_{corner}_code{code}.txt", header, OFF_COLUMNS,
          rows, summary)
    return complete


JAMMER_COLUMNS = (
    "jammer_ghz", "pjam_dbm", "gain_db", "gain_shift_db", "probe_in_dbm", "jammer_out_dbm",
    "idd_ma", "vce_peak_v", "vbe_q1_min_v", "rfin_min_v", "rfout_peak_v",
    *(f"esd_{diode}_peak_ma" for diode in largesignal.DIODES), "settle_idd_pct",
    "settle_pout_db",
)


def jammer_rows(frequency, results):
    reference = results[min(results)]
    rows = []
    for power, step in sorted(results.items()):
        if isinstance(step, RunFailed) or isinstance(reference, RunFailed):
            rows.append(f"{frequency:.2f} " + failed_row(
                power, [("jammer", step if isinstance(step, RunFailed) else reference)],
                len(JAMMER_COLUMNS) - 1))
            continue
        cells = [
            f"{frequency:.2f}", f"{power:d}", number(step["probe_gain_db"], 3),
            number(step["probe_gain_db"] - reference["probe_gain_db"], 3),
            number(step["probe_in_dbm"], 3), number(step["pout_dbm"], 3),
            number(step["idd_ma"], 4), number(vce_peak(step), 4),
            *(number(step[name], 4) for name in ("vbe_q1_min_v", "rfin_min_v", "rfout_peak_v")),
            *(f"{step[f'esd_{diode}_peak_ma']:.3e}" for diode in largesignal.DIODES),
            f"{step['settle_idd_pct']:.2e}", f"{step['settle_pout_db']:.2e}",
        ]
        rows.append("  ".join(cells))
    return rows


def jammer_summary(label, results):
    try:
        point, direction = largesignal.gain_shift_point(
            series(results, lambda step: step["probe_gain_db"]), DESENSE_DB)
        desense = point if isinstance(point, str) else f"{point:.2f}"
    except largesignal.SweepError as error:
        desense, direction = f"failed: {error}", ""
    reference = results[min(results)]
    steps = {power: step for power, step in results.items() if not isinstance(step, RunFailed)}
    values = {
        f"pjam_1db_{label}_dbm": desense,
        f"pjam_1db_{label}_direction": direction or "none",
    }
    if isinstance(reference, RunFailed):
        values[f"gain_rise_max_{label}_db"] = "failed: the lowest jammer power failed"
    else:
        values[f"gain_rise_max_{label}_db"] = extreme(
            [{power: step if isinstance(step, RunFailed)
              else {"rise": step["probe_gain_db"] - reference["probe_gain_db"]}
              for power, step in results.items()}], "rise", max)
    for power in (0, 10):
        step = steps.get(power)
        values[f"idd_{label}_at_{power}dbm_ma"] = (
            f"{step['idd_ma']:.2f}" if step else f"failed: no step at {power} dBm")
    values[f"vce_peak_max_{label}_v"] = extreme(
        [{power: step if isinstance(step, RunFailed) else {"vce": vce_peak(step)}
          for power, step in results.items()}], "vce", max)
    values.update(onsets(results, f"_{label}"))
    idd_drift, pout_drift, is_settled = settled([results])
    values[f"settle_idd_pct_max_{label}"] = f"{idd_drift:.2e}"
    values[f"settle_pout_db_max_{label}"] = f"{pout_drift:.2e}"
    values[f"settled_{label}"] = "yes" if is_settled else "no"
    complete = not any("failed" in str(value) for value in values.values()) and is_settled
    return [f"# {name} = {value}" for name, value in values.items()], complete


JAMMER_NOTES = (
    "# A tone of -30 dBm at 1.6 GHz sits beside a jammer stepped from -30 to +10 dBm,",
    "# each available from 50 ohm. gain_db is the tone's gain, read over whole 20 ns",
    "# common periods of the tone and the jammer, and gain_shift_db its change from the",
    "# lowest jammer power. probe_in_dbm is the tone's available power and",
    "# jammer_out_dbm the jammer at RFOUT. idd_ma is the mean supply current over the",
    "# same windows, at the end of each step. vce_peak_v is the largest peak VCE of Q1,",
    "# Q2 and QD, vbe_q1_min_v Q1's least base-emitter voltage, and the esd columns each",
    "# diode's peak forward current in mA (in_vss and out_vss from GND to the RFIN and",
    "# RFOUT pads, in_vdd and out_vdd from the pads to VCC).",
    "# pjam_1db_F_dbm is the jammer power where the tone's gain first moves by 1 dB",
    "# either way from its gain at -30 dBm, interpolated linearly, and its direction is",
    "# whether the gain rose or fell there. pin_esd_DIODE_1ua_F_dbm and _1ma_F_dbm are",
    "# the jammer powers where the diode's peak current first passes 1 uA and 1 mA,",
    "# interpolated in the log of the current; at 0.85 GHz they are the one-tone onset",
    "# with EN high, the -30 dBm tone beside it. esd_DIODE_mean_top_F_ma is the diode's",
    "# mean current at the highest step that converged.",
    "# settle_idd_pct and settle_pout_db give the change of the supply current and the",
    "# larger change of the two output tones between the last two windows.",
)


def jammer_table(corner, code, results, sources, folder=TABLES):
    signals = [signal for signal in ("jammer_085", "jammer_185")
               if (signal, 1, corner, code) in results]
    rows, summary, complete = [], [], True
    for signal in signals:
        runs = results[(signal, 1, corner, code)]
        frequency = SIGNALS[signal]["f1"] / 1e9
        label = signal.split("_")[1]
        rows += jammer_rows(frequency, runs)
        lines, done = jammer_summary(label, runs)
        summary += lines
        complete = complete and done
    header = header_lines(
        "EN high, a jammer beside the tone.", corner, code,
        [((signal, 1, corner, code), results[(signal, 1, corner, code)]) for signal in signals],
        sources, JAMMER_NOTES,
    )
    write(folder / f"jammer_{corner}_code{code}.txt", header, JAMMER_COLUMNS, rows,
          summary)
    return complete


def main():
    parser = argparse.ArgumentParser(description="Run the large-signal sweeps and write their tables.")
    parser.add_argument(
        "--tables-only", action="store_true", help="write the tables from the runs in build/sweeps"
    )
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="runs at a time")
    parser.add_argument("--only", nargs="+", metavar="RUN",
                        help="run only these (names as in build/sweeps), then write every table")
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of the tables")
    parser.add_argument("--start-by", metavar="HH:MM",
                        help="start no run after this time of day; the rest read 'not run'")
    arguments = parser.parse_args()
    start_by = None
    if arguments.start_by:
        try:
            clock = datetime.datetime.strptime(arguments.start_by, "%H:%M").time()
        except ValueError:
            parser.error(f"--start-by {arguments.start_by} is not HH:MM")
        start_by = datetime.datetime.combine(datetime.date.today(), clock)
    if arguments.parallel < 1:
        parser.error("--parallel must be at least 1")
    all_jobs = jobs()
    names = {name_of(job): job for job in all_jobs}
    chosen = all_jobs
    if arguments.only:
        unknown = [name for name in arguments.only if name not in names]
        if unknown:
            parser.error(f"no run {', '.join(unknown)}; runs are {', '.join(names)}")
        chosen = [job for job in all_jobs if name_of(job) in arguments.only]

    # run the sims, one ngspice each, in the order of the plan
    start = time.monotonic()
    if not arguments.tables_only:
        (ROOT / RUNS / "logs").mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
            list(pool.map(lambda job: run_job(job, start_by), chosen))
        print(f"runs took {(time.monotonic() - start) / 60:.1f} min", flush=True)

    # read every run, then write the tables of each corner and code
    arguments.tables.mkdir(parents=True, exist_ok=True)
    results, sources = {}, []
    for job in all_jobs:
        results[job], source = collect(job)
        sources.append(source)
    complete = []
    for corner in CORNERS:
        for code in CODES:
            used = [source for job, source in zip(all_jobs, sources)
                    if job[2] == corner and job[3] == code]
            complete.append(large_table(corner, code, results, used, arguments.tables))
            complete.append(off_table(corner, code, results, used, arguments.tables))
            complete.append(jammer_table(corner, code, results, used, arguments.tables))
    return 0 if all(complete) else 1


if __name__ == "__main__":
    sys.exit(main())
