# ==============================================================================
# post.py  figures of the benches from their data files
# ==============================================================================

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from catchpulse import measure, schedule

# ------------------------------------------------------------------------------
# Limits and settings
# ------------------------------------------------------------------------------

THRESHOLD_E = 1000
PEAKING_CHARGE_E = 1000
LEAK_RATIO_LOW = 0.95
LEAK_RATIO_HIGH = 1.05
STARTUP_STOP = 6e-3
STARTUP_TOLERANCE = 5e-3
OPERATING_POINT_LIMIT = 10e-3

HEADROOM_NODES = ["vdd", "in", "comp", "x", "tail"]
HEADROOM_COLUMNS = ["time", "comp_sd", "comp_current", "pair_ds", "pair_current"]
HEADROOM_RAMP = 100e-3
TRANSIMPEDANCE_COLUMNS = ["frequency", "v(out)", "v(in)"]
TIAN_COLUMNS = ["frequency", "vleft1", "vright1", "iprobe1", "vleft2", "vright2", "iprobe2"]
LOOPS = ("amplifier", "discharge", "leakage")

# injection runs: record, time of the edge that may fire, hits expected after it
INJECTION_STOP_SHORT = 30e-6
INJECTION_STOP = 45e-6
INJECTION_RUNS = (
    ("inject_enable", 10e-6, 0, INJECTION_STOP_SHORT),
    ("inject_disable", 10e-6, 0, INJECTION_STOP_SHORT),
    ("inject_high", 25e-6, 1, INJECTION_STOP),
    ("inject_low", 25e-6, 0, INJECTION_STOP),
    ("inject_full", 25e-6, 1, INJECTION_STOP),
    ("inject_detector", 25e-6, 1, INJECTION_STOP),
)


class FigureError(Exception):
    """A check on the figures failed. The figures are printed before the error."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def environment_number(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise ValueError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}={text!r} is not finite")
    return value


def run_folder():
    text = os.environ.get("SIGNOFF_DIR", "").strip()
    if not text:
        raise ValueError("SIGNOFF_DIR is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such folder")
    return folder


def read_record(path, columns, stop):
    """A transient record that must reach the end of its run."""
    data = measure.read_wrdata(path, columns)
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: the record ends at {time[-1]:.6g} s, before {stop:.6g} s")
    for name in columns[1:]:
        if np.iscomplexobj(data[name]):
            raise ValueError(f"{path}: {name} is complex in a transient record")
    return data


def read_spectrum(path, columns):
    data = measure.read_wrdata(path, columns)
    for name in columns[1:]:
        if np.iscomplexobj(data[name]):
            raise ValueError(f"{path}: {name} is complex, a noise density is real")
    return data


def read_named_values(path, names):
    """Lines 'name = number', each of the given names exactly once and no other line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        parts = [part.strip() for part in line.split("=")]
        if len(parts) != 2 or parts[0] not in names:
            raise ValueError(f"{path}: line {number} is not one of {', '.join(names)} = number")
        if parts[0] in values:
            raise ValueError(f"{path}: {parts[0]} is given twice")
        try:
            value = float(parts[1])
        except ValueError:
            raise ValueError(f"{path}: line {number} holds no number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {parts[0]} is not finite")
        values[parts[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing)} missing")
    return values


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------


def pulse(folder):
    data = read_record(folder / "pulse.txt", ["time", "v(out)"], schedule.PULSE_STOP)
    time, out = data["time"], data["v(out)"]
    starts = [start for start, _ in schedule.PULSE_TRAIN]
    charges = [charge for _, charge in schedule.PULSE_TRAIN]

    baselines, amplitudes, _ = measure.pulse_amplitudes(time, out, starts)
    gain, _, inl = measure.gain_fit(charges, amplitudes)

    index = charges.index(PEAKING_CHARGE_E)
    stop = starts[index] + measure.PEAK_WINDOW
    if index + 1 < len(starts):
        stop = min(stop, starts[index + 1])
    peaking = measure.peaking_time(time, out, starts[index], stop)

    return {
        "gain_uv_per_e": gain,
        "inl_pct": inl,
        "peaking_ns": peaking * 1e9,
        "baseline_spread_mv": (baselines.max() - baselines.min()) * 1e3,
    }


def noise(folder):
    spectrum = read_spectrum(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    record = read_record(folder / "noise_tran.txt", ["time", "v(out)"], schedule.NOISE_STOP)
    leak = read_spectrum(folder / "leak_density.txt", ["frequency", "onoise_spectrum"])
    leakage = environment_number("SIGNOFF_ILEAK")

    starts = [start for start, _ in schedule.NOISE_TRAIN]
    charges = [charge for _, charge in schedule.NOISE_TRAIN]
    _, amplitudes, _ = measure.pulse_amplitudes(record["time"], record["v(out)"], starts)
    gain = amplitudes[0] / charges[0]

    enc = measure.enc_from_noise(spectrum["frequency"], spectrum["onoise_spectrum"], gain)

    # The copied noise current flows in 1 Ohm, so V/rtHz reads as A/rtHz.
    density = float(np.median(leak["onoise_spectrum"]))
    ratio = density / measure.shot_noise_density(leakage)

    figures = {
        "enc_e": enc,
        "gain_uv_per_e": gain * 1e6,
        "leak_density_a_rthz": density,
        "leak_density_ratio": ratio,
    }
    if not LEAK_RATIO_LOW <= ratio <= LEAK_RATIO_HIGH:
        raise FigureError(f"the injected leakage noise is {ratio:.4f} times sqrt(2 q I_leak), "
                          f"outside {LEAK_RATIO_LOW} to {LEAK_RATIO_HIGH}", figures)
    return figures


def channel(folder):
    data = read_record(folder / "channel.txt", ["time", "v(hit)", "v(out)"], schedule.CHANNEL_STOP)
    vdd = environment_number("SIGNOFF_VDD")
    time, hit = data["time"], data["v(hit)"]
    wrong = measure.count_wrong_decisions(time, hit, vdd, schedule.CHANNEL_TRAIN, THRESHOLD_E)
    hits = len(measure.rising_edges(time, hit, vdd))
    return {"wrong_decisions": wrong, "hits": hits}


def injection(folder):
    """Wrong hit decisions of the injection runs, and the injected over the detector amplitude.

    A run is wrong when hit rises before its edge, or when the number of
    rising edges after it differs from the expected one. The 1500 e- runs of
    each kind give the ratio of their amplitudes at out.
    """
    vdd = environment_number("SIGNOFF_VDD")
    wrong = 0
    amplitudes = {}
    for name, edge, expected, stop in INJECTION_RUNS:
        data = read_record(folder / f"{name}.txt", ["time", "v(hit)", "v(out)"], stop)
        edges = measure.rising_edges(data["time"], data["v(hit)"], vdd)
        early = int(np.sum(edges < edge))
        late = int(np.sum(edges >= edge))
        wrong += (early != 0) + (late != expected)
        if name in ("inject_high", "inject_detector"):
            _, amplitude, _ = measure.pulse_amplitudes(data["time"], data["v(out)"], [edge])
            amplitudes[name] = float(amplitude[0])
    return {"wrong_decisions": wrong,
            "charge_ratio": amplitudes["inject_high"] / amplitudes["inject_detector"]}


def startup(folder):
    data = read_record(folder / "startup.txt", ["time", "v(out)"], STARTUP_STOP)
    point = read_named_values(folder / "op.txt", ["out_op", "vref"])
    offset = point["out_op"] - point["vref"]

    if abs(offset) > OPERATING_POINT_LIMIT:
        settle = STARTUP_STOP
    else:
        settle = measure.settle_time(data["time"], data["v(out)"], point["out_op"], STARTUP_TOLERANCE)

    return {"settle_us": settle * 1e6, "out_op_mv_from_vref": offset * 1e3}


def stability_tian(folder):
    figures = {}
    for loop in LOOPS:
        path = folder / f"tian_{loop}.txt"
        data = measure.read_wrdata(path, TIAN_COLUMNS)
        real = [name for name in TIAN_COLUMNS[1:] if not np.iscomplexobj(data[name])]
        if real:
            raise ValueError(f"{path}: {', '.join(real)} should be complex AC vectors")
        gain = measure.tian_loop_gain(*(data[name] for name in TIAN_COLUMNS[1:]))
        crossings = measure.unity_gain_crossings(data["frequency"], gain)
        if not crossings:
            raise ValueError(f"{path}: the loop gain never crosses unity")
        frequency, margin = min(crossings, key=lambda crossing: crossing[1])
        figures[f"{loop}_pm_deg"] = margin
        figures[f"{loop}_unity_gain_hz"] = frequency
    return figures


def stability(folder):
    path = folder / "transimpedance.txt"
    data = measure.read_wrdata(path, TRANSIMPEDANCE_COLUMNS)
    real = [name for name in TRANSIMPEDANCE_COLUMNS[1:] if not np.iscomplexobj(data[name])]
    if real:
        raise ValueError(f"{path}: {', '.join(real)} should be complex AC vectors")
    frequency, output, source = data["frequency"], data["v(out)"], data["v(in)"]

    # amplifier loop, from the input impedance against its capacitance alone
    capacitance = measure.top_capacitance(frequency, source)
    loop = measure.return_ratio(source, 1 / (2j * math.pi * frequency * capacitance))
    amplifier_hz, amplifier_pm = measure.worst_crossing(frequency, loop)

    # leakage loop, from the output against its plateau below the discharge loop
    plateau = measure.plateau_frequency(frequency, output)
    below, loop = measure.plateau_return_ratio(frequency, output, plateau)
    if np.interp(math.log(plateau), np.log(frequency), output.real) > 0:
        raise ValueError(f"{path}: the output is positive at its plateau, so the injection or a probe is reversed")
    leakage_hz, leakage_pm = measure.worst_crossing(below, loop)

    # discharge loop, from the damping of the first closed-loop pair above the plateau
    poles = measure.closed_loop_poles(frequency, output)
    above = [index for index, (pole, _) in enumerate(poles) if pole > plateau]
    if not above:
        raise ValueError(f"{path}: no closed-loop pole above the plateau at {plateau:.4g} Hz")
    discharge_pole = poles[above[0]][0]
    damping = measure.pair_damping(poles, above[0])
    margin = measure.PLATEAU_MARGIN
    if not (margin * leakage_hz <= plateau and margin * plateau <= discharge_pole):
        raise ValueError(f"{path}: the plateau at {plateau:.4g} Hz is not {margin:g} times clear of the "
                         f"leakage crossing at {leakage_hz:.4g} Hz and the discharge pole at "
                         f"{discharge_pole:.4g} Hz, so the loops are not separated")

    return {
        "amplifier_pm_deg": amplifier_pm,
        "amplifier_unity_gain_hz": amplifier_hz,
        "input_capacitance_ff": capacitance * 1e15,
        "discharge_pm_deg": measure.damping_to_phase_margin(damping),
        "discharge_damping": damping,
        "discharge_pole_hz": discharge_pole,
        "leakage_pm_deg": leakage_pm,
        "leakage_unity_gain_hz": leakage_hz,
        "plateau_hz": plateau,
    }


def headroom(folder):
    point = read_named_values(folder / "op.txt", HEADROOM_NODES)
    for name in HEADROOM_NODES[1:]:
        if not 0 < point[name] < point["vdd"]:
            raise ValueError(f"{folder / 'op.txt'}: {name} = {point[name]:.6g} V lies outside the supply "
                             f"of {point['vdd']:.6g} V")
    ramps = read_record(folder / "sweeps.txt", HEADROOM_COLUMNS, HEADROOM_RAMP)

    # compensation source from vdd to in
    source_vsd = point["vdd"] - point["in"]
    source_vdsat = measure.saturation_voltage(ramps["comp_sd"], ramps["comp_current"])
    source_current = np.interp(source_vsd, ramps["comp_sd"], ramps["comp_current"])

    # pair device from x to tail
    pair_vds = point["x"] - point["tail"]
    pair_vdsat = measure.saturation_voltage(ramps["pair_ds"], ramps["pair_current"])
    pair_current = np.interp(pair_vds, ramps["pair_ds"], ramps["pair_current"])

    return {
        "comp_headroom_v": source_vsd - source_vdsat,
        "comp_vsd_v": source_vsd,
        "comp_vdsat_v": source_vdsat,
        "comp_vsg_v": point["vdd"] - point["comp"],
        "comp_current_na": float(source_current) * 1e9,
        "pair_headroom_v": pair_vds - pair_vdsat,
        "pair_vds_v": pair_vds,
        "pair_vdsat_v": pair_vdsat,
        "pair_current_na": float(pair_current) * 1e9,
    }


BENCHES = {
    "pulse": pulse,
    "noise": noise,
    "channel": channel,
    "injection": injection,
    "startup": startup,
    "stability": stability,
    "stability_tian": stability_tian,
    "headroom": headroom,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def show(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.9g}")


def command_line(benches, name, argv=None):
    """Run one post-processing function of a table on $SIGNOFF_DIR and print its figures."""
    parser = argparse.ArgumentParser(prog=f"python -m catchpulse.{name}")
    parser.add_argument("bench", choices=sorted(benches))
    arguments = parser.parse_args(argv)
    try:
        figures = benches[arguments.bench](run_folder())
    except FigureError as error:
        show(error.figures)
        print(f"{name} {arguments.bench}: {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"{name} {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for value in figures.values():
        if not math.isfinite(value):
            print(f"{name} {arguments.bench}: a figure is not finite: {figures}", file=sys.stderr)
            return 1
    show(figures)
    return 0


def main(argv=None):
    return command_line(BENCHES, "post", argv)


if __name__ == "__main__":
    sys.exit(main())
