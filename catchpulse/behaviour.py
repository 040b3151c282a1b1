# ==============================================================================
# behaviour.py  channel behaviour outside the specification rows
# ==============================================================================

from __future__ import annotations

import argparse
import csv
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from catchpulse import measure, threshold
from catchpulse.threshold import NgspiceError

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

# The fixture's bias ramps end at 10 us, and every stimulus comes after them.
SETTLED_AT = 20e-6
BASELINE_SPAN = 5e-6
SETTLED_RIPPLE = 1e-3
RETURN_TOLERANCE = 5e-3
RETURN_TAIL = 0.05

TRAN_STEP = 1e-9
PULSE_MAX_STEP = 10e-9
SLOW_MAX_STEP = 100e-9

GAIN_CHARGE_E = 1000
GAIN_STOP = SETTLED_AT + measure.PEAK_WINDOW + 1e-6

SUPPLY_STEP = 5e-3
SUPPLY_SPAN = 1e-3

LEAK_DECADES = (1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6)
LEAK_STEPS = 8
LEAK_SPAN = 2e-3

FIRST_CHARGE_E = 20000
SECOND_CHARGE_E = 1500
DELAY_LOW = 0.2e-6
DELAY_HIGH = 50e-6
DELAY_STEPS = 8
SECOND_SPAN = 5e-6

# The undershoot ends when out stays within a tenth of the global threshold,
# which leaves out the leakage loop's slow tail of about a millivolt.
UNDERSHOOT_TOLERANCE = threshold.VTHOFF / 10
UNDERSHOOT_SPAN = 50e-6
TAIL_AT = 10e-6
SECOND_LOW_E = 250
SECOND_HIGH_E = 4250
SECOND_STEPS = 9

RECORD_COLUMNS = ["time", "v(out)", "v(hit)"]


class SearchError(ValueError):
    """A search that did not bracket its answer."""


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------


def bisect_bracket(turned, low, high, steps):
    """Final (low, high) around the point where `turned` becomes true, after exactly `steps` halvings."""
    if not low < high:
        raise SearchError(f"the bracket {low:.6g} to {high:.6g} is empty")
    if not turned(high):
        raise SearchError(f"no change at the top of the bracket ({high:.6g})")
    if turned(low):
        raise SearchError(f"already changed at the bottom of the bracket ({low:.6g})")
    for _ in range(steps):
        middle = (low + high) / 2
        if turned(middle):
            high = middle
        else:
            low = middle
    return low, high


def decade_bracket(turned, levels):
    """(level below, first level) at which `turned` becomes true, 0 below the first level."""
    levels = list(levels)
    if not levels or any(later <= earlier for earlier, later in zip(levels, levels[1:])) or levels[0] <= 0:
        raise SearchError("the search levels must be positive and increasing")
    below = 0.0
    for level in levels:
        if turned(level):
            return below, level
        below = level
    raise SearchError(f"no change up to the last level ({levels[-1]:.6g})")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------


def settled_baseline(time, v, at, span=BASELINE_SPAN, ripple=SETTLED_RIPPLE):
    """Mean of v over the span before `at`; a baseline still moving more than `ripple` fails."""
    time, v = np.asarray(time, float), np.asarray(v, float)
    quiet = (time >= at - span) & (time <= at)
    if np.count_nonzero(quiet) < 2:
        raise ValueError(f"fewer than 2 samples in the {span * 1e6:.3g} us before {at * 1e6:.4g} us")
    moved = np.ptp(v[quiet])
    if moved > ripple:
        raise ValueError(f"out moves by {moved * 1e3:.3g} mV before {at * 1e6:.4g} us, so the channel "
                         f"has not settled")
    return measure.window_mean(time, v, at - span, at)


def excursion(time, v, at, baseline):
    """Signed largest departure of v from the baseline after `at`."""
    time, v = np.asarray(time, float), np.asarray(v, float)
    after = time >= at
    if np.count_nonzero(after) < 2:
        raise ValueError(f"fewer than 2 samples after {at * 1e6:.4g} us")
    departure = v[after] - baseline
    return float(departure[np.argmax(np.abs(departure))])


def end_offset(time, v, baseline, tail=RETURN_TAIL):
    """Signed largest departure of v from the baseline over the last `tail` share of the record."""
    time, v = np.asarray(time, float), np.asarray(v, float)
    start = time[-1] - tail * (time[-1] - time[0])
    departure = v[time >= start] - baseline
    return float(departure[np.argmax(np.abs(departure))])


def undershoot(time, v, at, baseline, tolerance=UNDERSHOOT_TOLERANCE, tail=RETURN_TAIL):
    """Undershoot of v below the baseline after the pulse that starts at `at`.

    Returns the depth (negative, in V), the time of the deepest point, the time
    at which v falls back through the baseline after the peak, and the time
    from which v stays within `tolerance` of the baseline. A pulse that does
    not return through the baseline, or a record that is not back within
    tolerance before its last `tail` share, fails.
    """
    time, v = np.asarray(time, float), np.asarray(v, float)
    if time.shape != v.shape or time.size < 2:
        raise ValueError("the record needs at least two samples and one value a time")
    if not tolerance > 0:
        raise ValueError(f"the tolerance {tolerance:g} V is not positive")
    after = np.flatnonzero(time >= at)
    if after.size < 3:
        raise ValueError(f"fewer than 3 samples after the pulse at {at * 1e6:.4g} us")

    peak = after[np.argmax(v[after])]
    if v[peak] - baseline <= tolerance:
        raise ValueError(f"no pulse at out after {at * 1e6:.4g} us: the peak is "
                         f"{(v[peak] - baseline) * 1e3:.3g} mV above the baseline")
    below = np.flatnonzero(v[peak:] < baseline)
    if below.size == 0:
        raise ValueError(f"out does not return below its baseline after the pulse at {at * 1e6:.4g} us")
    first = peak + below[0]
    share = (v[first - 1] - baseline) / (v[first - 1] - v[first])
    crossing = float(time[first - 1] + share * (time[first] - time[first - 1]))

    deepest = first + np.argmin(v[first:])
    recovered = measure.settle_time(np.concatenate(([crossing], time[first:])),
                                    np.concatenate(([baseline], v[first:])), baseline, tolerance)
    tail_start = time[-1] - tail * (time[-1] - at)
    if recovered > tail_start:
        raise ValueError(f"out is not back within {tolerance * 1e3:.3g} mV of its baseline before "
                         f"{tail_start * 1e6:.4g} us, so the record is too short to end the undershoot")
    return float(v[deepest] - baseline), float(time[deepest]), crossing, recovered


def edges_after(time, hit, vdd, at):
    """Rising edges of hit from `at` on; an edge before `at` fails the run."""
    edges = measure.rising_edges(time, hit, vdd)
    early = edges[edges < at]
    if early.size:
        raise ValueError(f"hit rises at {early[0] * 1e6:.4g} us, before the stimulus at {at * 1e6:.4g} us")
    return edges


def pulse_gain(time, out, start, charge_e):
    """Amplitude per electron of one pulse, in V/e-."""
    _, amplitudes, _ = measure.pulse_amplitudes(time, out, [start])
    return float(amplitudes[0]) / charge_e


def is_resolved(edges, second_at):
    """True when the second pulse gives its own rising edge; more than two edges fail."""
    if len(edges) == 0:
        raise ValueError("the first pulse gives no hit")
    if len(edges) > 2:
        raise ValueError(f"hit rises {len(edges)} times for two pulses")
    if len(edges) == 2 and edges[1] < second_at:
        raise ValueError(f"hit rises again at {edges[1] * 1e6:.4g} us, before the second pulse")
    return len(edges) == 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def pulse_source(name, charge, at):
    """Detector pulse of charge {charge} e- from time {at}: 1 ns rise, 4 ns top, 1 ns fall."""
    peak = f"{{{charge}*{measure.ELECTRON_CHARGE!r}/5e-9}}"
    times = ["0", f"{{{at}}}", f"{{{at}+1n}}", f"{{{at}+5n}}", f"{{{at}+6n}}"]
    currents = ["0", "0", peak, peak, "0"]
    return f"{name} in 0 PWL(" + " ".join(f"{time} {current}" for time, current in zip(times, currents)) + ")"


def deck_text(settings, channel_file, cell_library, fixture=threshold.FIXTURE):
    return f"""* behaviour of the channel outside its specification rows
.include "{settings.header}"
.include "{settings.netlist}"
.include "{cell_library}"
.include "{channel_file}"
.include "{Path(fixture).resolve()}"

.param ileak={settings.ileak!r}
.param qfirst=0 first_at=1 qsecond=0 second_at=2 istep=0 istep_at=1
{pulse_source("Ifirst", "qfirst", "first_at")}
{pulse_source("Isecond", "qsecond", "second_at")}
Istep in 0 PWL(0 0 {{istep_at}} 0 {{istep_at+1n}} {{istep}})

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac trim0 trim1 trim2 trim3 vdd 0 channel

.save v(out) v(hit)
.end
"""


def open_channel(settings):
    """Write the deck and load it into one ngspice process."""
    folder = Path(settings.folder)
    if settings.cell_library is None:
        root = threshold.environment("PDK_ROOT")
        settings.cell_library = Path(root) / threshold.CELL_LIBRARY
    for path in (settings.header, settings.netlist, settings.cell_library):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path}: no such file")

    channel_file = folder / "channel.sp"
    channel_file.write_text(threshold.channel_copy(settings.channel, settings.netlist))
    deck = folder / "behaviour.sp"
    deck.write_text(deck_text(settings, channel_file, settings.cell_library))

    spice = threshold.Ngspice(folder, folder / "behaviour.log")
    try:
        spice.send(f"source {deck.name}")
    except NgspiceError as error:
        spice.close()
        raise NgspiceError(f"{error} (see {folder / 'behaviour.log'})") from None
    return spice


# ------------------------------------------------------------------------------
# Runs on the channel
# ------------------------------------------------------------------------------

DEFAULTS = {"code": threshold.MIDDLE_CODE, "qfirst": 0, "first_at": 1, "qsecond": 0, "second_at": 2,
            "istep": 0, "istep_at": 1, "vdd_step": 0, "vdd_step_at": 1}


class Bench:
    def __init__(self, spice, settings):
        self.spice = spice
        self.settings = settings
        self.runs = 0
        self.absorbed = {}
        self.leakage_fires = {}

    def record(self, name, stop, max_step, **values):
        """One transient with the given parameters, the rest at their defaults."""
        unknown = sorted(set(values) - set(DEFAULTS))
        if unknown:
            raise ValueError(f"unknown parameters {', '.join(unknown)}")
        parameters = {**DEFAULTS, **values}
        commands = [f"alterparam {key}={value:.10g}" for key, value in parameters.items()]
        commands += [f"setseed {self.settings.seed}", "reset"]
        self.spice.send(*commands)

        self.runs += 1
        path = self.spice.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.spice.send(f"tran {TRAN_STEP:.10g} {stop:.10g} 0 {max_step:.10g}",
                        f"wrdata {path.name} v(out) v(hit)",
                        "destroy all")
        data = measure.read_wrdata(path, RECORD_COLUMNS)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise ValueError(f"{path}: the record ends at {data['time'][-1]:.6g} s, before {stop:.6g} s")
        return data["time"], data["v(out)"], data["v(hit)"]

    def gain(self):
        time, out, hit = self.record("gain", GAIN_STOP, PULSE_MAX_STEP, qfirst=GAIN_CHARGE_E, first_at=SETTLED_AT)
        settled_baseline(time, out, SETTLED_AT)
        return pulse_gain(time, out, SETTLED_AT, GAIN_CHARGE_E)

    def supply_step(self, name, step):
        stop = SETTLED_AT + SUPPLY_SPAN
        time, out, hit = self.record(name, stop, SLOW_MAX_STEP, vdd_step=step, vdd_step_at=SETTLED_AT)
        baseline = settled_baseline(time, out, SETTLED_AT)
        edges = edges_after(time, hit, self.settings.vdd, SETTLED_AT)
        return excursion(time, out, SETTLED_AT, baseline), end_offset(time, out, baseline), len(edges)

    def leakage_step(self, current):
        """True when a leakage step of `current` makes hit fire.

        Without a hit, out must be back within RETURN_TOLERANCE of its baseline
        by the end of the record, or the step is undecided and the run fails.
        """
        if current in self.leakage_fires:
            return self.leakage_fires[current]
        stop = SETTLED_AT + LEAK_SPAN
        time, out, hit = self.record("leakage", stop, SLOW_MAX_STEP, istep=current, istep_at=SETTLED_AT)
        baseline = settled_baseline(time, out, SETTLED_AT)
        if len(edges_after(time, hit, self.settings.vdd, SETTLED_AT)):
            self.leakage_fires[current] = True
            return True
        offset = end_offset(time, out, baseline)
        if abs(offset) > RETURN_TOLERANCE:
            raise SearchError(f"after a leakage step of {current * 1e9:.4g} nA, out is still "
                              f"{offset * 1e3:.3g} mV off its baseline at {stop * 1e3:.3g} ms without a hit")
        self.absorbed[current] = excursion(time, out, SETTLED_AT, baseline)
        self.leakage_fires[current] = False
        return False

    def double_pulse(self, delay, second_charge=SECOND_CHARGE_E):
        second_at = SETTLED_AT + delay
        time, out, hit = self.record("double", second_at + SECOND_SPAN, PULSE_MAX_STEP,
                                     qfirst=FIRST_CHARGE_E, first_at=SETTLED_AT,
                                     qsecond=second_charge, second_at=second_at)
        settled_baseline(time, out, SETTLED_AT)
        return edges_after(time, hit, self.settings.vdd, SETTLED_AT)

    def resolved(self, delay):
        return is_resolved(self.double_pulse(delay), SETTLED_AT + delay)

    def large_pulse(self):
        time, out, hit = self.record("large", SETTLED_AT + UNDERSHOOT_SPAN, PULSE_MAX_STEP,
                                     qfirst=FIRST_CHARGE_E, first_at=SETTLED_AT)
        baseline = settled_baseline(time, out, SETTLED_AT)
        edges = edges_after(time, hit, self.settings.vdd, SETTLED_AT)
        if len(edges) != 1:
            raise ValueError(f"the {FIRST_CHARGE_E} e- pulse alone gives {len(edges)} rising edges of hit, not 1")
        return time, out, baseline

    def second_fires(self, delay, charge):
        return is_resolved(self.double_pulse(delay, second_charge=charge), SETTLED_AT + delay)


def supply(bench):
    gain = bench.gain()
    figures = {"gain_uv_per_e": gain * 1e6}
    for name, step in (("up", SUPPLY_STEP), ("down", -SUPPLY_STEP)):
        swing, offset, hits = bench.supply_step(f"supply_{name}", step)
        figures[f"{name}_excursion_mv"] = swing * 1e3
        figures[f"{name}_excursion_e"] = swing / gain
        figures[f"{name}_end_offset_mv"] = offset * 1e3
        figures[f"{name}_hits"] = hits
    return figures


def leakage(bench):
    below, above = decade_bracket(bench.leakage_step, LEAK_DECADES)
    low, high = bisect_bracket(bench.leakage_step, below, above, LEAK_STEPS)
    return {
        "absorbed_na": (low + high) / 2 * 1e9,
        "absorbed_low_na": low * 1e9,
        "absorbed_high_na": high * 1e9,
        "low_excursion_mv": bench.absorbed[low] * 1e3,
        "runs": bench.runs,
    }


def resolution(bench):
    alone = bench.double_pulse(DELAY_HIGH, second_charge=0)
    if len(alone) != 1:
        raise ValueError(f"the first pulse alone gives {len(alone)} rising edges of hit, not 1")
    low, high = bisect_bracket(bench.resolved, DELAY_LOW, DELAY_HIGH, DELAY_STEPS)
    return {
        "resolution_us": (low + high) / 2 * 1e6,
        "resolution_low_us": low * 1e6,
        "resolution_high_us": high * 1e6,
        "runs": bench.runs,
    }


def second_threshold(bench, delay):
    return measure.bisect_threshold(lambda charge: bench.second_fires(delay, charge),
                                    SECOND_LOW_E, SECOND_HIGH_E, SECOND_STEPS)


def undershoot_search(bench):
    gain = bench.gain()
    time, out, baseline = bench.large_pulse()
    depth, deepest, crossing, recovered = undershoot(time, out, SETTLED_AT, baseline)
    tail = np.interp(SETTLED_AT + TAIL_AT, time, out) - baseline

    # The second pulse starts at the deepest point, and again where out is back within tolerance.
    at_deepest = deepest - SETTLED_AT
    at_recovered = recovered - SETTLED_AT
    return {
        "gain_uv_per_e": gain * 1e6,
        "undershoot_mv": depth * 1e3,
        "undershoot_e": depth / gain,
        "deepest_us": at_deepest * 1e6,
        "crossing_us": (crossing - SETTLED_AT) * 1e6,
        "duration_us": (recovered - crossing) * 1e6,
        "tail_mv": float(tail) * 1e3,
        "deepest_threshold_e": second_threshold(bench, at_deepest),
        "recovered_threshold_e": second_threshold(bench, at_recovered),
        "runs": bench.runs,
    }


SEARCHES = {"supply_step": supply, "leakage_step": leakage, "double_pulse": resolution,
            "undershoot": undershoot_search}


def run(name, settings):
    spice = open_channel(settings)
    try:
        return SEARCHES[name](Bench(spice, settings))
    except (NgspiceError, ValueError) as error:
        raise type(error)(f"{error} (see {spice.folder / 'behaviour.log'})") from None
    finally:
        spice.close()


# ------------------------------------------------------------------------------
# Plan of make behaviour
# ------------------------------------------------------------------------------

ALL_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
EXTREME_CORNERS = ("tt", "ss_hot", "ff_cold")
BOTH_LEAKAGES = (0.0, 1e-8)
NO_LEAKAGE = (0.0,)


@dataclasses.dataclass(frozen=True)
class Plan:
    bench: str
    corners: tuple
    leakages: tuple
    figures: tuple


THRESHOLD_FIGURES = ("trimmed_e", "untrimmed_e", "trim_code", "gain_uv_per_e", "pulse_excess_e",
                     "wrong_decisions", "trimmed_injection_e", "injection_code", "injected_threshold_e")
SUPPLY_FIGURES = ("gain_uv_per_e",) + tuple(f"{name}_{figure}" for name in ("up", "down")
                                            for figure in ("excursion_mv", "excursion_e", "end_offset_mv", "hits"))
LEAKAGE_FIGURES = ("absorbed_na", "absorbed_low_na", "absorbed_high_na", "low_excursion_mv", "runs")
RESOLUTION_FIGURES = ("resolution_us", "resolution_low_us", "resolution_high_us", "runs")
UNDERSHOOT_FIGURES = ("gain_uv_per_e", "undershoot_mv", "undershoot_e", "deepest_us", "crossing_us",
                      "duration_us", "tail_mv", "deepest_threshold_e", "recovered_threshold_e", "runs")

PLANS = (
    Plan("threshold", ALL_CORNERS, BOTH_LEAKAGES, THRESHOLD_FIGURES),
    Plan("supply_step", ALL_CORNERS, BOTH_LEAKAGES, SUPPLY_FIGURES),
    Plan("leakage_step", EXTREME_CORNERS, NO_LEAKAGE, LEAKAGE_FIGURES),
    Plan("double_pulse", ALL_CORNERS, NO_LEAKAGE, RESOLUTION_FIGURES),
    Plan("undershoot", ALL_CORNERS, BOTH_LEAKAGES, UNDERSHOOT_FIGURES),
)


def plan_lines(plans=PLANS):
    """One line a bench for the makefile: name, corners and leakages, each list joined by commas."""
    return [f"{plan.bench} {','.join(plan.corners)} {','.join(f'{value:g}' for value in plan.leakages)}"
            for plan in plans]


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

RESULTS = Path("build/behaviour")
DOCUMENT = Path("doc/behaviour.rst")
EXTRACTED = ", extracted by Magic"


class RecordError(Exception):
    """A run record that is missing or cannot be read."""


def read_figures(path, names):
    """Lines 'name = number', each name exactly once and no other line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or name not in names:
            raise RecordError(f"{path}: line {number} is not one of {', '.join(names)} = number")
        if name in values:
            raise RecordError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: line {number} holds no number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path}: {', '.join(missing)} missing")
    return values


def run_place(folder):
    """Corner and leakage of a run, from the first line of its header ('* tt ileak=1e-08')."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header}: no such file")
    words = header.read_text(errors="replace").splitlines()[0].split() if header.stat().st_size else []
    if len(words) != 3 or words[0] != "*" or not words[2].startswith("ileak="):
        raise RecordError(f"{header}: the first line does not read '* CORNER ileak=VALUE'")
    try:
        leakage = float(words[2].removeprefix("ileak="))
    except ValueError:
        raise RecordError(f"{header}: the leakage {words[2]} is not a number") from None
    return words[1], leakage


def run_sources(folder):
    """Each cell of a run and whether it was extracted, from its cells file."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"{cells}: no such file")
    sources = {}
    for line in cells.read_text(errors="replace").splitlines()[1:]:
        if line.startswith("* ") and " " not in line[2:].removesuffix(EXTRACTED):
            sources[line[2:].removesuffix(EXTRACTED)] = "extracted" if line.endswith(EXTRACTED) else "schematic"
    return sources


def read_bench(plan, results=RESULTS):
    """Figures of every run that the plan asks for, keyed by (corner, leakage)."""
    folder = Path(results) / plan.bench / "spec" / plan.bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: no runs of {plan.bench} (did make behaviour run it?)")
    found, sources = {}, {}
    for run_folder in sorted(path for path in folder.iterdir() if path.is_dir()):
        place = run_place(run_folder)
        if place in found:
            raise RecordError(f"{run_folder}: a second run at {place[0]} ileak={place[1]:g}")
        found[place] = read_figures(run_folder / "command.log", plan.figures)
        sources[place] = run_sources(run_folder)
    expected = {(corner, leakage) for corner in plan.corners for leakage in plan.leakages}
    missing = sorted(expected - set(found))
    if missing:
        raise RecordError(f"{folder}: no run at {', '.join(f'{corner} ileak={leakage:g}' for corner, leakage in missing)}")
    strangers = sorted(set(found) - expected)
    if strangers:
        raise RecordError(f"{folder}: a run at {strangers[0][0]} ileak={strangers[0][1]:g}, which the plan does not hold")
    return found, sources


CHANNEL_CELLS = {"core": "core", "discriminator": "discriminator", "trim_dac": "trim DAC",
                 "inject": "injection block"}


def check_sources(sources):
    """One source of each cell over every run, returned as {cell: 'extracted' or 'schematic'}."""
    merged = {}
    for place, cells in sources.items():
        for cell, kind in cells.items():
            if merged.setdefault(cell, kind) != kind:
                raise RecordError(f"{cell} is {kind} at {place[0]} and {merged[cell]} elsewhere")
    for cell in CHANNEL_CELLS:
        if cell not in merged:
            raise RecordError(f"no run holds the cell {cell}")
    return merged


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source_text(sources):
    """The channel's blocks as the runs simulated them, in words."""
    groups = []
    for kind in ("extracted", "schematic"):
        names = [CHANNEL_CELLS[cell] for cell in CHANNEL_CELLS if sources[cell] == kind]
        if names:
            groups.append((kind, names))
    if len(groups) == 1:
        kind, names = groups[0]
        return f"the {kind} {listing(names)}"
    (_, extracted), (_, schematic) = groups
    verb = "is a schematic" if len(schematic) == 1 else "are schematics"
    return f"the extracted {listing(extracted)}, while the {listing(schematic)} {verb}"


def check_undershoot(figures, where):
    if not figures["undershoot_mv"] < 0 or not figures["undershoot_e"] < 0:
        raise RecordError(f"{where}: the undershoot {figures['undershoot_mv']:g} mV is not below the baseline")
    if not 0 < figures["crossing_us"] <= figures["deepest_us"] or figures["duration_us"] < 0:
        raise RecordError(f"{where}: the deepest point at {figures['deepest_us']:g} us comes before the return "
                          f"through the baseline at {figures['crossing_us']:g} us, or the duration is negative")


def check_bracket(figures, value, low, high, where):
    if not figures[low] < figures[high] or not figures[low] <= figures[value] <= figures[high]:
        raise RecordError(f"{where}: {value} = {figures[value]:g} is not inside its bracket "
                          f"{figures[low]:g} to {figures[high]:g}")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------


def simple_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def format_line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, format_line(header), rule, *(format_line(cells) for cells in lines), rule]


def leakage_text(value):
    return f"{value * 1e9:g} nA"


def hit_text(count):
    return "none" if count == 0 else f"{count:g} edge" + ("s" if count > 1 else "")


def revision_text(revision):
    if revision.endswith("-dirty"):
        return f"the working tree based on revision {revision.removesuffix('-dirty')}, with uncommitted changes"
    return f"revision {revision}"


def section(title):
    return [title, "-" * len(title), ""]


def render(records, sources, revision, command):
    threshold_runs = records["threshold"]
    supply_runs = records["supply_step"]
    leakage_runs = records["leakage_step"]
    double_runs = records["double_pulse"]
    undershoot_runs = records["undershoot"]
    plans = {plan.bench: plan for plan in PLANS}

    step_resolution = (threshold.BISECT_HIGH_E - threshold.BISECT_LOW_E) / 2 ** threshold.BISECT_STEPS

    lines = [
        ".. Generated by catchpulse/behaviour.py from build/behaviour, do not edit.",
        "",
        "Behaviour outside the specification rows",
        "========================================",
        "",
        "The whole channel is simulated here as the sign-off supplies it, which is",
        f"{source_text(sources)}. The injection block is placed on the input with tp_en",
        "low, and the kit's standard-cell inverter loads hit.",
        f"The trim code is {threshold.MIDDLE_CODE}, the global threshold is vref + "
        f"{threshold.VTHOFF * 1e3:g} mV and the devices are nominal, without mismatch.",
        "No specification row reads these testbenches, so ``signoff run`` does not run them.",
        "",
        f"The figures come from one run of ``{command}`` on {revision_text(revision)}. It ran",
        f"``signoff sim signoff/catchpulse.toml`` on the {listing(plan.bench for plan in PLANS)}",
        "testbenches with ``--samples 0``, and the records are in ``build/behaviour/``.",
        "",
    ]

    # charge threshold
    lines += section("1. Charge threshold")
    lines += [
        "The charge threshold is the smallest pulse charge that makes hit fire. It is",
        f"bisected in {threshold.BISECT_STEPS} steps between {threshold.BISECT_LOW_E} and "
        f"{threshold.BISECT_HIGH_E} e- by the threshold testbench, which",
        f"reports the middle of the last bracket, so each figure is known to {step_resolution / 2:.1f} e-.",
        "Table 1 lists the threshold at each corner and leakage.",
        "",
    ]
    body = []
    for corner in plans["threshold"].corners:
        body.append([corner, *(f"{threshold_runs[(corner, leakage)]['untrimmed_e']:.0f}"
                               for leakage in plans["threshold"].leakages)])
    lines += simple_table(["Corner", *(f"Threshold at {leakage_text(leakage)} (e-)"
                                       for leakage in plans["threshold"].leakages)], body)
    lines += [""]

    # supply step
    lines += section("2. Supply step")
    lines += [
        f"The supply of the channel steps by +{SUPPLY_STEP * 1e3:g} mV in one run and by "
        f"-{SUPPLY_STEP * 1e3:g} mV in another, with a 1 ns edge,",
        f"{SETTLED_AT * 1e6:g} us after the start of a settled channel. The supply of the hit load and the",
        "drive of the trim bits stay where they were. The excursion is the largest departure of out",
        f"from its baseline over the {SUPPLY_SPAN * 1e3:g} ms after the step, with its sign. It is referred to the",
        f"input by the charge gain of a {GAIN_CHARGE_E} e- pulse in the same deck. The end offset is the",
        f"largest departure over the last {RETURN_TAIL * 100:g} % of the record.",
        "Table 2 lists the response at each corner and leakage.",
        "",
    ]
    body = []
    for corner in plans["supply_step"].corners:
        for leakage in plans["supply_step"].leakages:
            figures = supply_runs[(corner, leakage)]
            row = [corner, leakage_text(leakage), f"{figures['gain_uv_per_e']:.1f}"]
            for name in ("up", "down"):
                row += [f"{figures[f'{name}_excursion_mv']:+.2f}", f"{figures[f'{name}_excursion_e']:+.0f}",
                        f"{figures[f'{name}_end_offset_mv']:+.3f}", hit_text(figures[f"{name}_hits"])]
            body.append(row)
    lines += simple_table(["Corner", "Leakage", "Gain (uV/e-)",
                           "Up (mV)", "Up (e-)", "Up end (mV)", "Up hit",
                           "Down (mV)", "Down (e-)", "Down end (mV)", "Down hit"], body)
    lines += [""]

    # leakage step
    lines += section("3. Leakage step")
    lines += [
        f"The sensor leakage steps from 0 to a current I, with a 1 ns edge, {SETTLED_AT * 1e6:g} us after",
        f"the start, and the record runs {LEAK_SPAN * 1e3:g} ms beyond the step. A step is absorbed when hit",
        f"stays low and out is back within {RETURN_TOLERANCE * 1e3:g} mV of its baseline over the last",
        f"{RETURN_TAIL * 100:g} % of the record. I is first raised by decades from "
        f"{LEAK_DECADES[0] * 1e9:g} nA, and the decade",
        f"that holds the first false hit is then bisected in {LEAK_STEPS} steps. The figure is the middle",
        "of the last bracket, whose low end was absorbed and whose high end fired. The excursion is",
        "the largest departure of out at the low end.",
        "Table 3 lists the largest absorbed step at each corner, without standing leakage.",
        "",
    ]
    body = []
    for corner in plans["leakage_step"].corners:
        for leakage in plans["leakage_step"].leakages:
            figures = leakage_runs[(corner, leakage)]
            check_bracket(figures, "absorbed_na", "absorbed_low_na", "absorbed_high_na", f"leakage_step {corner}")
            body.append([corner, f"{figures['absorbed_na']:.3f}",
                         f"{figures['absorbed_low_na']:.3f} to {figures['absorbed_high_na']:.3f}",
                         f"{figures['low_excursion_mv']:+.1f}"])
    lines += simple_table(["Corner", "Largest step (nA)", "Bracket (nA)", "Excursion (mV)"], body)
    lines += [""]

    # double pulse
    lines += section("4. Double-pulse resolution")
    lines += [
        f"A {FIRST_CHARGE_E} e- pulse is followed after a delay by a {SECOND_CHARGE_E} e- pulse. The second pulse",
        "is resolved when hit gives it a rising edge of its own, a second edge after the first.",
        f"The delay is bisected in {DELAY_STEPS} steps between {DELAY_LOW * 1e6:g} and "
        f"{DELAY_HIGH * 1e6:g} us, and the figure is the middle",
        "of the last bracket, whose low end was not resolved and whose high end was. The first",
        "pulse alone is checked to give exactly one edge.",
        "Table 4 lists the resolution at each corner, without leakage.",
        "",
    ]
    body = []
    for corner in plans["double_pulse"].corners:
        for leakage in plans["double_pulse"].leakages:
            figures = double_runs[(corner, leakage)]
            check_bracket(figures, "resolution_us", "resolution_low_us", "resolution_high_us",
                          f"double_pulse {corner}")
            body.append([corner, f"{figures['resolution_us']:.2f}",
                         f"{figures['resolution_low_us']:.2f} to {figures['resolution_high_us']:.2f}"])
    lines += simple_table(["Corner", "Resolution (us)", "Bracket (us)"], body)
    lines += [""]

    # undershoot
    second_resolution = (SECOND_HIGH_E - SECOND_LOW_E) / 2 ** SECOND_STEPS
    lines += section("5. Undershoot after a large pulse")
    lines += [
        f"A {FIRST_CHARGE_E} e- pulse arrives {SETTLED_AT * 1e6:g} us after the start of a settled channel, and the",
        f"record runs {UNDERSHOOT_SPAN * 1e6:g} us beyond it. At the end of the discharge, out falls through its",
        "baseline and undershoots it before the discharge loop settles. The undershoot is the lowest",
        "departure of out below its baseline after that return, referred to the input by the charge",
        f"gain of a {GAIN_CHARGE_E} e- pulse in the same deck. Its duration runs from the return through the",
        f"baseline until out stays within {UNDERSHOOT_TOLERANCE * 1e3:.1f} mV of the baseline, one tenth of the global",
        "threshold, to the end of the record. The leakage loop's slow tail remains after it, and is",
        f"given as the departure of out {TAIL_AT * 1e6:g} us after the pulse. Times are counted from the start of",
        "the pulse.",
        "Table 5 lists the undershoot at each corner and leakage.",
        "",
    ]
    body = []
    for corner in plans["undershoot"].corners:
        for leakage in plans["undershoot"].leakages:
            figures = undershoot_runs[(corner, leakage)]
            check_undershoot(figures, f"undershoot {corner} ileak={leakage:g}")
            body.append([corner, leakage_text(leakage), f"{figures['gain_uv_per_e']:.1f}",
                         f"{figures['undershoot_mv']:+.1f}", f"{figures['undershoot_e']:+.0f}",
                         f"{figures['deepest_us']:.3f}", f"{figures['duration_us']:.3f}",
                         f"{figures['tail_mv']:+.2f}"])
    lines += simple_table(["Corner", "Leakage", "Gain (uV/e-)", "Undershoot (mV)", "Undershoot (e-)",
                           "Deepest at (us)", "Duration (us)", f"Tail at {TAIL_AT * 1e6:g} us (mV)"], body)
    lines += [
        "",
        "A second pulse that arrives during the undershoot needs more charge to fire hit. Its charge",
        "threshold is the smallest charge of the second pulse for which hit gives a rising edge of its",
        f"own. It is bisected in {SECOND_STEPS} steps between {SECOND_LOW_E} and {SECOND_HIGH_E} e-, "
        f"so each figure is known to {second_resolution / 2:.1f} e-.",
        "The second pulse starts at the time of the deepest undershoot in one search and at the end",
        "of the undershoot in another. Table 6 compares both with the threshold of a lone pulse from",
        "Table 1, and gives the rise at the deepest point over it.",
        "",
    ]
    body = []
    for corner in plans["undershoot"].corners:
        for leakage in plans["undershoot"].leakages:
            figures = undershoot_runs[(corner, leakage)]
            alone = threshold_runs[(corner, leakage)]["untrimmed_e"]
            end = figures["crossing_us"] + figures["duration_us"]
            body.append([corner, leakage_text(leakage), f"{alone:.0f}",
                         f"{figures['deepest_threshold_e']:.0f}", f"{figures['deepest_threshold_e'] - alone:+.0f}",
                         f"{end:.3f}", f"{figures['recovered_threshold_e']:.0f}"])
    lines += simple_table(["Corner", "Leakage", "Lone pulse (e-)", "At the deepest (e-)", "Rise (e-)",
                           "End at (us)", "At the end (e-)"], body)
    return "\n".join(lines) + "\n"


def report(revision, command, results=RESULTS, document=DOCUMENT):
    records, sources = {}, {}
    for plan in PLANS:
        records[plan.bench], bench_sources = read_bench(plan, results)
        sources.update({(plan.bench, *place): cells for place, cells in bench_sources.items()})
    text = render(records, check_sources(sources), revision, command)
    Path(document).write_text(text)
    return Path(document)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catchpulse.behaviour")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in SEARCHES:
        commands.add_parser(name, help="run this search as a command bench")
    commands.add_parser("plan", help="print the benches, corners and leakages of make behaviour")
    writer = commands.add_parser("report", help=f"write {DOCUMENT} from {RESULTS}")
    writer.add_argument("--revision", required=True)
    writer.add_argument("--command", dest="run_command", required=True)
    writer.add_argument("--results", type=Path, default=RESULTS)
    writer.add_argument("--document", type=Path, default=DOCUMENT)
    arguments = parser.parse_args(argv)

    if arguments.command == "plan":
        print("\n".join(plan_lines()))
        return 0
    if arguments.command == "report":
        try:
            path = report(arguments.revision, arguments.run_command, arguments.results, arguments.document)
        except RecordError as error:
            print(f"behaviour: {error}", file=sys.stderr)
            return 1
        print(path, file=sys.stderr)
        return 0

    try:
        figures = run(arguments.command, threshold.settings_from_environment())
    except (OSError, ValueError, NgspiceError) as error:
        print(f"behaviour: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
