# ==============================================================================
# test_curves.py  datasheet curve measurements, records and plots
# ==============================================================================

import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from catchpulse import curves, plots, schedule, trim_curve
from wrdata import run_main, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
GAIN = 50e-6
PEAKING = 50e-9
BASELINE = 0.8

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------


def grid(train, stop):
    """1 ns steps for 3 us after each start, 100 ns elsewhere."""
    coarse = np.arange(0, stop + 1e-12, 100e-9)
    fine = [start + np.arange(0, 3000) * 1e-9 for start, _ in train]
    return np.unique(np.round(np.concatenate([coarse, *fine]), 15))


def output(time, train, offset_after=None):
    out = np.full_like(time, BASELINE)
    for index, (start, charge) in enumerate(train):
        later = np.clip(time - start, 0, None) / PEAKING
        out += GAIN * charge * later * np.exp(1 - later)
        if offset_after == index:
            out += np.where(time > start + 5e-6, 5e-3, 0)
    return out


def walk(charge):
    return (10 + 20000 / charge) * 1e-9


def over(charge):
    return 100e-9 * charge / 1000


def hit_record(time, train, threshold_e=800, double_at=None):
    """hit rises at start + walk and falls after the time over threshold, both centred on whole ns."""
    corners_time, corners_level = [0.0], [0.0]
    for start, charge in train:
        if charge <= threshold_e:
            continue
        rise = round((start + walk(charge)) * 1e9) * 1e-9
        fall = round((rise + over(charge)) * 1e9) * 1e-9
        spans = [(rise, fall)]
        if charge == double_at:
            spans = [(rise, rise + 10e-9), (rise + 20e-9, fall)]
        for up, down in spans:
            corners_time += [up - 0.5e-9, up + 0.5e-9, down - 0.5e-9, down + 0.5e-9]
            corners_level += [0.0, VDD, VDD, 0.0]
    corners_time.append(time[-1] + 1)
    corners_level.append(0.0)
    return np.interp(time, corners_time, corners_level)


def write_charge(folder, **options):
    train, stop = schedule.CHARGE_TRAIN, schedule.CHARGE_STOP
    time = grid(train, stop)
    out = output(time, train, options.pop("offset_after", None))
    write_wrdata(folder / curves.CHARGE_RECORD, {"time": time, "v(out)": out,
                                                 "v(hit)": hit_record(time, train, **options)})


def write_shape(folder, scale=1.0):
    train, stop = schedule.SHAPE_TRAIN, schedule.SHAPE_STOP
    time = grid(train, stop)
    write_wrdata(folder / curves.SHAPE_RECORD, {"time": time, "v(out)": BASELINE + (output(time, train) - BASELINE) * scale})


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return run_main(curves.main, [bench], capsys)


# ------------------------------------------------------------------------------
# Edges and hit windows
# ------------------------------------------------------------------------------


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 1.2, 3.0, 3.2, 4.0])
    hit = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    rising, falling = curves.crossings(time, hit, 0.9)
    assert rising == pytest.approx([1.1])
    assert falling == pytest.approx([3.1])

    rising, falling = curves.crossings(time, 1.8 - hit, 0.9)
    assert rising == pytest.approx([3.1])
    assert falling == pytest.approx([1.1])


def test_crossings_need_a_record():
    with pytest.raises(ValueError):
        curves.crossings([0.0], [1.0], 0.5)
    with pytest.raises(ValueError):
        curves.crossings([0.0, 1.0], [1.0], 0.5)


def test_hit_window_walk_and_time_over_threshold():
    time = np.linspace(0, 10e-6, 10001)
    hit = np.interp(time, [0, 1.5995e-6, 1.6005e-6, 3.5995e-6, 3.6005e-6, 10e-6], [0, 0, VDD, VDD, 0, 0])
    count, delay, width = curves.hit_window(time, hit, VDD, 1e-6, 9e-6)
    assert count == 1
    assert delay == pytest.approx(0.6e-6, abs=1e-12)
    assert width == pytest.approx(2.0e-6, abs=1e-12)


def test_hit_window_without_hit():
    time = np.linspace(0, 10e-6, 101)
    count, delay, width = curves.hit_window(time, np.zeros_like(time), VDD, 1e-6, 9e-6)
    assert count == 0 and math.isnan(delay) and math.isnan(width)


def test_hit_window_double_hit_spans_both():
    time = np.linspace(0, 10e-6, 10001)
    hit = np.interp(time, [0, 2e-6, 2.001e-6, 2.5e-6, 2.501e-6, 3e-6, 3.001e-6, 4e-6, 4.001e-6, 10e-6],
                    [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    count, delay, width = curves.hit_window(time, hit, VDD, 1e-6, 9e-6)
    assert count == 2
    assert delay == pytest.approx(1.0005e-6, abs=1e-12)
    assert width == pytest.approx(2.0e-6, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(2.5e-6, 9e-6), (1e-6, 3e-6)])
def test_hit_window_high_at_an_end_fails(start, stop):
    time = np.linspace(0, 10e-6, 10001)
    hit = np.interp(time, [0, 2e-6, 2.001e-6, 4e-6, 4.001e-6, 10e-6], [0, 0, VDD, VDD, 0, 0])
    with pytest.raises(ValueError, match="high"):
        curves.hit_window(time, hit, VDD, start, stop)


# ------------------------------------------------------------------------------
# Trim curve
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_steps_both_directions(sign):
    millivolts = sign * (np.arange(16) * 6.0 - 3.0)
    millivolts[5] += sign * 1.0
    figures = curves.trim_steps(millivolts, millivolts / 0.05)
    assert figures["range_mv"] == pytest.approx(sign * 90.0)
    assert figures["step_mv"] == pytest.approx(sign * 6.0)
    assert figures["step_e"] == pytest.approx(sign * 120.0)
    assert sorted([figures["step_min_mv"], figures["step_max_mv"]], key=abs) == pytest.approx([sign * 5.0, sign * 7.0])
    assert figures["reversed_steps"] == 0


def test_trim_steps_count_reversals():
    millivolts = np.arange(16) * 6.0
    millivolts[4] = millivolts[3] - 1
    millivolts[10] = millivolts[9] - 1
    assert curves.trim_steps(millivolts, millivolts / 0.05)["reversed_steps"] == 2


def test_trim_steps_flat_fails():
    with pytest.raises(ValueError):
        curves.trim_steps(np.zeros(16), np.zeros(16))


class FakeChannel:
    def __init__(self, millivolts):
        self.millivolts = millivolts

    def gain(self):
        return GAIN

    def dc_threshold(self, code):
        return self.millivolts[code] * 1e-3


def test_trim_curve_reuses_the_channel():
    millivolts = [code * 6.0 - 3.0 for code in range(16)]
    gain, rows = trim_curve.trim_curve(FakeChannel(millivolts))
    assert gain == GAIN
    assert [row[0] for row in rows] == list(range(16))
    assert rows[8][1] == pytest.approx(45.0)
    assert rows[8][2] == pytest.approx(900.0)

    figures = trim_curve.figures(gain, rows)
    assert figures["gain_uv_per_e"] == pytest.approx(50.0)
    assert figures["dc_threshold_mv_code0"] == pytest.approx(-3.0)
    assert figures["dc_threshold_e_code15"] == pytest.approx(87.0 / 0.05)
    assert figures["step_e"] == pytest.approx(120.0)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def test_table_round_trip(tmp_path):
    rows = [(0, -2.5, -50.0), (1, 3.25, 65.0)]
    curves.write_table(tmp_path / "t.csv", curves.TRIM_COLUMNS, rows)
    table = curves.read_table(tmp_path / "t.csv", curves.TRIM_COLUMNS)
    assert table["threshold_mv"] == pytest.approx([-2.5, 3.25])
    assert table["threshold_e"] == pytest.approx([-50.0, 65.0])


def test_trim_table_reads():
    table = curves.read_trim_table(CASES / "curves_trim.csv")
    assert table["code"] == pytest.approx(np.arange(16))
    assert table["threshold_mv"][8] == pytest.approx(43.2)
    assert table["threshold_e"][15] == pytest.approx(1664)


@pytest.mark.parametrize("name", ["garbled", "gap", "ragged", "nan", "header", "columns"])
def test_trim_table_garbled_fails(name):
    with pytest.raises(ValueError):
        curves.read_trim_table(CASES / f"curves_trim_{name}.csv")


def test_table_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        curves.read_table(tmp_path / "none.csv", curves.TRIM_COLUMNS)
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ValueError):
        curves.read_table(tmp_path / "empty.csv", curves.TRIM_COLUMNS)


# ------------------------------------------------------------------------------
# Bench posts
# ------------------------------------------------------------------------------


def test_curve_charge_figures(tmp_path, monkeypatch, capsys):
    write_charge(tmp_path)
    code, figures, error = run_post("curve_charge", tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["gain_uv_per_e"] == pytest.approx(50.0, rel=1e-3)
    assert figures["peak_mv_q20000"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["peak_mv_q100"] == pytest.approx(5.0, rel=1e-3)
    assert figures["peak_to_line_pct"] == pytest.approx(100.0, rel=1e-3)
    assert figures["headroom_mv"] == pytest.approx((VDD - BASELINE - 1.0) * 1e3, rel=1e-3)
    assert figures["hits_q700"] == 0 and figures["hits_q1000"] == 1
    assert figures["walk_ns_q1000"] == pytest.approx(30.0, abs=0.01)
    assert figures["walk_ns_q20000"] == pytest.approx(11.0, abs=0.01)
    assert figures["tot_ns_q1000"] == pytest.approx(100.0, abs=0.01)
    assert figures["tot_ns_q20000"] == pytest.approx(2000.0, abs=0.01)
    assert "walk_ns_q700" not in figures

    peak = curves.read_table(tmp_path / curves.PEAK_TABLE, curves.PEAK_COLUMNS)
    assert peak["charge_e"] == pytest.approx(schedule.CURVE_CHARGES)
    assert peak["peaking_ns"] == pytest.approx(50.0, abs=1.0)
    tot = curves.read_table(tmp_path / curves.TOT_TABLE, curves.TOT_COLUMNS)
    assert tot["charge_e"][0] == 1000 and tot["charge_e"][-1] == 20000
    assert tot["tot_ns"][-1] == pytest.approx(2000.0, abs=0.01)


def test_curve_charge_missing_hit_fails(tmp_path, monkeypatch, capsys):
    write_charge(tmp_path, threshold_e=1200)
    code, figures, error = run_post("curve_charge", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "no hit at 1000 e-" in error
    assert figures["hits_q1000"] == 0
    assert not (tmp_path / curves.TOT_TABLE).exists()
    assert not (tmp_path / curves.PEAK_TABLE).exists()


def test_curve_charge_double_hit_fails(tmp_path, monkeypatch, capsys):
    write_charge(tmp_path, double_at=5000)
    code, figures, error = run_post("curve_charge", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "more than once at 5000 e-" in error
    assert figures["hits_q5000"] == 2 and figures["hits_q3000"] == 1
    assert figures["tot_ns_q5000"] == pytest.approx(500.0, abs=0.01)


def test_curve_charge_unsettled_fails(tmp_path, monkeypatch, capsys):
    write_charge(tmp_path, offset_after=3)
    code, figures, error = run_post("curve_charge", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "off its baseline" in error
    assert figures["unsettled_mv"] == pytest.approx(5.0, rel=1e-3)


def test_curve_charge_short_or_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, _, error = run_post("curve_charge", tmp_path, monkeypatch, capsys)
    assert code == 1 and "no such file" in error

    time = np.linspace(0, 100e-6, 1001)
    write_wrdata(tmp_path / curves.CHARGE_RECORD, {"time": time, "v(out)": time * 0 + BASELINE, "v(hit)": time * 0})
    code, _, error = run_post("curve_charge", tmp_path, monkeypatch, capsys)
    assert code == 1 and "ends at" in error


def test_curve_charge_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_charge(tmp_path)
    path = tmp_path / curves.CHARGE_RECORD
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run_post("curve_charge", tmp_path, monkeypatch, capsys)
    assert code == 1 and "not a number" in error


def test_curve_shape_figures(tmp_path, monkeypatch, capsys):
    write_shape(tmp_path)
    code, figures, error = run_post("curve_shape", tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["peak_mv_q1000"] == pytest.approx(50.0, rel=1e-3)
    assert figures["peak_mv_q5000"] == pytest.approx(250.0, rel=1e-3)
    assert figures["peaking_ns_q1000"] == pytest.approx(50.0, abs=1.0)
    assert figures["baseline_mv"] == pytest.approx(800.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------


def records(root, monkeypatch, capsys):
    """A records tree as mk/plots.mk leaves it, filled by the posts on synthetic runs."""
    for corner in plots.CORNERS:
        folder = root / plots.SHAPES / "spec" / "curve_shape" / f"{corner}_ileak_0.0"
        folder.mkdir(parents=True)
        write_shape(folder, scale=1 + 0.05 * plots.CORNERS.index(corner))
    folder = root / plots.TYPICAL / "spec" / "curve_charge" / "tt_ileak_0.0"
    folder.mkdir(parents=True)
    write_charge(folder)
    assert run_post("curve_charge", folder, monkeypatch, capsys)[0] == 0
    folder = root / plots.TYPICAL / "spec" / "trim_curve" / "tt_ileak_0.0"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "curves_trim.csv", folder / curves.TRIM_RECORD)
    shutil.copy(CASES / "curves_typical.log", root / f"{plots.TYPICAL}.log")
    (root / f"{plots.SHAPES}.log").write_text((CASES / "curves_typical.log").read_text())

    folder = root / plots.MODEL / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model_parameters.json", folder / "model_parameters.json")
    shutil.copy(CASES / "curves_typical.log", root / f"{plots.MODEL}.log")
    for leakage, enc in (("1e-09", 80.0), ("1e-08", 116.0)):
        folder = root / plots.NOISE / "spec" / "noise" / f"tt_ileak_{leakage}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"enc_e = {enc}\ngain_uv_per_e = 50.2\n")
    folder = root / plots.DETECTOR / "spec" / "model_detector" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("enc_transistor_50f_e = 115.7\nenc_transistor_75f_e = 123.8\n"
                                        "enc_transistor_100f_e = 131.6\n")
    for sample, value in enumerate((960.0, 1010.0, 1040.0, 990.0), start=1):
        folder = root / plots.SAMPLES / "spec" / "threshold" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"trimmed_e = {value}\nuntrimmed_e = 1100\n")


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_plots_writes_every_figure(tmp_path, monkeypatch, capsys):
    records(tmp_path / "records", monkeypatch, capsys)
    documents = tmp_path / "doc"
    documents.mkdir()
    code = plots.main(["--records", str(tmp_path / "records"), "--documents", str(documents),
                       "--revision", "abc1234"])
    assert code == 0, capsys.readouterr().err
    for name in plots.FIGURES:
        path = documents / f"{name}.png"
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < plots.SIZE_LIMIT
    text = (documents / plots.FRAGMENT).read_text()
    assert text.splitlines()[0] == ".. Generated by catchpulse/plots.py, do not edit."
    assert text.count(".. figure::") == len(plots.FIGURES)
    assert text.count("revision abc1234") == len(plots.FIGURES)
    assert "tt, ss_hot, ss_cold, ff_cold and ff_hot" in text
    assert "core extracted, discriminator, trim_dac and inject as schematics" in text


@pytest.mark.parametrize("damage", ["trim", "gain", "shape", "corner", "log", "tot", "model", "noise",
                                    "detector", "samples"])
def test_plots_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, capsys, damage):
    root = tmp_path / "records"
    records(root, monkeypatch, capsys)
    trim = root / plots.TYPICAL / "spec" / "trim_curve" / "tt_ileak_0.0" / curves.TRIM_RECORD
    if damage == "trim":
        shutil.copy(CASES / "curves_trim_garbled.csv", trim)
    elif damage == "gain":
        shutil.copy(CASES / "curves_trim_gain.csv", trim)
    elif damage == "shape":
        (root / plots.SHAPES / "spec" / "curve_shape" / "ss_hot_ileak_0.0" / curves.SHAPE_RECORD).unlink()
    elif damage == "corner":
        shutil.rmtree(root / plots.SHAPES / "spec" / "curve_shape" / "ff_hot_ileak_0.0")
    elif damage == "log":
        shutil.copy(CASES / "curves_nosource.log", root / f"{plots.TYPICAL}.log")
    elif damage == "model":
        (root / plots.MODEL / "spec" / "model" / "tt" / "model_parameters.json").write_text("{}")
    elif damage == "noise":
        (root / plots.NOISE / "spec" / "noise" / "tt_ileak_1e-08" / "post.log").write_text("enc_e = nan\n")
    elif damage == "detector":
        (root / plots.DETECTOR / "spec" / "model_detector" / "tt" / "command.log").write_text(
            "enc_transistor_50f_e = 115.7\n")
    elif damage == "samples":
        shutil.rmtree(root / plots.SAMPLES)
    else:
        (root / plots.TYPICAL / "spec" / "curve_charge" / "tt_ileak_0.0" / curves.TOT_TABLE).write_text(
            "charge_e,walk_ns,tot_ns\n1000,30,\n")
    documents = tmp_path / "doc"
    documents.mkdir()
    code = plots.main(["--records", str(root), "--documents", str(documents), "--revision", "abc1234"])
    assert code == 1
    assert capsys.readouterr().err.startswith("plots: ")
    assert not list(documents.iterdir())


def test_source_names_the_extracted_blocks(tmp_path):
    shutil.copy(CASES / "curves_typical.log", tmp_path / "typical.log")
    shutil.copy(CASES / "curves_schematic.log", tmp_path / "shapes.log")
    assert plots.source(tmp_path, "typical") == "core extracted, discriminator, trim_dac and inject as schematics"
    assert plots.source(tmp_path, "shapes") == "core, discriminator, trim_dac and inject as schematics"
    # a run with every block drawn names no schematic, only its configured netlists
    (tmp_path / "model.log").write_text("row model_gain, met: 0.8 % (at most 5) at tt\n"
                                        "Not a sign-off. Configured netlists; runs in build/plots/model/spec\n")
    assert plots.source(tmp_path, "model") == "core, discriminator, trim_dac and inject extracted"
    (tmp_path / "model.log").write_text("Not a sign-off.\n")
    with pytest.raises(ValueError, match="does not say"):
        plots.source(tmp_path, "model")


def test_curve_trains_settle_between_pulses():
    for train, stop in ((schedule.SHAPE_TRAIN, schedule.SHAPE_STOP), (schedule.CHARGE_TRAIN, schedule.CHARGE_STOP)):
        starts = [start for start, _ in train] + [stop]
        assert np.diff(starts) == pytest.approx(20e-6)
    assert [charge for _, charge in schedule.SHAPE_TRAIN] == [1000, 5000]
    assert schedule.CURVE_CHARGES[0] == 100 and schedule.CURVE_CHARGES[-1] == 20000
    assert 1000 in schedule.CURVE_CHARGES and 2000 in schedule.CURVE_CHARGES
