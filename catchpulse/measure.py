# ==============================================================================
# measure.py  waveform, spectrum and loop-gain measurements
# ==============================================================================

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

BASELINE_FROM = 1e-6
BASELINE_TO = 20e-9
PEAK_WINDOW = 3e-6
MIN_PULSE_TO_RIPPLE = 5
MAGNITUDE_FLOOR = 1e-6
PRINTED = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")

# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------


def read_wrdata(path, columns):
    """Read a file of `wrdata` with `wr_singlescale` and `wr_vecnames` set.

    `columns` lists the expected names, the scale first, each complex vector
    once. A complex vector fills two adjacent columns of the same name (real,
    then imaginary) and is returned as a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: the file is empty")

    header, rows = lines[0], lines[1:]
    names, pairs = [], []
    index = 0
    while index < len(header):
        if index + 1 < len(header) and header[index + 1] == header[index]:
            names.append(header[index])
            pairs.append((index, index + 1))
            index += 2
        else:
            names.append(header[index])
            pairs.append((index, None))
            index += 1
    if names != list(columns):
        raise ValueError(f"{path}: the header names {' '.join(names)}, expected {' '.join(columns)}")
    if pairs[0][1] is not None:
        raise ValueError(f"{path}: the scale {names[0]} is complex")
    if not rows:
        raise ValueError(f"{path}: the file has a header and no data")

    table = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} values, the header {len(header)}")
        try:
            table[number - 2] = [float(word) for word in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the file holds a value that is not finite")

    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: {names[0]} does not increase monotonically")

    data = {}
    for name, (real, imaginary) in zip(names, pairs):
        data[name] = table[:, real] if imaginary is None else table[:, real] + 1j * table[:, imaginary]
    return data


# ------------------------------------------------------------------------------
# Pulse shape
# ------------------------------------------------------------------------------


def _inside(time, start, stop, what):
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{what} from {start:.4g} s to {stop:.4g} s lies outside the record "
                         f"({time[0]:.4g} s to {time[-1]:.4g} s)")


def window_mean(time, v, start, stop):
    """Time average of v from start to stop, on the simulator's uneven time steps."""
    time, v = np.asarray(time, float), np.asarray(v, float)
    _inside(time, start, stop, "the baseline window")
    if stop <= start:
        raise ValueError("the baseline window is empty")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(grid, time, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def _peak(time, v, start, stop):
    _inside(time, start, start, "the pulse start")
    stop = min(stop, time[-1])
    chosen = np.flatnonzero((time >= start) & (time <= stop))
    if len(chosen) < 3:
        raise ValueError(f"fewer than 3 samples after the pulse at {start:.4g} s")
    best = chosen[np.argmax(v[chosen])]
    if best == chosen[0]:
        raise ValueError(f"no pulse found at {start:.4g} s: the output does not rise after the start")
    if best == chosen[-1]:
        raise ValueError(f"no peak after the pulse at {start:.4g} s: the output still rises "
                         f"at the end of the window ({stop:.4g} s)")
    return float(v[best]), float(time[best])


def pulse_amplitudes(time, v, starts, baseline_from=BASELINE_FROM, baseline_to=BASELINE_TO,
                     peak_window=PEAK_WINDOW):
    """Baseline, amplitude (peak - baseline) and peak time of each pulse.

    The baseline is the mean from start - baseline_from to start - baseline_to.
    The peak is searched from the start up to the next start or peak_window.
    """
    time, v = np.asarray(time, float), np.asarray(v, float)
    starts = [float(start) for start in starts]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise ValueError("the pulse starts do not increase")

    baselines, amplitudes, peak_times = [], [], []
    for index, start in enumerate(starts):
        stop = start + peak_window
        if index + 1 < len(starts):
            stop = min(stop, starts[index + 1])
        baseline = window_mean(time, v, start - baseline_from, start - baseline_to)
        quiet = (time >= start - baseline_from) & (time <= start - baseline_to)
        ripple = np.ptp(v[quiet]) if np.any(quiet) else 0.0
        peak, peak_time = _peak(time, v, start, stop)
        if peak - baseline <= MIN_PULSE_TO_RIPPLE * ripple or peak <= baseline:
            raise ValueError(f"no pulse found at {start:.4g} s: the peak is {(peak - baseline) * 1e3:.3g} mV "
                             f"above a baseline that moves by {ripple * 1e3:.3g} mV")
        baselines.append(baseline)
        amplitudes.append(peak - baseline)
        peak_times.append(peak_time)
    return np.array(baselines), np.array(amplitudes), np.array(peak_times)


def peaking_time(time, v, start, stop=None):
    """Time from the pulse start to the maximum, within the peak window."""
    time, v = np.asarray(time, float), np.asarray(v, float)
    stop = start + PEAK_WINDOW if stop is None else stop
    _, peak_time = _peak(time, v, start, stop)
    return peak_time - start


def gain_fit(charges_e, amplitudes_v):
    """Least-squares line of amplitude against charge.

    Returns the slope in uV/e-, the intercept in V and the INL in %, the
    largest residual over the fitted output at the largest charge.
    """
    charge = np.asarray(charges_e, float)
    amplitude = np.asarray(amplitudes_v, float)
    if charge.shape != amplitude.shape or charge.ndim != 1:
        raise ValueError(f"{charge.size} charges against {amplitude.size} amplitudes")
    if charge.size < 3:
        raise ValueError("a gain fit needs at least 3 pulses")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(amplitude))):
        raise ValueError("a charge or an amplitude is not finite")

    mean_charge, mean_amplitude = charge.mean(), amplitude.mean()
    spread = np.sum((charge - mean_charge) ** 2)
    if spread == 0:
        raise ValueError("a gain fit needs different charges")
    slope = np.sum((charge - mean_charge) * (amplitude - mean_amplitude)) / spread
    intercept = mean_amplitude - slope * mean_charge

    residual = amplitude - (slope * charge + intercept)
    full_scale = slope * charge.max() + intercept
    if full_scale <= 0:
        raise ValueError("the fitted output at the largest charge is not positive")
    inl_pct = np.max(np.abs(residual)) / full_scale * 100
    return float(slope * 1e6), float(intercept), float(inl_pct)


def read_printed(path, names):
    """Figures that a post or command printed as 'name = number'; a missing one fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            found[match["name"]] = match["value"]
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{path}: no figure {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[name]} is not a number") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    return values


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def enc_from_noise(frequency, density_v_per_rthz, gain_v_per_e):
    """ENC in e- rms: the output noise integrated over the grid, over the gain."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density_v_per_rthz, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("the noise spectrum needs at least two points and one density a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise frequencies do not increase")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if not gain_v_per_e > 0:
        raise ValueError(f"the gain {gain_v_per_e} V/e- is not positive")
    rms = math.sqrt(np.trapezoid(density ** 2, frequency))
    return rms / gain_v_per_e


def shot_noise_density(current_a):
    """Shot noise current density sqrt(2 q I), in A/rtHz."""
    if not current_a > 0:
        raise ValueError(f"the current {current_a} A is not positive")
    return math.sqrt(2 * ELECTRON_CHARGE * current_a)


def leakage_noise_resistance(current_a, temp_c):
    """Resistance 2kT/(qI), whose thermal noise current equals the shot noise of I."""
    if not current_a > 0:
        raise ValueError(f"the current {current_a} A is not positive")
    return 2 * BOLTZMANN * (temp_c + ZERO_CELSIUS) / (ELECTRON_CHARGE * current_a)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------


def bisect_threshold(fires, low, high, steps):
    """Charge at which `fires` turns true, after exactly `steps` halvings."""
    if not fires(high):
        raise ValueError(f"the channel does not fire at the top of the bracket ({high})")
    if fires(low):
        raise ValueError(f"the channel fires at the bottom of the bracket ({low})")
    for _ in range(steps):
        middle = (low + high) / 2
        if fires(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------


def tian_loop_gain(vleft1, vright1, iprobe1, vleft2, vright2, iprobe2, tolerance=1e-6):
    """Loop gain by double injection (M. Tian, V. Visvanathan, J. Hantgan and
    K. Kundert, "Striving for small-signal stability", IEEE Circuits and
    Devices Magazine, 2001).

    The probe sits in the loop wire, between the driving side L (the output of
    the forward path) and the driven side R (the input of the rest of the loop):

        Vprobe L R dc 0 ac {acv}
        Iprobe 0 L dc 0 ac {aci}

    Iprobe drives its AC current from ground into L. Run 1 has acv=1, aci=0 and
    run 2 has acv=0, aci=1. vleft and vright are v(L) and v(R), and iprobe is
    ngspice's i(Vprobe), the current from L through the source into R.

    Seen from the cut, the circuit is a two-port with iL = y11 vL + y12 vR and
    iR = y21 vL + y22 vR (currents into the circuit). The loop gain is the
    return ratio of its non-reciprocal part,
        T = (y12 - y21) / (y11 + y22 + 2 y21),
    which for the two runs above reduces to
        1 + T = 1 / (iprobe2 - vright1).
    This equals Middlebrook's double-injection result (Tv Ti - 1)/(Tv + Ti + 2).
    T is positive at low frequency for negative feedback.
    """
    vectors = [np.asarray(vector, complex) for vector in (vleft1, vright1, iprobe1, vleft2, vright2, iprobe2)]
    if len({vector.shape for vector in vectors}) != 1:
        raise ValueError("the six probe vectors differ in length")
    vleft1, vright1, iprobe1, vleft2, vright2, iprobe2 = vectors
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise ValueError("a probe vector is not finite")

    # The files carry about nine digits, so the runs are checked to a relative tolerance.
    if np.any(np.abs(vleft1 - vright1 - 1) > tolerance * np.maximum(1, np.abs(vleft1))):
        raise ValueError("run 1 does not have v(L) - v(R) = 1: expected acv=1 with Vprobe from L to R")
    if np.any(np.abs(vleft2 - vright2) > tolerance * np.maximum(1, np.abs(vleft2))):
        raise ValueError("run 2 does not have v(L) = v(R): expected acv=0")

    return_difference = 1 / (iprobe2 - vright1)
    return return_difference - 1


def unity_gain_crossings(frequency, loop_gain):
    """(frequency, phase margin in degrees) at each crossing of |T| = 1.

    Both are interpolated on log frequency. The phase is unwrapped from the
    lowest frequency, where it is taken in (-180, 180] degrees.
    """
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2:
        raise ValueError("the loop gain needs at least two points and one value a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies are not positive and increasing")

    # The files carry about nine digits, so |T| under 1e-6 is mostly rounding.
    kept = np.abs(loop_gain) >= MAGNITUDE_FLOOR
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"|T| is under {MAGNITUDE_FLOOR:g} almost everywhere")
    frequency, loop_gain = frequency[kept], loop_gain[kept]

    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    crossings = []
    for index in range(len(frequency) - 1):
        first, second = log_magnitude[index], log_magnitude[index + 1]
        if first == 0 or first * second < 0:
            share = 0.0 if first == 0 else first / (first - second)
            at = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
            phase_at = phase[index] + share * (phase[index + 1] - phase[index])
            crossings.append((float(10 ** at), float(180 + phase_at)))
    if log_magnitude[-1] == 0:
        crossings.append((float(frequency[-1]), float(180 + phase[-1])))
    return crossings


def phase_margin(frequency, loop_gain):
    """Smallest phase margin over the unity-gain crossings, in degrees."""
    crossings = unity_gain_crossings(frequency, loop_gain)
    if not crossings:
        raise ValueError(f"|T| never crosses 1 between {frequency[0]:.3g} Hz and {frequency[-1]:.3g} Hz")
    return min(margin for _, margin in crossings)


def worst_crossing(frequency, loop_gain):
    """(frequency, phase margin) of the unity-gain crossing with the smallest margin."""
    crossings = unity_gain_crossings(frequency, loop_gain)
    if not crossings:
        raise ValueError(f"|T| never crosses 1 between {frequency[0]:.3g} Hz and {frequency[-1]:.3g} Hz")
    return min(crossings, key=lambda crossing: crossing[1])


def damping_to_phase_margin(zeta):
    """Phase margin in degrees of the second-order loop with this damping."""
    if not zeta > 0:
        raise ValueError(f"the damping {zeta} is not positive")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# ------------------------------------------------------------------------------
# Settling and decisions
# ------------------------------------------------------------------------------


def settle_time(time, v, target, tolerance):
    """Time after which v stays within tolerance of target to the end of the record.

    A record still out of tolerance at its last sample gives its last time.
    """
    time, v = np.asarray(time, float), np.asarray(v, float)
    if time.shape != v.shape or time.size < 2:
        raise ValueError("the record needs at least two samples and one value a time")
    error = np.abs(v - target) - tolerance
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1])
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def rising_edges(time, hit, vdd):
    """Times at which hit rises through vdd/2. A record that starts high counts as an edge at its start."""
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    if time.shape != hit.shape or time.size < 2:
        raise ValueError("the hit record needs at least two samples and one value a time")
    if not vdd > 0:
        raise ValueError(f"the supply {vdd} V is not positive")
    high = hit > vdd / 2
    edges = list(time[1:][high[1:] & ~high[:-1]])
    if high[0]:
        edges.insert(0, time[0])
    return np.array(edges)


def count_wrong_decisions(time, hit, vdd, pulses, threshold_e):
    """Windows whose hit edges are wrong, plus edges before the first window.

    Each window runs from a pulse start to the next start, the last to the end
    of the record. A pulse above threshold_e needs exactly one rising edge in
    its window, and one below it none.
    """
    time = np.asarray(time, float)
    starts = [float(start) for start, _ in pulses]
    if not starts:
        raise ValueError("no pulses to judge")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise ValueError("the pulse starts do not increase")
    if starts[0] < time[0] or starts[-1] >= time[-1]:
        raise ValueError("a pulse starts outside the record")

    edges = rising_edges(time, hit, vdd)
    wrong = int(np.sum(edges < starts[0]))
    for index, (start, charge_e) in enumerate(pulses):
        stop = starts[index + 1] if index + 1 < len(starts) else np.inf
        count = int(np.sum((edges >= start) & (edges < stop)))
        expected = 1 if charge_e > threshold_e else 0
        wrong += count != expected
    return wrong


# ------------------------------------------------------------------------------
# Closed-loop response
# ------------------------------------------------------------------------------

POLE_FIT_ORDERS = range(2, 21, 2)
POLE_FIT_TARGET = 1e-3
POLE_FIT_PASSES = 30
POLE_FIT_TOLERANCE = 1e-2
DOUBLET_SHARE = 0.1
TOP_DECADE_SPREAD = 0.02
PLATEAU_PHASE_LIMIT = 10.0
PLATEAU_MARGIN = 3.0


def _response(frequency, response, what):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise ValueError(f"{what} needs at least 8 points and one value a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError(f"{what} holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"the frequencies of {what} are not positive and increasing")
    if np.any(response == 0):
        raise ValueError(f"{what} is zero at some frequency")
    return frequency, response


def _partial_fractions(s, poles):
    """Real basis of a pole set: a column for a real pole, two for a pair (upper pole given)."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _solve(matrix, target):
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
    return solution / scale


def _relocated(poles, weights):
    """Zeros of 1 + sum weight / (s - pole), the poles of the next pass."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    state, drive = np.zeros((size, size)), np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            state[index, index] = pole.real
            drive[index] = 1
            index += 1
        else:
            state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[index] = 2
            index += 2
    roots = np.linalg.eigvals(state - np.outer(drive, weights))

    # Unstable roots are mirrored, as the method prescribes.
    roots = np.where(roots.real > 0, -roots.conjugate(), roots)
    relocated = []
    for root in sorted(roots, key=abs):
        if abs(root.imag) <= 1e-9 * abs(root):
            relocated.append(complex(root.real, 0))
        elif root.imag > 0:
            relocated.append(complex(root))
    return relocated


def fit_poles(frequency, response, order, passes=POLE_FIT_PASSES):
    """Rational fit by vector fitting (B. Gustavsen and A. Semlyen, "Rational
    approximation of frequency domain responses by vector fitting", IEEE
    Transactions on Power Delivery, 1999).

    The response is fitted as d + sum r_k / (s - p_k), weighted by 1/|H| so
    that every decade counts alike. The starting poles are real and spread
    evenly in log frequency. Returns the poles and residues in rad/s, both
    of every pair, the constant d and the worst relative error of the fit.
    """
    frequency, response = _response(frequency, response, "the response")
    if order < 1 or 2 * order + 1 > 2 * frequency.size:
        raise ValueError(f"a fit of {order} poles needs more than {order + 1} frequencies")
    s = 2j * math.pi * frequency
    weight = 1 / np.abs(response)
    poles = list(-2 * math.pi * np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), order) + 0j)

    for _ in range(passes):
        basis = _partial_fractions(s, poles)
        matrix = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis]) * weight[:, None]
        solution = _solve(matrix, response * weight)
        poles = _relocated(poles, solution[basis.shape[1] + 1:])

    basis = _partial_fractions(s, poles)
    solution = _solve(np.hstack([basis, np.ones((s.size, 1))]) * weight[:, None], response * weight)
    full_poles, residues, index = [], [], 0
    for pole in poles:
        if pole.imag == 0:
            full_poles.append(pole)
            residues.append(complex(solution[index]))
            index += 1
        else:
            residue = complex(solution[index], solution[index + 1])
            full_poles += [pole, pole.conjugate()]
            residues += [residue, residue.conjugate()]
            index += 2
    full_poles, residues, constant = np.array(full_poles), np.array(residues), float(solution[index])

    fitted = rational_response(frequency, full_poles, residues, constant)
    error = float(np.max(np.abs(fitted / response - 1)))
    return full_poles, residues, constant, error


def rational_response(frequency, poles, residues, constant):
    s = 2j * math.pi * np.asarray(frequency, float)
    return constant + np.sum(residues[None, :] / (s[:, None] - poles[None, :]), axis=1)


def _refit_error(s, response, weight, poles):
    """Worst relative error of the best residues for these poles (pairs given by the upper pole)."""
    basis = np.hstack([_partial_fractions(s, poles), np.ones((s.size, 1))]) if poles else np.ones((s.size, 1))
    solution = _solve(basis * weight[:, None], response * weight)
    return float(np.max(np.abs(basis @ solution / response - 1)))


def closed_loop_poles(frequency, response, orders=POLE_FIT_ORDERS, target=POLE_FIT_TARGET,
                      tolerance=POLE_FIT_TOLERANCE, doublet_share=DOUBLET_SHARE):
    """The poles that shape a closed-loop response, as (natural frequency in Hz, damping), lowest first.

    A real pole has damping 1 and a pair is listed once. The fit takes the
    fewest poles of `orders` that follow the response within target, because
    spare poles gather round the true ones, and it must follow within
    tolerance at every point. Then, one at a time, the pole without which a
    refit of the residues follows the response best is left out, as long as
    that refit stays within doublet_share. Such a pole sits on a zero (a
    doublet) or only helps a neighbour. Poles outside the sweep may stay in
    the model but are not listed.
    """
    frequency, response = _response(frequency, response, "the response")
    for order in orders:
        poles, _, _, error = fit_poles(frequency, response, order)
        if error <= target:
            break
    if not error <= tolerance:
        raise ValueError(f"the pole fit misses the response by {error:.3g} of its magnitude, "
                         f"more than {tolerance:g}")
    if np.any(poles.real >= 0):
        raise ValueError("the pole fit has a pole in the right half-plane")

    s = 2j * math.pi * frequency
    weight = 1 / np.abs(response)
    kept = sorted((pole for pole in poles if pole.imag >= 0), key=abs)
    while kept:
        errors = [_refit_error(s, response, weight, kept[:index] + kept[index + 1:]) for index in range(len(kept))]
        index = int(np.argmin(errors))
        if errors[index] >= doublet_share:
            break
        del kept[index]

    found = [(abs(pole) / (2 * math.pi), -pole.real / abs(pole)) for pole in kept
             if frequency[0] <= abs(pole) / (2 * math.pi) <= frequency[-1]]
    if not found:
        raise ValueError("the pole fit finds no pole that shapes the response")
    return sorted(found)


def pair_damping(poles, index):
    """Damping of the closed-loop pair that starts at poles[index].

    A complex pole is a pair of its own. A real pole pairs with the next pole
    up, as the closed-loop roots a and b of the two-pole loop
    T = wu / (s (1 + s/p)), whose damping (a + b) / (2 sqrt(a b)) exceeds 1
    when the loop is overdamped.
    """
    if not 0 <= index < len(poles):
        raise ValueError(f"there is no closed-loop pole {index + 1} of {len(poles)}")
    frequency, damping = poles[index]
    if damping < 1:
        return damping
    if index + 1 >= len(poles):
        raise ValueError(f"the real pole at {frequency:.4g} Hz has no pole above it to pair with")
    partner = poles[index + 1][0]
    return (frequency + partner) / (2 * math.sqrt(frequency * partner))


def return_ratio(closed, dead):
    """Return ratio T from a driving-point response, closed = dead / (1 + T) (Blackman)."""
    closed = np.asarray(closed, complex)
    return dead / closed - 1


def top_capacitance(frequency, impedance, spread=TOP_DECADE_SPREAD):
    """Capacitance of a driving-point impedance at the top of the sweep, where every loop has died.

    It must be positive and vary by less than `spread` over the top decade.
    """
    frequency, impedance = _response(frequency, impedance, "the impedance")
    if frequency[-1] < 10 * frequency[0]:
        raise ValueError("the impedance sweep spans less than a decade")
    capacitance = (1 / impedance / (2j * math.pi * frequency)).real
    top = capacitance[frequency >= frequency[-1] / 10]
    if not np.all(top > 0):
        raise ValueError("the impedance is not capacitive at the top of the sweep")
    if np.ptp(top) > spread * top[-1]:
        raise ValueError(f"the capacitance varies by {np.ptp(top) / top[-1]:.3g} over the top decade, "
                         f"more than {spread:g}")
    return float(top[-1])


def plateau_frequency(frequency, response):
    """Frequency where the response crosses the real axis at its largest, on log frequency.

    Between a slow loop and a fast one the first has died and the second
    still holds the response flat, so the response is real there.
    """
    frequency, response = _response(frequency, response, "the response")
    imaginary = response.imag
    found = []
    for index in np.flatnonzero(imaginary[:-1] * imaginary[1:] < 0):
        share = imaginary[index] / (imaginary[index] - imaginary[index + 1])
        at = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
        size = abs(response[index]) + share * (abs(response[index + 1]) - abs(response[index]))
        found.append((size, math.exp(at)))
    if not found:
        raise ValueError("the response never crosses the real axis, so it has no plateau")
    return max(found)[1]


def plateau_return_ratio(frequency, response, plateau_hz, limit=PLATEAU_PHASE_LIMIT):
    """Return ratio of the slowest loop from a response that is flat above it.

    At plateau_hz the slow loop has died and the faster loop still holds the
    response flat and real, so that value is the dead response. Returns the
    frequencies below the plateau and T there.
    """
    frequency, response = _response(frequency, response, "the response")
    if not frequency[0] < plateau_hz < frequency[-1]:
        raise ValueError(f"the plateau at {plateau_hz:.4g} Hz lies outside the sweep")
    log_frequency = np.log(frequency)
    at = complex(np.interp(math.log(plateau_hz), log_frequency, response.real),
                 np.interp(math.log(plateau_hz), log_frequency, response.imag))
    tilt = math.degrees(math.atan2(abs(at.imag), abs(at.real)))
    if tilt > limit:
        raise ValueError(f"the response at the plateau ({plateau_hz:.4g} Hz) is {tilt:.3g} degrees "
                         f"off the real axis, more than {limit:g}: the loops are not separated")
    below = frequency < plateau_hz
    dead = math.copysign(abs(at), at.real)
    return frequency[below], return_ratio(response[below], dead)


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

SATURATION_SHORTFALL = 0.02
CONDUCTING_SHARE = 0.01


def saturation_voltage(drain_voltage, current, shortfall=SATURATION_SHORTFALL):
    """Drain voltage V at which a ramped device's current falls `shortfall` below saturation.

    Saturation at V is the straight line through the currents at 2V and 3V,
    extended back to V, which is 2 I(2V) - I(3V). The line follows the
    device's own output conductance just above the knee, so a short device
    with DIBL is not judged against its slope at full supply, and a stack of
    segments, which has no single vdsat, is judged like one device. In weak
    inversion this gives about U_T ln(1/shortfall), and under the square law
    (1 - sqrt(shortfall)) V_ov. Near 0 V the device is a resistor and meets
    its own line, so the highest voltage that still falls short is returned.
    The ramp must start at 0 V, and points under CONDUCTING_SHARE of the final
    current are not judged.
    """
    voltage = np.asarray(drain_voltage, float)
    current = np.asarray(current, float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 10:
        raise ValueError("the ramp needs at least 10 points and one current a voltage")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("the ramp holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("the ramped drain voltage does not increase")
    if abs(voltage[0]) > 1e-3 * voltage[-1]:
        raise ValueError(f"the ramp starts at {voltage[0]:.4g} V, not at 0 V")

    if not current[-1] > 0:
        raise ValueError("the current at the end of the ramp is not positive: the ramp drives the device backwards")
    conducting = current >= CONDUCTING_SHARE * current[-1]
    candidates = voltage[(voltage > 0) & (3 * voltage <= voltage[-1]) & conducting]
    if candidates.size < 2:
        raise ValueError("the ramp has too few conducting points below a third of its end")
    saturated = 2 * np.interp(2 * candidates, voltage, current) - np.interp(3 * candidates, voltage, current)
    if not np.all(saturated > 0):
        raise ValueError("the current falls where the drain voltage rises")
    short = 1 - np.interp(candidates, voltage, current) / saturated
    above = np.flatnonzero(short >= shortfall)
    if above.size == 0:
        raise ValueError(f"the current never falls {shortfall:g} below its saturated line, "
                         "so the device does not saturate")
    last = above[-1]
    if last == short.size - 1:
        raise ValueError(f"the device does not saturate below a third of the ramp ({candidates[-1]:.4g} V)")
    share = (short[last] - shortfall) / (short[last] - short[last + 1])
    return float(candidates[last] + share * (candidates[last + 1] - candidates[last]))
