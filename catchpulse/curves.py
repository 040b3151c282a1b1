# ==============================================================================
# curves.py  datasheet curve benches and their records
# ==============================================================================

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from catchpulse import measure, schedule
from catchpulse.post import FigureError, command_line, read_record

# ------------------------------------------------------------------------------
# Records and settings
# ------------------------------------------------------------------------------

SHAPE_RECORD = "shape.txt"
SHAPE_COLUMNS = ["time", "v(out)"]
CHARGE_RECORD = "charge.txt"
CHARGE_COLUMNS = ["time", "v(out)", "v(hit)"]

PEAK_TABLE = "peak.csv"
PEAK_COLUMNS = ["charge_e", "baseline_mv", "amplitude_mv", "peaking_ns"]
TOT_TABLE = "tot.csv"
TOT_COLUMNS = ["charge_e", "walk_ns", "tot_ns"]
TRIM_RECORD = "trim_curve.csv"
TRIM_COLUMNS = ["code", "threshold_mv", "threshold_e"]

GAIN_FIT_TO_E = 2000
TOT_FROM_E = 1000

# A pulse must be back on its baseline before the next one starts.
SETTLE_LIMIT = 1e-3


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def write_table(path, columns, rows):
    lines = [",".join(columns)]
    for row in rows:
        if len(row) != len(columns):
            raise ValueError(f"{path}: a row of {len(row)} values for {len(columns)} columns")
        lines.append(",".join(f"{value:.9g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, columns):
    """A CSV file with exactly these columns and at least one row of finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: the file is empty")
    header = [name.strip() for name in lines[0].split(",")]
    if header != list(columns):
        raise ValueError(f"{path}: the header names {', '.join(header)}, expected {', '.join(columns)}")
    if len(lines) < 2:
        raise ValueError(f"{path}: the file has a header and no data")

    table = np.empty((len(lines) - 1, len(columns)))
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(columns):
            raise ValueError(f"{path}: line {number} has {len(words)} values, the header {len(columns)}")
        try:
            table[number - 2] = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a value that is not a number") from None
        if not np.all(np.isfinite(table[number - 2])):
            raise ValueError(f"{path}: line {number} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_trim_table(path, codes=16):
    """The trim record: every code from 0 up, once and in order."""
    table = read_table(path, TRIM_COLUMNS)
    if not np.array_equal(table["code"], np.arange(codes)):
        raise ValueError(f"{path}: the codes are not 0 to {codes - 1} in order")
    return table


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def crossings(time, v, level):
    """Rising and falling crossings of a level, each placed by linear interpolation."""
    time, v = np.asarray(time, float), np.asarray(v, float)
    if time.shape != v.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("the record needs at least two samples and one value a time")
    above = v > level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - v[index]) / (v[index + 1] - v[index])
        at = time[index] + share * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(float(at))
    return np.array(rising), np.array(falling)


def hit_window(time, hit, vdd, start, stop):
    """Rising edges in the window, time walk and time over threshold of the first hit.

    hit must be low at the start of the window and at its end, so every
    rising edge has its falling edge. The walk is measured from the pulse
    start, and the time over threshold runs from the first rising edge to
    the last falling edge, so a double hit counts as one long hit.
    """
    if not vdd > 0:
        raise ValueError(f"the supply {vdd} V is not positive")
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window from {start:.4g} s to {stop:.4g} s lies outside the record")
    level = vdd / 2
    if np.interp(start, time, hit) > level:
        raise ValueError(f"hit is high at {start:.4g} s, before the pulse")
    if np.interp(stop, time, hit) > level:
        raise ValueError(f"hit is still high at {stop:.4g} s, the end of the window")

    inside = (time >= start) & (time <= stop)
    rising, falling = crossings(time[inside], hit[inside], level)
    if rising.size == 0:
        return 0, math.nan, math.nan
    return int(rising.size), rising[0] - start, falling[-1] - rising[0]


def trim_steps(millivolts, electrons):
    """Mean step, range and the steps against the direction of the range, of a trim curve."""
    figures = {}
    for unit, values in (("mv", millivolts), ("e", electrons)):
        values = np.asarray(values, float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError("a trim curve needs at least two finite values")
        steps = np.diff(values)
        span = values[-1] - values[0]
        if span == 0:
            raise ValueError("the trim curve has no range")
        figures[f"range_{unit}"] = span
        figures[f"step_{unit}"] = span / steps.size
        figures[f"step_min_{unit}"] = float(steps.min())
        figures[f"step_max_{unit}"] = float(steps.max())
    figures["reversed_steps"] = int(np.sum(np.sign(np.diff(millivolts)) != np.sign(figures["range_mv"])))
    return figures


def windows(train, stop):
    starts = [start for start, _ in train]
    return list(zip(starts, starts[1:] + [stop]))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------


def supply():
    text = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"SIGNOFF_VDD={text!r} is not a positive supply")
    return value


def pulses(time, out, train, stop):
    """Baseline, amplitude and peak time of each pulse, and how far each has settled by the next."""
    starts = [start for start, _ in train]
    baselines, amplitudes, peak_times = measure.pulse_amplitudes(time, out, starts)
    final = [measure.window_mean(time, out, end - measure.BASELINE_FROM, end - measure.BASELINE_TO)
             for _, end in windows(train, stop)]
    unsettled = float(np.max(np.abs(np.array(final) - baselines)))
    return baselines, amplitudes, peak_times, unsettled


def curve_shape(folder):
    data = read_record(folder / SHAPE_RECORD, SHAPE_COLUMNS, schedule.SHAPE_STOP)
    vdd = supply()
    baselines, amplitudes, peak_times, unsettled = pulses(data["time"], data["v(out)"],
                                                          schedule.SHAPE_TRAIN, schedule.SHAPE_STOP)
    figures = {"baseline_mv": float(baselines[0]) * 1e3, "unsettled_mv": unsettled * 1e3}
    for (start, charge), amplitude, peak_time in zip(schedule.SHAPE_TRAIN, amplitudes, peak_times):
        figures[f"peak_mv_q{charge}"] = amplitude * 1e3
        figures[f"peaking_ns_q{charge}"] = (peak_time - start) * 1e9
    figures["headroom_mv"] = (vdd - float(np.max(data["v(out)"]))) * 1e3
    check_settled(unsettled, figures)
    return figures


def curve_charge(folder):
    data = read_record(folder / CHARGE_RECORD, CHARGE_COLUMNS, schedule.CHARGE_STOP)
    vdd = supply()
    time, out, hit = data["time"], data["v(out)"], data["v(hit)"]
    train = schedule.CHARGE_TRAIN
    charges = np.array([charge for _, charge in train], float)

    baselines, amplitudes, peak_times, unsettled = pulses(time, out, train, schedule.CHARGE_STOP)
    fitted = charges <= GAIN_FIT_TO_E
    gain, intercept, inl = measure.gain_fit(charges[fitted], amplitudes[fitted])
    starts = np.array([start for start, _ in train])

    figures = {"gain_uv_per_e": gain, "inl_pct": inl, "unsettled_mv": unsettled * 1e3,
               "headroom_mv": (vdd - float(np.max(out))) * 1e3}
    for charge, amplitude in zip(charges, amplitudes):
        figures[f"peak_mv_q{charge:.0f}"] = amplitude * 1e3
    top = charges.argmax()
    figures["peak_to_line_pct"] = amplitudes[top] / (gain * 1e-6 * charges[top] + intercept) * 100

    early = int(np.sum(measure.rising_edges(time, hit, vdd) < starts[0]))
    rows, missing, double = [], [], []
    for (start, charge), (_, stop) in zip(train, windows(train, schedule.CHARGE_STOP)):
        count, walk, tot = hit_window(time, hit, vdd, start, stop)
        figures[f"hits_q{charge}"] = count
        if charge >= TOT_FROM_E:
            if count == 0:
                missing.append(charge)
                continue
            if count > 1:
                double.append(charge)
            figures[f"walk_ns_q{charge}"] = walk * 1e9
            figures[f"tot_ns_q{charge}"] = tot * 1e9
            rows.append((charge, walk * 1e9, tot * 1e9))
    figures["hits_before_first_pulse"] = early
    check_settled(unsettled, figures)
    if early:
        raise FigureError("hit rises before the first pulse", figures)
    if missing:
        raise FigureError(f"no hit at {', '.join(map(str, missing))} e-, so the time over threshold "
                          "is not defined there", figures)
    if double:
        raise FigureError(f"hit rises more than once at {', '.join(map(str, double))} e-", figures)

    # The tables are written only for a good record, so plots never reads half of one.
    write_table(folder / PEAK_TABLE, PEAK_COLUMNS,
                zip(charges, baselines * 1e3, amplitudes * 1e3, (peak_times - starts) * 1e9))
    write_table(folder / TOT_TABLE, TOT_COLUMNS, rows)
    return figures


def check_settled(unsettled, figures):
    if unsettled > SETTLE_LIMIT:
        raise FigureError(f"the output is {unsettled * 1e3:.3g} mV off its baseline when the next pulse "
                          f"starts, more than {SETTLE_LIMIT * 1e3:g} mV", figures)


BENCHES = {
    "curve_shape": curve_shape,
    "curve_charge": curve_charge,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    return command_line(BENCHES, "curves", argv)


if __name__ == "__main__":
    sys.exit(main())
