# ==============================================================================
# threshold.py  trimmed and untrimmed pulse thresholds of one sample
# ==============================================================================

from __future__ import annotations

import argparse
import dataclasses
import os
import queue
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from catchpulse import measure

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PROJECT = Path(__file__).resolve().parent.parent
FIXTURE = PROJECT / "benches" / "fixture.inc"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def fixture_parameters(path):
    """Numeric `.param` values of the bench fixture and the files it includes, so every bench shares one set.

    An `.include` is read relative to the including file, as ngspice reads it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FileNotFoundError(f"{path}: cannot read the bench fixture: {error}") from error
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            name = line[len(".include"):].strip().strip('"')
            if not name:
                raise ValueError(f"{path}: an .include without a file")
            values.update(fixture_parameters(path.parent / name))
            continue
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            number = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", value.lower())
            if number:
                values[name.lower()] = float(number.group(1)) * SUFFIXES.get(number.group(2), 1.0)
    return values


def fixture_value(values, name, path=FIXTURE):
    if name not in values:
        raise ValueError(f"{path}: no numeric .param {name}")
    return values[name]


_FIXTURE = fixture_parameters(FIXTURE)
VREF = fixture_value(_FIXTURE, "vref")
VTHOFF = fixture_value(_FIXTURE, "vthoff")
RAMP_HOLD = fixture_value(_FIXTURE, "vth_hold")
RAMP_TIME = fixture_value(_FIXTURE, "vth_ramp")

TARGET_E = 1000
MIDDLE_CODE = 8
CODES = 16
GAIN_CHARGE_E = 1000
BISECT_LOW_E = 250
BISECT_HIGH_E = 2250
BISECT_STEPS = 8

PULSE_START = 2e-6
TRAN_STOP = 8e-6
TRAN_STEP = 1e-9
TRAN_MAX_STEP = 10e-9

DECISION_CHARGES_E = (800, 1200)

# Injected pulses take their charge from the typical C_inj of four MIM units,
# as a chip's calibration would. tp holds V_tp from the start and falls at the
# pulse start, the state that its slow rise reaches.
C_INJ_DESIGN = 10.6e-15
TP_HOLD = PULSE_START / 4

RAMP_SPAN = 0.1
RAMP_MAX_STEP = 100e-9
REPEAT_LIMIT = 0.2e-3

# A safety net against a hung simulator; no single command comes near it.
COMMAND_TIMEOUT = 900

CHANNEL = PROJECT / "circuits" / "channel.sp"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOAD_CELL = "sky130_fd_sc_hd__inv_1"


@dataclasses.dataclass
class Settings:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    seed: int
    channel: Path = CHANNEL
    cell_library: Path | None = None
    ileak: float = 0.0
    vthoff: float = VTHOFF


class NgspiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+["']?([^"'\s]+)["']?(.*)$""", re.I)
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def channel_copy(channel, netlist, root=PROJECT):
    """circuits/channel.sp with the includes of blocks that the netlist defines left out.

    signoff simulates the netlist's copies of the blocks, so an include of the
    block files would define them twice. Other includes get absolute paths,
    and the kit's model files are left to the header.
    """
    channel, netlist = Path(channel), Path(netlist)
    if not channel.is_file():
        raise FileNotFoundError(f"{channel}: no such file")
    defined = subcircuits(netlist.read_text(errors="replace"))

    lines = []
    for line in channel.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if line.strip().lower() == ".end":
            continue
        if not match:
            lines.append(line)
            continue
        name = re.sub(r"\$\{?ROOT\}?", str(root), os.path.expandvars(match[2]))
        if "libs.tech" in name:
            lines.append(f"* left to the header: {line.strip()}")
            continue
        if match[1].lower() == "lib":
            raise ValueError(f"{channel}: '{line.strip()}' loads a library other than the kit's models")
        candidates = [Path(name)] if Path(name).is_absolute() else [channel.parent / name, root / name]
        found = next((path for path in candidates if path.is_file()), None)
        if found is None:
            raise FileNotFoundError(f"{channel}: the include {name} is not found")
        blocks = subcircuits(found.read_text(errors="replace"))
        if blocks and blocks <= defined:
            lines.append(f"* defined by the netlist: {line.strip()}")
        else:
            lines.append(f'.include "{found.resolve()}"')
    if "channel" not in subcircuits("\n".join(lines)):
        raise ValueError(f"{channel}: no .subckt channel")
    return "\n".join(lines) + "\n"


def pulse_points(start):
    """PWL corners of one detector pulse of charge {qpulse}: 1 ns rise, 4 ns top, 1 ns fall."""
    times = [0.0, start, start + 1e-9, start + 5e-9, start + 6e-9]
    currents = ["0", "0", "{ipeak}", "{ipeak}", "0"]
    return " ".join(f"{time:.9e} {current}" for time, current in zip(times, currents))


def deck_text(settings, channel_file, cell_library, fixture=FIXTURE):
    return f"""* threshold search of one mismatch sample
.include "{settings.header}"
.include "{settings.netlist}"
.include "{cell_library}"
.include "{channel_file}"
.include "{Path(fixture).resolve()}"

.param qpulse={GAIN_CHARGE_E} ileak={settings.ileak!r}
.param ipeak={{qpulse*{measure.ELECTRON_CHARGE!r}/5e-9}}
Idet in 0 PWL({pulse_points(PULSE_START)})

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac trim0 trim1 trim2 trim3 vdd 0 channel

.save v(out) v(hit) v(vth)
.end
"""


# ------------------------------------------------------------------------------
# ngspice through a pipe
# ------------------------------------------------------------------------------

ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid|^\s*undefined parameter|unable to open|cannot open|syntax error|"
    r"^too (few|many) parameters|not available or has zero length|no such vector|\bmeas\w*\b.*\bfailed|"
    r"no circuit loaded|command '\w+' (ignored|skipped)|expansion errors|^\s*message: .*(failed to|mismatched)", re.I)
PROMPT = re.compile(r"^ngspice \d+ -> ")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#@]*)\s*=\s*(\S+)\s*$")


def check_reply(lines):
    """Raise on the first line of an ngspice reply that reports an error."""
    for line in lines:
        if not PROMPT.match(line) and ERROR.search(line):
            raise NgspiceError(f"ngspice: {line.strip()}")


def reply_values(lines, names):
    """The numbers of the 'name = number' lines that `print` wrote for these names."""
    check_reply(lines)
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match and not PROMPT.match(line):
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise NgspiceError(f"ngspice printed no value for {name}")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise NgspiceError(f"ngspice printed {name} = {found[name.lower()]}, not a number") from None
        if values[name] != values[name] or abs(values[name]) == float("inf"):
            raise NgspiceError(f"ngspice printed {name} = {found[name.lower()]}, not a finite number")
    return values


class Ngspice:
    """One interactive ngspice process, fed through its standard input."""

    def __init__(self, folder, log):
        self.folder = Path(folder)
        self.log = open(log, "w")
        self.answers = 0
        # stdbuf keeps ngspice's output line by line, or the marker would never arrive.
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

        # An interactive ngspice asks on stdin whether to run a deck with parameter
        # errors, and would wait forever; otherwise it quits.
        try:
            self.send("unset interactive", "set num_threads=1", "set numdgt=12",
                      "set wr_singlescale", "set wr_vecnames")
        except NgspiceError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def send(self, *commands):
        """Run the commands and return ngspice's reply, checked for errors."""
        self.answers += 1
        marker = f"@@answer {self.answers}"
        text = "".join(f"{command}\n" for command in (*commands, f"echo {marker}"))
        self.log.write("".join(f"> {command}\n" for command in commands))
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise NgspiceError("ngspice has quit") from None

        reply = []
        while True:
            try:
                line = self.lines.get(timeout=COMMAND_TIMEOUT)
            except queue.Empty:
                raise NgspiceError(f"ngspice gave no answer within {COMMAND_TIMEOUT} s to: {commands[0]}") from None
            if line is None:
                raise NgspiceError(f"ngspice quit while running: {commands[0]}")
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            reply.append(line)
        self.log.flush()
        check_reply(reply)
        return reply

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


# ------------------------------------------------------------------------------
# Measurements on the channel
# ------------------------------------------------------------------------------


def check_code(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return code


def nearest_code(values, target):
    """The code whose value is nearest the target; the lower code on a tie."""
    if not values:
        raise ValueError("no codes to choose from")
    return min(sorted(values), key=lambda code: abs(values[code] - target))


def nearest_monotonic(value_of, target, count=CODES):
    """Nearest code to the target on a rising value, by bisection over the codes.

    value_of(code) is called at most once a code, about log2(count) + 2 times.
    """
    values = {}

    def value(code):
        if code not in values:
            values[code] = value_of(code)
        return values[code]

    low, high = 0, count - 1
    if value(high) <= value(low):
        raise ValueError(f"the value of code {high} is not above that of code {low}")
    if target <= value(low):
        return low
    if target >= value(high):
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if value(middle) <= target:
            low = middle
        else:
            high = middle
    return nearest_code({low: values[low], high: values[high]}, target)


def neighbours(code, count=CODES):
    """The code and one on each side, shifted inwards at the ends of the range."""
    first = min(max(code - 1, 0), count - 3)
    return [first, first + 1, first + 2]


class Channel:
    def __init__(self, spice, settings):
        self.spice = spice
        self.settings = settings
        self.half = settings.vdd / 2
        self.operating_vth = VREF + settings.vthoff

    def configure(self, code, charge_e, vth_from=None, vth_to=None, vtp=0.0):
        """Code, detector charge and vth ramp; with vtp above 0, tp_en is high and tp falls from vtp."""
        vth_from = self.operating_vth if vth_from is None else vth_from
        vth_to = vth_from if vth_to is None else vth_to
        enable = 1 if vtp > 0 else 0
        commands = [f"alterparam code={check_code(code)}",
                     f"alterparam qpulse={charge_e:.10g}",
                     f"alterparam vth_from={vth_from:.10g}",
                     f"alterparam vth_to={vth_to:.10g}",
                     f"alterparam tpen0={enable}", f"alterparam tpen={enable}",
                     f"alterparam vtp0={vtp:.10g}", f"alterparam vtp={vtp:.10g}",
                     f"alterparam tp_on={TP_HOLD:.10g}", f"alterparam tp_rise={TP_HOLD:.10g}",
                     f"alterparam tp_fall={PULSE_START:.10g}"]
        # reset evaluates the kit's mismatch parameters again, so the sample's seed is set first.
        commands += [f"setseed {self.settings.seed}", "reset"]
        self.spice.send(*commands)

    def gain(self):
        """Pulse amplitude per electron at the middle code, in V/e-."""
        self.configure(MIDDLE_CODE, GAIN_CHARGE_E)
        start = PULSE_START
        reply = self.spice.send(
            f"tran {TRAN_STEP:.10g} {TRAN_STOP:.10g} 0 {TRAN_MAX_STEP:.10g}",
            f"meas tran out_base avg v(out) from={start - measure.BASELINE_FROM:.10g} to={start - measure.BASELINE_TO:.10g}",
            f"meas tran out_peak max v(out) from={start:.10g} to={start + measure.PEAK_WINDOW:.10g}",
            f"meas tran out_end find v(out) at={start + measure.PEAK_WINDOW:.10g}",
            "print out_base out_peak out_end",
            "destroy all")
        values = reply_values(reply, ["out_base", "out_peak", "out_end"])
        amplitude = values["out_peak"] - values["out_base"]
        if amplitude <= 0 or values["out_end"] >= values["out_peak"]:
            raise NgspiceError(f"no pulse at out for {GAIN_CHARGE_E} e-: {values}")
        return amplitude / GAIN_CHARGE_E

    def dc_threshold(self, code):
        """Rise of out above its baseline that trips hit at DC, in V.

        The loop holds out at its baseline, so vth is lowered instead, which
        trips the discriminator as a rise of out would. vth ramps in a
        transient at 1 mV/us, slow for the discriminator. A DC sweep of vth
        is avoided because, with the hsa behaviour that signoff sets, every
        point of it went through gmin stepping on the core.
        """
        self.configure(code, GAIN_CHARGE_E, VREF + RAMP_SPAN, VREF - RAMP_SPAN)
        stop = RAMP_HOLD + RAMP_TIME
        reply = self.spice.send(
            f"tran {TRAN_STEP:.10g} {stop:.10g} 0 {RAMP_MAX_STEP:.10g}",
            f"meas tran trip_first find v(vth) when v(hit)={self.half:.10g} cross=1",
            f"meas tran trip_last find v(vth) when v(hit)={self.half:.10g} cross=last",
            "let hit_start = v(hit)[0]",
            "let hit_end = v(hit)[length(v(hit))-1]",
            "print trip_first trip_last hit_start hit_end",
            "destroy all")
        values = reply_values(reply, ["trip_first", "trip_last", "hit_start", "hit_end"])
        if not values["hit_start"] < self.half < values["hit_end"]:
            raise NgspiceError(f"hit does not rise as vth falls from {VREF + RAMP_SPAN:.3f} V "
                               f"to {VREF - RAMP_SPAN:.3f} V at code {code}: {values}")
        if abs(values["trip_first"] - values["trip_last"]) > RAMP_SPAN / RAMP_TIME * RAMP_MAX_STEP:
            raise NgspiceError(f"hit crosses vdd/2 more than once on the vth ramp at code {code}: {values}")
        return self.operating_vth - values["trip_first"]

    def fires(self, code, charge_e, injected=False):
        """Whether one pulse fires hit: a detector pulse, or an injected one of C_INJ_DESIGN V_tp."""
        if injected:
            self.configure(code, 0, vtp=charge_e * measure.ELECTRON_CHARGE / C_INJ_DESIGN)
        else:
            self.configure(code, charge_e)
        start = PULSE_START
        reply = self.spice.send(
            f"tran {TRAN_STEP:.10g} {TRAN_STOP:.10g} 0 {TRAN_MAX_STEP:.10g}",
            f"meas tran hit_before max v(hit) from=0 to={start - measure.BASELINE_TO:.10g}",
            f"meas tran hit_after max v(hit) from={start:.10g} to={TRAN_STOP:.10g}",
            "print hit_before hit_after",
            "destroy all")
        values = reply_values(reply, ["hit_before", "hit_after"])
        if values["hit_before"] > self.half:
            raise NgspiceError(f"hit is high before the pulse at code {code}: {values}")
        return values["hit_after"] > self.half

    def rising_edges(self, code, charge_e):
        """Rising edges of hit after one pulse; an edge before the pulse fails the sample."""
        self.configure(code, charge_e)
        record = self.spice.folder / "decision.txt"
        record.unlink(missing_ok=True)
        self.spice.send(
            f"tran {TRAN_STEP:.10g} {TRAN_STOP:.10g} 0 {TRAN_MAX_STEP:.10g}",
            f"wrdata {record.name} v(hit)",
            "destroy all")
        data = measure.read_wrdata(record, ["time", "v(hit)"])
        if data["time"][-1] < TRAN_STOP * (1 - 1e-6):
            raise NgspiceError(f"{record}: the record ends before {TRAN_STOP:.3g} s")
        edges = measure.rising_edges(data["time"], data["v(hit)"], self.settings.vdd)
        if np.any(edges < PULSE_START - measure.BASELINE_TO):
            raise NgspiceError(f"hit rises before the pulse at code {code}: {edges}")
        return len(edges)

    def wrong_decisions(self, code):
        """Pulses below the target that fire, or above it that do not fire exactly once."""
        wrong = 0
        for charge in DECISION_CHARGES_E:
            expected = 1 if charge > TARGET_E else 0
            wrong += self.rising_edges(code, charge) != expected
        return wrong

    def pulse_threshold(self, code):
        return measure.bisect_threshold(lambda charge: self.fires(code, charge),
                                        BISECT_LOW_E, BISECT_HIGH_E, BISECT_STEPS)

    def injection_threshold(self, code):
        """Threshold on injected pulses, in e- of the typical C_inj: a bisection in V_tp."""
        return measure.bisect_threshold(lambda charge: self.fires(code, charge, injected=True),
                                        BISECT_LOW_E, BISECT_HIGH_E, BISECT_STEPS)


def search(channel):
    """Thresholds of one sample, in e-.

    The pulse needs more charge than DC, and this excess is taken from the
    middle code. The code whose DC threshold plus that excess is nearest the
    target, found by bisection over the codes since the DC threshold rises
    with the code, and its two neighbours are then bisected on pulses. The same three
    codes are bisected on injected pulses too, as a chip would equalise, and
    the detector threshold of the code that injection chooses is reported.
    """
    gain = channel.gain()
    dc_volts = {MIDDLE_CODE: channel.dc_threshold(MIDDLE_CODE)}

    def dc_charge(code):
        if code not in dc_volts:
            dc_volts[code] = channel.dc_threshold(code)
        return dc_volts[code] / gain

    pulse = {MIDDLE_CODE: channel.pulse_threshold(MIDDLE_CODE)}
    excess = pulse[MIDDLE_CODE] - dc_charge(MIDDLE_CODE)
    candidates = neighbours(nearest_monotonic(dc_charge, TARGET_E - excess))
    for code in candidates:
        if code not in pulse:
            pulse[code] = channel.pulse_threshold(code)
    chosen = nearest_code({code: pulse[code] for code in candidates}, TARGET_E)
    wrong = channel.wrong_decisions(chosen)

    injected = {code: channel.injection_threshold(code) for code in candidates}
    by_injection = nearest_code(injected, TARGET_E)

    repeat = channel.dc_threshold(MIDDLE_CODE)
    if abs(repeat - dc_volts[MIDDLE_CODE]) > REPEAT_LIMIT:
        raise NgspiceError(f"the DC threshold of code {MIDDLE_CODE} moved by "
                           f"{(repeat - dc_volts[MIDDLE_CODE]) * 1e3:.3f} mV during the sample, "
                           f"so the mismatch draw did not hold")

    return {
        "trimmed_e": pulse[chosen],
        "untrimmed_e": pulse[MIDDLE_CODE],
        "trim_code": chosen,
        "gain_uv_per_e": gain * 1e6,
        "pulse_excess_e": excess,
        "wrong_decisions": wrong,
        "trimmed_injection_e": pulse[by_injection],
        "injection_code": by_injection,
        "injected_threshold_e": injected[by_injection],
    }


def open_channel(settings):
    """Write the sample's deck and load it into one ngspice process."""
    folder = Path(settings.folder)
    if settings.cell_library is None:
        root = os.environ.get("PDK_ROOT", "").strip()
        if not root:
            raise ValueError("PDK_ROOT is not set")
        settings.cell_library = Path(root) / CELL_LIBRARY
    for path in (settings.header, settings.netlist, settings.cell_library):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path}: no such file")

    channel_file = folder / "channel.sp"
    channel_file.write_text(channel_copy(settings.channel, settings.netlist))
    deck = folder / "threshold.sp"
    deck.write_text(deck_text(settings, channel_file, settings.cell_library))

    spice = Ngspice(folder, folder / "threshold.log")
    try:
        spice.send(f"source {deck.name}")
    except NgspiceError as error:
        spice.close()
        raise NgspiceError(f"{error} (see {folder / 'threshold.log'})") from None
    return spice


def run(settings):
    spice = open_channel(settings)
    try:
        return search(Channel(spice, settings))
    except NgspiceError as error:
        raise NgspiceError(f"{error} (see {spice.folder / 'threshold.log'})") from None
    finally:
        spice.close()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def environment(name, required=True):
    text = os.environ.get(name, "").strip()
    if required and not text:
        raise ValueError(f"{name} is not set")
    return text


def settings_from_environment():
    seed = environment("SIGNOFF_SEED", required=False)
    ileak = environment("SIGNOFF_ILEAK", required=False)
    return Settings(
        channel=CHANNEL,
        header=Path(environment("SIGNOFF_HEADER")),
        netlist=Path(environment("SIGNOFF_NETLIST")),
        folder=Path(environment("SIGNOFF_DIR")),
        vdd=float(environment("SIGNOFF_VDD")),
        # signoff writes seed=1 into a header without a sample
        seed=int(seed) if seed else 1,
        ileak=float(ileak) if ileak else 0.0,
        vthoff=VTHOFF,
    )


def main(argv=None):
    argparse.ArgumentParser(prog="python -m catchpulse.threshold").parse_args(argv)
    try:
        figures = run(settings_from_environment())
    except (OSError, ValueError, NgspiceError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
