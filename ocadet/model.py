"""Behavioural model of the Ocadet macro, with its parameters from short block simulations."""

import importlib.util
import json
import math
import os
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from ocadet.measure import MeasureError, crossing_time, dc_max_error, mean_ratio, read_table

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("ladder", ROOT / "cells" / "ladder.py")
LADDER = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(LADDER)

CODES = range(8)
NOMINAL_MV = [20, 25, 32, 40, 50, 75, 110, 160]
WINDOW = 0.25

# random offsets at typical, the figures that cells/ladder.py designs the floor with (make sigma
# on the extracted core of the third conveyor: one conveyor's larger sigma, and the comparator's)
SIGMA_CONVEYOR = LADDER.SIGMA_CONVEYOR_MV * 1e-3
SIGMA_COMPARATOR = LADDER.SIGMA_COMPARATOR_MV * 1e-3

# the comparison point, and the points that set the handover charge and the fall rate
COMPARE_FREQUENCY = 50e6
COMPARE_AMPLITUDE = 0.1
HANDOVER_FREQUENCY = 25e6
HANDOVER_AMPLITUDE = 0.02
FALL_FREQUENCY = 25e6
FALL_AMPLITUDE = 0.16

# a fall rate this high never limits x; it stands for none in tests and fits
NO_LIMIT = 1e12

POINTS = 4096
NO_OUTPUT = 1e-3

# avg less the tap where the comparator's noise is taken, just under the code-0 falling trip
NOISE_POINT = -3e-3
# avg less each tap ramps from -RAMP_SPAN to +RAMP_SPAN times each code's span and back, in
# RAMP_TIME each way; the span is half the designed hysteresis plus 1 mV
RAMP_SPAN = 1.6
RAMP_TIME = 2e-6
RAMP_LEAD = 0.2e-6
RAMP_STEP = 10e-9


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """Every figure that the model uses, in volts, seconds and hertz."""

    offset_a: float
    offset_b: float
    gain: float
    rest: float
    dc_vd: list
    dc_x: list
    response_frequency: list
    response_real: list
    response_imag: list
    handover_charge: float
    fall_rate: float
    tau: float
    taps: list
    trip_rise: list
    trip_fall: list
    noise_x: float = 0.0
    noise_comparator: float = 0.0
    corner: str = ""
    sources: dict = field(default_factory=dict)

    def response(self, frequency):
        """The follower's closed-loop response at `frequency`, normalised to its size at the lowest frequency."""
        frequencies = np.asarray(self.response_frequency)
        if not frequencies[0] <= frequency <= frequencies[-1]:
            raise ModelError(f"{frequency:.3g} Hz is outside the follower's measured response")
        return self.harmonics(np.array([frequency]))[0]

    def harmonics(self, frequencies):
        """The normalised response at each of `frequencies`; zero above the measured band, one below it."""
        measured = np.asarray(self.response_frequency)
        log_f = np.log(measured)
        clipped = np.log(np.clip(frequencies, measured[0], measured[-1]))
        closed = np.interp(clipped, log_f, self.response_real) + 1j * np.interp(clipped, log_f, self.response_imag)
        closed = closed / abs(complex(self.response_real[0], self.response_imag[0]))
        closed[np.asarray(frequencies) < measured[0]] = 1
        closed[np.asarray(frequencies) > measured[-1]] = 0
        return closed


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1))


def load(path):
    """Parameters from a JSON file; a missing file, field or number fails."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    try:
        raw = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(raw, dict):
        raise ModelError(f"{path}: not a table of parameters")
    names = Parameters.__dataclass_fields__
    missing = [name for name, spec in names.items() if name not in raw and spec.default is spec.default_factory]
    unknown = [name for name in raw if name not in names]
    if missing or unknown:
        raise ModelError(f"{path}: missing {missing}, unknown {unknown}")
    parameters = Parameters(**raw)
    numbers = [value for name, value in raw.items() if name not in ("corner", "sources")]
    for value in numbers:
        values = value if isinstance(value, list) else [value]
        if not values or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in values):
            raise ModelError(f"{path}: a parameter is not a finite number")
    lengths = {len(parameters.taps), len(parameters.trip_rise), len(parameters.trip_fall)}
    if lengths != {8}:
        raise ModelError(f"{path}: taps and trip points need one value a code")
    if not len(parameters.response_frequency) == len(parameters.response_real) == len(parameters.response_imag) >= 2:
        raise ModelError(f"{path}: the follower's response is incomplete")
    if len(parameters.dc_vd) != len(parameters.dc_x) or len(parameters.dc_vd) < 3 or np.any(np.diff(parameters.dc_vd) <= 0):
        raise ModelError(f"{path}: the DC transfer needs rising vd and one x a point")
    if parameters.tau <= 0 or parameters.gain <= 0 or parameters.fall_rate <= 0 or parameters.handover_charge < 0:
        raise ModelError(f"{path}: tau, gain and fall rate must be positive and the handover charge not negative")
    return parameters


# rectifier

def handover(output_a, output_b, charge, step):
    """Which conveyor holds x at each point: 0 for A, 1 for B.

    The conveyor that leads takes x only once it has driven `charge` (in volt-seconds of half
    its lead, the handover charge over the first stage's transconductance) since it began to
    lead. For a sine of peak A this costs r = charge * omega / A of the mean, as the old holder
    keeps x below vref for acos(1 - r) / omega. The waveform is run twice and the second pass
    kept, so that the state at its start is the settled one.
    """
    lead = np.tile(output_a - output_b, 2) / 2
    event = np.full(len(lead), -1)
    for holder, drive in ((0, lead), (1, -lead)):
        ahead = drive > 0
        gathered = np.cumsum(np.where(ahead, drive, 0.0)) * step
        reset = np.maximum.accumulate(np.where(ahead, -1, np.arange(len(lead))))
        gathered = gathered - np.where(reset >= 0, gathered[np.maximum(reset, 0)], 0.0)
        event[ahead & (gathered >= charge)] = holder
    marked = np.flatnonzero(event >= 0)
    if len(marked) == 0:
        return np.full(len(output_a), 0 if output_a[0] >= output_b[0] else 1)
    latest = np.maximum.accumulate(np.where(event >= 0, np.arange(len(lead)), -1))
    holder = np.where(latest >= 0, event[np.maximum(latest, 0)], event[marked[-1]])
    return holder[len(output_a):]


def static_x(parameters, vd):
    """x - vref at DC from the swept transfer, and from the fitted lines beyond the sweep."""
    lines = np.maximum(parameters.offset_a + parameters.gain * vd, parameters.offset_b - parameters.gain * vd)
    inside = (vd >= parameters.dc_vd[0]) & (vd <= parameters.dc_vd[-1])
    return np.where(inside, np.interp(vd, parameters.dc_vd, parameters.dc_x), lines)


def follow(waveform, parameters, frequency):
    """A periodic waveform through the follower's closed-loop response, harmonic by harmonic."""
    spectrum = np.fft.rfft(waveform)
    spectrum[1:] *= parameters.harmonics(frequency * np.arange(1, len(spectrum)))
    return np.fft.irfft(spectrum, len(waveform))


def limit_fall(waveform, rate, step):
    """x may rise as fast as the loop drives it but fall no faster than `rate`.

    With u = x + rate * t the limit is a running maximum of u. The period is run twice and
    the second pass kept, as in handover().
    """
    ramp = rate * step * np.arange(2 * len(waveform))
    limited = np.maximum.accumulate(np.tile(waveform, 2) + ramp) - ramp
    return limited[len(waveform):]


def x_waveform(parameters, amplitude, frequency, points=POINTS):
    """x - vref over one period of a sine of peak `amplitude`.

    x follows the DC transfer, except while the old holder keeps it through a handover, then
    passes the follower's closed-loop response and falls no faster than the fall rate.
    """
    step = 1 / (frequency * points)
    vd = amplitude * np.sin(2 * math.pi * np.arange(points) / points)
    output_a = parameters.offset_a + parameters.gain * vd
    output_b = parameters.offset_b - parameters.gain * vd
    holder = handover(output_a, output_b, parameters.handover_charge, step)
    leader = np.where(output_a >= output_b, 0, 1)
    late = np.where(holder == 0, output_a, output_b)
    target = np.where(holder == leader, static_x(parameters, vd), late)
    return limit_fall(follow(target, parameters, frequency), parameters.fall_rate, step)


def mean_x(parameters, amplitude, frequency):
    """Mean of x - vref for a sine of peak `amplitude` (differential) at `frequency`."""
    return float(np.mean(x_waveform(parameters, amplitude, frequency)))


# averager

def ripple(waveform, frequency, tau):
    """Crest of a periodic waveform above its mean after a single pole of time constant tau."""
    spectrum = np.fft.rfft(waveform)
    harmonics = np.arange(len(spectrum))
    filtered = np.fft.irfft(spectrum / (1 + 2j * math.pi * frequency * harmonics * tau), len(waveform))
    return float(np.max(filtered) - np.mean(filtered))


def avg_crest(parameters, amplitude, frequency):
    x = x_waveform(parameters, amplitude, frequency)
    return float(np.mean(x)), ripple(x, frequency, parameters.tau)


# comparator

def crossing_amplitude(parameters, level, frequency, rising):
    """Least peak amplitude at which avg's crest (rising) or trough (falling) passes `level`."""
    def reach(amplitude):
        mean, crest = avg_crest(parameters, amplitude, frequency)
        return (mean + crest if rising else mean - crest) - level

    grid = np.linspace(1e-3, 0.3, 300)
    values = [reach(amplitude) for amplitude in grid]
    for low, high, below, above in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if below < 0 <= above:
            return optimize.brentq(reach, low, high, xtol=1e-6)
    return None


def code_levels(parameters, frequency=COMPARE_FREQUENCY):
    """Assert and deassert amplitude of every code; None where the 0.3 V sweep finds none."""
    rows = []
    for code in CODES:
        rows.append({
            "code": code,
            "assert": crossing_amplitude(parameters, parameters.trip_rise[code], frequency, True),
            "deassert": crossing_amplitude(parameters, parameters.trip_fall[code], frequency, False),
        })
    return rows


# no-input odds

def false_detect_odds(parameters, code):
    """Odds that avg at rest clears the rising trip of `code` with no input (an estimate).

    With no input x rests on the larger of the two conveyors' random offsets, above the
    systematic rest level. The comparator's offset and the noise at avg and at the
    comparator's input add as independent normal terms.
    """
    spread = math.hypot(SIGMA_COMPARATOR, math.hypot(parameters.noise_x, parameters.noise_comparator))
    margin = parameters.trip_rise[code] - parameters.rest

    # density of the larger of two conveyor offsets
    def density(level):
        return 2 * stats.norm.pdf(level / SIGMA_CONVEYOR) * stats.norm.cdf(level / SIGMA_CONVEYOR) / SIGMA_CONVEYOR

    levels = np.linspace(-8 * SIGMA_CONVEYOR, 8 * SIGMA_CONVEYOR, 4001)
    exceed = stats.norm.sf((margin - levels) / spread)
    odds = float(np.trapezoid(density(levels) * exceed, levels))
    if not 0 <= odds <= 1.001:
        raise ModelError("false-detect odds out of range")
    return min(odds, 1.0)


def transfer_error_db(parameters, frequency=COMPARE_FREQUENCY, low=0.01, high=0.2, count=40):
    """Worst deviation of the mean from 2A/pi over `low` to `high` peak, in dB.

    A mean at or below 0.001 of 2A/pi (none, or below vref) counts as 60 dB, so that an
    amplitude with no output still gives a finite figure.
    """
    worst = 0.0
    for amplitude in np.geomspace(low, high, count):
        ratio = mean_x(parameters, amplitude, frequency) / (2 * amplitude / math.pi)
        worst = max(worst, abs(20 * math.log10(max(ratio, NO_OUTPUT))))
    return worst


# block decks

def deck_head(title, header, netlist, root):
    return "\n".join([
        f"* model: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/fixture.inc",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vsup vsup 0 {vdd}",
        "",
    ])


def core_deck(head, root):
    """Loaded core: DC transfer, follower response at plus and minus 100 mV, noise at vd = 0."""
    return head + f""".include {root}/benches/loaded.inc
Vd vd 0 dc 0 ac 1
Xcore vd x x x vdd vsup loaded_core

* poly resistor noise check: a kit rppd of about 50 kohm into an ideal 1 pF must show kT/C
Vchk chk 0 dc 0 ac 1
XRchk chk rchk 0 rppd w=1u l=190u b=0
Cchk rchk 0 1p

* 1 Tohm from every node to ground, as in the dc bench: without it the sweep's first point at
* -200 mV once landed with x at -1.38 V (tt, 2026-12-27); the noise density moved by under 1e-4
.option num_threads=1 method=gear reltol=1e-4 itl1=400 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
noise v(x) Vd dec 20 1k 10g
noise v(rchk) Vchk dec 20 1k 100g
setplot noise1
let density = onoise_spectrum
wrdata core_noise.dat density
setplot noise4
let total = onoise_total
wrdata rppd_noise.dat total
dc Vd -0.2 0.2 0.002
let vd = v(vd)
let x = v(x) - v(xcore.vref)
wrdata core_dc.dat vd x
alter Vd dc = 0.1
ac dec 20 1meg 1g
let re = real(v(x))
let im = imag(v(x))
wrdata core_ac_a.dat re im
alter Vd dc = -0.1
ac dec 20 1meg 1g
let re = real(v(x))
let im = imag(v(x))
wrdata core_ac_b.dat re im
.endc
.end
"""


def tran_deck(head, root, frequency, amplitude, stop, step, name):
    """Loaded core with a sine of peak `amplitude` at `frequency`, from vd = 0."""
    return head + f""".include {root}/benches/loaded.inc
Vd vd 0 sin(0 {amplitude} {frequency})
Xcore vd x x x vdd vsup loaded_core

.option num_threads=1 method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(x) v(vd) v(xcore.vref)
tran {step} {stop} 0 {step}
let vd = v(vd)
let x = v(x)
let vref = v(xcore.vref)
wrdata {name}.dat vd x vref
.endc
.end
"""


def string_deck(head, root):
    """Bias tree and string once a code, as an operating point: the tap of every code."""
    lines = [head, f".include {root}/benches/string.inc", "Vref vref 0 1.65", ""]
    for code in CODES:
        lines.append(code_bits(code)
                     + "".join(f"Xc{code}{bit} b{code}{bit} code{code}{bit} vddl logic_drive\n" for bit in range(3))
                     + f"X{code} tap{code} code{code}0 code{code}1 code{code}2 vref vdd vddl vsup string_slice")
    lets = "\n".join(f"let tap{code} = v(tap{code}) - v(vref)" for code in CODES)
    names = " ".join(f"tap{code}" for code in CODES)
    # Eight bias trees and level shifters in one operating point: without a shunt Newton's
    # method found no start at tt on the taps of the third conveyor (gmin and source stepping
    # failed, 2026-12-25). 1 Tohm a node is 3e-8 of the 30 kohm behind a tap.
    lines.append(f""".option num_threads=1 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
op
{lets}
wrdata string_op.dat {names}
.endc
.end
""")
    return "\n".join(lines)


def code_bits(code):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "".join(f"Vb{code}{bit} b{code}{bit} 0 {bits[bit]}\n" for bit in range(3))


def comparator_deck(head, taps, codes, noise=False):
    """Averager and comparator of one code against its own tap, with avg ramped past it.

    avg follows the tap plus s times the code's span, up and then down, so the
    comparator flips at its rising and falling trip, and an AC run at the start gives the
    averager's pole. A DC sweep cannot step through the latch's flip, so the ramp is a
    transient, and its trips carry the comparator's decision lag at that rate. Each tap is
    held behind 30 kohm and 2 pF like the string's, and the tail is fed 10 uA as the tree
    would. With `noise`, s sits at NOISE_POINT, under the falling trip of code 0, for a noise
    run of the comparator and averager at avg and the comparator's gain.
    """
    lines = [head, """.subckt comparator_slice s x avg tap out b0 b1 b2 vref vdd vddl level=0 span=1
Xc0 b0 code0 vddl logic_drive
Xc1 b1 code1 vddl logic_drive
Xc2 b2 code2 vddl logic_drive
Xlc0 code0 c0 c0b vddl vdd 0 levelup
Xlc1 code1 c1 c1b vddl vdd 0 levelup
Xlc2 code2 c2 c2b vddl vdd 0 levelup
Ibias vdd ib 10u
Vtap tapsrc vref {level}
Rtap tapsrc tap 30k
Ctap tap 0 2p
Bx x 0 V = v(vref) + {level} + v(s)*{span}
Xavg x avg vref vdd 0 vdd 0 averager
Xcmp avg tap out c0 c0b c1 c1b c2 c2b vdd vdd 0 ib vdd 0 comparator
Cout out 0 10f
.ends comparator_slice

Vref vref 0 1.65
""", (f"Vs s 0 dc {NOISE_POINT} ac 1" if noise else
            f"Vs s 0 dc {-RAMP_SPAN} ac 1 pwl(0 {-RAMP_SPAN} {RAMP_LEAD} {-RAMP_SPAN} {RAMP_LEAD + RAMP_TIME} {RAMP_SPAN}"
            f" {RAMP_LEAD + 2 * RAMP_TIME} {-RAMP_SPAN})")]
    for code in codes:
        span = 1 if noise else ramp_span(code)
        lines.append(code_bits(code) + f"X{code} s x{code} avg{code} tap{code} out{code} b{code}0 b{code}1 b{code}2"
                     f" vref vdd vddl comparator_slice level={taps[code]:.6g} span={span:.6g}")
    lines.append(".option num_threads=1 method=gear reltol=1e-4 itl1=400")
    lines.append(".control\nset wr_singlescale\nset wr_vecnames")
    if noise:
        lines.append(f"""noise v(x{codes[0]}.xcmp.na, x{codes[0]}.xcmp.nb) Vs dec 20 1k 10g
setplot noise1
let density = onoise_spectrum
wrdata codes_noise.dat density
ac dec 20 100k 1g
let gain = mag((v(x{codes[0]}.xcmp.na) - v(x{codes[0]}.xcmp.nb))/v(avg{codes[0]}))
wrdata codes_gain.dat gain""")
    else:
        code = codes[0]
        lines.append(f"""ac dec 20 100k 1g
let are = real(v(avg{code})/v(x{code}))
let aim = imag(v(avg{code})/v(x{code}))
wrdata averager_{code}.dat are aim
tran {RAMP_STEP} {RAMP_LEAD + 2 * RAMP_TIME} 0 {RAMP_STEP}
let out = v(out{code})
let avg = v(avg{code}) - v(vref)
wrdata ramp_{code}.dat out avg""")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


# running the decks

HANDOVER_RUN = {"name": "handover", "frequency": HANDOVER_FREQUENCY, "amplitude": HANDOVER_AMPLITUDE, "stop": 120e-9, "step": 40e-12, "settle": 40e-9}
FALL_RUN = {"name": "fall", "frequency": FALL_FREQUENCY, "amplitude": FALL_AMPLITUDE, "stop": 120e-9, "step": 40e-12, "settle": 40e-9}
COMPARE_RUN = {"name": "compare", "frequency": COMPARE_FREQUENCY, "amplitude": COMPARE_AMPLITUDE, "stop": 100e-9, "step": 20e-12, "settle": 40e-9}
FAILURE_WORDS = ("error", "timestep too small", "simulation interrupted", "aborted")


def spice_init(header):
    """The kit's compact models for ngspice, from the model folder that the header names."""
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".lib"):
            models = Path(line.split()[1]).parent
            break
    else:
        raise ModelError(f"{header}: no .lib line")
    osdi = sorted((models.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError(f"no compiled models beside {models}")
    return "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" + "".join(f"osdi {path}\n" for path in osdi)


def simulate(folder, name, deck):
    """Run one deck in `folder`; a non-zero exit or an error in the log fails."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text().lower()
    bad = [word for word in FAILURE_WORDS if word in text]
    if result.returncode != 0 or bad:
        raise ModelError(f"{name}: ngspice failed (exit {result.returncode}{', ' + ', '.join(bad) if bad else ''}), see {name}.log")


def sine_mean(folder, run):
    name = run["name"]
    data = read_table(folder / f"{name}.dat", ["time", "vd", "x", "vref"])
    t = data["time"]
    if t[-1] < run["stop"] * 0.999:
        raise ModelError(f"{name}: the run stopped at {t[-1]:.3g} s")
    periods = math.floor((run["stop"] - run["settle"]) * run["frequency"] + 1e-6)
    start = t[-1] - periods / run["frequency"]
    return mean_ratio(t, data["x"], data["vref"], run["amplitude"], start, t[-1])


# parameters from the block runs

# a DC point farther than this from |vd| is a failed operating point, not the transfer
DC_POINT_LIMIT = 0.05


def dc_parameters(folder):
    """Offsets and gain from straight lines through |vd| = 50 to 200 mV, rest level at vd = 0."""
    data = read_table(folder / "core_dc.dat", ["vd", "x"])
    vd, x = data["vd"], data["x"]
    if len(vd) < 100:
        raise ModelError("core_dc.dat: too few points")
    if dc_max_error(vd, x, 0.0) > DC_POINT_LIMIT:
        worst = int(np.argmax(np.abs(x - np.abs(vd))))
        raise ModelError(f"core_dc.dat: x is {abs(x[worst] - abs(vd[worst])) * 1e3:.1f} mV from |vd| at "
                         f"vd = {vd[worst] * 1e3:.0f} mV, so that operating point failed")
    positive = vd >= 0.05
    negative = vd <= -0.05
    gain_a, offset_a = np.polyfit(vd[positive], x[positive], 1)
    gain_b, offset_b = np.polyfit(-vd[negative], x[negative], 1)
    straight = np.maximum(offset_a + gain_a * vd, offset_b - gain_b * vd)
    near = np.abs(vd) < 0.05
    rest = float(np.interp(0.0, vd, x))
    return {
        "offset_a": float(offset_a),
        "offset_b": float(offset_b),
        "gain": float((gain_a + gain_b) / 2),
        "rest": rest,
        "dc_vd": vd.tolist(),
        "dc_x": x.tolist(),
        "dead_zone": float(np.max(np.abs(x[near] - straight[near]))),
    }


def response_parameters(folder):
    """The follower's response, the mean of the two conveyors holding x."""
    a = read_table(folder / "core_ac_a.dat", ["frequency", "re", "im"])
    b = read_table(folder / "core_ac_b.dat", ["frequency", "re", "im"])
    if not np.allclose(a["frequency"], b["frequency"]):
        raise ModelError("the two follower runs have different frequencies")
    # B follows -vd, so its response is negated
    real = (a["re"] - b["re"]) / 2
    imag = (a["im"] - b["im"]) / 2
    return {"response_frequency": a["frequency"].tolist(), "response_real": real.tolist(), "response_imag": imag.tolist()}


def averager_tau(folder):
    """Single-pole time constant from 1/|H|^2 - 1 = (2 pi f tau)^2 over 0.3 to 10 MHz."""
    data = read_table(folder / "averager_4.dat", ["frequency", "are", "aim"])
    frequency = data["frequency"]
    magnitude_squared = data["are"] ** 2 + data["aim"] ** 2
    band = (frequency >= 0.3e6) & (frequency <= 10e6)
    if np.count_nonzero(band) < 5:
        raise ModelError("averager_4.dat: too few points for the averager's pole")
    omega = 2 * math.pi * frequency[band]
    excess = 1 / magnitude_squared[band] - 1
    tau = math.sqrt(np.sum(excess * omega**2) / np.sum(omega**4))
    return tau


def string_taps(folder):
    data = read_table(folder / "string_op.dat", [f"tap{code}" for code in CODES])
    taps = [float(data[f"tap{code}"][0]) for code in CODES]
    if any(high <= low for low, high in zip(taps[:-1], taps[1:])) or taps[0] <= 0:
        raise ModelError(f"the taps do not rise with the code: {taps}")
    return taps


def trip_points(folder, taps):
    """Rising and falling trip of every code, each as avg - vref at the flag's edges."""
    rise, fall = [], []
    for code in CODES:
        data = read_table(folder / f"ramp_{code}.dat", ["time", "out", "avg"])
        time, out = data["time"], data["out"]
        if np.ptp(out) < 1.0:
            raise ModelError(f"code {code}: the comparator does not flip on the ramp")
        level = (np.max(out) + np.min(out)) / 2
        up = crossing_time(time, out, level, +1)
        down = crossing_time(time, out, level, -1, after=up) if up is not None else None
        if up is None or down is None or up < RAMP_LEAD or up > RAMP_LEAD + RAMP_TIME or down < RAMP_LEAD + RAMP_TIME:
            raise ModelError(f"code {code}: a trip lies outside the ramp")
        rise.append(float(np.interp(up, time, data["avg"])))
        fall.append(float(np.interp(down, time, data["avg"])))
    if not NOISE_POINT < fall[0] - taps[0]:
        raise ModelError("the noise point is not under the code-0 falling trip")
    return rise, fall


def ramp_span(code):
    """Half the designed hysteresis of `code` plus 1 mV, from cells/ladder.py."""
    return (LADDER.HYSTERESIS_MV[code] / 2 + 1) * 1e-3


def integrated_noise(path, tau=None, gain=1.0):
    """rms of an output noise density over the run's band, after a single pole of tau if given."""
    data = read_table(path, ["frequency", "density"])
    frequency, density = data["frequency"], data["density"]
    weight = 1 / (1 + (2 * math.pi * frequency * tau) ** 2) if tau else 1
    return math.sqrt(np.trapezoid(density**2 * weight, frequency)) / gain


def rppd_noise_check(folder):
    """The check's kit rppd into 1 pF must show kT/C, or .noise is not counting poly resistors."""
    total = float(read_table(folder / "rppd_noise.dat", ["total"])["total"][-1])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    expected = math.sqrt(1.380649e-23 * temperature / 1e-12)
    ratio = total / expected
    if not 0.8 < ratio < 1.25:
        raise ModelError(f"a kit rppd into 1 pF gives {total * 1e6:.1f} uV of noise against {expected * 1e6:.1f} uV of kT/C")
    return ratio


def fit_mean(parameters, name, measured_ratio, run, low, high):
    """The value of parameter `name` in [low, high] that gives the model the run's mean ratio.

    The model's mean must fall as the value rises (more handover charge, a faster fall) and
    bracket the run's mean.
    """
    def miss(value):
        setattr(parameters, name, value)
        return mean_x(parameters, run["amplitude"], run["frequency"]) / (2 * run["amplitude"] / math.pi) - measured_ratio

    if not miss(low) > 0 > miss(high):
        raise ModelError(f"{run['name']}: no {name} from {low:.3g} to {high:.3g} gives the run's mean ratio {measured_ratio:.4f}")
    value = optimize.brentq(miss, low, high, xtol=low * 1e-4 if low else 1e-16, rtol=1e-6)
    setattr(parameters, name, value)
    return value


def fit_handover(parameters, measured_ratio, run):
    """Handover charge that gives the handover run's mean, with the fall unlimited."""
    parameters.fall_rate = NO_LIMIT
    top = run["amplitude"] / (2 * math.pi * run["frequency"])
    return fit_mean(parameters, "handover_charge", measured_ratio, run, 0.0, top)


def fit_fall(parameters, measured_ratio, run):
    """Fall rate that gives the fall run's mean, from a tenth of to ten times the sine's own steepest fall."""
    slope = 2 * math.pi * run["frequency"] * run["amplitude"]
    return fit_mean(parameters, "fall_rate", measured_ratio, run, 0.1 * slope, 10 * slope)


# the bench

def characterise(folder, header, netlist, root):
    """Run the block decks and return the parameters, the transistor mean and side figures."""
    def head(title):
        return deck_head(title, header, netlist, root)

    def sine(run):
        return tran_deck(head(f"loaded core at {run['amplitude'] * 1e3:g} mV peak, {run['frequency'] / 1e6:g} MHz"),
                         root, run["frequency"], run["amplitude"], run["stop"], run["step"], run["name"])

    simulate(folder, "core", core_deck(head("loaded core"), root))
    simulate(folder, "string", string_deck(head("bias tree and string by code"), root))
    taps = string_taps(folder)
    for code in CODES:
        simulate(folder, f"code{code}", comparator_deck(head(f"averager and comparator at code {code}"), taps, [code]))
    simulate(folder, "noise", comparator_deck(head("comparator noise at code 0"), taps, [0], noise=True))
    for run in (HANDOVER_RUN, FALL_RUN, COMPARE_RUN):
        simulate(folder, run["name"], sine(run))

    dc = dc_parameters(folder)
    tau = averager_tau(folder)
    comparator_gain = float(read_table(folder / "codes_gain.dat", ["frequency", "gain"])["gain"][0])
    rise, fall = trip_points(folder, taps)
    parameters = Parameters(
        offset_a=dc["offset_a"], offset_b=dc["offset_b"], gain=dc["gain"], rest=dc["rest"],
        dc_vd=dc["dc_vd"], dc_x=dc["dc_x"], handover_charge=0.0, fall_rate=NO_LIMIT, tau=tau,
        taps=taps, trip_rise=rise, trip_fall=fall,
        corner=os.environ.get("SIGNOFF_CORNER", ""),
        sources={
            "offset_a, offset_b, gain, rest, dc_vd, dc_x": "core.sp, DC sweep of the loaded core",
            "response": "core.sp, AC of the loaded core at vd = +100 and -100 mV",
            "handover_charge": f"handover.sp, {HANDOVER_FREQUENCY / 1e6:g} MHz at {HANDOVER_AMPLITUDE * 1e3:g} mV peak",
            "fall_rate": f"fall.sp, {FALL_FREQUENCY / 1e6:g} MHz at {FALL_AMPLITUDE * 1e3:g} mV peak",
            "taps": "string.sp, operating point of bias tree and string at every code",
            "tau, trip_rise, trip_fall": "code0.sp to code7.sp, AC (code 4) and a ramp of avg past the tap",
            "noise_x, noise_comparator": "core.sp and noise.sp, .noise at vd = 0 and under the code-0 falling trip",
        },
        **response_parameters(folder),
    )
    handover_ratio = sine_mean(folder, HANDOVER_RUN)
    fall_ratio = sine_mean(folder, FALL_RUN)
    fit_handover(parameters, handover_ratio, HANDOVER_RUN)
    fit_fall(parameters, fall_ratio, FALL_RUN)
    parameters.noise_x = integrated_noise(folder / "core_noise.dat", tau=tau)
    parameters.noise_comparator = integrated_noise(folder / "codes_noise.dat", gain=comparator_gain)
    extra = {
        "dc_dead_zone_mv": dc["dead_zone"] * 1e3,
        "handover_run_ratio": handover_ratio,
        "fall_run_ratio": fall_ratio,
        "rppd_noise_ratio": rppd_noise_check(folder),
    }
    return parameters, sine_mean(folder, COMPARE_RUN), extra


def results(parameters, transistor_ratio):
    """Figures to print and the curves to plot."""
    model_ratio = mean_x(parameters, COMPARE_AMPLITUDE, COMPARE_FREQUENCY) / (2 * COMPARE_AMPLITUDE / math.pi)
    figures = {
        "mean_err_pct": abs(model_ratio / transistor_ratio - 1) * 100,
        "model_ratio": model_ratio,
        "transistor_ratio": transistor_ratio,
        "transfer_err_db": transfer_error_db(parameters),
        "handover_charge_fvs": parameters.handover_charge * 1e15,
        "handover_cost_20mv_50m": parameters.handover_charge * 2 * math.pi * COMPARE_FREQUENCY / (parameters.gain * 0.02),
        "fall_rate_v_per_us": parameters.fall_rate * 1e-6,
        "follower_gain_50m": abs(parameters.gain * parameters.response(COMPARE_FREQUENCY)),
        "offset_a_mv": parameters.offset_a * 1e3,
        "offset_b_mv": parameters.offset_b * 1e3,
        "gain": parameters.gain,
        "rest_mv": parameters.rest * 1e3,
        "tau_ns": parameters.tau * 1e9,
        "ripple_50mv_mv": avg_crest(parameters, 0.05, COMPARE_FREQUENCY)[1] * 1e3,
    }
    levels = code_levels(parameters)
    for row in levels:
        code = row["code"]
        figures[f"tap_code{code}_mv"] = parameters.taps[code] * 1e3
        for edge in ("assert", "deassert"):
            if row[edge] is not None:
                figures[f"{edge}_code{code}_mv"] = row[edge] * 1e3
    figures["noise_x_estimate_uv"] = parameters.noise_x * 1e6
    figures["noise_comparator_estimate_uv"] = parameters.noise_comparator * 1e6
    for code in CODES:
        figures[f"false_detect_odds_estimate_code{code}"] = false_detect_odds(parameters, code)

    amplitudes = np.geomspace(0.01, 0.2, 60)
    curves = {
        f"{frequency / 1e6:g}": [mean_x(parameters, amplitude, frequency) for amplitude in amplitudes]
        for frequency in (50e6, 100e6)
    }
    plot = {
        "corner": parameters.corner,
        "amplitude": amplitudes.tolist(),
        "mean": curves,
        "transistor": [{"frequency": COMPARE_FREQUENCY, "amplitude": COMPARE_AMPLITUDE,
                        "mean": transistor_ratio * 2 * COMPARE_AMPLITUDE / math.pi}],
        "codes": [{"code": row["code"], "nominal": NOMINAL_MV[row["code"]] * 1e-3,
                   "assert": row["assert"], "deassert": row["deassert"]} for row in levels],
        "window": WINDOW,
    }
    return figures, plot


def main(argv):
    if len(argv) != 2 or argv[1] != "bench":
        print("usage: python3 -m ocadet.model bench (under signoff, with SIGNOFF_DIR, _HEADER and _NETLIST set)",
              file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd().resolve()
    try:
        (folder / ".spiceinit").write_text(spice_init(header))
        parameters, transistor_ratio, extra = characterise(folder, header, netlist, root)
        save(parameters, folder / "model_parameters.json")
        parameters = load(folder / "model_parameters.json")
        figures, plot = results(parameters, transistor_ratio)
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures.update(extra)
    (folder / "model.json").write_text(json.dumps(plot, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
