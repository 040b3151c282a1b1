# ==============================================================================
# test_stability.py  closed-loop margins and headroom from known responses
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from catchpulse import measure, post, stability_compare
from wrdata import write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TWO_PI = 2 * math.pi
U_T = 0.02585

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def sweep(start=0.1, stop=1e10, per_decade=40):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def integrator_loop(s, unity, pole):
    """T = wu / (s (1 + s/p)), which closes to damping sqrt(p / wu) / 2."""
    return TWO_PI * unity / (s * (1 + s / (TWO_PI * pole)))


def pair_response(frequency, natural, damping):
    s = 2j * math.pi * frequency
    w = TWO_PI * natural
    return w * w / (s * s + 2 * damping * w * s + w * w)


# ------------------------------------------------------------------------------
# Damping and phase margin
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("gain", [1e3, 1e4, 1e5])
def test_damping_to_phase_margin_two_pole_loop(gain):
    # A0 / ((1 + s/p1)(1 + s/p2)) closes to s^2 + (p1 + p2) s + (1 + A0) p1 p2, and
    # approaches the integrator loop's margin as A0 grows with A0 p1 fixed.
    first, second = 1e6 / gain, 2e6
    frequency = np.logspace(-2, 9, 5501)
    s = 2j * math.pi * frequency
    loop = gain / ((1 + s / (TWO_PI * first)) * (1 + s / (TWO_PI * second)))
    damping = (first + second) / (2 * math.sqrt((1 + gain) * first * second))
    tolerance = 0.2 if gain == 1e3 else 0.05
    assert measure.damping_to_phase_margin(damping) == pytest.approx(measure.phase_margin(frequency, loop),
                                                                       abs=tolerance)


@pytest.mark.parametrize("margins", [(60.0, 40.0), (40.0, 60.0)])
def test_worst_crossing_in_both_orders(margins):
    frequency = np.logspace(1, 8, 701)
    x = np.log10(frequency)
    phase = np.interp(x, [1, 3, 6, 8], [-90, margins[0] - 180, margins[1] - 180, -170])
    loop = 10 ** (-0.5 * (x - 3) * (x - 6)) * np.exp(1j * np.radians(phase))
    found, margin = measure.worst_crossing(frequency, loop)
    assert margin == pytest.approx(40.0, abs=0.05)
    assert found == pytest.approx(1e3 if margins[0] == 40.0 else 1e6, rel=1e-3)
    with pytest.raises(ValueError, match="never crosses"):
        measure.worst_crossing(frequency, loop / 1e3)


# ------------------------------------------------------------------------------
# Pole fit
# ------------------------------------------------------------------------------


def test_fit_poles_recovers_known_poles():
    frequency = sweep()
    response = -pair_response(frequency, 2e6, 0.6) / (1 + 2j * math.pi * frequency / (TWO_PI * 50e6))
    response = response * (1 + 2j * math.pi * frequency / (TWO_PI * 1e3)) / (1 + 2j * math.pi * frequency / 5.0)
    poles, residues, constant, error = measure.fit_poles(frequency, response, order=4)
    assert error < 1e-6
    found = sorted(poles[poles.imag >= 0], key=abs)
    assert abs(found[0]) / TWO_PI == pytest.approx(5.0 / TWO_PI, rel=1e-5)
    assert abs(found[1]) / TWO_PI == pytest.approx(2e6, rel=1e-5)
    assert -found[1].real / abs(found[1]) == pytest.approx(0.6, rel=1e-5)
    assert abs(found[2]) / TWO_PI == pytest.approx(50e6, rel=1e-5)


def test_closed_loop_poles_leave_out_doublets_and_the_band_edge():
    frequency = sweep(1, 1e9)
    s = 2j * math.pi * frequency
    doublet = (1 + s / (TWO_PI * 1.03e4)) / (1 + s / (TWO_PI * 1e4))
    beyond = 1 / (1 + s / (TWO_PI * 1e11))
    response = pair_response(frequency, 2e6, 0.4) / (1 + s / (TWO_PI * 100)) * doublet * beyond
    found = measure.closed_loop_poles(frequency, response)
    assert [pole for pole, _ in found] == pytest.approx([100, 2e6], rel=1e-4)
    assert [damping for _, damping in found] == pytest.approx([1, 0.4], rel=1e-4)


def test_closed_loop_poles_fail_on_a_response_no_fit_follows():
    frequency = sweep(1, 1e9)
    generator = np.random.default_rng(7)
    response = pair_response(frequency, 2e6, 0.5) * np.exp(1j * generator.uniform(-1, 1, frequency.size))
    with pytest.raises(ValueError, match="misses the response"):
        measure.closed_loop_poles(frequency, response)


@pytest.mark.parametrize("damping", [0.35, 0.7])
def test_closed_loop_pair_gives_the_loop_margin(damping):
    # T = wn^2 / (s (s + 2 zeta wn)) closes to this pair, so its margin is the answer
    frequency = sweep(1, 1e9)
    found = measure.closed_loop_poles(frequency, 5e6 * pair_response(frequency, 1e6, damping))
    [(natural, fitted)] = found
    assert natural == pytest.approx(1e6, rel=1e-5)
    s = 2j * math.pi * frequency
    w = TWO_PI * 1e6
    loop = w * w / (s * (s + 2 * damping * w))
    margin = measure.damping_to_phase_margin(measure.pair_damping(found, 0))
    assert margin == pytest.approx(measure.phase_margin(frequency, loop), abs=0.05)
    twice = measure.damping_to_phase_margin(2 * damping)
    assert abs(margin - twice) > 10


def test_overdamped_pair_is_its_two_real_poles():
    # closed-loop roots 1 MHz and 16 MHz: p = 17 MHz and wu = 16/17 MHz in T = wu / (s (1 + s/p))
    frequency = sweep(1, 1e9)
    s = 2j * math.pi * frequency
    response = 1 / ((1 + s / (TWO_PI * 1e6)) * (1 + s / (TWO_PI * 16e6)))
    found = measure.closed_loop_poles(frequency, response)
    damping = measure.pair_damping(found, 0)
    assert damping == pytest.approx(17 / (2 * 4), rel=1e-5)
    loop = integrator_loop(s, 16e6 / 17, 17e6)
    assert measure.damping_to_phase_margin(damping) == pytest.approx(measure.phase_margin(frequency, loop),
                                                                       abs=0.05)


def test_pair_damping_needs_a_partner():
    with pytest.raises(ValueError, match="no pole above"):
        measure.pair_damping([(1e3, 1.0), (2e6, 1.0)], 1)
    with pytest.raises(ValueError, match="no closed-loop pole 3"):
        measure.pair_damping([(1e3, 1.0), (2e6, 0.5)], 2)
    assert measure.pair_damping([(1e3, 1.0), (2e6, 0.5)], 1) == 0.5


# ------------------------------------------------------------------------------
# Return ratios from driving-point responses
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("damping", [0.4, 0.7, 3.0])
def test_input_impedance_gives_the_input_loop(damping):
    # Z_in = 1 / (s C (1 + T)) with T of known damping, the overdamped case included
    frequency = sweep(1e3, 1e10)
    s = 2j * math.pi * frequency
    unity = 8e6
    loop = integrator_loop(s, unity, 4 * damping ** 2 * unity)
    impedance = 1 / (s * 72e-15 * (1 + loop))
    capacitance = measure.top_capacitance(frequency, impedance)
    assert capacitance == pytest.approx(72e-15, rel=1e-3)
    found = measure.return_ratio(impedance, 1 / (s * capacitance))
    expected = measure.damping_to_phase_margin(damping)
    assert measure.phase_margin(frequency, found) == pytest.approx(expected, abs=0.1)
    assert abs(measure.phase_margin(frequency, found) - measure.damping_to_phase_margin(damping / 2)) > 4


@pytest.mark.parametrize("change", ["negated", "conjugated"])
def test_input_impedance_with_a_swapped_sign_fails(change):
    frequency = sweep(1e3, 1e10)
    s = 2j * math.pi * frequency
    impedance = 1 / (s * 72e-15 * (1 + integrator_loop(s, 8e6, 1e8)))
    impedance = -impedance if change == "negated" else impedance.conjugate()
    with pytest.raises(ValueError, match="not capacitive"):
        measure.top_capacitance(frequency, impedance)


def test_input_impedance_short_of_the_capacitive_top_fails():
    frequency = sweep(1e3, 1e8)
    s = 2j * math.pi * frequency
    impedance = 1 / (s * 72e-15 * (1 + integrator_loop(s, 8e6, 1e8)))
    with pytest.raises(ValueError, match="varies"):
        measure.top_capacitance(frequency, impedance)


def leakage_model(frequency, gain=100.0, unity=1.3e3, discharge=2.3e6, sign=-1.0):
    """Output of a flat fast loop (-R, pole at `discharge`) around a slow loop of finite gain."""
    s = 2j * math.pi * frequency
    slow = gain / (1 + s * gain / (TWO_PI * unity))
    return sign * 3.5e7 / (1 + s / (TWO_PI * discharge)) / (1 + slow), slow


def test_plateau_return_ratio_gives_the_slow_loop():
    frequency = sweep()
    output, slow = leakage_model(frequency)
    plateau = measure.plateau_frequency(frequency, output)
    assert plateau == pytest.approx(math.sqrt(1.3e3 * 2.3e6), rel=0.05)
    below, loop = measure.plateau_return_ratio(frequency, output, plateau)
    expected = measure.phase_margin(frequency, slow)
    assert measure.phase_margin(below, loop) == pytest.approx(expected, abs=0.2)
    assert expected > 90


def test_plateau_return_ratio_needs_separated_loops():
    frequency = sweep()
    output, _ = leakage_model(frequency, unity=1e5, discharge=3e5)
    with pytest.raises(ValueError, match="off the real axis"):
        measure.plateau_return_ratio(frequency, output, 1e5)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.plateau_return_ratio(frequency, output, 1e11)


def test_plateau_needs_a_real_crossing():
    frequency = sweep(1, 1e6)
    with pytest.raises(ValueError, match="never crosses the real axis"):
        measure.plateau_frequency(frequency, 1 / (1 + 2j * math.pi * frequency / 1e3))


# ------------------------------------------------------------------------------
# Stability bench post
# ------------------------------------------------------------------------------

CHANNEL = {
    "input": 72e-15, "feedback": 2.6e-15, "gain": 1e4, "first": 22e3, "second": 150e6,
    "pair": 28e-9, "tail": 4e6, "leakage_gain": 100.0, "leakage_pole": 13.0,
}


def channel_model(frequency, settings=CHANNEL, leakage=True, pair=True):
    """Input and output of a current into `in`, with three loops, and the input device's return ratio."""
    s = 2j * math.pi * frequency
    amplifier = -settings["gain"] / ((1 + s / (TWO_PI * settings["first"])) * (1 + s / (TWO_PI * settings["second"])))
    transconductor = settings["pair"] / (1 + s / (TWO_PI * settings["tail"])) if pair else 0
    compensation = (settings["pair"] * settings["leakage_gain"] / (1 + s / (TWO_PI * settings["leakage_pole"]))
                    if leakage else 0)
    loop = -amplifier * (s * settings["feedback"] + transconductor + compensation) / (s * settings["input"])
    source = 1 / (s * settings["input"] * (1 + loop))
    return source, amplifier * source, loop


def channel_poles(settings=CHANNEL):
    """Closed-loop poles of the model in Hz, from its characteristic polynomial."""
    scale = TWO_PI * 1e6
    unit = np.polynomial.Polynomial([0, 1])

    def lag(frequency):
        return 1 + unit * scale / (TWO_PI * frequency)

    denominator = lag(settings["first"]) * lag(settings["second"])
    polynomial = (unit * scale * settings["input"] * denominator * lag(settings["tail"]) * lag(settings["leakage_pole"])
                  + settings["gain"] * (unit * scale * settings["feedback"] * lag(settings["tail"])
                                        * lag(settings["leakage_pole"])
                                        + settings["pair"] * lag(settings["leakage_pole"])
                                        + settings["pair"] * settings["leakage_gain"] * lag(settings["tail"])))
    return sorted(polynomial.roots() * scale, key=abs)


def stability_file(folder, settings=CHANNEL, swap=False, sign=1.0):
    frequency = sweep()
    source, output, _ = channel_model(frequency, settings)
    if swap:
        source, output = output, source
    write_wrdata(folder / "transimpedance.txt", {"frequency": frequency, "v(out)": sign * output,
                                                  "v(in)": sign * source})


def model_margins(settings=CHANNEL):
    """The model's input-device margin, leakage margin and discharge damping, from its own loops."""
    frequency = sweep()
    _, output, loop = channel_model(frequency, settings)
    _, dead, _ = channel_model(frequency, settings, leakage=False)
    plateau = measure.plateau_frequency(frequency, output)
    below = frequency < plateau
    leakage = measure.phase_margin(frequency[below], (dead / output - 1)[below])
    pair = [root for root in channel_poles(settings) if abs(root) / TWO_PI > plateau and root.imag > 0]
    return measure.phase_margin(frequency, loop), leakage, -pair[0].real / abs(pair[0])


def test_stability_post_on_a_three_loop_model(tmp_path):
    stability_file(tmp_path)
    figures = post.stability(tmp_path)
    amplifier, leakage, damping = model_margins()
    assert figures["amplifier_pm_deg"] == pytest.approx(amplifier, abs=0.2)
    assert figures["leakage_pm_deg"] == pytest.approx(leakage, abs=0.3)
    assert figures["discharge_damping"] == pytest.approx(damping, rel=1e-3)
    assert figures["discharge_pm_deg"] == pytest.approx(measure.damping_to_phase_margin(damping), abs=0.05)
    assert figures["input_capacitance_ff"] == pytest.approx(72, rel=1e-3)
    assert 40 < figures["discharge_pm_deg"] < 80 and 75 < figures["amplifier_pm_deg"] < 90


def test_stability_post_on_an_overdamped_discharge(tmp_path):
    # a fast tail and a weak pair part the discharge pair into two real poles
    settings = dict(CHANNEL, pair=5e-9, tail=1e9)
    stability_file(tmp_path, settings)
    figures = post.stability(tmp_path)
    roots = [root for root in channel_poles(settings) if 1e5 < abs(root) / TWO_PI < 1e9]
    assert all(abs(root.imag) < 1e-6 * abs(root) for root in roots[:2])
    low, high = abs(roots[0]), abs(roots[1])
    assert figures["discharge_damping"] == pytest.approx((low + high) / (2 * math.sqrt(low * high)), rel=1e-3)
    assert figures["discharge_damping"] > 1
    assert 76.3 < figures["discharge_pm_deg"] < 90


def test_stability_post_with_reversed_injection_fails(tmp_path):
    stability_file(tmp_path, sign=-1.0)
    with pytest.raises(ValueError, match="not capacitive"):
        post.stability(tmp_path)


def test_stability_post_with_swapped_nodes_fails(tmp_path):
    stability_file(tmp_path, swap=True)
    with pytest.raises(ValueError):
        post.stability(tmp_path)


def test_stability_post_without_separated_loops_fails(tmp_path):
    stability_file(tmp_path, dict(CHANNEL, leakage_gain=3e4))
    with pytest.raises(ValueError, match="not separated"):
        post.stability(tmp_path)


@pytest.mark.parametrize("name, match", [
    (None, "no such file"),
    ("stability_garbled.txt", "not a number"),
    ("stability_real.txt", "complex AC vectors"),
    ("stability_header.txt", "expected frequency v\\(out\\) v\\(in\\)"),
])
def test_stability_post_rejects_bad_files(tmp_path, name, match):
    if name:
        (tmp_path / "transimpedance.txt").write_text((CASES / name).read_text())
    with pytest.raises((OSError, ValueError), match=match):
        post.stability(tmp_path)


# ------------------------------------------------------------------------------
# Saturation voltage
# ------------------------------------------------------------------------------

RAMP = np.linspace(0, 1.8, 1001)


def weak_inversion(voltage, slope=0.0):
    return 2e-9 * (1 - np.exp(-voltage / U_T)) * (1 + slope * voltage)


def square_law(voltage, overdrive=0.3, slope=0.0):
    triode = 2 * overdrive * voltage - voltage ** 2
    return 1e-6 * np.where(voltage < overdrive, triode, overdrive ** 2) * (1 + slope * voltage)


@pytest.mark.parametrize("slope", [0.0, 0.25])
def test_saturation_voltage_in_weak_inversion(slope):
    # The line through 2V and 3V puts the knee at about U_T ln 50 whatever the output slope.
    found = measure.saturation_voltage(RAMP, weak_inversion(RAMP, slope))
    assert found == pytest.approx(3.87 * U_T, rel=0.02)


@pytest.mark.parametrize("overdrive", [0.15, 0.3])
def test_saturation_voltage_under_the_square_law(overdrive):
    found = measure.saturation_voltage(RAMP, square_law(RAMP, overdrive, 0.05))
    assert found == pytest.approx((1 - math.sqrt(0.02)) * overdrive, rel=0.02)


def test_saturation_voltage_of_a_degenerated_stack_adds_the_drop():
    # a source under a 50 mV resistive drop saturates that much later
    shifted = weak_inversion(np.clip(RAMP - 0.05, 0, None)) * np.clip(RAMP / 0.05, 0, 1) ** 0.5
    assert measure.saturation_voltage(RAMP, shifted) > measure.saturation_voltage(RAMP, weak_inversion(RAMP)) + 0.04


def test_saturation_voltage_rejects_bad_ramps():
    with pytest.raises(ValueError, match="does not saturate"):
        measure.saturation_voltage(RAMP, RAMP / 1e9)
    with pytest.raises(ValueError, match="backwards"):
        measure.saturation_voltage(RAMP, -weak_inversion(RAMP))
    with pytest.raises(ValueError, match="does not increase"):
        measure.saturation_voltage(RAMP[::-1], weak_inversion(RAMP))
    with pytest.raises(ValueError, match="not at 0 V"):
        measure.saturation_voltage(RAMP + 0.1, weak_inversion(RAMP))
    with pytest.raises(ValueError, match="below a third"):
        measure.saturation_voltage(RAMP, square_law(RAMP, overdrive=1.2))
    with pytest.raises(ValueError, match="not finite"):
        measure.saturation_voltage(RAMP, np.where(RAMP > 1, np.nan, weak_inversion(RAMP)))


# ------------------------------------------------------------------------------
# Headroom bench post
# ------------------------------------------------------------------------------

OPERATING_POINT = {"vdd": 1.7, "in": 0.96, "comp": 0.83, "x": 0.83, "tail": 0.34}


def headroom_files(folder, point=OPERATING_POINT, stop=100e-3):
    (folder / "op.txt").write_text("".join(f"{name} = {value}\n" for name, value in point.items()))
    time = np.linspace(0, stop, 1001)
    ramp = time / 100e-3 * point["vdd"]
    source = weak_inversion(np.clip(ramp - 0.075, 0, None), 0.01) * 6 + 1e-12 * ramp
    write_wrdata(folder / "sweeps.txt", {"time": time, "comp_sd": ramp, "comp_current": source,
                                         "pair_ds": ramp, "pair_current": weak_inversion(ramp, 0.2)})


def test_headroom_figures(tmp_path):
    headroom_files(tmp_path)
    figures = post.headroom(tmp_path)
    pair_vdsat = measure.saturation_voltage(np.linspace(0, 1.7, 1001), weak_inversion(np.linspace(0, 1.7, 1001), 0.2))
    assert figures["comp_vsd_v"] == pytest.approx(1.7 - 0.96)
    assert figures["comp_vsg_v"] == pytest.approx(1.7 - 0.83)
    assert figures["pair_vds_v"] == pytest.approx(0.83 - 0.34)
    assert figures["pair_vdsat_v"] == pytest.approx(pair_vdsat, rel=1e-3)
    assert figures["pair_headroom_v"] == pytest.approx(0.49 - pair_vdsat, rel=1e-3)
    assert 0.075 < figures["comp_vdsat_v"] < 0.075 + 5 * U_T
    assert figures["comp_headroom_v"] == pytest.approx(0.74 - figures["comp_vdsat_v"])
    assert figures["comp_current_na"] == pytest.approx(12, rel=0.02)


def test_headroom_of_a_device_in_triode_is_negative(tmp_path):
    headroom_files(tmp_path, dict(OPERATING_POINT, x=0.38))
    assert post.headroom(tmp_path)["pair_headroom_v"] < 0


@pytest.mark.parametrize("change, match", [
    ({"tail": None}, "tail missing"),
    ({"in": 1.9}, "outside the supply"),
])
def test_headroom_rejects_bad_operating_points(tmp_path, change, match):
    point = {name: value for name, value in dict(OPERATING_POINT, **change).items() if value is not None}
    headroom_files(tmp_path, point)
    with pytest.raises(ValueError, match=match):
        post.headroom(tmp_path)


def test_headroom_rejects_a_short_ramp(tmp_path):
    headroom_files(tmp_path, stop=50e-3)
    with pytest.raises(ValueError, match="before"):
        post.headroom(tmp_path)


def test_headroom_rejects_missing_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.headroom(tmp_path)


# ------------------------------------------------------------------------------
# Comparison table
# ------------------------------------------------------------------------------


def compare_folder(folder, runs, tian_margins, closed_margins):
    for bench, margins in (("stability_tian", tian_margins), ("stability", closed_margins)):
        for run in runs:
            path = folder / "spec" / bench / run
            path.mkdir(parents=True)
            lines = [f"{loop}_pm_deg = {value}" for loop, value in zip(post.LOOPS, margins)]
            (path / "post.log").write_text("\n".join(lines + ["plateau_hz = 5e4"]) + "\n")


def test_compare_table(tmp_path):
    compare_folder(tmp_path, ["tt_ileak_0.0", "tt_ileak_1e-08"], (85.6, 63.9, 90.2), (86.5, 65.8, 90.6))
    rows = stability_compare.table([tmp_path])
    assert len(rows) == 6
    assert rows[1] == ("discharge", "tt_ileak_0.0", 63.9, 65.8)


def test_compare_table_fails_on_a_missing_run(tmp_path):
    compare_folder(tmp_path, ["tt_ileak_0.0"], (85.6, 63.9, 90.2), (86.5, 65.8, 90.6))
    (tmp_path / "spec" / "stability" / "tt_ileak_0.0" / "post.log").write_text("amplifier_pm_deg = 86\n")
    with pytest.raises(ValueError, match="discharge_pm_deg, leakage_pm_deg missing"):
        stability_compare.table([tmp_path])
    with pytest.raises(FileNotFoundError, match="no runs"):
        stability_compare.table([tmp_path / "elsewhere"])
