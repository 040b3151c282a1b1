# ==============================================================================
# plots.py  datasheet figures from the curve runs
# ==============================================================================

from __future__ import annotations

import argparse
import dataclasses
import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from catchpulse import curves, measure, model, schedule, threshold  # noqa: E402

# ------------------------------------------------------------------------------
# Records and targets
# ------------------------------------------------------------------------------

PROJECT = Path(__file__).resolve().parent.parent
RECORDS = PROJECT / "build" / "plots"
DOCUMENTS = PROJECT / "doc"
FRAGMENT = "curves.rst"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
BLOCKS = ("core", "discriminator", "trim_dac", "inject")
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_ileak_(?P<ileak>[-+0-9.e]+)$")
SCHEMATICS = re.compile(r"^Not a sign-off\. (?:Schematic of (?P<cells>[^;]*)|(?P<none>Configured netlists));", re.M)

# The corners, shapes and typical runs of mk/plots.mk
SHAPES = "shapes"
TYPICAL = "typical"
MODEL = "model"
NOISE = "noise"
DETECTOR = "detector"
SAMPLES = "threshold"
DETECTOR_FF = (50, 75, 100)    # the capacitances of the model_detector bench

SIZE_INCHES = (6.4, 4.2)
DPI = 100
SIZE_LIMIT = 100_000
SHAPE_FROM = -0.1e-6
SHAPE_TO = 1.2e-6


@dataclasses.dataclass
class Figure:
    """One datasheet figure and the run that made it."""

    image: object
    caption: str
    bench: str
    corners: tuple
    source: str


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def runs(records, name, bench):
    """Run folders of one bench by corner, all at zero leakage."""
    folder = Path(records) / name / "spec" / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such folder, so {bench} was not run into {name}")
    found = {}
    for path in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(path.name)
        if not path.is_dir() or not match:
            raise ValueError(f"{path}: not a run folder of one corner")
        if float(match["ileak"]) != 0:
            raise ValueError(f"{path}: the run has {match['ileak']} A of leakage, the curves are taken at 0")
        found[match["corner"]] = path
    if not found:
        raise ValueError(f"{folder}: no runs")
    return found


def typical_run(records, name, bench):
    found = runs(records, name, bench)
    if list(found) != ["tt"]:
        raise ValueError(f"{Path(records) / name}: {bench} ran at {', '.join(found)}, not at tt alone")
    return found["tt"]


def source(records, name):
    """Which blocks were extracted, from the last line of signoff's output."""
    log = Path(records) / f"{name}.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no such file")
    match = SCHEMATICS.search(log.read_text(errors="replace"))
    if not match:
        raise ValueError(f"{log}: signoff's output does not say which cells were schematics")
    schematic = set() if match["none"] else {cell.strip() for cell in match["cells"].split(",")}
    extracted = [block for block in BLOCKS if block not in schematic]
    drawn = [block for block in BLOCKS if block in schematic]
    parts = []
    if extracted:
        parts.append(f"{spoken(extracted)} extracted")
    if drawn:
        parts.append(f"{spoken(drawn)} as {'schematic' if len(drawn) == 1 else 'schematics'}")
    return ", ".join(parts)


def model_parameters(records):
    return model.load(Path(records) / MODEL / "spec" / "model" / "tt" / "model_parameters.json")


def sample_thresholds(records):
    """Trimmed pulse thresholds of the mismatch samples at tt, in e-."""
    folder = Path(records) / SAMPLES / "spec" / "threshold"
    found = sorted(folder.glob("tt_sample_*")) if folder.is_dir() else []
    if not found:
        raise FileNotFoundError(f"{folder}: no mismatch samples of the threshold bench")
    return np.array([measure.read_printed(path / "command.log", ["trimmed_e"])["trimmed_e"] for path in found])


def spoken(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def canvas(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def pulse_shapes(records):
    found = runs(records, SHAPES, "curve_shape")
    if sorted(found) != sorted(CORNERS):
        raise ValueError(f"{Path(records) / SHAPES}: curve_shape ran at {', '.join(found)}, "
                         f"expected {', '.join(CORNERS)}")

    image, axes = canvas(1, len(schedule.SHAPE_TRAIN), sharey=True)
    for corner in CORNERS:
        path = found[corner] / curves.SHAPE_RECORD
        data = curves.read_record(path, curves.SHAPE_COLUMNS, schedule.SHAPE_STOP)
        for axis, (start, charge) in zip(axes, schedule.SHAPE_TRAIN):
            chosen = (data["time"] >= start + SHAPE_FROM) & (data["time"] <= start + SHAPE_TO)
            axis.plot((data["time"][chosen] - start) * 1e6, data["v(out)"][chosen], label=corner, linewidth=1)
    for axis, (_, charge) in zip(axes, schedule.SHAPE_TRAIN):
        axis.set_title(f"{charge} e-")
        axis.set_xlabel("time from pulse start (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("v(out) (V)")
    axes[0].legend(fontsize="small")
    image.tight_layout()
    return Figure(image, "Amplifier output for pulses of 1000 e- and 5000 e- at each corner, without leakage.",
                  "curve_shape", tuple(CORNERS), source(records, SHAPES))


def peak_vs_charge(records):
    folder = typical_run(records, TYPICAL, "curve_charge")
    table = curves.read_table(folder / curves.PEAK_TABLE, curves.PEAK_COLUMNS)
    charge, amplitude = table["charge_e"], table["amplitude_mv"]
    fitted = charge <= curves.GAIN_FIT_TO_E
    gain, intercept, _ = measure.gain_fit(charge[fitted], amplitude[fitted] * 1e-3)

    image, axis = canvas()
    line = np.geomspace(charge.min(), charge.max(), 50)
    axis.loglog(line, (gain * 1e-6 * line + intercept) * 1e3, "--", color="grey", linewidth=1,
                label=f"{gain:.1f} uV/e-, fit to {curves.GAIN_FIT_TO_E} e-")
    axis.loglog(charge, amplitude, "o-", markersize=4, linewidth=1, label="tt")
    axis.set_xlabel("charge (e-)")
    axis.set_ylabel("peak above baseline (mV)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    image.tight_layout()
    return Figure(image, "Peak amplitude of the amplifier output against input charge at tt, without leakage.",
                  "curve_charge", ("tt",), source(records, TYPICAL))


def tot_timewalk(records):
    folder = typical_run(records, TYPICAL, "curve_charge")
    table = curves.read_table(folder / curves.TOT_TABLE, curves.TOT_COLUMNS)

    p = model_parameters(records)
    charges = np.geomspace(table["charge_e"].min(), table["charge_e"].max(), 24)
    width, _ = model.time_over_threshold(p, charges, p.trip_v[threshold.MIDDLE_CODE])

    image, (upper, lower) = canvas(2, 1, sharex=True)
    upper.semilogx(table["charge_e"], table["tot_ns"] * 1e-3, "o", markersize=4, label="transistors, hit")
    upper.semilogx(charges, width * 1e6, "-", linewidth=1, label="model, out above the DC trip")
    upper.set_ylabel("time over threshold (us)")
    upper.legend(fontsize="small")
    lower.semilogx(table["charge_e"], table["walk_ns"], "o-", markersize=4, linewidth=1)
    lower.set_ylabel("time walk (ns)")
    lower.set_xlabel("charge (e-)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3, which="both")
    image.tight_layout()
    return Figure(image, "Time over threshold and time walk of hit against input charge at tt, trim code 8 "
                  "and the fixture's threshold, with the model's time over threshold.",
                  "curve_charge and model", ("tt",), source(records, TYPICAL))


def enc_records(records):
    p = model_parameters(records)
    leak_runs = {}
    folder = Path(records) / NOISE / "spec" / "noise"
    for path in sorted(folder.glob("tt_ileak_*")) if folder.is_dir() else []:
        match = RUN_FOLDER.match(path.name)
        if not match:
            raise ValueError(f"{path}: not a run folder of one corner")
        leak_runs[float(match["ileak"])] = measure.read_printed(path / "post.log", ["enc_e"])["enc_e"]
    if not leak_runs:
        raise FileNotFoundError(f"{folder}: no runs of the noise bench")
    detector_log = Path(records) / DETECTOR / "spec" / "model_detector" / "tt" / "command.log"
    names = {femtofarads * 1e-15: f"enc_transistor_{femtofarads}f_e" for femtofarads in DETECTOR_FF}
    found = measure.read_printed(detector_log, list(names.values()))
    return p, leak_runs, {capacitance: found[name] for capacitance, name in names.items()}


def enc_vs_leakage(records):
    p, leak_runs, detector_runs = enc_records(records)
    current = np.linspace(0, 10e-9, 41)
    detector = np.linspace(25e-15, 100e-15, 31)

    image, (left, right) = canvas(1, 2, sharey=True)
    left.plot(current * 1e9, [model.enc(p, value) for value in current], "-", linewidth=1, label="model")
    left.plot(np.array(list(leak_runs)) * 1e9, list(leak_runs.values()), "o", markersize=5, label=".noise")
    left.set_xlabel("leakage (nA), 50 fF")
    left.set_ylabel("ENC (e- rms)")
    right.plot(detector * 1e15, [model.enc(p.with_detector(value), 1e-8) for value in detector], "-",
               linewidth=1, label="model")
    right.plot(np.array(list(detector_runs)) * 1e15, list(detector_runs.values()), "o", markersize=5,
               label=".noise")
    right.set_xlabel("detector capacitance (fF), 10 nA")
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.legend(fontsize="small")
    image.tight_layout()
    return Figure(image, "ENC against leakage and against detector capacitance at tt, model lines and "
                  "transistor points from .noise.", "model, model_detector and noise", ("tt",),
                  source(records, MODEL))


def efficiency_vs_charge(records):
    p = model_parameters(records)
    thresholds = model.code_thresholds(p)
    mean, trimmed = model.trimmed_residual(thresholds, model.untrimmed_dispersion(p), threshold.TARGET_E)
    noise = model.enc(p, 1e-8)
    samples = np.sort(sample_thresholds(records))

    charge = np.linspace(0, 3000, 301)
    image, axis = canvas()
    axis.plot(charge, model.efficiency(charge, mean, np.hypot(noise, trimmed)), "-", linewidth=1,
              label=f"model, ENC {noise:.0f} e- and dispersion {trimmed:.0f} e-")
    axis.plot(charge, model.efficiency(charge, mean, trimmed), "--", linewidth=1,
              label="model, dispersion alone")
    fraction = (np.arange(samples.size) + 0.5) / samples.size
    axis.plot(samples, fraction, "o", markersize=4,
              label=f"transistors, {samples.size} mismatch samples, noiseless")
    axis.set_xlabel("charge (e-)")
    axis.set_ylabel("detection efficiency")
    axis.set_xlim(charge[0], charge[-1])
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small", loc="lower right")
    image.tight_layout()
    return Figure(image, "Detection efficiency of trimmed pixels against charge at tt and 10 nA, model lines "
                  "and the trimmed thresholds of transistor mismatch samples.", "model and threshold", ("tt",),
                  source(records, MODEL))



def threshold_vs_code(records):
    folder = typical_run(records, TYPICAL, "trim_curve")
    table = curves.read_trim_table(folder / curves.TRIM_RECORD)
    gains = table["threshold_mv"] / table["threshold_e"]
    if not (np.all(gains > 0) and np.ptp(gains) <= 1e-6 * gains.max()):
        raise ValueError(f"{folder / curves.TRIM_RECORD}: the rows do not share one positive gain")
    gain = float(gains.mean())

    image, axis = canvas()
    axis.plot(table["code"], table["threshold_mv"], "o-", markersize=4, linewidth=1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("DC threshold above baseline (mV)")
    axis.set_xticks(table["code"])
    axis.grid(alpha=0.3)
    electrons = axis.secondary_yaxis("right", functions=(lambda mv: mv / gain, lambda e: e * gain))
    electrons.set_ylabel("DC threshold (e-)")
    image.tight_layout()
    return Figure(image, "DC threshold of the discriminator against trim code at tt on nominal devices.",
                  "trim_curve", ("tt",), source(records, TYPICAL))


FIGURES = {
    "pulse_shapes": pulse_shapes,
    "peak_vs_charge": peak_vs_charge,
    "tot_timewalk": tot_timewalk,
    "threshold_vs_code": threshold_vs_code,
    "enc_vs_leakage": enc_vs_leakage,
    "efficiency_vs_charge": efficiency_vs_charge,
}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------


def png(figure):
    buffer = io.BytesIO()
    figure.image.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure.image)
    data = buffer.getvalue()
    if len(data) > SIZE_LIMIT:
        raise ValueError(f"the figure takes {len(data)} bytes, more than {SIZE_LIMIT}")
    return data




def fragment(figures, revision, command):
    lines = [".. Generated by catchpulse/plots.py, do not edit.", ""]
    for name, figure in figures.items():
        lines += [
            f".. figure:: {name}.png",
            "",
            f"   {figure.caption}",
            "",
            f"   Made by ``{command}`` on revision {revision}, bench {figure.bench} at "
            f"{spoken(figure.corners)}, {figure.source}.",
            "",
        ]
    return "\n".join(lines)


def git_revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=PROJECT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ValueError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def make(records, documents, revision, command):
    try:
        figures = {name: draw(records) for name, draw in FIGURES.items()}
        images = {name: png(figure) for name, figure in figures.items()}
    finally:
        plt.close("all")

    # Nothing is written until every figure has been drawn.
    documents = Path(documents)
    written = []
    for name, data in images.items():
        path = documents / f"{name}.png"
        path.write_bytes(data)
        written.append(path)
    path = documents / FRAGMENT
    path.write_text(fragment(figures, revision, command))
    written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catchpulse.plots")
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--documents", type=Path, default=DOCUMENTS)
    parser.add_argument("--revision", help="git describe of the simulated sources (default: the work tree's)")
    parser.add_argument("--command", default="make plots")
    arguments = parser.parse_args(argv)
    try:
        revision = arguments.revision or git_revision()
        for path in make(arguments.records, arguments.documents, revision, arguments.command):
            print(path, file=sys.stderr)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
