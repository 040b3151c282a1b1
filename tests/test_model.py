# ==============================================================================
# test_model.py  model equations and block-simulation fits
# ==============================================================================

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from catchpulse import model, model_bench

CASES = Path(__file__).parent / "cases"
Q_E = model.Q_E

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

TYPICAL = model.Parameters(
    corner="tt", temperature_c=27.0, c_f=2.8e-15, c_det=50e-15, c_in=20e-15, a_0=2800.0,
    gbw_levels=(0.0, 0.1), gbw=(2.1e8, 2.4e8), g_m=5e-5, g_f=2.6e-8, c_tail=4 * 2.6e-8 * 40e-9,
    c_out_tail=1.4e-15, c_couple=0.62e-15, couple_exponent=0.24, i_f=2e-9,
    swing=0.9, input_slope=16.0, s_par_0=2.3e-27, s_par_slope=3.2e-19 * 1.0, s_white=3.6e-16, k_flicker=1e-9,
    trip_v=tuple(-0.003 + 0.0057 * code for code in range(16)), pulse_excess_v=0.006,
    sigma_baseline_v=0.010, sigma_discriminator_v=0.003)

# a fast amplifier with almost no discharge: an integrator on C_F
IDEAL = dataclasses.replace(TYPICAL, a_0=1e7, gbw=(2e9, 2e9), g_f=1e-15, i_f=1e-16, c_tail=4e-24,
                            c_out_tail=0.0, c_couple=0.0, swing=10.0)


def pair(p, g_f, i_f, tau_p=1e-9):
    """The same parameters with another pair whose tail settles in tau_p."""
    return dataclasses.replace(p, g_f=g_f, i_f=i_f, c_tail=4 * g_f * tau_p)


def test_ideal_integrator_gives_one_over_feedback_capacitance():
    assert model.static_gain(IDEAL) == pytest.approx(1 / IDEAL.c_f, rel=1e-5)
    assert model.gain_fit(IDEAL) == pytest.approx(Q_E / IDEAL.c_f * 1e6, rel=1e-3)
    assert model.peaks(IDEAL, [1000])[0] == pytest.approx(1000 * Q_E / IDEAL.c_f, rel=1e-3)


def test_finite_open_loop_gain_lowers_the_static_gain():
    low = dataclasses.replace(TYPICAL, a_0=100.0)
    expected = 1 / low.c_f / (1 + low.c_total / (100.0 * low.c_f))
    assert model.static_gain(low) == pytest.approx(expected)
    assert model.static_gain(low) < model.static_gain(TYPICAL) < 1 / TYPICAL.c_f


def test_discharge_lowers_the_peak_and_a_faster_pair_lowers_it_more():
    slow = dataclasses.replace(TYPICAL, g_f=1e-8)
    assert 0.5 < model.ballistic_deficit(TYPICAL) < 1
    assert model.ballistic_deficit(slow) > model.ballistic_deficit(TYPICAL)


def test_peak_rises_with_charge_and_is_held_at_the_swing():
    held = dataclasses.replace(TYPICAL, swing=0.2)
    small, large = model.peaks(held, [1000, 20000])
    assert small == pytest.approx(model.peaks(TYPICAL, [1000])[0], rel=1e-6)
    assert large == pytest.approx(0.2, rel=1e-6)


def test_a_step_too_long_for_the_fastest_constant_fails():
    with pytest.raises(ValueError):
        model.response(dataclasses.replace(TYPICAL, c_tail=4 * TYPICAL.g_f * 1e-11), [1000], 1e-7)


def test_the_tail_pole_is_its_capacitance_over_four_g_f():
    assert TYPICAL.tau_p == pytest.approx(40e-9)


def test_tail_coupling_raises_the_gain_of_large_pulses_more_than_of_small_ones():
    plain = dataclasses.replace(TYPICAL, c_couple=0.0)
    small, large = model.peaks(TYPICAL, [200, 2000]) / np.array([200, 2000])
    small_plain, large_plain = model.peaks(plain, [200, 2000]) / np.array([200, 2000])
    assert large / large_plain > small / small_plain > 1
    # the coupling fades as Mb turns off, so a steeper fade gives less
    fading = dataclasses.replace(TYPICAL, couple_exponent=1.0)
    assert model.peaks(fading, [2000])[0] < model.peaks(TYPICAL, [2000])[0]


def test_a_response_that_overflows_fails():
    # a charge so large that the input device's exponential overflows in the first steps
    with np.errstate(all="ignore"), pytest.raises(ValueError, match="diverges"):
        model.response(TYPICAL, [1e12], 2e-8)


def test_charge_for_peak_inverts_the_peak():
    volts = model.peaks(TYPICAL, [1234.0])[0]
    assert model.charge_for_peak(TYPICAL, volts) == pytest.approx(1234.0, rel=2e-3)
    assert model.charge_for_peak(TYPICAL, -0.002) == 0.0
    with pytest.raises(ValueError):
        model.charge_for_peak(TYPICAL, 5.0)


def test_time_over_threshold_of_an_integrator_discharged_at_constant_current():
    # an ideal amplifier whose pair always runs saturated: out falls at I_f / C_F
    saturated = pair(IDEAL, 1e-7, 2e-9)
    charge = 10000
    width, delay = model.time_over_threshold(saturated, [charge], 0.05, stop=4e-6, step=0.1e-9)
    peak = charge * Q_E / saturated.c_f
    assert width[0] == pytest.approx((peak - 0.05) * saturated.c_f / 2e-9, rel=0.03)
    assert 0 < delay[0] < 6e-9


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_white_parallel_noise_on_a_first_order_discharge():
    # Z = 1/(g_f + s C_F): the integral of |Z|^2 is 1/(4 g_f C_F)
    quiet = dataclasses.replace(pair(IDEAL, 1e-8, 1e-6), s_par_0=1e-26, s_par_slope=0.0,
                                s_white=1e-30, k_flicker=0.0)
    gain = model.peaks(quiet, [1000])[0] / 1000
    expected = math.sqrt(1e-26 / (4 * 1e-8 * quiet.c_f)) / gain
    assert model.enc(quiet, 0.0) == pytest.approx(expected, rel=0.02)


def test_enc_follows_leakage_and_detector_capacitance():
    assert model.enc(TYPICAL, 1e-8) > model.enc(TYPICAL, 0.0)
    doubled = dataclasses.replace(TYPICAL, s_par_0=4 * TYPICAL.s_par_0, s_par_slope=0.0, s_white=1e-30,
                                  k_flicker=0.0)
    single = dataclasses.replace(doubled, s_par_0=TYPICAL.s_par_0)
    assert model.enc(doubled, 0.0) == pytest.approx(2 * model.enc(single, 0.0), rel=1e-6)
    assert model.enc(TYPICAL.with_detector(100e-15), 1e-8) > model.enc(TYPICAL.with_detector(25e-15), 1e-8)


# ------------------------------------------------------------------------------
# Threshold and efficiency
# ------------------------------------------------------------------------------

def test_efficiency_is_half_at_the_threshold_and_moves_with_it():
    assert model.efficiency(1000, 1000, 50) == pytest.approx(0.5)
    assert model.efficiency(1000 + model.Z_99 * 50, 1000, 50) == pytest.approx(0.99, abs=1e-6)
    assert model.efficiency(1000, 1100, 50) < 0.5 < model.efficiency(1000, 900, 50)
    with pytest.raises(ValueError):
        model.efficiency(1000, 1000, 0)


def test_trimmed_residual_of_a_fine_even_trim_is_a_uniform_step():
    thresholds = np.arange(16) * 100.0 + 250
    mean, spread = model.trimmed_residual(thresholds, 150.0, 1000.0)
    assert spread == pytest.approx(100 / math.sqrt(12), rel=0.05)
    assert mean == pytest.approx(1000, abs=5)
    assert model.trimmed_residual(thresholds[::-1], 150.0, 1000.0) == pytest.approx((mean, spread))


def test_trimmed_residual_grows_when_the_range_is_too_short():
    short = np.arange(4) * 100.0 + 850
    _, spread = model.trimmed_residual(short, 300.0, 1000.0)
    assert spread > 100


def test_untrimmed_dispersion_adds_offsets_in_quadrature():
    gain = model.peaks(TYPICAL, [1000])[0] / 1000
    assert model.untrimmed_dispersion(TYPICAL) == pytest.approx(math.hypot(0.010, 0.003) / gain)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(TYPICAL, path)
    assert model.load(path) == TYPICAL


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("damage", ["text", "entry", "nan", "string", "codes", "extra"])
def test_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    model.save(TYPICAL, path)
    data = json.loads(path.read_text())
    if damage == "text":
        path.write_text(path.read_text()[:-20])
    else:
        if damage == "entry":
            del data["c_f"]
        elif damage == "nan":
            data["g_f"] = float("nan")
        elif damage == "string":
            data["a_0"] = "2800"
        elif damage == "codes":
            data["trip_v"] = data["trip_v"][:15]
        elif damage == "extra":
            data["c_x"] = 1e-12
        path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.load(path)


# ------------------------------------------------------------------------------
# Block-simulation fits
# ------------------------------------------------------------------------------

def synthetic_pair(frequency, g_f, c_tail, c_out_tail, c_couple):
    s = 2j * np.pi * frequency
    return (2 * g_f - s * c_couple) * (2 * g_f + s * c_out_tail) / (4 * g_f + s * c_tail)


def synthetic_channel(frequency, a_0, gbw, c_d, c_f, pair):
    """v_in and v_out for 1 A into `in`, from the node equation the fit assumes."""
    s = 2j * np.pi * frequency
    gain = a_0 / (1 + s * a_0 / (2 * np.pi * gbw))
    v_in = 1 / (s * c_d + s * c_f * (1 + gain) + pair * gain)
    return v_in, -gain * v_in


FREQUENCY = np.logspace(2, 9, 141)
PAIR = synthetic_pair(FREQUENCY, 2.6e-8, 5.6e-15, 1.4e-15, 0.62e-15)


def test_small_signal_fit_recovers_known_values():
    v_in, v_out = synthetic_channel(FREQUENCY, 2850, 2.1e8, 70e-15, 2.8e-15, PAIR)
    fit = model_bench.small_signal(FREQUENCY, v_in, v_out, 2.8e-15, PAIR)
    assert fit["a_0"] == pytest.approx(2850, rel=0.01)
    assert fit["gbw"] == pytest.approx(2.1e8, rel=0.01)
    assert fit["c_d"] == pytest.approx(70e-15, rel=0.002)


@pytest.mark.parametrize("c_out_tail, c_couple", [(1.4e-15, 0.62e-15), (0.62e-15, 1.4e-15)])
def test_pair_fit_recovers_known_values_in_both_orders(c_out_tail, c_couple):
    pair = synthetic_pair(FREQUENCY, 2.6e-8, 5.6e-15, c_out_tail, c_couple)
    fit = model_bench.fit_pair(FREQUENCY, pair + 2j * np.pi * FREQUENCY * 2.8e-15, 2.8e-15)
    assert fit["g_f"] == pytest.approx(2.6e-8, rel=0.01)
    assert fit["c_tail"] == pytest.approx(5.6e-15, rel=0.01)
    assert fit["c_out_tail"] == pytest.approx(c_out_tail, rel=0.01)
    assert fit["c_couple"] == pytest.approx(c_couple, rel=0.01)


def test_pair_fit_of_a_pair_that_pushes_charge_into_in_fails():
    # a real capacitor from the tail to in, the opposite sign of Mb's coupling
    pair = synthetic_pair(FREQUENCY, 2.6e-8, 5.6e-15, 1.4e-15, -2.0e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_pair(FREQUENCY, pair + 2j * np.pi * FREQUENCY * 2.8e-15, 2.8e-15)


def test_pair_fit_of_a_garbled_admittance_fails():
    noise = np.random.default_rng(7).normal(1.0, 0.3, FREQUENCY.size)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_pair(FREQUENCY, PAIR * noise, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_pair(FREQUENCY, -PAIR, 0.0)


def test_coupling_exponent_of_a_known_power_law_in_both_orders():
    current = np.geomspace(2e-7, 1e-12, 60)
    transcapacitance = 0.8e-15 * (current / 2e-9) ** 0.25
    assert model_bench.couple_exponent(current, transcapacitance, 2e-9) == pytest.approx(0.25, abs=1e-6)
    assert model_bench.couple_exponent(current[::-1], transcapacitance[::-1], 2e-9) == pytest.approx(0.25, abs=1e-6)
    # only the span from I_f/20 to I_f counts
    bent = np.where(current > 2e-9, 0.8e-15, transcapacitance)
    assert model_bench.couple_exponent(current, bent, 2e-9) == pytest.approx(0.25, abs=1e-6)


def test_coupling_exponent_without_enough_points_or_charge_fails():
    current = np.geomspace(2e-7, 1e-12, 60)
    with pytest.raises(model_bench.BenchError):
        model_bench.couple_exponent(current[:5], np.full(5, 1e-15), 2e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.couple_exponent(current, -0.8e-15 * (current / 2e-9) ** 0.25, 2e-9)


def test_input_noise_fit_recovers_known_densities():
    frequency = np.logspace(0, 9, 181)
    c_total = 73e-15
    density = 5e-27 + (2 * np.pi * frequency * c_total) ** 2 * (4e-16 + 3e-9 / frequency)
    s_par, white, flicker = model_bench.fit_input_noise(frequency, density, c_total)
    assert s_par == pytest.approx(5e-27, rel=1e-3)
    assert white == pytest.approx(4e-16, rel=1e-3)
    assert flicker == pytest.approx(3e-9, rel=1e-3)


def test_trip_point_from_a_falling_ramp():
    vth = np.linspace(1.1, 0.6, 501)
    hit = np.where(vth < 0.795, 1.8, 0.0)
    trip = model_bench.trip_point(vth, hit, 1.8)
    assert trip == pytest.approx(model_bench.VREF + model_bench.VTHOFF - 0.795, abs=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_point(vth, hit[::-1], 1.8)
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_point(vth, np.where((vth < 0.795) | (vth > 1.0), 1.8, 0.0), 1.8)


def test_fall_slope_of_a_linear_discharge():
    time = np.linspace(0, 4e-6, 4001)
    out = np.where(time < 1e-6, 0.0, np.clip(0.5 - (time - 1.05e-6) * 0.7e6, 0, 0.5))
    out[(time >= 1e-6) & (time < 1.05e-6)] = 0.5
    assert model_bench.fall_slope(time, out, 0.9e-6, 4e-6) == pytest.approx(0.7e6, rel=0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.fall_slope(time, np.where(time < 1e-6, 0.0, 0.5), 0.9e-6, 4e-6)


def test_gain_error_is_symmetric_and_needs_a_positive_gain():
    assert model_bench.gain_error_pct(52.5, 50.0) == pytest.approx(5.0)
    assert model_bench.gain_error_pct(47.5, 50.0) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        model_bench.gain_error_pct(50.0, 0.0)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_core_devices_of_a_flat_core():
    mim, wiring, inputs, fingers = model_bench.core_devices(CASES / "model_netlist.spice")
    assert mim == {"l": "1", "w": "1"}
    assert wiring == pytest.approx(2e-16)
    assert inputs == ["m.xchannel.xcore.x1.msky130_fd_pr__pfet_01v8",
                      "m.xchannel.xcore.x2.msky130_fd_pr__pfet_01v8"]
    assert fingers == [(["in", "vref", "xchannel.xcore.tail", "vss"], {"w": "0.5", "l": "1"}),
                       (["xchannel.xcore.tail", "vref", "in", "vss"], {"w": "0.5", "l": "1"})]


def test_core_devices_of_a_hierarchical_core():
    mim, wiring, inputs, fingers = model_bench.core_devices(CASES / "model_netlist_hierarchy.spice")
    assert mim == {"w": "1", "l": "1"}
    assert wiring == pytest.approx(0.2e-15)
    assert inputs == ["m.xchannel.xcore.xcsa.xm1a.msky130_fd_pr__pfet_01v8"]
    assert fingers == [(["in", "vref", "xchannel.xcore.xfeedback.tail", "vss"], {"w": "1", "l": "1"})]


def test_core_without_its_pair_device_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "model_netlist.spice").read_text()
                       .replace(" vref tail ", " vbias tail ").replace(" vref in ", " vbias in "))
    with pytest.raises(model_bench.BenchError):
        model_bench.core_devices(netlist)


def test_core_without_its_feedback_capacitor_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.core_devices(CASES / "model_netlist_no_mim.spice")
