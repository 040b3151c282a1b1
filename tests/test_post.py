# ==============================================================================
# test_post.py  bench figures from synthetic and simulated files
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from catchpulse import post, schedule
from wrdata import run_main, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
CHARGE = 1.602176634e-19

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def run_post(bench, folder, monkeypatch, capsys, **environment):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name in ("SIGNOFF_VDD", "SIGNOFF_ILEAK"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    return run_main(post.main, [bench], capsys)


def shaped(time, pulses, tau, baselines):
    v = np.full_like(time, baselines[0])
    for index in range(1, len(pulses)):
        v[time >= pulses[index - 1][0] + 5e-6] = baselines[index]
    for start, amplitude in pulses:
        x = (time - start) / tau
        v += np.where(time >= start, amplitude * x * np.exp(1 - x), 0.0)
    return v


def record_time(pulses, stop):
    coarse = np.linspace(0, stop, 20001)
    fine = np.concatenate([start + np.linspace(0, 3e-6, 1501) for start, _ in pulses])
    # on a 0.1 ns grid, so that the nine digits of the file keep every time apart
    return np.unique(np.round(np.concatenate([coarse, fine]) * 1e10)) / 1e10


# ------------------------------------------------------------------------------
# pulse
# ------------------------------------------------------------------------------


def pulse_files(folder, gain=48e-6, bend=0.0, tau=300e-9, stop=schedule.PULSE_STOP):
    charges = np.array([charge for _, charge in schedule.PULSE_TRAIN], float)
    amplitudes = gain * charges * (1 - bend * (charges / 2000) ** 2)
    pulses = [(start, amplitude) for (start, _), amplitude in zip(schedule.PULSE_TRAIN, amplitudes)]
    baselines = 0.8 + 1e-3 * np.array([0, 1, -1, 2, 0, 0.5, -0.5])
    time = record_time(pulses, schedule.PULSE_STOP)
    time = time[time <= stop]
    write_wrdata(folder / "pulse.txt", {"time": time, "v(out)": shaped(time, pulses, tau, baselines)})
    return charges, amplitudes


def test_pulse_figures(tmp_path, monkeypatch, capsys):
    charges, amplitudes = pulse_files(tmp_path, gain=48e-6, bend=0.01, tau=300e-9)
    code, figures, _ = run_post("pulse", tmp_path, monkeypatch, capsys)
    assert code == 0
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    inl = np.max(np.abs(amplitudes - (slope * charges + intercept))) / (slope * 2000 + intercept) * 100
    assert figures["gain_uv_per_e"] == pytest.approx(slope * 1e6, rel=1e-5)
    assert figures["inl_pct"] == pytest.approx(inl, rel=1e-3)
    assert 0.1 < figures["inl_pct"] < 1
    assert figures["peaking_ns"] == pytest.approx(300, abs=2)
    assert figures["baseline_spread_mv"] == pytest.approx(3.0, abs=1e-4)


def test_pulse_short_record_fails(tmp_path, monkeypatch, capsys):
    pulse_files(tmp_path, stop=100e-6)
    code, figures, error = run_post("pulse", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "pulse.txt" in error and "ends at" in error


def test_pulse_missing_and_misnamed_files_fail(tmp_path, monkeypatch, capsys):
    code, _, error = run_post("pulse", tmp_path, monkeypatch, capsys)
    assert code == 1 and "pulse.txt" in error
    write_wrdata(tmp_path / "pulse.txt", {"time": np.linspace(0, 150e-6, 11), "v(vout)": np.zeros(11)})
    code, _, error = run_post("pulse", tmp_path, monkeypatch, capsys)
    assert code == 1 and "v(vout)" in error


def test_pulse_dead_channel_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 150e-6, 15001)
    write_wrdata(tmp_path / "pulse.txt", {"time": time, "v(out)": np.full_like(time, 0.8)})
    code, figures, error = run_post("pulse", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures and "no pulse" in error


def test_pulse_from_ngspice_standin(tmp_path, monkeypatch, capsys):
    # 1 pF integrator and CR-RC of 250 ns: peak q/(1 pF e) per electron at 250 ns
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "meas_pulse_standin.sp", tmp_path)
    shutil.copy(BENCHES / "pulse_train.inc", tmp_path)
    done = subprocess.run(["ngspice", "-b", "meas_pulse_standin.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    code, figures, error = run_post("pulse", tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["gain_uv_per_e"] == pytest.approx(CHARGE / 1e-12 / math.e * 1e6, rel=2e-3)
    assert figures["peaking_ns"] == pytest.approx(253, abs=4)
    assert figures["inl_pct"] < 0.05
    assert figures["baseline_spread_mv"] < 0.01


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------


def noise_files(folder, density=2e-8, amplitude=0.05, leak_scale=1.0, leakage=1e-8):
    frequency = np.logspace(0, 10, 201)
    write_wrdata(folder / "noise.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, density)})
    time = record_time(schedule.NOISE_TRAIN, schedule.NOISE_STOP)
    write_wrdata(folder / "noise_tran.txt",
                 {"time": time, "v(out)": shaped(time, [(10e-6, amplitude)], 250e-9, [0.8])})
    leak = np.full_like(frequency, leak_scale * math.sqrt(2 * CHARGE * leakage))
    leak[::7] *= 1.3
    write_wrdata(folder / "leak_density.txt", {"frequency": frequency, "onoise_spectrum": leak})


def test_noise_figures(tmp_path, monkeypatch, capsys):
    noise_files(tmp_path, density=2e-8, amplitude=0.05, leak_scale=1.02)
    code, figures, error = run_post("noise", tmp_path, monkeypatch, capsys, SIGNOFF_ILEAK=1e-8)
    assert code == 0, error
    gain = 0.05 / 1000
    assert figures["gain_uv_per_e"] == pytest.approx(50.0, rel=1e-5)
    assert figures["enc_e"] == pytest.approx(2e-8 * math.sqrt(1e10 - 1) / gain, rel=1e-5)
    assert figures["leak_density_a_rthz"] == pytest.approx(1.02 * 5.6612e-14, rel=1e-4)
    assert figures["leak_density_ratio"] == pytest.approx(1.02, rel=1e-6)


def test_noise_leak_ratio_out_of_range_fails(tmp_path, monkeypatch, capsys):
    noise_files(tmp_path, leak_scale=1.0, leakage=1e-8)
    code, figures, error = run_post("noise", tmp_path, monkeypatch, capsys, SIGNOFF_ILEAK=2e-8)
    assert code == 1
    assert figures["leak_density_ratio"] == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert "0.7071" in error


def test_noise_needs_leakage_setting(tmp_path, monkeypatch, capsys):
    noise_files(tmp_path)
    code, figures, error = run_post("noise", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures and "SIGNOFF_ILEAK" in error


def test_noise_complex_density_fails(tmp_path, monkeypatch, capsys):
    noise_files(tmp_path)
    frequency = np.logspace(0, 10, 21)
    write_wrdata(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": frequency * (1 + 1j)})
    code, _, error = run_post("noise", tmp_path, monkeypatch, capsys, SIGNOFF_ILEAK=1e-8)
    assert code == 1 and "complex" in error


# ------------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------------


def channel_file(folder, edges, level=1.8):
    time = np.linspace(0, schedule.CHANNEL_STOP, 95001)
    hit = np.zeros_like(time)
    for edge in edges:
        hit[(time >= edge) & (time < edge + 1e-6)] = level
    write_wrdata(folder / "channel.txt", {"time": time, "v(hit)": hit, "v(out)": np.full_like(time, 0.8)})


def test_channel_figures(tmp_path, monkeypatch, capsys):
    channel_file(tmp_path, [50.3e-6, 70.3e-6, 75.3e-6])
    code, figures, _ = run_post("channel", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 0 and figures == {"wrong_decisions": 0, "hits": 3}

    channel_file(tmp_path, [30.3e-6, 50.3e-6, 51.5e-6, 70.3e-6])
    code, figures, _ = run_post("channel", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 0 and figures == {"wrong_decisions": 3, "hits": 4}


def test_channel_needs_supply(tmp_path, monkeypatch, capsys):
    channel_file(tmp_path, [50.3e-6, 70.3e-6, 75.3e-6])
    code, _, error = run_post("channel", tmp_path, monkeypatch, capsys)
    assert code == 1 and "SIGNOFF_VDD" in error
    code, _, error = run_post("channel", tmp_path, monkeypatch, capsys, SIGNOFF_VDD="1.8V")
    assert code == 1 and "SIGNOFF_VDD" in error


# ------------------------------------------------------------------------------
# injection
# ------------------------------------------------------------------------------


def injection_files(folder, edges=None, amplitudes=None):
    """One record a run: hit high for 1 us after each given edge, out pulses of the given amplitudes."""
    edges = edges or {"inject_high": [25.2e-6], "inject_full": [25.2e-6], "inject_detector": [25.2e-6]}
    amplitudes = amplitudes or {"inject_high": 80e-3, "inject_detector": 76e-3}
    for name, _, _, stop in post.INJECTION_RUNS:
        time = record_time([(25e-6, 0)], stop)
        hit = np.zeros_like(time)
        for edge in edges.get(name, []):
            hit[(time >= edge) & (time < edge + 1e-6)] = 1.8
        out = shaped(time, [(25e-6, amplitudes.get(name, 0.0))], 100e-9, [0.8])
        write_wrdata(folder / f"{name}.txt", {"time": time, "v(hit)": hit, "v(out)": out})


def test_injection_figures(tmp_path, monkeypatch, capsys):
    injection_files(tmp_path)
    code, figures, _ = run_post("injection", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 0
    assert figures["wrong_decisions"] == 0
    assert figures["charge_ratio"] == pytest.approx(80 / 76, rel=1e-3)


def test_injection_ratio_in_both_orders(tmp_path, monkeypatch, capsys):
    injection_files(tmp_path, amplitudes={"inject_high": 76e-3, "inject_detector": 80e-3})
    code, figures, _ = run_post("injection", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 0 and figures["charge_ratio"] == pytest.approx(76 / 80, rel=1e-3)


@pytest.mark.parametrize("edges, wrong", [
    # a hit on the tp_en toggle
    ({"inject_enable": [12e-6], "inject_high": [25.2e-6], "inject_full": [25.2e-6],
      "inject_detector": [25.2e-6]}, 1),
    # a hit on the slow rise, and the 1500 e- fall that never fires
    ({"inject_high": [8e-6], "inject_full": [25.2e-6], "inject_detector": [25.2e-6]}, 2),
    # the 600 e- fall fires, and the full swing fires twice
    ({"inject_high": [25.2e-6], "inject_low": [25.2e-6], "inject_full": [25.2e-6, 28e-6],
      "inject_detector": [25.2e-6]}, 2),
])
def test_injection_wrong_decisions(tmp_path, monkeypatch, capsys, edges, wrong):
    injection_files(tmp_path, edges=edges)
    code, figures, _ = run_post("injection", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 0 and figures["wrong_decisions"] == wrong


def test_injection_needs_every_record(tmp_path, monkeypatch, capsys):
    injection_files(tmp_path)
    (tmp_path / "inject_low.txt").unlink()
    code, _, error = run_post("injection", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 1 and "inject_low" in error
    injection_files(tmp_path)
    (tmp_path / "inject_detector.txt").write_text(" time v(hit) v(out)\n 0 0 oops\n")
    code, _, error = run_post("injection", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 1 and "inject_detector" in error


def test_injection_needs_a_pulse(tmp_path, monkeypatch, capsys):
    injection_files(tmp_path, amplitudes={"inject_high": 0.0, "inject_detector": 76e-3})
    code, _, error = run_post("injection", tmp_path, monkeypatch, capsys, SIGNOFF_VDD=1.8)
    assert code == 1 and "no pulse" in error


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------


def startup_files(folder, out_op, stop=post.STARTUP_STOP):
    time = np.linspace(0, stop, 60001)
    v = out_op - 0.8 * np.exp(-time / 300e-6)
    write_wrdata(folder / "startup.txt", {"time": time, "v(out)": v})
    (folder / "op.txt").write_text(f"out_op = {out_op:.9e}\nvref = 8.000000000e-01\n")


def test_startup_settles(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, 0.803)
    code, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(300 * math.log(0.8 / 5e-3), rel=1e-3)
    assert figures["out_op_mv_from_vref"] == pytest.approx(3.0, abs=1e-6)


def test_startup_operating_point_off_reports_full_run(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, 0.785)
    code, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"settle_us": 6000.0, "out_op_mv_from_vref": pytest.approx(-15.0, abs=1e-6)}


def test_startup_rejects_bad_inputs(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, 0.803, stop=5e-3)
    code, _, error = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 1 and "ends at" in error

    startup_files(tmp_path, 0.803)
    shutil.copy(CASES / "meas_op_garbled.txt", tmp_path / "op.txt")
    code, _, error = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 1 and "line 2" in error

    (tmp_path / "op.txt").write_text("out_op = 0.8\n")
    code, _, error = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 1 and "vref missing" in error


def test_named_values_case():
    assert post.read_named_values(CASES / "meas_op.txt", ["out_op", "vref"]) == {"out_op": 0.803, "vref": 0.8}


# ------------------------------------------------------------------------------
# double-injection stability
# ------------------------------------------------------------------------------


def probe_vectors(loop_gain, driver, load):
    """The six probe vectors of a unilateral break with this loop gain and these admittances."""
    forward = loop_gain * (driver + load)
    vectors = [[] for _ in range(6)]
    for y11, y12, y22 in zip(driver, forward, load):
        for run, (acv, aci) in enumerate(((1, 0), (0, 1))):
            matrix = np.array([[1, -1, 0], [y11, y12, 1], [0, y22, -1]], complex)
            vleft, vright, current = np.linalg.solve(matrix, [acv, aci, 0])
            for offset, value in enumerate((vleft, vright, current)):
                vectors[3 * run + offset].append(value)
    return [np.array(vector) for vector in vectors]


def two_pole_margin(gain, first, second):
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


LOOP_SETTINGS = {"amplifier": (1e4, 1e3, 3e7), "discharge": (300.0, 1e4, 1e6), "leakage": (50.0, 10.0, 4e3)}


def stability_files(folder, settings=LOOP_SETTINGS, real=()):
    frequency = np.logspace(0, 10, 501)
    s = 2j * math.pi * frequency
    for loop, (gain, first, second) in settings.items():
        loop_gain = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
        driver = 1e-6 + s * 1e-13
        load = 1e-7 + s * 3e-14
        vectors = probe_vectors(loop_gain, driver, load)
        columns = {"frequency": frequency}
        for name, vector in zip(post.TIAN_COLUMNS[1:], vectors):
            columns[name] = vector.real if name in real else vector
        write_wrdata(folder / f"tian_{loop}.txt", columns)


def test_stability_tian_figures(tmp_path, monkeypatch, capsys):
    stability_files(tmp_path)
    code, figures, error = run_post("stability_tian", tmp_path, monkeypatch, capsys)
    assert code == 0, error
    for loop, settings in LOOP_SETTINGS.items():
        crossing, margin = two_pole_margin(*settings)
        assert figures[f"{loop}_pm_deg"] == pytest.approx(margin, abs=0.1), loop
        assert figures[f"{loop}_unity_gain_hz"] == pytest.approx(crossing, rel=5e-3), loop
    assert len(figures) == 6


def test_stability_tian_real_columns_fail(tmp_path, monkeypatch, capsys):
    stability_files(tmp_path, real=("iprobe2",))
    code, _, error = run_post("stability_tian", tmp_path, monkeypatch, capsys)
    assert code == 1 and "iprobe2" in error


def test_stability_tian_without_crossing_fails(tmp_path, monkeypatch, capsys):
    stability_files(tmp_path, settings=dict(LOOP_SETTINGS, leakage=(0.5, 10.0, 4e3)))
    code, _, error = run_post("stability_tian", tmp_path, monkeypatch, capsys)
    assert code == 1 and "tian_leakage.txt" in error


def test_stability_tian_missing_loop_fails(tmp_path, monkeypatch, capsys):
    stability_files(tmp_path, settings={"amplifier": LOOP_SETTINGS["amplifier"]})
    code, _, error = run_post("stability_tian", tmp_path, monkeypatch, capsys)
    assert code == 1 and "tian_discharge.txt" in error


def test_unknown_bench_and_missing_folder(monkeypatch, capsys):
    with pytest.raises(SystemExit):
        post.main(["power"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["pulse"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
