"""Whole amplifier on transistors at every gain code"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna_model import ModelError, blocks, steering

DECK = "codes.sp"
LOG = "codes.log"
FIGURES = "codes.txt"
QUANTITIES = ("s21_real", "s21_imag", "s11_real", "s11_imag", "nf_db")

# noiseless 50 ohm source and load, so that S21 and S11 come from one AC run
# and the noise figure is the amplifier's own
TEMPLATE = """\
* LNA model, whole amplifier at every gain code
.include {header}
.include {netlist}
.include {root}/netlist/lna.spice

* KLU breaks the noise analysis
.option sparse

.param {parameters}

{supplies}
{controls}
Vs vs 0 dc 0 ac 1
Rs vs rfin 50 noisy=0
Xpad rfin 0 cparasitic c=150f
Xamplifier rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50 noisy=0

.control
set num_threads=1
let kt0 = {kt0}
{runs}
.endc
.end
"""

RUN = """
* code {code}, units {high} to DUMP
{levels}
reset
ac lin 1 {f0} {f0}
let s21 = 2*v(rfout)
let s11 = 2*v(rfin) - 1
let s21_real = real(s21)
let s21_imag = imag(s21)
let s11_real = real(s11)
let s11_imag = imag(s11)
{sparameter_echoes}
noise v(rfout) Vs lin 1 {f0} {f0} 1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*kt0*50))
{noise_echo}"""


@dataclass
class CodeResult:
    s21: complex
    s11: complex
    nf_db: float

    @property
    def s21_db(self):
        return 20.0 * np.log10(abs(self.s21))


def level(unit):
    return f"level_u{unit}"


def write_deck(folder, header, netlist_path, root):
    runs = []
    for code in steering.CODES:
        high = steering.HIGH_CONTROLS[code]
        levels = "\n".join(f"alterparam {level(unit)}={int(unit in high)}" for unit in steering.CONTROLS)
        # each analysis's vectors are read before the next one changes the plot
        echoes = [f'echo "{name}_code{code} $&{name}" >> {FIGURES}' for name in QUANTITIES]
        runs.append(RUN.format(
            code=code,
            high=", ".join(map(str, high)) or "none",
            levels=levels,
            f0=f"{blocks.F0:g}",
            sparameter_echoes="\n".join(echoes[:-1]),
            noise_echo=echoes[-1],
        ))
    text = TEMPLATE.format(
        header=header,
        netlist=netlist_path,
        root=root,
        parameters=" ".join(f"{level(unit)}=0" for unit in steering.CONTROLS),
        supplies=blocks.SUPPLIES.format(suffix=""),
        controls=blocks.controls({unit: f"{{{level(unit)}*vdd_logic}}" for unit in steering.CONTROLS}),
        kt0="1.380649e-23*290",
        runs="\n".join(runs),
    )
    path = Path(folder) / DECK
    path.write_text(text)
    return path


def check_solver(text):
    """Fail unless every analysis ran on Sparse, because KLU breaks .noise."""
    lowered = text.lower()
    if "klu" in lowered or "using sparse" not in lowered:
        raise ModelError(f"{DECK} did not run on the Sparse solver, see {LOG}")


def read_results(folder):
    """Return S21, S11 and the noise figure of every code."""
    names = [f"{name}_code{code}" for code in steering.CODES for name in QUANTITIES]
    values = blocks.read_pairs(Path(folder) / FIGURES, names)
    results = {}
    for code in steering.CODES:
        number = {name: values[f"{name}_code{code}"] for name in QUANTITIES}
        results[code] = CodeResult(
            complex(number["s21_real"], number["s21_imag"]),
            complex(number["s11_real"], number["s11_imag"]),
            number["nf_db"],
        )
        if results[code].s21 == 0:
            raise ModelError(f"{FIGURES}: S21 of code {code} is exactly zero")
    return results


def run(folder, header, netlist_path, root):
    write_deck(folder, header, netlist_path, root)
    check_solver(blocks.simulate(folder, DECK, LOG, (FIGURES,)))
    return read_results(folder)
