# ==============================================================================
# test_behaviour.py  behaviour searches, waveforms and report
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from catchpulse import behaviour, threshold

CASES = Path(__file__).resolve().parent / "cases"

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------


def test_bisect_bracket_closes_on_a_known_crossing():
    calls = []

    def turned(value):
        calls.append(value)
        return value >= 0.37

    low, high = behaviour.bisect_bracket(turned, 0.0, 1.0, 10)
    assert low < 0.37 <= high
    assert high - low == pytest.approx(1 / 1024)
    assert len(calls) == 12


def test_bisect_bracket_fails_without_a_crossing():
    with pytest.raises(behaviour.SearchError, match="top of the bracket"):
        behaviour.bisect_bracket(lambda value: False, 0.0, 1.0, 10)
    with pytest.raises(behaviour.SearchError, match="bottom of the bracket"):
        behaviour.bisect_bracket(lambda value: True, 0.0, 1.0, 10)
    with pytest.raises(behaviour.SearchError, match="empty"):
        behaviour.bisect_bracket(lambda value: value > 0.5, 1.0, 0.0, 10)


@pytest.mark.parametrize("crossing, bracket", [
    (3.5e-9, (1e-9, 1e-8)),
    (5e-12, (0.0, 1e-11)),
    (1e-8, (1e-9, 1e-8)),
])
def test_decade_bracket(crossing, bracket):
    levels = (1e-11, 1e-10, 1e-9, 1e-8, 1e-7)
    assert behaviour.decade_bracket(lambda value: value >= crossing, levels) == bracket


def test_decade_bracket_fails():
    with pytest.raises(behaviour.SearchError, match="no change up to"):
        behaviour.decade_bracket(lambda value: value > 1, (1e-9, 1e-8))
    with pytest.raises(behaviour.SearchError, match="increasing"):
        behaviour.decade_bracket(lambda value: True, (1e-8, 1e-9))


class FakeBench:
    """Leakage steps fire from `fires_from`, double pulses resolve from `resolved_from`."""

    def __init__(self, fires_from=0.4e-9, resolved_from=2.3e-6, alone_edges=1):
        self.fires_from, self.resolved_from, self.alone_edges = fires_from, resolved_from, alone_edges
        self.absorbed = {}
        self.runs = 0

    def leakage_step(self, current):
        self.runs += 1
        if current >= self.fires_from:
            return True
        self.absorbed[current] = current * 1e7
        return False

    def double_pulse(self, delay, second_charge=behaviour.SECOND_CHARGE_E):
        self.runs += 1
        return np.array([behaviour.SETTLED_AT + 10e-9] * self.alone_edges)

    def resolved(self, delay):
        self.runs += 1
        return delay >= self.resolved_from


def test_leakage_search_brackets_the_first_false_hit():
    figures = behaviour.leakage(FakeBench(fires_from=0.4e-9))
    assert figures["absorbed_low_na"] < 0.4 <= figures["absorbed_high_na"]
    assert figures["absorbed_high_na"] - figures["absorbed_low_na"] == pytest.approx(0.9 / 2 ** behaviour.LEAK_STEPS)
    assert figures["absorbed_na"] == pytest.approx(0.4, abs=1 / 2 ** behaviour.LEAK_STEPS)
    assert figures["low_excursion_mv"] == pytest.approx(figures["absorbed_low_na"] * 1e-9 * 1e7 * 1e3)


def test_leakage_search_fails_when_nothing_fires():
    with pytest.raises(behaviour.SearchError):
        behaviour.leakage(FakeBench(fires_from=1.0))


def test_resolution_search_brackets_the_delay():
    figures = behaviour.resolution(FakeBench(resolved_from=2.3e-6))
    assert figures["resolution_low_us"] < 2.3 <= figures["resolution_high_us"]
    step = (behaviour.DELAY_HIGH - behaviour.DELAY_LOW) * 1e6 / 2 ** behaviour.DELAY_STEPS
    assert figures["resolution_high_us"] - figures["resolution_low_us"] == pytest.approx(step)


def test_resolution_search_fails():
    with pytest.raises(behaviour.SearchError, match="top of the bracket"):
        behaviour.resolution(FakeBench(resolved_from=1.0))
    with pytest.raises(behaviour.SearchError, match="bottom of the bracket"):
        behaviour.resolution(FakeBench(resolved_from=0.0))
    with pytest.raises(ValueError, match="gives 2 rising edges"):
        behaviour.resolution(FakeBench(alone_edges=2))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

STEP_AT = 20e-6


def bump(time, at, height, width):
    return height * np.exp(-((time - at) / width) ** 2)


def record(dip=-0.050, rise=0.030):
    time = np.linspace(0, 60e-6, 6001)
    out = 0.8 + bump(time, 25e-6, rise, 1e-6) + bump(time, 35e-6, dip, 1e-6)
    return time, out


def test_excursion_keeps_the_larger_departure_and_its_sign():
    time, out = record(dip=-0.050, rise=0.030)
    baseline = behaviour.settled_baseline(time, out, STEP_AT)
    assert baseline == pytest.approx(0.8, abs=1e-9)
    assert behaviour.excursion(time, out, STEP_AT, baseline) == pytest.approx(-0.050, abs=1e-6)
    time, out = record(dip=-0.030, rise=0.050)
    assert behaviour.excursion(time, out, STEP_AT, 0.8) == pytest.approx(0.050, abs=1e-6)


def test_excursion_ignores_what_comes_before_the_step():
    time, out = record(dip=-0.010, rise=0.020)
    out = out + bump(time, 10e-6, 0.3, 0.1e-6)
    assert behaviour.excursion(time, out, STEP_AT, 0.8) == pytest.approx(0.020, abs=1e-6)


def test_settled_baseline_fails_on_a_moving_baseline():
    time = np.linspace(0, 40e-6, 4001)
    out = 0.8 + 1e3 * time
    with pytest.raises(ValueError, match="has not settled"):
        behaviour.settled_baseline(time, out, STEP_AT)
    with pytest.raises(ValueError, match="fewer than 2 samples"):
        behaviour.settled_baseline(time[:3], out[:3], STEP_AT)


def test_end_offset():
    time = np.linspace(0, 100e-6, 10001)
    out = 0.8 + 0.004 * np.exp(-time / 10e-6) - 0.002 * (time > 97e-6)
    assert behaviour.end_offset(time, out, 0.8) == pytest.approx(-0.002, abs=1e-6)


def square(time, edges, width=1e-6, high=1.8):
    hit = np.zeros_like(time)
    for edge in edges:
        hit[(time >= edge) & (time < edge + width)] = high
    return hit


def test_edges_after_counts_each_rise():
    time = np.linspace(0, 60e-6, 60001)
    edges = behaviour.edges_after(time, square(time, [22e-6, 30e-6]), 1.8, STEP_AT)
    assert edges == pytest.approx([22e-6, 30e-6], abs=2e-9)
    assert len(behaviour.edges_after(time, square(time, []), 1.8, STEP_AT)) == 0
    with pytest.raises(ValueError, match="before the stimulus"):
        behaviour.edges_after(time, square(time, [10e-6, 30e-6]), 1.8, STEP_AT)


def test_pulse_gain():
    time = np.linspace(0, 30e-6, 30001)
    start = behaviour.SETTLED_AT
    after = np.clip(time - start, 0, None)
    out = 0.8 + 0.05 * (after / 50e-9) * np.exp(1 - after / 50e-9)
    assert behaviour.pulse_gain(time, out, start, 1000) == pytest.approx(50e-6, rel=1e-3)


# A 0.5 V pulse falls at 1 V/us through the baseline 0.5 us after its start,
# then dips along straight lines, so every crossing is exact.
PULSE_AT = 20e-6
CROSSING = PULSE_AT + 0.5e-6


def dipped(dips, tail=0.0, span=30e-6):
    """Pulse on a 0.8 V baseline with dips (depth, fall, rise) after its return through the baseline."""
    time = np.arange(0, PULSE_AT + span + 0.5e-9, 1e-9)
    corners = [(0.0, 0.0), (PULSE_AT, 0.0), (PULSE_AT + 1e-9, 0.5), (CROSSING, 0.0)]
    at = CROSSING
    for depth, fall, rise in dips:
        corners += [(at + fall, depth), (at + fall + rise, 0.0)]
        at += fall + rise
    corners.append((time[-1], 0.0))
    points, values = zip(*corners)
    out = 0.8 + np.interp(time, points, values)
    out += tail * (time > CROSSING) * np.exp(-(time - CROSSING) / 100e-6)
    return time, out


def test_undershoot_of_a_known_dip():
    time, out = dipped([(-0.040, 0.1e-6, 0.3e-6)])
    depth, deepest, crossing, recovered = behaviour.undershoot(time, out, PULSE_AT, 0.8, tolerance=0.004)
    assert depth == pytest.approx(-0.040, abs=1e-6)
    assert deepest == pytest.approx(CROSSING + 0.1e-6, abs=2e-9)
    assert crossing == pytest.approx(CROSSING, abs=1e-10)
    # back within 4 mV at 0.9 of the rise
    assert recovered - crossing == pytest.approx(0.1e-6 + 0.9 * 0.3e-6, abs=2e-9)


def test_undershoot_keeps_the_deeper_of_two_dips_in_either_order():
    time, out = dipped([(-0.030, 0.1e-6, 0.2e-6), (-0.050, 0.1e-6, 0.2e-6)])
    depth, deepest, _, recovered = behaviour.undershoot(time, out, PULSE_AT, 0.8, tolerance=0.005)
    assert depth == pytest.approx(-0.050, abs=1e-6)
    assert deepest == pytest.approx(CROSSING + 0.4e-6, abs=2e-9)
    assert recovered == pytest.approx(CROSSING + 0.4e-6 + 0.9 * 0.2e-6, abs=2e-9)

    time, out = dipped([(-0.050, 0.1e-6, 0.2e-6), (-0.030, 0.1e-6, 0.2e-6)])
    depth, deepest, _, recovered = behaviour.undershoot(time, out, PULSE_AT, 0.8, tolerance=0.005)
    assert depth == pytest.approx(-0.050, abs=1e-6)
    assert deepest == pytest.approx(CROSSING + 0.1e-6, abs=2e-9)
    # the later, shallower dip still ends the undershoot
    assert recovered == pytest.approx(CROSSING + 0.4e-6 + 0.2e-6 * 25 / 30, abs=2e-9)


def test_undershoot_ends_when_the_slow_tail_is_inside_the_tolerance():
    time, out = dipped([(-0.040, 0.1e-6, 0.3e-6)], tail=-0.002)
    _, _, crossing, recovered = behaviour.undershoot(time, out, PULSE_AT, 0.8, tolerance=0.004)
    assert recovered - crossing == pytest.approx(0.1e-6 + 0.3e-6 * 38 / 40, abs=2e-9)
    with pytest.raises(ValueError, match="too short"):
        behaviour.undershoot(time, out, PULSE_AT, 0.8, tolerance=0.001)


def test_undershoot_fails_without_one():
    time = np.linspace(0, 40e-6, 40001)
    after = np.clip(time - PULSE_AT, 0, None)
    settling = 0.8 + 0.5 * (time >= PULSE_AT) * np.exp(-after / 1e-6)
    with pytest.raises(ValueError, match="does not return below its baseline"):
        behaviour.undershoot(time, settling, PULSE_AT, 0.8)
    with pytest.raises(ValueError, match="no pulse"):
        behaviour.undershoot(time, np.full_like(time, 0.8), PULSE_AT, 0.8)
    with pytest.raises(ValueError, match="one value a time"):
        behaviour.undershoot(time, settling[:-1], PULSE_AT, 0.8)
    with pytest.raises(ValueError, match="fewer than 3 samples"):
        behaviour.undershoot(time, settling, time[-1], 0.8)


class FakeUndershootBench:
    """A 40 mV dip at 50 uV/e-, whose second-pulse threshold falls from 1800 e- at the dip to 1000 e- later."""

    def __init__(self):
        self.runs = 0
        self.delays = set()

    def gain(self):
        return 50e-6

    def large_pulse(self):
        time, out = dipped([(-0.040, 0.1e-6, 0.3e-6)], span=40e-6)
        shift = behaviour.SETTLED_AT - PULSE_AT
        return time + shift, out, 0.8

    def second_fires(self, delay, charge):
        self.runs += 1
        self.delays.add(round(delay * 1e9))
        deepest = CROSSING - PULSE_AT + 0.1e-6
        return charge >= (1800 if abs(delay - deepest) < 1e-9 else 1000)


def test_undershoot_search_on_a_known_dip():
    bench = FakeUndershootBench()
    figures = behaviour.undershoot_search(bench)
    assert figures["undershoot_mv"] == pytest.approx(-40, abs=1e-3)
    assert figures["undershoot_e"] == pytest.approx(-800, abs=0.1)
    assert figures["crossing_us"] == pytest.approx(0.5, abs=1e-3)
    assert figures["deepest_us"] == pytest.approx(0.6, abs=2e-3)
    assert figures["duration_us"] == pytest.approx(0.1 + 0.3 * (1 - behaviour.UNDERSHOOT_TOLERANCE / 0.040), abs=2e-3)
    assert figures["tail_mv"] == pytest.approx(0, abs=1e-6)
    step = (behaviour.SECOND_HIGH_E - behaviour.SECOND_LOW_E) / 2 ** behaviour.SECOND_STEPS
    assert figures["deepest_threshold_e"] == pytest.approx(1800, abs=step / 2)
    assert figures["recovered_threshold_e"] == pytest.approx(1000, abs=step / 2)
    assert bench.delays == {600, round((figures["crossing_us"] + figures["duration_us"]) * 1e3)}
    assert figures["runs"] == bench.runs == 2 * (behaviour.SECOND_STEPS + 2)


@pytest.mark.parametrize("edges, resolved", [
    ([20.01e-6], False),
    ([20.01e-6, 25.01e-6], True),
])
def test_is_resolved(edges, resolved):
    assert behaviour.is_resolved(np.array(edges), 25e-6) is resolved


@pytest.mark.parametrize("edges, message", [
    ([], "no hit"),
    ([20.01e-6, 22e-6], "before the second pulse"),
    ([20.01e-6, 25.01e-6, 27e-6], "3 times"),
])
def test_is_resolved_fails(edges, message):
    with pytest.raises(ValueError, match=message):
        behaviour.is_resolved(np.array(edges), 25e-6)


# ------------------------------------------------------------------------------
# Searches on the stand-in channel
# ------------------------------------------------------------------------------

# The stand-in integrator decays in 1 us behind a 100 ns low-pass, which keeps
# 1.111 of the exponential, so hit falls ln(1.111 V / 38.6 mV) = 3.36 us after
# a 20000 e- pulse of 50 uV/e-.
STANDIN_RELEASE = 3.36e-6


def standin_settings(folder):
    return threshold.Settings(header=CASES / "threshold_header.sp", netlist=CASES / "threshold_netlist.sp",
                              folder=folder, vdd=1.8, seed=11, channel=CASES / "threshold_channel.sp",
                              cell_library=CASES / "threshold_cells.sp", vthoff=0.0386)


@pytest.fixture
def standin(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    settings = standin_settings(tmp_path)
    spice = behaviour.open_channel(settings)
    yield behaviour.Bench(spice, settings)
    spice.close()


def test_standin_resolution(standin):
    figures = behaviour.resolution(standin)
    assert figures["resolution_low_us"] < STANDIN_RELEASE * 1e6 + 0.05
    assert figures["resolution_high_us"] > STANDIN_RELEASE * 1e6 - 0.05
    assert figures["resolution_high_us"] - figures["resolution_low_us"] < 0.2


def test_standin_supply_step_leaves_out_alone(standin):
    # The stand-in amplifier does not see its supply, so only the gain is known.
    figures = behaviour.supply(standin)
    assert figures["gain_uv_per_e"] == pytest.approx(1.602176634e-19 / 3.2e-15 * 1e6, rel=0.01)
    for name in ("up", "down"):
        assert abs(figures[f"{name}_excursion_mv"]) < 0.1
        assert figures[f"{name}_hits"] == 0


def test_standin_without_an_undershoot_fails(standin):
    # The stand-in decays exponentially, so out never falls below its baseline.
    with pytest.raises(ValueError, match="does not return below its baseline"):
        behaviour.undershoot_search(standin)


def test_standin_leakage_step_that_does_not_return_fails(standin):
    # 312.5 MOhm across the feedback capacitor holds out 31 mV up for 100 pA.
    assert standin.leakage_step(10e-12) is False
    assert standin.absorbed[10e-12] == pytest.approx(3.125e-3, rel=0.02)
    with pytest.raises(behaviour.SearchError, match="still"):
        standin.leakage_step(100e-12)
    assert standin.leakage_step(1e-9) is True


# ------------------------------------------------------------------------------
# Records and report
# ------------------------------------------------------------------------------

LOGS = {"threshold": "behaviour_threshold.log", "supply_step": "behaviour_supply_step.log",
        "leakage_step": "behaviour_leakage_step.log", "double_pulse": "behaviour_double_pulse.log",
        "undershoot": "behaviour_undershoot.log"}


def write_results(folder, skip=None, garbled=None, garbled_log="behaviour_garbled.log",
                  cells="behaviour_cells_extracted.spice"):
    """A results tree of every planned run, made of the logs in tests/cases."""
    for plan in behaviour.PLANS:
        for corner in plan.corners:
            for leakage in plan.leakages:
                if (plan.bench, corner, leakage) == skip:
                    continue
                run = folder / plan.bench / "spec" / plan.bench / f"{corner}_ileak_{leakage!r}"
                run.mkdir(parents=True)
                (run / "header.spice").write_text(f"* {corner} ileak={leakage!r}\n.temp 27\n")
                shutil.copy(CASES / cells, run / "cells.spice")
                log = garbled_log if (plan.bench, corner, leakage) == garbled else LOGS[plan.bench]
                shutil.copy(CASES / log, run / "command.log")


def test_report_writes_every_table(tmp_path):
    write_results(tmp_path / "results")
    document = behaviour.report("abc1234", "make behaviour", tmp_path / "results", tmp_path / "behaviour.rst")
    text = document.read_text()
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by catchpulse/behaviour.py")
    assert "``make behaviour`` on revision abc1234" in text
    assert "which is\nthe extracted core, discriminator, trim DAC and injection block." in text
    assert "vref + 33 mV" in text
    for title in ("1. Charge threshold", "2. Supply step", "3. Leakage step", "4. Double-pulse resolution",
                  "5. Undershoot after a large pulse"):
        assert title in lines
    assert sum(line.startswith("ss_cold ") for line in lines) == 1 + 2 + 1 + 2 + 2
    assert any(line.split()[:3] == ["tt", "988", "988"] for line in lines)
    assert "0.434 to 0.441" in text
    assert "1.56 to 1.76" in text
    assert "+87.05" in text and "-81.70" in text and "1 edge" in text
    assert "within 3.3 mV of the baseline" in text
    assert any(line.split() == ["ff_hot", "10", "nA", "48.7", "-39.2", "-806", "1.775", "0.377", "-0.87"]
               for line in lines)
    # lone 988 e- from Table 1, 1652 e- at the deepest, 973 e- at 1.646 + 0.377 us
    assert any(line.split() == ["ff_hot", "0", "nA", "988", "1652", "+664", "2.023", "973"]
               for line in lines)


def test_report_names_schematic_blocks_and_a_dirty_tree(tmp_path):
    write_results(tmp_path / "results", cells="behaviour_cells.spice")
    document = behaviour.report("abc1234-dirty", "make behaviour", tmp_path / "results", tmp_path / "behaviour.rst")
    text = document.read_text()
    assert ("the extracted core, while the discriminator, trim DAC and injection block are schematics"
            in text.replace("\n", " "))
    assert "on the working tree based on revision abc1234, with uncommitted changes" in text.replace("\n", " ")


@pytest.mark.parametrize("log, message", [
    ("behaviour_undershoot_sign.log", "not below the baseline"),
    ("behaviour_undershoot_missing.log", "duration_us missing"),
    ("behaviour_undershoot_garbled.log", "line 3 holds no number"),
])
def test_report_fails_on_a_bad_undershoot_record(tmp_path, log, message):
    write_results(tmp_path / "results", garbled=("undershoot", "ss_hot", 1e-8), garbled_log=log)
    with pytest.raises(behaviour.RecordError, match=message):
        behaviour.report("abc1234", "make behaviour", tmp_path / "results", tmp_path / "behaviour.rst")
    assert not (tmp_path / "behaviour.rst").exists()


def test_report_fails_on_a_missing_run(tmp_path):
    write_results(tmp_path / "results", skip=("double_pulse", "ff_hot", 0.0))
    with pytest.raises(behaviour.RecordError, match="no run at ff_hot ileak=0"):
        behaviour.report("abc1234", "make behaviour", tmp_path / "results", tmp_path / "behaviour.rst")
    assert not (tmp_path / "behaviour.rst").exists()


def test_report_fails_on_a_garbled_record(tmp_path, capsys):
    write_results(tmp_path / "results", garbled=("supply_step", "tt", 1e-8))
    assert behaviour.main(["report", "--revision", "abc1234", "--command", "make behaviour",
                           "--results", str(tmp_path / "results"), "--document", str(tmp_path / "b.rst")]) == 1
    assert "line 3 holds no number" in capsys.readouterr().err
    assert not (tmp_path / "b.rst").exists()


def test_report_fails_on_a_missing_bench(tmp_path):
    write_results(tmp_path / "results")
    shutil.rmtree(tmp_path / "results" / "leakage_step")
    with pytest.raises(behaviour.RecordError, match="no runs of leakage_step"):
        behaviour.report("abc1234", "make behaviour", tmp_path / "results", tmp_path / "behaviour.rst")


def test_read_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("runs = 11\nresolution_us = 1.5\n")
    assert behaviour.read_figures(path, ("resolution_us", "runs")) == {"resolution_us": 1.5, "runs": 11}
    for text, message in [("runs = 11\n", "resolution_us missing"),
                          ("runs = 11\nruns = 12\nresolution_us = 1\n", "given twice"),
                          ("runs = 11\nresolution_us = nan\n", "not finite"),
                          ("runs = 11\nresolution_us = 1\nbehaviour: failed\n", "line 3 is not one of")]:
        path.write_text(text)
        with pytest.raises(behaviour.RecordError, match=message):
            behaviour.read_figures(path, ("resolution_us", "runs"))
    with pytest.raises(behaviour.RecordError, match="no such file"):
        behaviour.read_figures(tmp_path / "absent.log", ("runs",))


def test_run_place_and_sources(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_hot ileak=1e-08\n")
    assert behaviour.run_place(tmp_path) == ("ss_hot", 1e-8)
    (tmp_path / "header.spice").write_text(".temp 27\n")
    with pytest.raises(behaviour.RecordError, match="first line"):
        behaviour.run_place(tmp_path)
    shutil.copy(CASES / "behaviour_cells.spice", tmp_path / "cells.spice")
    assert behaviour.run_sources(tmp_path) == {"core": "extracted", "discriminator": "schematic",
                                               "trim_dac": "schematic", "inject": "schematic"}
    shutil.copy(CASES / "behaviour_cells_extracted.spice", tmp_path / "cells.spice")
    assert set(behaviour.run_sources(tmp_path).values()) == {"extracted"}


def test_check_bracket():
    behaviour.check_bracket({"x": 1.5, "low": 1.0, "high": 2.0}, "x", "low", "high", "here")
    with pytest.raises(behaviour.RecordError, match="not inside its bracket"):
        behaviour.check_bracket({"x": 2.5, "low": 1.0, "high": 2.0}, "x", "low", "high", "here")
    with pytest.raises(behaviour.RecordError, match="not inside its bracket"):
        behaviour.check_bracket({"x": 1.5, "low": 2.0, "high": 1.0}, "x", "low", "high", "here")


def test_plan_lines():
    lines = behaviour.plan_lines()
    assert "threshold tt,ss_hot,ss_cold,ff_cold,ff_hot 0,1e-08" in lines
    assert "leakage_step tt,ss_hot,ff_cold 0" in lines
    assert "undershoot tt,ss_hot,ss_cold,ff_cold,ff_hot 0,1e-08" in lines
    assert [line.split()[0] for line in lines] == [plan.bench for plan in behaviour.PLANS]
