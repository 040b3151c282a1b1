# ==============================================================================
# model_bench.py  block simulations that feed the model
# ==============================================================================

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from catchpulse import measure, model, schedule, threshold

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PROJECT = threshold.PROJECT
FIXTURE = threshold.FIXTURE
PULSE_TRAIN = PROJECT / "benches" / "pulse_train.inc"

FIXTURE_VALUES = threshold.fixture_parameters(FIXTURE)
VREF = threshold.fixture_value(FIXTURE_VALUES, "vref")
VTHOFF = threshold.fixture_value(FIXTURE_VALUES, "vthoff")
BIASES = {name: threshold.fixture_value(FIXTURE_VALUES, name)
          for name in ("ibias_csa", "ibias_fb", "ibias_disc", "ibias_dac")}
DRIVE = 10e3

LEAKAGES = (0.0, 1e-8)
DETECTOR = 50e-15
TARGET_E = threshold.TARGET_E

# output levels of the AC runs, above the baseline
GBW_LEVELS = (0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.15, 0.2)
AC_POINTS = "dec 20 100 1g"
GAIN_BAND = (1e2, 3e2)
GBW_BAND = (1e6, 1e8)
INPUT_BAND = (3e7, 3e8)
PAIR_BAND = (1e4, 1e5)
PAIR_FIT_BAND = (3e5, 3e7)
PAIR_FIT_ERROR = 0.05

# Mb alone, its source stepped up from well below its rest point
PAIR_SOURCE_SPAN = (0.7, 0.05)
PAIR_SOURCE_STEP = 0.01
PAIR_CURRENT_SPAN = 20.0
PAIR_POINTS = 5

NOISE_POINTS = "dec 20 1 1g"
NOISE_FIT_BAND = (1e4, 3e7)

# discharge slope, then the clipped swing
STEP_PULSES = ((2e-6, 10000), (12e-6, 40000))
STEP_STOP = 26e-6
SLOPE_SPAN = (0.7, 0.3)

SAMPLES = 30
TRIP_RAMP = (VREF + 0.3, VREF - 0.2)
RAMP_HOLD = 2e-6
RAMP_TIME = 500e-6
RAMP_MAX_STEP = 100e-9
MIDDLE_CODE = threshold.MIDDLE_CODE

EXCESS_LOW = 0.0
EXCESS_HIGH = 0.4
EXCESS_STEPS = 12
EXCESS_START = 2e-6
EXCESS_STOP = 5e-6

CELL_LIBRARY = threshold.CELL_LIBRARY
LOAD_CELL = threshold.LOAD_CELL
MIM = "sky130_fd_pr__cap_mim_m3_1"
INPUT_DEVICE = "sky130_fd_pr__pfet_01v8"
PAIR_DEVICE = "sky130_fd_pr__nfet_01v8"

ERROR = threshold.ERROR


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temperature: float
    cell_library: Path


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, instance lines)} of a SPICE netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xc":
            current[1].append(words)
    return found


def instance_parts(words):
    """Nodes, model and parameters of an X line."""
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            parameters[name.lower()] = value
        else:
            positional.append(word.lower())
    return positional[:-1], positional[-1], parameters


def walk(cells, name, nodes, path):
    """Kit devices and plain capacitors under a subcircuit, their nodes mapped to the top.

    A device comes as (path, model, nodes, parameters), a capacitor as
    (None, value, nodes, {}).
    """
    ports, lines = cells[name]
    mapping = dict(zip(ports, nodes))
    for words in lines:
        kind = words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            nodes_here = [mapping.get(node.lower(), f"{path}.{node.lower()}") for node in words[1:3]]
            yield None, parse_number(words[3]), nodes_here, {}
            continue
        local, model_name, parameters = instance_parts(words)
        mapped = [mapping.get(node, f"{path}.{node}") for node in local]
        here = f"{path}.{words[0].lower()}"
        if model_name in cells:
            yield from walk(cells, model_name, mapped, here)
        else:
            yield here, model_name, mapped, parameters


def parse_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match[1]) * threshold.SUFFIXES.get(match[2], 1.0)


def core_devices(netlist):
    """The feedback MIM unit, the wiring between in and out, the input device's and Mb's fingers.

    Mb is the pair's device with its gate on vref and its drain on in; each
    of its fingers comes as (nodes, parameters).
    """
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    if "core" not in cells:
        raise BenchError(f"{netlist}: no .subckt core")
    ports = cells["core"][0]
    found = list(walk(cells, "core", ports, "xchannel.xcore"))
    devices = [item for item in found if item[0] is not None]
    wiring = sum(value for path, value, nodes, _ in found if path is None and set(nodes) == {"in", "out"})

    mims = [(path, parameters) for path, name, nodes, parameters in devices
            if name == MIM and set(nodes) == {"in", "out"}]
    if len(mims) != 1:
        raise BenchError(f"{netlist}: {len(mims)} MIM capacitors between in and out, expected one")
    inputs = [f"m.{path}.m{INPUT_DEVICE}" for path, name, nodes, _ in devices
              if name == INPUT_DEVICE and nodes[1] == "in"]
    if not inputs:
        raise BenchError(f"{netlist}: no {INPUT_DEVICE} with its gate on in")
    pair = [(nodes, parameters) for path, name, nodes, parameters in devices
            if name == PAIR_DEVICE and nodes[1] == "vref" and "in" in (nodes[0], nodes[2])]
    if not pair:
        raise BenchError(f"{netlist}: no {PAIR_DEVICE} with its gate on vref and its drain on in")
    return mims[0][1], wiring, inputs, pair


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def run_deck(setting, name, text, outputs=()):
    """Run one deck in batch mode; any error line, a failed run or a missing output fails."""
    folder = setting.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    bad = [line for line in lines if ERROR.search(line)]
    if code != 0 or bad:
        raise BenchError(f"{deck}: ngspice {'exit ' + str(code) if code else 'error'}: "
                         f"{bad[0].strip() if bad else ''} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck}: wrote no {output} (see {log})")
    return lines


def printed(lines, names, where):
    values = {}
    for line in lines:
        match = threshold.VALUE.match(line)
        if match:
            values[match[1].lower()] = match[2]
    result = {}
    for name in names:
        if name.lower() not in values:
            raise BenchError(f"{where}: ngspice printed no {name}")
        try:
            result[name] = float(values[name.lower()])
        except ValueError:
            raise BenchError(f"{where}: {name} = {values[name.lower()]} is not a number") from None
        if not math.isfinite(result[name]):
            raise BenchError(f"{where}: {name} is not finite")
    return result


def preamble(setting, title, ileak=0.0, mismatch=False, channel=True):
    lines = [f"* {title}", f'.include "{setting.header}"']
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".param ileak={ileak!r}", f'.include "{setting.netlist}"', f'.include "{setting.cell_library}"']
    if channel:
        lines += [f'.include "{setting.folder / "channel.sp"}"', f'.include "{FIXTURE}"',
                  "Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac",
                  "+ trim0 trim1 trim2 trim3 vdd 0 channel"]
    return "\n".join(lines) + "\n"


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Feedback capacitor
# ------------------------------------------------------------------------------

def feedback_capacitance(setting, mim, wiring):
    size = " ".join(f"{key}={value}" for key, value in mim.items() if key in ("w", "l"))
    text = (f"* feedback MIM unit alone\n.include \"{setting.header}\"\n"
            f"Xcf a 0 {MIM} {size}\nVcf a 0 dc 0 ac 1\n"
            + CONTROL.format(body="ac lin 1 1meg 1meg\nlet c_mim = imag(-i(vcf))/(2*pi*1e6)\nprint c_mim"))
    value = printed(run_deck(setting, "capacitor", text), ["c_mim"], "capacitor")["c_mim"]
    return value + wiring


# ------------------------------------------------------------------------------
# Amplifier and pair, small signal
# ------------------------------------------------------------------------------

def amplifier(setting, inputs, c_f, pair):
    """Open-loop gain, gain-bandwidth product at raised baselines, C_d and the operating point.

    A current into `in` gives A = -v_out/v_in and the admittance Y of `in`;
    Y - jw C_F (1 + A) - Y_p A leaves jw C_d, with Y_p the pair's admittance
    from the feedback run on the same frequencies. vref is raised to lift
    the baseline, while vth stays at its operating value.
    """
    operating_vth = VREF + VTHOFF
    gm = " ".join(f"@{device}[gm]" for device in inputs)
    current = " ".join(f"@{device}[id]" for device in inputs)
    body = ["op", f"let gm_in = {gm.replace(' ', ' + ')}", f"let id_in = {current.replace(' ', ' + ')}",
            "let v_in = v(in)", "print gm_in id_in v_in"]
    for index, level in enumerate(GBW_LEVELS):
        if index:
            body += [f"alterparam vref={VREF + level!r}", f"alterparam vthoff={operating_vth - VREF - level!r}",
                     "reset"]
        body += [f"ac {AC_POINTS}", f"wrdata amplifier_{index}.txt v(in) v(out)", "destroy all"]
    text = preamble(setting, "amplifier and pair in the channel") + "Iac 0 in dc 0 ac 1\n" + \
        CONTROL.format(body="\n".join(body))
    outputs = [f"amplifier_{index}.txt" for index in range(len(GBW_LEVELS))]
    lines = run_deck(setting, "amplifier", text, outputs)
    operating = printed(lines, ["gm_in", "id_in", "v_in"], "amplifier")

    gbw, fits = [], []
    for output in outputs:
        data = measure.read_wrdata(setting.folder / output, ["frequency", "v(in)", "v(out)"])
        frequency = data["frequency"].real
        if frequency.shape != pair[0].shape or not np.allclose(frequency, pair[0], rtol=1e-9):
            raise BenchError(f"{output}: its frequencies are not those of the feedback run")
        fit = small_signal(frequency, data["v(in)"], data["v(out)"], c_f, pair[1])
        fits.append(fit)
        gbw.append(fit["gbw"])
    result = dict(fits[0])
    result["gbw"] = tuple(gbw)
    result["g_m"] = abs(operating["gm_in"])
    result["input_slope"] = abs(operating["gm_in"] / operating["id_in"])
    result["v_in"] = operating["v_in"]
    return result


def band(frequency, limits):
    inside = (frequency >= limits[0]) & (frequency <= limits[1])
    if inside.sum() < 3:
        raise BenchError(f"fewer than 3 frequencies between {limits[0]:g} and {limits[1]:g} Hz")
    return inside


def small_signal(frequency, v_in, v_out, c_f, pair):
    """A_0, GBW and C_d of the closed channel, with the pair's admittance Y_p taken out."""
    omega = 2 * np.pi * frequency
    gain = -v_out / v_in
    admittance = 1 / v_in - 1j * omega * c_f * (1 + gain) - pair * gain
    return {
        "a_0": float(np.median(np.abs(gain[band(frequency, GAIN_BAND)]))),
        "gbw": float(np.median((np.abs(gain) * frequency)[band(frequency, GBW_BAND)])),
        "c_d": float(np.median((admittance.imag / omega)[band(frequency, INPUT_BAND)])),
    }


# ------------------------------------------------------------------------------
# Feedback pair
# ------------------------------------------------------------------------------

def feedback(setting):
    """Current into `in` per volt of `out`, with `in` held and `out` driven, both through 1 F.

    The farads hold the nodes only in AC, so the operating point is the
    channel's own.
    """
    body = [f"ac {AC_POINTS}", "wrdata feedback.txt i(vhold) v(out)"]
    text = preamble(setting, "feedback pair, in held and out driven") + \
        "Vhold in hold 0\nChold hold 0 1\nCdrive out drive 1\nVdrive drive 0 dc 0 ac 1\n" + \
        CONTROL.format(body="\n".join(body))
    run_deck(setting, "feedback", text, ["feedback.txt"])
    data = measure.read_wrdata(setting.folder / "feedback.txt", ["frequency", "i(vhold)", "v(out)"])
    return data["frequency"].real, data["i(vhold)"] / data["v(out)"]


def fit_pair(frequency, admittance, c_f):
    """g_f, C_t, C_ot and C_u from Y_p = Y - jw C_F = (2 g_f - jw C_u)(2 g_f + jw C_ot)/(4 g_f + jw C_t).

    g_f is the real part below the tail's pole. Multiplied out, the rest is
    linear in C_t, D = C_ot - C_u and E = C_u C_ot:
    jw C_t Y_p - 2 jw g_f D - w^2 E = 4 g_f (g_f - Y_p), solved by least
    squares in relative error; C_u and C_ot are the roots of D and E.
    """
    omega = 2 * np.pi * frequency
    pair = admittance - 1j * omega * c_f
    g_f = float(np.median(pair.real[band(frequency, PAIR_BAND)]))
    if not g_f > 0:
        raise BenchError(f"the pair's transconductance {g_f:.3g} S is not positive")
    inside = band(frequency, PAIR_FIT_BAND)
    w, y = omega[inside], pair[inside]
    unit = 1e-15
    columns = np.column_stack([1j * w * y * unit, -2j * w * g_f * unit, -(w * unit) ** 2 + 0j])
    target = 4 * g_f * (g_f - y)
    weight = np.concatenate([1 / np.abs(y)] * 2)
    rows = np.concatenate([columns.real, columns.imag]) * weight[:, None]
    (c_tail, difference, product), *_ = np.linalg.lstsq(
        rows, np.concatenate([target.real, target.imag]) * weight, rcond=None)
    c_tail, difference, product = c_tail * unit, difference * unit, product * unit ** 2
    if not c_tail > 0 or product < 0:
        raise BenchError(f"the pair fit gives C_t = {c_tail:.3g} F and C_u C_ot = {product:.3g} F^2")
    c_couple = (math.sqrt(difference ** 2 + 4 * product) - difference) / 2
    c_out_tail = difference + c_couple
    model_pair = (2 * g_f - 1j * w * c_couple) * (2 * g_f + 1j * w * c_out_tail) / (4 * g_f + 1j * w * c_tail)
    error = float(np.max(np.abs(model_pair - y) / np.abs(y)))
    if error > PAIR_FIT_ERROR:
        raise BenchError(f"the pair's admittance departs from its fit by {error:.1%}")
    return {"g_f": g_f, "c_tail": c_tail, "c_out_tail": c_out_tail, "c_couple": c_couple,
            "pair": pair, "error": error}


def pair_sweep(setting, fingers, v_drain):
    """Drain current and drain-source transcapacitance of Mb alone against its source voltage.

    Mb's fingers sit as drawn, gate on vref, drain at the operating point of
    `in`, bulk on ground. The transcapacitance is the charge drawn into the
    drain per volt on the source, from an AC run at each source voltage.
    """
    lines = ["* Mb alone, source stepped", f'.include "{setting.header}"', f".param vsource={VREF - 0.5!r}",
             f"Vd d 0 {v_drain!r}", f"Vg g 0 {VREF!r}", "Vs s 0 dc {vsource} ac 1"]
    names = {"in": "d", "vref": "g", "vss": "0"}
    for index, (nodes, parameters) in enumerate(fingers):
        mapped = [names.get(node, "s") for node in nodes]
        if mapped[3] != "0" or sorted(mapped[:3]) != ["d", "g", "s"]:
            raise BenchError(f"Mb finger {index} has nodes {nodes}, not in, vref, its tail and vss")
        size = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"Xmb{index} {' '.join(mapped)} {PAIR_DEVICE} {size}")
    high, low = VREF - PAIR_SOURCE_SPAN[0], VREF - PAIR_SOURCE_SPAN[1]
    count = int(round((low - high) / PAIR_SOURCE_STEP))
    body = []
    for index in range(count + 1):
        body += [f"alterparam vsource={high + index * PAIR_SOURCE_STEP!r}", "reset", "op",
                 f"let id_{index} = -i(vd)", f"print id_{index}", "ac lin 1 1meg 1meg",
                 f"let cds_{index} = -imag(i(vd))/(2*pi*1e6)", f"print cds_{index}", "destroy all"]
    output = run_deck(setting, "pair", "\n".join(lines) + "\n" + CONTROL.format(body="\n".join(body)))
    values = printed(output, [f"id_{index}" for index in range(count + 1)] +
                     [f"cds_{index}" for index in range(count + 1)], "pair")
    return (np.array([values[f"id_{index}"] for index in range(count + 1)]),
            np.array([values[f"cds_{index}"] for index in range(count + 1)]))


def couple_exponent(current, transcapacitance, i_f):
    """gamma of C(i_b) = C_u (i_b/I_f)^gamma, a line of log C on log i_b from I_f/20 to I_f."""
    current, transcapacitance = np.asarray(current, float), np.asarray(transcapacitance, float)
    inside = (current <= i_f) & (current >= i_f / PAIR_CURRENT_SPAN)
    if np.count_nonzero(inside) < PAIR_POINTS:
        raise BenchError(f"{np.count_nonzero(inside)} source steps of Mb carry {i_f / PAIR_CURRENT_SPAN:.3g} "
                         f"to {i_f:.3g} A, fewer than {PAIR_POINTS}")
    if np.any(transcapacitance[inside] <= 0):
        raise BenchError("Mb's source draws no charge from its drain")
    slope, _ = np.polyfit(np.log(current[inside]), np.log(transcapacitance[inside]), 1)
    return float(slope)


# ------------------------------------------------------------------------------
# Pulse steps
# ------------------------------------------------------------------------------

def train_source(name, pulses):
    points = [(0.0, 0.0)]
    for start, charge in pulses:
        points += schedule.corners(start, charge)
    return f"{name} in 0 PWL(\n" + "\n".join(f"+ {time:.6e} {current:.6e}" for time, current in points) + "\n+ )\n"


def discharge(setting, c_f):
    """Discharge current of the saturated pair and the highest output, from large pulses."""
    body = [f"tran 0.2n {STEP_STOP!r} 0 1n", "wrdata steps.txt v(out)"]
    text = preamble(setting, "large pulses") + train_source("Idet", STEP_PULSES) + CONTROL.format(body="\n".join(body))
    run_deck(setting, "steps", text, ["steps.txt"])
    data = measure.read_wrdata(setting.folder / "steps.txt", ["time", "v(out)"])
    time, out = data["time"], data["v(out)"]
    starts = [start for start, _ in STEP_PULSES]
    baselines, amplitudes, _ = measure.pulse_amplitudes(time, out, starts)
    return {"i_f": c_f * fall_slope(time, out - baselines[0], starts[0], starts[1]),
            "swing": float(amplitudes[1])}


def fall_slope(time, out, start, stop):
    """Slope of the fall between two fractions of the peak, in V/s, positive."""
    inside = (time >= start) & (time < stop)
    t, v = time[inside], out[inside]
    top = int(np.argmax(v))
    high, low = (fraction * v[top] for fraction in SLOPE_SPAN)
    after_t, after_v = t[top:], v[top:]
    if after_v.min() > low:
        raise BenchError(f"the output does not fall below {low * 1e3:.1f} mV after the pulse at {start:g} s")
    first = after_t[np.argmax(after_v < high)]
    last = after_t[np.argmax(after_v < low)]
    if not last > first:
        raise BenchError("the fall of the large pulse has no width")
    return (high - low) / (last - first)


# ------------------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------------------

SHOT_CARRIER = """.param rshot={2*1.380649e-23*300.15/(1.602176634e-19*ileak)}
Rshot   shot 0 {rshot} tc1={1/300.15}
Vshot   shot 0 dc 0
Fshot   in 0 Vshot 1
"""


def noise(setting, ileak, extra=0.0, name=None):
    """Input-referred current noise of the channel at one leakage, with extra detector capacitance."""
    name = name or f"noise_{'leak' if ileak else 'dark'}"
    body = [f"noise v(out) Iac {NOISE_POINTS}", "setplot noise1",
            f"wrdata {name}.txt inoise_spectrum onoise_spectrum"]
    text = preamble(setting, f"noise at {ileak:g} A", ileak) + "Iac 0 in dc 0 ac 1\n" + \
        (f"Cextra in 0 {extra!r}\n" if extra else "") + \
        (SHOT_CARRIER if ileak else "") + CONTROL.format(body="\n".join(body))
    run_deck(setting, name, text, [f"{name}.txt"])
    data = measure.read_wrdata(setting.folder / f"{name}.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    return data["frequency"], data["inoise_spectrum"] ** 2, data["onoise_spectrum"]


def fit_input_noise(frequency, density, c_total):
    """S(f) = S_par + (2 pi f C_T)^2 (S_w + K_f/f), least squares in relative error over the fit band."""
    inside = band(frequency, NOISE_FIT_BAND)
    f, s = frequency[inside], density[inside]
    basis = np.column_stack([np.ones_like(f), f ** 2, f]) / s[:, None]
    coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    s_par, white, flicker = coefficients
    scale = (2 * np.pi * c_total) ** 2
    if s_par <= 0 or white <= 0:
        raise BenchError(f"the noise fit gives S_par = {s_par:.3g} and S_w = {white / scale:.3g}, not positive")
    return float(s_par), float(white / scale), float(max(flicker, 0.0) / scale)


# ------------------------------------------------------------------------------
# Discriminator and trim DAC
# ------------------------------------------------------------------------------

def comparator_bank(setting, codes, name, mismatch):
    """Discriminator and DAC copies, one a code, out held at vref and vth ramped down.

    The trip point of each copy is the rise of out above its baseline that
    fires hit at the operating vth, as the threshold bench defines it. The
    ramp is a slow transient, because a DC sweep went through gmin stepping
    at every point.
    """
    start, stop = TRIP_RAMP
    ramp = f"PWL(0 {start!r} {RAMP_HOLD!r} {start!r} {RAMP_HOLD + RAMP_TIME!r} {stop!r})"
    lines = [preamble(setting, f"discriminator bank {name}", mismatch=mismatch, channel=False),
             f"Vdd vdd 0 {{vdd}}", f"Vout out 0 {VREF!r}", f"Vth vth_drv 0 {ramp}",
             f"Rth vth_drv vth {DRIVE!r}", "Vload vdd_load 0 {vdd}"]
    for index, code in enumerate(codes):
        lines += [f"Idisc{index} vdd bd{index} {BIASES['ibias_disc']!r}",
                  f"Idac{index} vdd ba{index} {BIASES['ibias_dac']!r}",
                  f"Xd{index} out vth tp{index} tn{index} bd{index} hit{index} vdd 0 discriminator",
                  f"Xa{index} t0_{index} t1_{index} t2_{index} t3_{index} ba{index} tp{index} tn{index} vdd 0 trim_dac",
                  f"Xl{index} hit{index} 0 0 vdd_load vdd_load hb{index} {LOAD_CELL}"]
        for bit in range(4):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines += [f"Vt{bit}_{index} td{bit}_{index} 0 {level}",
                      f"Rt{bit}_{index} td{bit}_{index} t{bit}_{index} {DRIVE!r}"]
    hits = [f"v(hit{index})" for index in range(len(codes))]
    body = [f"save v(vth) {' '.join(hits)}", f"tran 10n {RAMP_HOLD + RAMP_TIME!r} 0 {RAMP_MAX_STEP!r}",
            f"wrdata {name}.txt v(vth) {' '.join(hits)}"]
    run_deck(setting, name, "\n".join(lines) + "\n" + CONTROL.format(body="\n".join(body)), [f"{name}.txt"])
    data = measure.read_wrdata(setting.folder / f"{name}.txt", ["time", "v(vth)"] + hits)
    if data["time"][-1] < (RAMP_HOLD + RAMP_TIME) * (1 - 1e-6):
        raise BenchError(f"{name}: the ramp record ends early")
    return np.array([trip_point(data["v(vth)"], data[hit], setting.vdd) for hit in hits])


def trip_point(vth, hit, vdd):
    """Rise of out above vref that fires hit, from a falling ramp of vth: vth_op - vth at the crossing."""
    high = hit > vdd / 2
    if high[0] or not high[-1]:
        raise BenchError("hit does not rise across the vth ramp")
    if np.count_nonzero(np.diff(high.astype(int))) != 1:
        raise BenchError("hit crosses vdd/2 more than once on the vth ramp")
    index = int(np.argmax(high))
    share = (vdd / 2 - hit[index - 1]) / (hit[index] - hit[index - 1])
    crossing = vth[index - 1] + share * (vth[index] - vth[index - 1])
    return VREF + VTHOFF - crossing


def baseline_offsets(setting):
    """Baseline of copies of the core under mismatch, against vref, in V."""
    lines = [preamble(setting, "core bank under mismatch", mismatch=True, channel=False),
             "Vdd vdd 0 {vdd}", f"Vref vref_drv 0 {VREF!r}", f"Rref vref_drv vref {DRIVE!r}"]
    for index in range(SAMPLES):
        lines += [f"Ics{index} vdd bc{index} {BIASES['ibias_csa']!r}",
                  f"Ifb{index} vdd bf{index} {BIASES['ibias_fb']!r}",
                  f"Cs{index} in{index} 0 {DETECTOR!r}",
                  f"Xc{index} in{index} out{index} vref bc{index} bf{index} vdd 0 core"]
    names = " ".join(f"v(out{index})" for index in range(SAMPLES))
    body = ["op", f"print {names}"]
    output = run_deck(setting, "baselines", "\n".join(lines) + "\n" + CONTROL.format(body="\n".join(body)))
    values = printed(output, [f"v(out{index})" for index in range(SAMPLES)], "baselines")
    return np.array(list(values.values())) - VREF


def pulse_excess(setting, shape_time, shape, code, trip):
    """Peak above the DC trip point that a pulse of the amplifier's shape needs to fire hit, in V."""
    points = " ".join(f"{time:.4e} {{vref_level+scale*{value:.6f}}}"
                      for time, value in zip(shape_time + EXCESS_START, shape))
    lines = [preamble(setting, "discriminator on a pulse", channel=False),
             f".param scale=0 vref_level={VREF!r}",
             "Vdd vdd 0 {vdd}", f"Vth vth_drv 0 {VREF + VTHOFF!r}", f"Rth vth_drv vth {DRIVE!r}",
             f"Vout out 0 PWL(0 {{vref_level}} {EXCESS_START:.4e} {{vref_level}} {points})",
             f"Idisc vdd bd {BIASES['ibias_disc']!r}", f"Idac vdd ba {BIASES['ibias_dac']!r}",
             "Xd out vth tp tn bd hit vdd 0 discriminator",
             "Xa t0 t1 t2 t3 ba tp tn vdd 0 trim_dac",
             "Vload vdd_load 0 {vdd}", f"Xl hit 0 0 vdd_load vdd_load hb {LOAD_CELL}"]
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"Vt{bit} td{bit} 0 {level}", f"Rt{bit} td{bit} t{bit} {DRIVE!r}"]
    deck = setting.folder / "excess.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")

    spice = threshold.Ngspice(setting.folder, setting.folder / "excess.log")
    try:
        spice.send(f"source {deck.name}")

        def fires(amplitude):
            spice.send(f"alterparam scale={amplitude:.10g}", "reset")
            reply = spice.send(f"tran 0.5n {EXCESS_STOP!r} 0 2n",
                               f"meas tran hit_top max v(hit) from={EXCESS_START!r} to={EXCESS_STOP!r}",
                               "print hit_top", "destroy all")
            return threshold.reply_values(reply, ["hit_top"])["hit_top"] > setting.vdd / 2

        amplitude = measure.bisect_threshold(fires, trip + EXCESS_LOW, trip + EXCESS_HIGH, EXCESS_STEPS)
    except (threshold.NgspiceError, ValueError) as error:
        raise BenchError(f"pulse excess: {error} (see {setting.folder / 'excess.log'})") from None
    finally:
        spice.close()
    return amplitude - trip


# ------------------------------------------------------------------------------
# Transistor gain
# ------------------------------------------------------------------------------

def transistor_gain(setting, ileak):
    """Charge gain of the whole channel on the pulse bench's train, and its amplitude at 1000 e-."""
    name = f"train_{'leak' if ileak else 'dark'}"
    text = preamble(setting, f"pulse train at {ileak:g} A", ileak) + \
        f'.include "{PULSE_TRAIN}"\nXtrain in 0 pulse_train\n' + \
        CONTROL.format(body=f"save v(out)\ntran 1n {schedule.PULSE_STOP!r}\nwrdata {name}.txt v(out)")
    run_deck(setting, name, text, [f"{name}.txt"])
    data = measure.read_wrdata(setting.folder / f"{name}.txt", ["time", "v(out)"])
    starts = [start for start, _ in schedule.PULSE_TRAIN]
    charges = [charge for _, charge in schedule.PULSE_TRAIN]
    _, amplitudes, _ = measure.pulse_amplitudes(data["time"], data["v(out)"], starts)
    slope, _, _ = measure.gain_fit(charges, amplitudes)
    return slope, amplitudes[charges.index(1000)] / 1000


def detector_enc(setting, detector, ileak=LEAKAGES[1], charge_e=1000):
    """Transistor ENC with a larger detector: .noise over the gain of one pulse in the same channel."""
    if detector < DETECTOR:
        raise ValueError(f"a detector of {detector:g} F is below the fixture's {DETECTOR:g} F")
    extra = detector - DETECTOR
    tag = f"{detector * 1e15:.0f}f"
    frequency, _, onoise = noise(setting, ileak, extra, f"noise_{tag}")
    start = 2e-6
    text = preamble(setting, f"one pulse with a {tag} detector", ileak) + \
        (f"Cextra in 0 {extra!r}\n" if extra else "") + train_source("Idet", [(start, charge_e)]) + \
        CONTROL.format(body=f"save v(out)\ntran 0.2n 6u 0 1n\nwrdata pulse_{tag}.txt v(out)")
    run_deck(setting, f"pulse_{tag}", text, [f"pulse_{tag}.txt"])
    data = measure.read_wrdata(setting.folder / f"pulse_{tag}.txt", ["time", "v(out)"])
    _, amplitude, _ = measure.pulse_amplitudes(data["time"], data["v(out)"], [start])
    return measure.enc_from_noise(frequency, onoise, amplitude[0] / charge_e)


# ------------------------------------------------------------------------------
# The bench
# ------------------------------------------------------------------------------

def gain_error_pct(model_gain, transistor_gain_value):
    if not transistor_gain_value > 0:
        raise ValueError(f"the transistor gain {transistor_gain_value} is not positive")
    return abs(model_gain - transistor_gain_value) / transistor_gain_value * 100


def parameters(setting):
    setting.folder.mkdir(parents=True, exist_ok=True)
    (setting.folder / "channel.sp").write_text(threshold.channel_copy(threshold.CHANNEL, setting.netlist))
    mim, wiring, inputs, fingers = core_devices(setting.netlist)

    c_f = feedback_capacitance(setting, mim, wiring)
    frequency, admittance = feedback(setting)
    pair = fit_pair(frequency, admittance, c_f)
    small = amplifier(setting, inputs, c_f, (frequency, pair["pair"]))
    large = discharge(setting, c_f)
    exponent = couple_exponent(*pair_sweep(setting, fingers, small["v_in"]), large["i_f"])
    c_total = small["c_d"] + c_f
    spectra = {ileak: noise(setting, ileak) for ileak in LEAKAGES}
    densities = {ileak: fit_input_noise(frequency, density, c_total)
                 for ileak, (frequency, density, _) in spectra.items()}
    (dark, white_dark, flicker_dark), (leak, white_leak, flicker_leak) = densities[LEAKAGES[0]], densities[LEAKAGES[1]]

    trips = comparator_bank(setting, list(range(16)), "codes", mismatch=False)
    offsets = comparator_bank(setting, [MIDDLE_CODE] * SAMPLES, "discriminators", mismatch=True)
    baselines = baseline_offsets(setting)

    partial = model.Parameters(
        corner=setting.corner, temperature_c=setting.temperature, c_f=c_f, c_det=DETECTOR,
        c_in=small["c_d"] - DETECTOR, a_0=small["a_0"], gbw_levels=GBW_LEVELS, gbw=small["gbw"],
        g_m=small["g_m"], input_slope=small["input_slope"], g_f=pair["g_f"], c_tail=pair["c_tail"],
        c_out_tail=pair["c_out_tail"], c_couple=pair["c_couple"], couple_exponent=exponent,
        i_f=large["i_f"], swing=large["swing"],
        s_par_0=dark, s_par_slope=(leak - dark) / LEAKAGES[1],
        s_white=(white_dark + white_leak) / 2, k_flicker=(flicker_dark + flicker_leak) / 2,
        trip_v=tuple(float(trip) for trip in trips), pulse_excess_v=0.0,
        sigma_baseline_v=float(np.std(baselines, ddof=1)),
        sigma_discriminator_v=float(np.std(offsets, ddof=1)))
    model.check(partial, "block simulations")

    # The excess is taken at the code in the middle of the trim range, which
    # trips well above the baseline even when the code order is wrong.
    code = int(np.argmin(np.abs(trips - (trips.max() + trips.min()) / 2)))
    time, out = model.response(partial, [TARGET_E], 1e-6, 2e-9)
    shape = out[:, 0] / out[:, 0].max()
    excess = pulse_excess(setting, time, shape, code, float(trips[code]))
    return dataclasses.replace(partial, pulse_excess_v=excess), spectra


def run(setting):
    p, spectra = parameters(setting)
    model.save(p, setting.folder / "model_parameters.json")

    figures = {}
    errors = []
    summary = model.summary(p, LEAKAGES[1], TARGET_E)
    modelled = summary.pop("gain_uv_per_e")
    for ileak in LEAKAGES:
        transistor, transistor_1000 = transistor_gain(setting, ileak)
        errors.append(gain_error_pct(modelled, transistor))
        figures[f"gain_transistor_{'leak' if ileak else 'dark'}_uv_per_e"] = transistor
        if ileak == LEAKAGES[1]:
            frequency, _, onoise = spectra[ileak]
            figures["enc_transistor_e"] = measure.enc_from_noise(frequency, onoise, transistor_1000)

    figures = {
        "gain_error_pct": max(errors),
        "gain_model_uv_per_e": modelled,
        **figures,
        **summary,
        "cf_ff": p.c_f * 1e15,
        "cin_ff": p.c_in * 1e15,
        "a0": p.a_0,
        "gbw_mhz": p.gbw[0] * 1e-6,
        "gm_input_us": p.g_m * 1e6,
        "gm_id_input": p.input_slope,
        "gf_ns": p.g_f * 1e9,
        "tau_p_ns": p.tau_p * 1e9,
        "c_tail_ff": p.c_tail * 1e15,
        "c_out_tail_ff": p.c_out_tail * 1e15,
        "c_couple_ff": p.c_couple * 1e15,
        "couple_exponent": p.couple_exponent,
        "if_na": p.i_f * 1e9,
        "swing_mv": p.swing * 1e3,
        "series_white_nv_rthz": math.sqrt(p.s_white) * 1e9,
        "parallel_dark_fa_rthz": math.sqrt(p.s_par_0) * 1e15,
        "trip_code8_mv": p.trip_v[MIDDLE_CODE] * 1e3,
        "pulse_excess_mv": p.pulse_excess_v * 1e3,
        "sigma_baseline_mv": p.sigma_baseline_v * 1e3,
        "sigma_discriminator_mv": p.sigma_discriminator_v * 1e3,
    }
    return figures


def environment(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise ValueError(f"{name} is not set")
    return text


def setting_from_environment():
    root = environment("PDK_ROOT")
    return Setting(
        header=Path(environment("SIGNOFF_HEADER")),
        netlist=Path(environment("SIGNOFF_NETLIST")),
        folder=Path(environment("SIGNOFF_DIR")),
        corner=environment("SIGNOFF_CORNER"),
        vdd=float(environment("SIGNOFF_VDD")),
        temperature=float(environment("SIGNOFF_TEMP")),
        cell_library=Path(root) / CELL_LIBRARY,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catchpulse.model_bench")
    parser.add_argument("--detector", help="detector capacitances in F, comma separated: "
                        "transistor ENC alone, for the model's record")
    arguments = parser.parse_args(argv)
    try:
        setting = setting_from_environment()
        for path in (setting.header, setting.netlist, setting.cell_library):
            if not path.is_file():
                raise FileNotFoundError(f"{path}: no such file")
        if arguments.detector:
            setting.folder.mkdir(parents=True, exist_ok=True)
            (setting.folder / "channel.sp").write_text(threshold.channel_copy(threshold.CHANNEL, setting.netlist))
            figures = {f"enc_transistor_{float(text) * 1e15:.0f}f_e": detector_enc(setting, float(text))
                       for text in arguments.detector.split(",")}
        else:
            figures = run(setting)
    except (OSError, ValueError, BenchError, threshold.NgspiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
