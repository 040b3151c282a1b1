# ==============================================================================
# pixel.py  pixel bench sequence and its figures
# ==============================================================================

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from catchpulse import measure, post, schedule

# ------------------------------------------------------------------------------
# Periphery timing
# ------------------------------------------------------------------------------

EDGE = 100e-12
RESET_LOW = 50e-9
RD_PERIOD = 25e-9
RD_HIGH = 10e-9
LOAD_WIDTH = 10e-9

# The first rd_clk pulse after the shutter's fall only hands the counter over
# to the chain, and must come at least 20 ns after the fall, once the ring has
# stopped and the ripple has settled.
GUARD = 50e-9

# chain_out is read this long before each shifting edge of rd_clk
SAMPLE_BEFORE = 3e-9

# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

COUNTER_BITS = 10
FULL_SCALE = 2 ** COUNTER_BITS - 1

# shadow configuration in chain order, the bit next to chain_in first
SHADOW = ("trim0", "trim1", "trim2", "trim3", "tp_en", "mask", "mode")
WORD_BITS = len(SHADOW) + COUNTER_BITS

TOT_MODE = 0
EVENT_MODE = 1
MIDDLE_CODE = 8


def configuration(code=MIDDLE_CODE, tp_en=0, mask=0, mode=TOT_MODE):
    return {"trim0": code & 1, "trim1": code >> 1 & 1, "trim2": code >> 2 & 1, "trim3": code >> 3 & 1,
            "tp_en": tp_en, "mask": mask, "mode": mode}


def word_positions(config, count=0):
    """Bits of one pixel's chain by position, position 0 next to chain_in."""
    bits = [config[name] for name in SHADOW]
    bits += [count >> index & 1 for index in range(COUNTER_BITS)]
    return bits


def stream_in(config):
    """Bits for chain_in, one a shifting edge: the first lands furthest from chain_in."""
    return list(reversed(word_positions(config)))


def decode(stream):
    """Count and shadow configuration of the bits read at chain_out, one before each shifting edge."""
    if len(stream) != WORD_BITS or any(bit not in (0, 1) for bit in stream):
        raise ValueError(f"a word of the chain is {WORD_BITS} bits of 0 or 1, not {stream}")
    positions = list(reversed(stream))
    count = sum(bit << index for index, bit in enumerate(positions[len(SHADOW):]))
    config = dict(zip(SHADOW, positions[:len(SHADOW)]))
    return count, config


# ------------------------------------------------------------------------------
# Frames
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Frame:
    name: str
    kind: str                 # tot, held, event or masked
    opens: float
    closes: float
    pulses: tuple             # (start, charge in e-)
    config: dict = field(default_factory=configuration)


# The idle window starts 0.5 us after the shutter opens, once the charge that
# the shutter's edge couples into vddd has returned.
IDLE_WINDOW = (0.5e-6, 1.4e-6)

# The frames follow each other as closely as the channel allows, because
# each microsecond between hits costs about a CPU-minute on transistors,
# and each microsecond of a running ring about eight. A pulse comes 1.5 us
# after the end of the undershoot that 20000 e- leave.
FRAMES = (
    Frame("tot_1500", "tot", 0.7e-6, 2.6e-6, ((2.2e-6, 1500),)),
    Frame("tot_5000", "tot", 3.2e-6, 4.1e-6, ((3.4e-6, 5000),)),
    Frame("tot_20000", "tot", 4.7e-6, 7.2e-6, ((4.9e-6, 20000),)),
    # the shutter falls about halfway through the hit, and the readout runs
    # while hit is still high
    Frame("held_5000", "held", 8.3e-6, 8.7e-6, ((8.5e-6, 5000),)),
    Frame("event_3", "event", 9.9e-6, 12.1e-6, ((10.1e-6, 5000), (10.8e-6, 5000), (11.5e-6, 5000)),
          configuration(mode=EVENT_MODE)),
    Frame("masked_5000", "masked", 13.3e-6, 14.1e-6, ((13.5e-6, 5000),), configuration(mask=1)),
)
CONFIGURE_AT = 0.1e-6
STOP_AFTER = 0.2e-6
COUNTING_FRAME = "tot_20000"
COUNTING_MARGIN = 50e-9


@dataclass
class Exchange:
    """One pass of a whole word through the chain: the old word out, the new one in."""
    purpose: str              # the frame read out, or "configure"
    samples: list             # times at which chain_out is read
    word_in: dict             # configuration shifted in


@dataclass
class Sequence:
    lines: dict
    pulses: list
    exchanges: list
    stop: float


class _Builder:
    def __init__(self):
        self.lines = {name: [(0.0, 0)] for name in ("shutter", "rd_clk", "cfg_load", "rst_n", "chain_in")}
        self.exchanges = []
        self.handed_over = False

    def level(self, name, at, value):
        last_time, last_value = self.lines[name][-1]
        if at < last_time + EDGE:
            raise ValueError(f"{name} changes at {at:.4g} s, before its last change has finished")
        if value != last_value:
            self.lines[name] += [(at, last_value), (at + EDGE, value)]

    def pulse(self, name, at, width):
        self.level(name, at, 1)
        self.level(name, at + width, 0)

    def frame(self, opens, closes):
        self.level("shutter", opens, 1)
        self.level("shutter", closes, 0)
        self.handed_over = False

    def exchange(self, start, purpose, config):
        """One shifting edge a bit, after a hand-over pulse if the shutter was open since the last one.

        chain_in changes on the falling edge before each shifting edge.
        """
        first = start
        if not self.handed_over:
            self.pulse("rd_clk", start, RD_HIGH)
            first += RD_PERIOD
            self.handed_over = True
        samples = []
        for index, bit in enumerate(stream_in(config)):
            rise = first + index * RD_PERIOD
            self.level("chain_in", rise - RD_PERIOD + RD_HIGH, bit)
            samples.append(rise - SAMPLE_BEFORE)
            self.pulse("rd_clk", rise, RD_HIGH)
        self.exchanges.append(Exchange(purpose, samples, dict(config)))
        return first + WORD_BITS * RD_PERIOD

    def load(self, at):
        """Strobe the shadow configuration into the live one; when the chain is free again."""
        self.pulse("cfg_load", at, LOAD_WIDTH)
        return at + LOAD_WIDTH + RD_PERIOD

    def configure(self, start, config):
        return self.load(self.exchange(start, "configure", config))


def build(frames=FRAMES):
    """The periphery's lines for the frames in turn.

    Each frame's readout shifts in the next frame's configuration, which a
    strobe then loads, so the chain makes one pass a frame.
    """
    builder = _Builder()
    builder.level("rst_n", RESET_LOW, 1)
    config = frames[0].config
    end = builder.configure(CONFIGURE_AT, config)
    pulses = []
    for index, frame in enumerate(frames):
        if frame.opens < end:
            raise ValueError(f"{frame.name} opens at {frame.opens:.4g} s, before the chain is done")
        for start, _ in frame.pulses:
            if not frame.opens < start < frame.closes:
                raise ValueError(f"{frame.name}: a pulse at {start:.4g} s lies outside the shutter")
        builder.frame(frame.opens, frame.closes)
        pulses += frame.pulses
        following = frames[index + 1].config if index + 1 < len(frames) else config
        end = builder.exchange(frame.closes + GUARD, frame.name, following)
        if following != config:
            end = builder.load(end)
            config = following
    return Sequence(builder.lines, pulses, builder.exchanges, end + STOP_AFTER)


SEQUENCE = build()

# ------------------------------------------------------------------------------
# Bench include
# ------------------------------------------------------------------------------

BENCHES = Path(__file__).resolve().parent.parent / "benches"
INCLUDE = BENCHES / "pixel_sequence.inc"


def render(sequence=SEQUENCE):
    lines = [
        "* Generated by catchpulse/pixel.py, do not edit.",
        "* " + "=" * 76,
        "* pixel_sequence.inc    periphery lines and detector pulses",
        "* " + "=" * 76,
        "",
        "* Each line swings from 0 V to {vddd} and drives a buffer of the periphery.",
    ]
    for name, points in sequence.lines.items():
        lines.append(f"V{name} {name}_drv 0 PWL(")
        lines += [f"+ {time:.6e} {'{vddd}' if value else 0}" for time, value in points]
        lines.append("+ )")
    lines += ["", "* Positive current leaves `in`, as electrons arriving at the input do.", "Idet in 0 PWL("]
    points = [(0.0, 0.0)]
    for start, charge_e in sequence.pulses:
        points += schedule.corners(start, charge_e)
    lines += [f"+ {time:.6e} {current:.6e}" for time, current in points]
    lines += ["+ )", f".csparam pixel_stop={sequence.stop:.6e}", ""]
    return "\n".join(lines)


def write(path=INCLUDE):
    Path(path).write_text(render())
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

COLUMNS = ["time", "v(hit)", "v(clk)", "v(en)", "v(shutter)", "v(rd_clk)", "v(chain_out)", "iddd"]


def crossings(time, v, level, rising=True):
    """Times at which v crosses level, interpolated between samples."""
    time, v = np.asarray(time, float), np.asarray(v, float)
    above = v > level
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    share = (level - v[index]) / (v[index + 1] - v[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency of a run of rising edges."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise ValueError(f"{edges.size} clock edges are too few to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def read_word(time, chain_out, samples, vddd):
    values = np.interp(samples, time, chain_out)
    if np.any(np.abs(values - vddd / 2) < vddd / 4):
        raise ValueError(f"chain_out is between levels at a sample ({values.min():.3g} to {values.max():.3g} V)")
    return [int(value > vddd / 2) for value in values]


def hit_window(rises, falls, opens, closes):
    """Start and end of the single hit that rises inside a frame, ended by the shutter if it is still high."""
    starts = rises[(rises > opens) & (rises < closes)]
    if starts.size != 1:
        raise ValueError(f"{starts.size} hit edges inside the frame from {opens:.4g} s, one expected")
    ends = falls[falls > starts[0]]
    end = ends[0] if ends.size else math.inf
    return float(starts[0]), float(min(end, closes))


def mean_power(time, current, vddd, start, stop):
    return measure.window_mean(time, current, start, stop) * vddd


def figures(data, vddd, sequence=SEQUENCE, frames=FRAMES):
    time = data["time"]
    half = vddd / 2
    hit_rises = crossings(time, data["v(hit)"], half)
    hit_falls = crossings(time, data["v(hit)"], half, rising=False)
    clock = crossings(time, data["v(clk)"], half)
    shutter_rises = crossings(time, data["v(shutter)"], half)
    shutter_falls = crossings(time, data["v(shutter)"], half, rising=False)
    if shutter_rises.size != len(frames) or shutter_falls.size != len(frames):
        raise ValueError(f"the shutter opened {shutter_rises.size} and closed {shutter_falls.size} times, "
                         f"{len(frames)} expected")

    # frequency of the ring in the longest hit
    counting = next(frame for frame in frames if frame.name == COUNTING_FRAME)
    start, end = hit_window(hit_rises, hit_falls, counting.opens, counting.closes)
    osc = frequency(clock[(clock > start) & (clock < end)])

    results = {"osc_mhz": osc / 1e6}
    wrong = 0
    chain_errors = 0
    reads = {exchange.purpose: exchange for exchange in sequence.exchanges if exchange.purpose != "configure"}
    config_before = None
    for exchange in sequence.exchanges:
        count, shadow = decode(read_word(time, data["v(chain_out)"], exchange.samples, vddd))
        if config_before is not None and shadow != config_before:
            chain_errors += 1
        if exchange.purpose == "configure" and count != 0:
            chain_errors += 1
        config_before = exchange.word_in
        if exchange.purpose in reads:
            results[f"{exchange.purpose}_count"] = count

    for frame in frames:
        count = results[f"{frame.name}_count"]
        inside = clock[(clock > frame.opens) & (clock < frame.closes + GUARD)]
        if frame.kind in ("tot", "held"):
            start, end = hit_window(hit_rises, hit_falls, frame.opens, frame.closes)
            expected = round(osc * (end - start))
            results[f"{frame.name}_expected"] = expected
            results[f"{frame.name}_hit_ns"] = (end - start) * 1e9
            wrong += abs(count - expected) > 1
        elif frame.kind == "event":
            expected = len(frame.pulses)
            results[f"{frame.name}_expected"] = expected
            wrong += count != expected
        elif frame.kind == "masked":
            results[f"{frame.name}_expected"] = 0
            results[f"{frame.name}_clk_edges"] = inside.size
            wrong += count != 0 or inside.size != 0
        else:
            raise ValueError(f"{frame.name}: unknown kind {frame.kind}")

    # no ring edge while the shutter is low, but for the last one of a stop
    # that began at its fall, which the ring may give within one period
    closed = np.concatenate(([time[0]], shutter_falls + 1 / osc)), np.concatenate((shutter_rises, [time[-1]]))
    stray = sum(int(np.sum((clock > low) & (clock < high))) for low, high in zip(*closed))
    results["closed_clk_edges"] = stray
    wrong += stray != 0

    # digital power, counting and idle
    start, end = hit_window(hit_rises, hit_falls, counting.opens, counting.closes)
    results["counting_power_uw"] = mean_power(time, data["iddd"], vddd, start + COUNTING_MARGIN,
                                              end - COUNTING_MARGIN) * 1e6
    first = frames[0]
    results["idle_power_uw"] = mean_power(time, data["iddd"], vddd, first.opens + IDLE_WINDOW[0],
                                          first.opens + IDLE_WINDOW[1]) * 1e6
    results["wrong_codes"] = wrong
    results["chain_errors"] = chain_errors
    return results


def bench(folder):
    data = post.read_record(folder / "pixel.txt", COLUMNS, SEQUENCE.stop)
    return figures(data, post.environment_number("SIGNOFF_VDDD"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catchpulse.pixel")
    parser.add_argument("what", nargs="?", choices=("figures", "sequence"), default="figures")
    arguments = parser.parse_args(argv)
    if arguments.what == "sequence":
        print(write(), file=sys.stderr)
        return 0
    return post.command_line({"pixel": bench}, "pixel", ["pixel"])


if __name__ == "__main__":
    sys.exit(main())
