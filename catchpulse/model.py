# ==============================================================================
# model.py  gain, noise and threshold model of the channel
# ==============================================================================

from __future__ import annotations

import argparse
import csv
import dataclasses
import functools
import json
import math
import sys
from pathlib import Path

import numpy as np

from catchpulse import measure, schedule

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

Q_E = measure.ELECTRON_CHARGE
K_B = measure.BOLTZMANN

STEP = 0.1e-9                 # integration step of the pulse response, s
STEP_SHARE = 0.2              # largest step over the fastest time constant
EXPONENT_LIMIT = 40.0         # cap of Ma's exponent, far above any pulse
PEAK_SPAN = 1e-6              # the peak lies well inside this after the pulse
PEAK_CURVE = (10.0, 10000.0, 400)
SMALL_CHARGE = 10.0
Z_99 = 2.3263478740408408     # one-sided 99 % point of the normal distribution
NOISE_GRID = np.logspace(0, 9, 1801)
RESIDUAL_GRID = 4001
RESIDUAL_SPAN = 6.0


# ------------------------------------------------------------------------------
# Parameters, all from block simulations at one corner
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    temperature_c: float
    c_f: float                 # feedback capacitance, MIM and wiring, F
    c_det: float               # detector capacitance, F
    c_in: float                # amplifier input capacitance without C_F, F
    a_0: float                 # open-loop gain of the amplifier, V/V
    gbw_levels: tuple          # output levels above the baseline, V
    gbw: tuple                 # gain-bandwidth product at each level, Hz
    g_m: float                 # input device transconductance, S
    input_slope: float         # gm/ID of the input device, 1/V
    g_f: float                 # small-signal transconductance of the pair into in, S
    c_tail: float              # capacitance of the pair's tail over the slope factor, F
    c_out_tail: float          # capacitance from out onto the tail (Ma's gate), F
    c_couple: float            # charge that the rising tail draws from in per volt of u, F
    couple_exponent: float     # fall of that coupling with Mb's current, C_u (i_b/I_f)^gamma
    i_f: float                 # discharge current of the saturated pair, A
    swing: float               # highest output above the baseline, V
    s_par_0: float             # parallel current noise density at zero leakage, A^2/Hz
    s_par_slope: float         # its rise per ampere of leakage, A^2/Hz/A
    s_white: float             # series white voltage noise density, V^2/Hz
    k_flicker: float           # series flicker coefficient, V^2
    trip_v: tuple              # DC trip point of each trim code above the baseline, V
    pulse_excess_v: float      # extra peak that a pulse needs over the DC trip, V
    sigma_baseline_v: float    # baseline offset, rms, V
    sigma_discriminator_v: float   # discriminator offset at the middle code, rms, V

    @property
    def tau_p(self):
        """tau_p = C_t / (4 g_f), the small-signal pole of the pair's tail."""
        return self.c_tail / (4 * self.g_f)

    @property
    def c_total(self):
        """C_T = C_det + C_in + C_F, the capacitance that series noise sees."""
        return self.c_det + self.c_in + self.c_f

    def with_detector(self, c_det):
        return dataclasses.replace(self, c_det=c_det)


FIELDS = [field.name for field in dataclasses.fields(Parameters)]
TUPLES = {"gbw_levels", "gbw", "trip_v"}


def save(parameters, path):
    Path(path).write_text(json.dumps(dataclasses.asdict(parameters), indent=2) + "\n")


def load(path):
    """Parameters from a file that `save` wrote; a missing, extra or bad entry fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameter file: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a parameter file")
    missing = [name for name in FIELDS if name not in data]
    extra = [name for name in data if name not in FIELDS]
    if missing or extra:
        raise ValueError(f"{path}: missing {missing}, unknown {extra}")

    values = {}
    for name in FIELDS:
        value = data[name]
        if name == "corner":
            if not isinstance(value, str) or not value:
                raise ValueError(f"{path}: corner is not a name")
            values[name] = value
            continue
        numbers = value if name in TUPLES else [value]
        if not isinstance(numbers, list) or not numbers:
            raise ValueError(f"{path}: {name} is not {'a list' if name in TUPLES else 'a number'}")
        for number in numbers:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ValueError(f"{path}: {name} holds {number!r}, not a finite number")
        values[name] = tuple(float(number) for number in numbers) if name in TUPLES else float(value)
    parameters = Parameters(**values)
    check(parameters, path)
    return parameters


def check(parameters, where="parameters"):
    positive = ["c_f", "c_det", "c_in", "a_0", "g_m", "input_slope", "g_f", "c_tail", "i_f", "swing", "s_white"]
    bad = [name for name in positive if not getattr(parameters, name) > 0]
    bad += [name for name in ("c_out_tail", "c_couple", "couple_exponent", "s_par_0", "s_par_slope",
                              "k_flicker", "sigma_baseline_v",
                              "sigma_discriminator_v") if getattr(parameters, name) < 0]
    if bad:
        raise ValueError(f"{where}: {', '.join(bad)} out of range")
    if len(parameters.gbw) != len(parameters.gbw_levels) or len(parameters.gbw) < 1:
        raise ValueError(f"{where}: {len(parameters.gbw)} gain-bandwidth values for "
                         f"{len(parameters.gbw_levels)} output levels")
    if any(np.diff(parameters.gbw_levels) <= 0) or min(parameters.gbw) <= 0:
        raise ValueError(f"{where}: the gain-bandwidth table is not increasing in level and positive")
    if len(parameters.trip_v) != 16:
        raise ValueError(f"{where}: {len(parameters.trip_v)} trip points, not one for each of the 16 codes")


# ------------------------------------------------------------------------------
# Charge gain
# ------------------------------------------------------------------------------

def static_gain(p):
    """G_0 = 1/C_F x 1/(1 + C_T/(A_0 C_F)), in V/C, for a slow pulse and no discharge."""
    return 1 / p.c_f / (1 + p.c_total / (p.a_0 * p.c_f))


def rise_time_constant(p):
    """tau_r = C_T / (C_F 2 pi GBW), the closed-loop rise of the amplifier."""
    return p.c_total / (p.c_f * 2 * math.pi * p.gbw[0])


def discharge_time_constant(p):
    """tau_f = C_F / g_f, the small-signal discharge through the pair."""
    return p.c_f / p.g_f


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def detector_current(time, charges_e):
    """Current leaving `in`: the trapezoid of the benches, 1 ns rise, 4 ns top, 1 ns fall."""
    peak = np.asarray(charges_e, float) * Q_E / schedule.EFFECTIVE_WIDTH
    rise, top, fall = schedule.RISE, schedule.TOP, schedule.FALL
    if time < 0 or time >= rise + top + fall:
        return 0 * peak
    if time < rise:
        return peak * time / rise
    if time < rise + top:
        return peak
    return peak * (rise + top + fall - time) / fall


def response(p, charges_e, stop, step=STEP):
    """Output above the baseline against time for each charge.

    Input node:  (C_d + C_F) dv_in/dt - C_F dv_out/dt = -i_det + i_f - C_u (i_b/I_f)^gamma du/dt
    Amplifier:   dv_out/dt = 2 pi GBW(v_out) ((e^(-k v_in) - 1)/k - v_out/A_0), held at the swing
    Pair tail:   C_t du/dt = C_ot dv_out/dt + i_a + i_b - 2 I_f
    Pair:        i_a = I_f e^((v_out - u)/(n U_T)),  i_b = I_f e^(-u/(n U_T)),  i_f = I_f - i_b,
                 n U_T = I_f/(2 g_f)

    k is gm/ID of the input device, whose current grows as an exponential
    of the dip at `in`. The gain-bandwidth product rises with the output
    level, as the AC runs at raised baselines show. u is the rise of the
    pair's tail times the slope factor n, so that it settles at v_out/2 for
    a small pulse. Ma, whose gate is `out`, charges the tail, and Ma's gate
    capacitance lifts it at once by C_ot/C_t of a fast step. Only Mb drives
    `in`, so the discharge saturates at I_f when the tail cuts Mb off. The
    rising tail also draws charge out of `in` through Mb, a transcapacitance
    of the device that fades as Mb's current falls. That charge adds to the
    detector's and raises the gain of large pulses.
    """
    charges = np.atleast_1d(np.asarray(charges_e, float))
    c_d = p.c_det + p.c_in
    fastest = min(p.tau_p, p.c_total / (p.c_f * 2 * math.pi * max(p.gbw)))
    if step > STEP_SHARE * fastest:
        raise ValueError(f"a step of {step:.3g} s is too long for a time constant of {fastest:.3g} s")
    slope = p.i_f / (2 * p.g_f)
    levels, gbw = np.array(p.gbw_levels), np.array(p.gbw)

    def derivative(time, v_in, v_out, u):
        drive = np.expm1(-p.input_slope * v_in) / p.input_slope
        d_out = 2 * math.pi * np.interp(v_out, levels, gbw) * (drive - v_out / p.a_0)
        d_out = np.where((v_out >= p.swing) & (d_out > 0), 0.0, d_out)
        i_a = p.i_f * np.exp(np.minimum((v_out - u) / slope, EXPONENT_LIMIT))
        i_b = p.i_f * np.exp(-u / slope)
        d_u = (p.c_out_tail * d_out + i_a + i_b - 2 * p.i_f) / p.c_tail
        coupling = p.c_couple * (i_b / p.i_f) ** p.couple_exponent * d_u
        d_in = (-detector_current(time, charges) + (p.i_f - i_b) - coupling + p.c_f * d_out) / (c_d + p.c_f)
        return np.array([d_in, d_out, d_u])

    count = int(round(stop / step))
    state = np.zeros((3, charges.size))
    out = np.empty((count + 1, charges.size))
    out[0] = 0
    for index in range(count):
        time = index * step
        k1 = derivative(time, *state)
        k2 = derivative(time + step / 2, *(state + step / 2 * k1))
        k3 = derivative(time + step / 2, *(state + step / 2 * k2))
        k4 = derivative(time + step, *(state + step * k3))
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        state[1] = np.minimum(state[1], p.swing)
        out[index + 1] = state[1]
    if not np.all(np.isfinite(out)):
        raise ValueError(f"the pulse response diverges with a step of {step:.3g} s")
    return np.arange(count + 1) * step, out


def peaks(p, charges_e):
    _, out = response(p, charges_e, PEAK_SPAN)
    return out.max(axis=0)


@functools.lru_cache(maxsize=16)
def peak_curve(p):
    """Peaks over a dense grid of charges, for the inverse of the peak."""
    charges = np.geomspace(PEAK_CURVE[0], PEAK_CURVE[1], PEAK_CURVE[2])
    return charges, peaks(p, charges)


def ballistic_deficit(p, charge_e=SMALL_CHARGE):
    """Peak of a small pulse over G_0 Q: the charge that the pair removes during the rise.

    The pair's tail lags the output, so the deficit is smaller than the
    two-pole figure x^(x/(1-x)), x = tau_r/tau_f, and the response rings
    below the baseline.
    """
    return peaks(p, [charge_e])[0] / (static_gain(p) * charge_e * Q_E)


def small_signal_gain(p):
    """G_Q = G_0 x deficit, in V/C."""
    return static_gain(p) * ballistic_deficit(p)


def gain_fit(p, charges_e=None):
    """Slope of the model's peaks over the pulse bench's charges, in uV/e-, as the bench fits it."""
    if charges_e is None:
        charges_e = [charge for _, charge in schedule.PULSE_TRAIN]
    slope, _, _ = measure.gain_fit(charges_e, peaks(p, charges_e))
    return slope


def charge_for_peak(p, volts):
    """Charge whose peak is `volts`, interpolated on the model's rising peak curve.

    A trip point at or below the baseline gives 0 e-, a code that fires at rest.
    """
    charges, curve = peak_curve(p)
    if np.any(np.diff(curve) <= 0):
        raise ValueError("the model's peak does not rise with the charge")
    if volts <= 0:
        return 0.0
    if volts < curve[0]:
        return float(charges[0] * volts / curve[0])
    if volts > curve[-1]:
        raise ValueError(f"a peak of {volts * 1e3:.3f} mV lies outside {charges[0]:g} to {charges[-1]:g} e-")
    return float(np.interp(volts, curve, charges))


def time_over_threshold(p, charges_e, threshold_v, stop=25e-6, step=0.5e-9):
    """Time that the output spends above the threshold, and the delay of its first crossing."""
    time, out = response(p, charges_e, stop, step)
    over = out > threshold_v
    if np.any(over[-1]):
        raise ValueError(f"the output is still above {threshold_v * 1e3:.1f} mV at {stop * 1e6:g} us")
    widths, delays = [], []
    for column in over.T:
        if not column.any():
            widths.append(0.0)
            delays.append(math.nan)
            continue
        first = np.argmax(column)
        last = len(column) - 1 - np.argmax(column[::-1])
        widths.append(time[last] - time[first])
        delays.append(time[first])
    return np.array(widths), np.array(delays)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def parallel_noise(p, leakage):
    """S_i,par = S_0 + S_1 I_leak: detector shot noise, compensation source and pair, A^2/Hz."""
    return p.s_par_0 + p.s_par_slope * leakage


def series_noise(p, frequency):
    """S_v = S_w + K_f/f of the input device and its load, V^2/Hz."""
    return p.s_white + p.k_flicker / frequency


def pair_admittance(p, s):
    """Y_p(s) = (2 g_f - s C_u)(2 g_f + s C_ot) / (4 g_f + s C_t): current into in per volt of out."""
    return (2 * p.g_f - s * p.c_couple) * (2 * p.g_f + s * p.c_out_tail) / (4 * p.g_f + s * p.c_tail)


def transimpedance(p, frequency):
    """Z(s) = 1 / (Y_p(s) + s C_F + s C_T/A(s)),  A(s) = A_0/(1 + s A_0/(2 pi GBW))."""
    s = 2j * math.pi * np.asarray(frequency, float)
    amplifier = p.a_0 / (1 + s * p.a_0 / (2 * math.pi * p.gbw[0]))
    return 1 / (pair_admittance(p, s) + s * p.c_f + s * p.c_total / amplifier)


def enc(p, leakage, gain_charge_e=1000, frequency=NOISE_GRID):
    """ENC^2 = integral of (S_i,par + (2 pi f C_T)^2 S_v) |Z|^2 df over the gain, in e- rms.

    The gain is the model's peak per electron at the noise bench's charge.
    """
    input_noise = parallel_noise(p, leakage) + (2 * math.pi * frequency * p.c_total) ** 2 * series_noise(p, frequency)
    output = input_noise * np.abs(transimpedance(p, frequency)) ** 2
    gain = peaks(p, [gain_charge_e])[0] / gain_charge_e
    return math.sqrt(np.trapezoid(output, frequency)) / gain


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

def code_thresholds(p):
    """Pulse threshold of each trim code, in e-: the charge whose peak reaches trip + excess."""
    return np.array([charge_for_peak(p, trip + p.pulse_excess_v) for trip in p.trip_v])


def untrimmed_dispersion(p, gain_charge_e=1000):
    """sigma_thr = sqrt(sigma_base^2 + sigma_disc^2) / G, in e-."""
    gain = peaks(p, [gain_charge_e])[0] / gain_charge_e
    return math.hypot(p.sigma_baseline_v, p.sigma_discriminator_v) / gain


def trimmed_residual(thresholds_e, sigma_e, target_e):
    """Mean and rms spread of the trimmed threshold over a normal offset of the pixel.

    Each pixel takes the code whose threshold, shifted by its own offset, is
    nearest the target; the range of the DAC ends the trim at both sides.
    """
    thresholds = np.sort(np.asarray(thresholds_e, float))
    if thresholds.size < 2 or not sigma_e > 0:
        raise ValueError("a trim needs at least two codes and a positive offset spread")
    offset = np.linspace(-RESIDUAL_SPAN, RESIDUAL_SPAN, RESIDUAL_GRID) * sigma_e
    weight = np.exp(-0.5 * (offset / sigma_e) ** 2)
    weight /= weight.sum()
    shifted = thresholds[None, :] + offset[:, None]
    chosen = shifted[np.arange(offset.size), np.argmin(np.abs(shifted - target_e), axis=1)]
    mean = float(np.sum(weight * chosen))
    spread = math.sqrt(float(np.sum(weight * (chosen - mean) ** 2)))
    return mean, spread


def efficiency(charge_e, threshold_e, sigma_e):
    """epsilon(Q) = 1/2 erfc((Q_thr - Q) / (sqrt(2) sigma)), sigma = sqrt(ENC^2 + sigma_thr^2)."""
    if not sigma_e > 0:
        raise ValueError(f"the spread {sigma_e} e- is not positive")
    charge = np.asarray(charge_e, float)
    return 0.5 * np.vectorize(math.erfc)((threshold_e - charge) / (math.sqrt(2) * sigma_e))


def summary(p, leakage, target_e):
    """The model's figures at one corner and leakage."""
    thresholds = code_thresholds(p)
    untrimmed = untrimmed_dispersion(p)
    threshold, trimmed = trimmed_residual(thresholds, untrimmed, target_e)
    noise = enc(p, leakage)
    spread = math.hypot(noise, trimmed)
    return {
        "gain_uv_per_e": gain_fit(p),
        "small_signal_gain_uv_per_e": small_signal_gain(p) * Q_E * 1e6,
        "ballistic_deficit": ballistic_deficit(p),
        "tau_r_ns": rise_time_constant(p) * 1e9,
        "tau_f_ns": discharge_time_constant(p) * 1e9,
        "enc_e": noise,
        "untrimmed_e": untrimmed,
        "trimmed_e": trimmed,
        "trim_step_e": float(np.mean(np.diff(thresholds))),
        "trim_range_e": float(thresholds[-1] - thresholds[0]),
        "threshold_code8_e": float(thresholds[8]),
        "q50_e": threshold,
        "q99_e": threshold + Z_99 * spread,
    }


# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def records(p, folder, target_e, leakage=1e-8):
    """Efficiency, ENC against leakage and detector capacitance, and ToT, as CSV files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = summary(p, leakage, target_e)
    spread = math.hypot(figures["enc_e"], figures["trimmed_e"])

    charge = np.linspace(0, 3000, 301)
    write_csv(folder / "efficiency.csv", ["charge_e", "efficiency", "efficiency_threshold_only"],
              zip(charge, efficiency(charge, figures["q50_e"], spread),
                  efficiency(charge, figures["q50_e"], figures["trimmed_e"])))

    currents = np.linspace(0, 10e-9, 21)
    write_csv(folder / "enc_leakage.csv", ["leakage_a", "enc_e"], [(i, enc(p, i)) for i in currents])

    detectors = np.linspace(25e-15, 100e-15, 16)
    write_csv(folder / "enc_detector.csv", ["detector_f", "enc_e"],
              [(c, enc(p.with_detector(c), leakage)) for c in detectors])

    charges = np.array([1000, 1500, 2000, 3000, 5000, 7000, 10000, 14000, 20000], float)
    width, delay = time_over_threshold(p, charges, p.trip_v[8])
    write_csv(folder / "tot.csv", ["charge_e", "tot_s", "crossing_s"], zip(charges, width, delay))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catchpulse.model")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("folder", help="folder for the CSV records")
    parser.add_argument("--target", type=float, default=1000.0, help="trim target, e-")
    arguments = parser.parse_args(argv)
    try:
        figures = records(load(arguments.parameters), arguments.folder, arguments.target)
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
