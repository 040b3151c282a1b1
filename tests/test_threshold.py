# ==============================================================================
# test_threshold.py  threshold search driver on stand-in circuits
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from catchpulse import threshold

CASES = Path(__file__).resolve().parent / "cases"

# Stand-in channel: 3.2 fF integrator, 100 ns low-pass ahead of the comparator,
# 3.75 mV a trim code. A 1 us decay through 100 ns keeps 0.7743 of the peak.
STANDIN_VTHOFF = 0.0386
STANDIN_STEP_V = 3.75e-3
STANDIN_ATTENUATION = 0.7743

# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------


def test_check_code():
    assert threshold.check_code(0) == 0
    assert threshold.check_code(15) == 15
    for code in (-1, 16):
        with pytest.raises(ValueError, match="outside 0 to 15"):
            threshold.check_code(code)


@pytest.mark.parametrize("values, chosen", [
    ({7: 980.0, 8: 1030.0, 9: 1110.0}, 7),
    ({7: 890.0, 8: 970.0, 9: 1020.0}, 9),
    ({7: 1030.0, 8: 980.0, 9: 890.0}, 8),
    ({7: 1110.0, 8: 1030.0, 9: 990.0}, 9),
    ({7: 990.0, 8: 1010.0}, 7),
    ({8: 1010.0, 7: 990.0}, 7),
])
def test_nearest_code(values, chosen):
    assert threshold.nearest_code(values, 1000) == chosen


def test_nearest_code_empty():
    with pytest.raises(ValueError):
        threshold.nearest_code({}, 1000)


@pytest.mark.parametrize("target, chosen", [
    (500.0, 0), (812.0, 4), (838.0, 5), (1000.0, 8), (1210.0, 12), (1225.0, 12), (1240.0, 13), (2000.0, 15),
])
def test_nearest_monotonic(target, chosen):
    # 50 e- a code from 600 e-, the lower code on a tie
    calls = []

    def value(code):
        calls.append(code)
        return 600.0 + 50.0 * code

    found = threshold.nearest_monotonic(value, target)
    assert found == min(range(16), key=lambda code: (abs(600.0 + 50.0 * code - target), code))
    assert found == chosen
    assert len(calls) == len(set(calls)) <= 6


def test_nearest_monotonic_uneven_steps():
    # A wide step between codes 9 and 10: the bisection still lands on the nearer end.
    steps = [600.0 + 50.0 * code + (300.0 if code >= 10 else 0.0) for code in range(16)]
    assert threshold.nearest_monotonic(lambda code: steps[code], 1250.0) == 10
    assert threshold.nearest_monotonic(lambda code: steps[code], 1200.0) == 9


def test_nearest_monotonic_needs_a_rising_value():
    with pytest.raises(ValueError, match="not above"):
        threshold.nearest_monotonic(lambda code: 1000.0 - code, 990.0)


def test_neighbours():
    assert threshold.neighbours(8) == [7, 8, 9]
    assert threshold.neighbours(0) == [0, 1, 2]
    assert threshold.neighbours(15) == [13, 14, 15]


class FakeChannel:
    """DC thresholds linear in the code; pulses need `excess` e- more."""

    def __init__(self, offset_e, step_e=75.0, excess=150.0, drift=0.0, injection_scale=1.0):
        self.offset_e, self.step_e, self.excess, self.drift = offset_e, step_e, excess, drift
        self.injection_scale = injection_scale
        self.pulsed = []
        self.injected = []
        self.decided = []
        self.dc_calls = 0
        self.dc_codes = []

    def gain(self):
        return 50e-6

    def dc_threshold(self, code):
        self.dc_calls += 1
        moved = self.drift if code in self.dc_codes else 0.0
        self.dc_codes.append(code)
        return (850 + self.offset_e + (code - 8) * self.step_e) * 50e-6 + moved

    def pulse_threshold(self, code):
        self.pulsed.append(code)
        return 850 + self.offset_e + (code - 8) * self.step_e + self.excess

    def injection_threshold(self, code):
        # An injected electron moves the output by injection_scale detector electrons.
        self.injected.append(code)
        return (850 + self.offset_e + (code - 8) * self.step_e + self.excess) / self.injection_scale

    def wrong_decisions(self, code):
        self.decided.append(code)
        trip = 850 + self.offset_e + (code - 8) * self.step_e + self.excess
        return sum((charge > trip) != (charge > 1000) for charge in threshold.DECISION_CHARGES_E)


@pytest.mark.parametrize("offset_e, code", [
    (0.0, 8), (30.0, 8), (40.0, 7), (-40.0, 9), (160.0, 6), (-160.0, 10), (-700.0, 15), (700.0, 0),
])
def test_search_picks_code_nearest_on_pulses(offset_e, code):
    channel = FakeChannel(offset_e)
    found = threshold.search(channel)
    expected = 850 + offset_e + (code - 8) * 75 + 150
    assert found["trim_code"] == code
    assert found["trimmed_e"] == pytest.approx(expected)
    assert found["untrimmed_e"] == pytest.approx(1000 + offset_e)
    assert found["pulse_excess_e"] == pytest.approx(150)
    assert found["gain_uv_per_e"] == pytest.approx(50)
    assert channel.pulsed[0] == 8 and len(channel.pulsed) == len(set(channel.pulsed)) <= 4
    assert channel.decided == [code]
    assert found["wrong_decisions"] == 0
    assert found["injection_code"] == code
    assert found["trimmed_injection_e"] == pytest.approx(expected)
    assert len(channel.injected) == len(set(channel.injected)) == 3


@pytest.mark.parametrize("scale, code", [(1 / 0.9, 9), (1 / 1.1, 7)])
def test_search_equalises_by_injection(scale, code):
    # An injected pulse worth 10 % more (or less) than its nominal charge reads
    # the thresholds 10 % low (or high), so injection picks the code above (or below).
    found = threshold.search(FakeChannel(0.0, injection_scale=scale))
    assert found["trim_code"] == 8
    assert found["injection_code"] == code
    assert found["trimmed_injection_e"] == pytest.approx(1000 + (code - 8) * 75)
    assert found["injected_threshold_e"] == pytest.approx((1000 + (code - 8) * 75) / scale)


def test_search_corrects_for_the_pulse_excess():
    # Without the excess the DC-nearest code would be 10, two steps high on pulses.
    channel = FakeChannel(0.0, excess=160.0)
    found = threshold.search(channel)
    assert found["trim_code"] == 8
    assert 10 not in channel.pulsed


def test_search_reports_wrong_decisions_at_the_chosen_code():
    # A step of 450 e- leaves the nearest code 225 e- off, past the 800 e- pulse.
    found = threshold.search(FakeChannel(-225.0, step_e=450.0))
    assert found["trimmed_e"] == pytest.approx(775)
    assert found["wrong_decisions"] == 1


def test_search_fails_when_the_middle_code_moves():
    with pytest.raises(threshold.NgspiceError, match="moved"):
        threshold.search(FakeChannel(0.0, drift=0.3e-3))
    assert threshold.search(FakeChannel(0.0, drift=0.1e-3))["trim_code"] == 8


# ------------------------------------------------------------------------------
# ngspice answers
# ------------------------------------------------------------------------------


def test_reply_values_parsed():
    reply = [
        "ngspice 12 -> print out_base out_peak",
        "out_base = 7.967611000000e-01",
        "out_peak = 8.158105000000e-01",
    ]
    assert threshold.reply_values(reply, ["out_base", "out_peak"]) == {"out_base": 0.7967611, "out_peak": 0.8158105}


@pytest.mark.parametrize("reply, message", [
    (["ngspice 12 -> print out_base out_peak", "out_base = 7.96e-01"], "no value for out_peak"),
    (["out_base = 7.96e-01", "out_peak = 8.1O5e-01"], "not a number"),
    (["out_base = 7.96e-01", "out_peak = nan"], "not a finite number"),
    (["out_base = 7.96e-01", "out_peak 8.1e-01"], "no value for out_peak"),
    (["Error: measure  out_peak  when(WHEN) : out of interval", " meas tran out_peak max v(out) failed!",
      "out_base = 7.96e-01", "out_peak = 8.1e-01"], "out of interval"),
    (["Warning from checkvalid: vector out_peak is not available or has zero length.", "out_base = 7.96e-01"],
     "not available"),
    (["bogus: no such command available in ngspice"], "no such command"),
    (["Warning: No circuit loaded!", "    Command 'alterparam' ignored"], "No circuit"),
    (["doAnalyses: TRAN:  Timestep too small; time = 2e-06", "tran simulation(s) aborted"], "Timestep"),
])
def test_reply_values_garbled(reply, message):
    with pytest.raises(threshold.NgspiceError, match=message):
        threshold.reply_values(reply, ["out_base", "out_peak"])


def test_prompt_lines_are_not_answers():
    with pytest.raises(threshold.NgspiceError, match="no value"):
        threshold.reply_values(["ngspice 3 -> let out_base = 1"], ["out_base"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def test_channel_copy_leaves_netlist_blocks_out():
    text = threshold.channel_copy(CASES / "threshold_channel.sp", CASES / "threshold_netlist.sp")
    lines = text.splitlines()
    assert "* defined by the netlist: .include threshold_blocks.sp" in lines
    assert f'.include "{(CASES / "threshold_extra.sp").resolve()}"' in lines
    assert not any(line.startswith(".include threshold_blocks") for line in lines)
    assert any(line.startswith(".subckt channel in out hit vref vth") for line in lines)


def test_channel_copy_rejects(tmp_path):
    missing = tmp_path / "channel.sp"
    missing.write_text(".include nowhere.sp\n.subckt channel a b\n.ends\n")
    with pytest.raises(FileNotFoundError, match="nowhere.sp"):
        threshold.channel_copy(missing, CASES / "threshold_netlist.sp")
    other = tmp_path / "other.sp"
    other.write_text(".subckt something a b\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt channel"):
        threshold.channel_copy(other, CASES / "threshold_netlist.sp")
    kit = tmp_path / "kit.sp"
    kit.write_text(f".lib {tmp_path}/nokit/libs.tech/combined/models.lib.spice tt\n.subckt channel a b\n.ends\n")
    assert threshold.channel_copy(kit, CASES / "threshold_netlist.sp").startswith("* left to the header")
    with pytest.raises(FileNotFoundError):
        threshold.channel_copy(tmp_path / "absent.sp", CASES / "threshold_netlist.sp")


def test_deck_text():
    settings = threshold.Settings(header=Path("/h.spice"), netlist=Path("/n.spice"), folder=Path("/f"),
                                  vdd=1.8, seed=3, ileak=1e-8)
    text = threshold.deck_text(settings, Path("/f/channel.sp"), Path("/c.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:6] == ['.include "/h.spice"', '.include "/n.spice"', '.include "/c.spice"',
                          '.include "/f/channel.sp"', f'.include "{threshold.FIXTURE.resolve()}"']
    assert ("Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac trim0 trim1 trim2 trim3 "
            "vdd 0 channel") in lines
    assert ".param qpulse=1000 ileak=1e-08" in lines
    assert "Idet in 0 PWL(0.000000000e+00 0 2.000000000e-06 0 2.001000000e-06 {ipeak} " \
           "2.005000000e-06 {ipeak} 2.006000000e-06 0)" in lines
    assert ".param ipeak={qpulse*1.602176634e-19/5e-9}" in lines
    assert ".save v(out) v(hit) v(vth)" in lines
    assert not any(line.split()[0].lower() in ("vsupply", "vref", "ibias_csa", "csensor")
                   for line in lines if line.split())


def test_fixture_drives_the_code_and_the_ramp(tmp_path):
    # The fixture's bits must give trim3 as the most significant bit, and its vth
    # source must follow vth_from and vth_to.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "bits.sp"
    deck.write_text(f"""* fixture bits
.param vdd=1.8 ileak=0
.include "{CASES / 'threshold_cells.sp'}"
.include "{CASES / 'threshold_netlist.sp'}"
.include "{threshold.FIXTURE.resolve()}"
.end
""")
    session = threshold.Ngspice(tmp_path, tmp_path / "bits.log")
    try:
        session.send(f"source {deck.name}")
        names = ["v(trim0_drv)", "v(trim1_drv)", "v(trim2_drv)", "v(trim3_drv)"]
        for code in (8, 5, 1, 14):
            session.send(f"alterparam code={code}", "reset")
            values = threshold.reply_values(session.send("op", "print " + " ".join(names), "destroy all"), names)
            assert [round(values[name] / 1.8) for name in names] == [(code >> bit) & 1 for bit in range(4)]
        session.send("alterparam vth_from=0.9", "alterparam vth_to=0.7", "reset")
        ramp = threshold.reply_values(session.send(
            f"tran 1u {threshold.RAMP_HOLD + threshold.RAMP_TIME:.10g}",
            f"meas tran vth_start find v(vth_drv) at={threshold.RAMP_HOLD / 2:.10g}",
            f"meas tran vth_end find v(vth_drv) at={threshold.RAMP_HOLD + threshold.RAMP_TIME:.10g}",
            "print vth_start vth_end", "destroy all"), ["vth_start", "vth_end"])
        assert ramp["vth_start"] == pytest.approx(0.9, abs=1e-6)
        assert ramp["vth_end"] == pytest.approx(0.7, abs=1e-6)

        # tp held at vtp with tp_en high, then its 5 ns fall at tp_fall
        session.send("alterparam tpen0=1", "alterparam tpen=1", "alterparam vtp0=0.2", "alterparam vtp=0.2",
                     "alterparam tp_on=0.5u", "alterparam tp_rise=0.5u", "alterparam tp_fall=2u", "reset")
        pulse = threshold.reply_values(session.send(
            "tran 1n 3u",
            "meas tran tp_held find v(tp_drv) at=1.9u",
            "meas tran tp_after find v(tp_drv) at=2.1u",
            "meas tran enable find v(tpen_drv) at=1u",
            "print tp_held tp_after enable", "destroy all"), ["tp_held", "tp_after", "enable"])
        assert pulse["tp_held"] == pytest.approx(0.2, abs=1e-6)
        assert pulse["tp_after"] == pytest.approx(0.0, abs=1e-6)
        assert pulse["enable"] == pytest.approx(1.8, abs=1e-6)
    finally:
        session.close()


def test_settings_from_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_SEED", "SIGNOFF_ILEAK"):
        monkeypatch.delenv(name, raising=False)
    assert threshold.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_HEADER", "/h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n")
    monkeypatch.setenv("SIGNOFF_DIR", "/d")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    settings = threshold.settings_from_environment()
    assert (settings.seed, settings.vdd, settings.ileak, settings.channel) == (1, 1.7, 0.0, threshold.CHANNEL)
    monkeypatch.setenv("SIGNOFF_SEED", "120004")
    assert threshold.settings_from_environment().seed == 120004


# ------------------------------------------------------------------------------
# ngspice in pipe mode
# ------------------------------------------------------------------------------


@pytest.fixture
def spice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "threshold_tiny.sp", tmp_path)
    session = threshold.Ngspice(tmp_path, tmp_path / "tiny.log")
    session.send("source threshold_tiny.sp")
    yield session
    session.close()


def test_pipe_alterparam_reset_and_seed(spice):
    first = threshold.reply_values(spice.send("op", "print v(b) v(c)", "destroy all"), ["v(b)", "v(c)"])
    assert first["v(b)"] == pytest.approx(0.5, rel=1e-9)
    assert first["v(c)"] != 0

    spice.send("alterparam rval=3k", "setseed 7", "reset")
    second = threshold.reply_values(spice.send("op", "print v(b) v(c)", "destroy all"), ["v(b)", "v(c)"])
    assert second["v(b)"] == pytest.approx(0.25, rel=1e-9)
    assert second["v(c)"] == first["v(c)"]


def test_pipe_errors_raise(spice):
    with pytest.raises(threshold.NgspiceError, match="not available"):
        spice.send("op", "print v(nowhere)")
    with pytest.raises(threshold.NgspiceError, match="not found"):
        spice.send("alterparam nothere=3")
    with pytest.raises(threshold.NgspiceError, match="out of interval"):
        spice.send("tran 1n 10n", "meas tran never when v(b)=5 cross=1")
    assert threshold.reply_values(spice.send("op", "print v(b)"), ["v(b)"])["v(b)"] == pytest.approx(0.5)


def test_pipe_quit_raises(spice):
    spice.send("alterparam rval=oops")
    with pytest.raises(threshold.NgspiceError):
        spice.send("reset", "op")


# ------------------------------------------------------------------------------
# Whole search on the stand-in channel
# ------------------------------------------------------------------------------


def standin_settings(folder, header=CASES / "threshold_header.sp", seed=11, vthoff=STANDIN_VTHOFF):
    return threshold.Settings(header=header, netlist=CASES / "threshold_netlist.sp", folder=folder, vdd=1.8,
                              seed=seed, channel=CASES / "threshold_channel.sp",
                              cell_library=CASES / "threshold_cells.sp", vthoff=vthoff)


def check_standin(found):
    gain = found["gain_uv_per_e"] * 1e-6
    assert gain == pytest.approx(1.602176634e-19 / 3.2e-15, rel=0.01)
    step = STANDIN_STEP_V / (gain * STANDIN_ATTENUATION)
    resolution = 2000 / 2 ** 9
    assert abs(found["trimmed_e"] - 1000) <= step / 2 + resolution + 5
    dc = found["untrimmed_e"] - found["pulse_excess_e"]
    assert found["untrimmed_e"] / dc == pytest.approx(1 / STANDIN_ATTENUATION, rel=0.02)
    shift = (found["trim_code"] - 8) * step
    assert found["trimmed_e"] - found["untrimmed_e"] == pytest.approx(shift, abs=2 * resolution + 2)


def test_search_on_standin(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = threshold.run(standin_settings(tmp_path))
    check_standin(found)
    # The stand-in injects through exactly the design C_inj, so both choices agree.
    assert found["injection_code"] == found["trim_code"]
    assert found["injected_threshold_e"] == pytest.approx(found["trimmed_e"], abs=2 * 2000 / 2 ** 9)
    assert "* defined by the netlist" in (tmp_path / "channel.sp").read_text()
    assert (tmp_path / "threshold.log").stat().st_size > 0


def test_search_on_standin_other_sample(tmp_path):
    # A different seed draws a different comparator offset, so only the untrimmed figure moves far.
    header = tmp_path / "header.sp"
    header.write_text((CASES / "threshold_header.sp").read_text().replace("seed=11", "seed=12"))
    first = threshold.run(standin_settings(tmp_path))
    second = threshold.run(standin_settings(tmp_path, header=header, seed=12))
    check_standin(second)
    assert abs(second["untrimmed_e"] - first["untrimmed_e"]) > 5


def test_main_on_standin(tmp_path, monkeypatch, capsys):
    library = tmp_path / "pdk" / threshold.CELL_LIBRARY
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / "threshold_cells.sp", library)
    monkeypatch.setattr(threshold, "CHANNEL", CASES / "threshold_channel.sp")
    monkeypatch.setattr(threshold, "VTHOFF", STANDIN_VTHOFF)
    environment = {
        "PDK_ROOT": tmp_path / "pdk", "SIGNOFF_HEADER": CASES / "threshold_header.sp",
        "SIGNOFF_NETLIST": CASES / "threshold_netlist.sp", "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": 1.8,
        "SIGNOFF_SEED": 11, "SIGNOFF_TEMP": 27,
    }
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    assert threshold.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"trimmed_e", "untrimmed_e", "trim_code", "gain_uv_per_e", "pulse_excess_e",
                            "wrong_decisions", "trimmed_injection_e", "injection_code", "injected_threshold_e"}
    assert printed["wrong_decisions"] == "0"
    check_standin({name: float(value) for name, value in printed.items()})


def test_decisions_on_standin_at_the_ends_of_the_range(tmp_path):
    # About 97 e- a code: code 0 fires on both pulses and code 15 on neither.
    settings = standin_settings(tmp_path)
    spice = threshold.open_channel(settings)
    try:
        channel = threshold.Channel(spice, settings)
        assert channel.rising_edges(8, 1200) == 1
        assert channel.rising_edges(8, 800) == 0
        assert channel.wrong_decisions(0) == 1
        assert channel.wrong_decisions(15) == 1
    finally:
        spice.close()


def test_run_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    settings = standin_settings(tmp_path)
    settings.cell_library = None
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        threshold.run(settings)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    settings.cell_library = None
    with pytest.raises(FileNotFoundError, match="nokit"):
        threshold.run(settings)


def test_main_fails_when_the_channel_never_fires(tmp_path, monkeypatch, capsys):
    settings = standin_settings(tmp_path, vthoff=0.15)
    monkeypatch.setattr(threshold, "settings_from_environment", lambda: settings)
    assert threshold.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not fire at the top of the bracket" in captured.err


# ------------------------------------------------------------------------------
# Fixture parameters
# ------------------------------------------------------------------------------

def test_fixture_parameters_read_suffixes(tmp_path):
    fixture = tmp_path / "fixture.inc"
    fixture.write_text(".param vref=0.8 vthoff=45m\n.param ibias_csa=340n ibias_dac=16n\n"
                       "* .param ignored=1\n.param code={vref*2}\n")
    values = threshold.fixture_parameters(fixture)
    assert values["vthoff"] == pytest.approx(0.045)
    assert values["ibias_csa"] == pytest.approx(340e-9)
    assert values["ibias_dac"] == pytest.approx(16e-9)
    assert "code" not in values and "ignored" not in values


def test_fixture_parameters_fail_when_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="bench fixture"):
        threshold.fixture_parameters(tmp_path / "absent.inc")
    with pytest.raises(ValueError, match="no numeric .param vthoff"):
        threshold.fixture_value({"vref": 0.8}, "vthoff")


def test_fixture_parameters_follow_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "base.inc").write_text(".param vref=0.75 ibias_fb=3n\n")
    fixture = tmp_path / "benches" / "fixture.inc"
    fixture.write_text(".include base.inc\n.param vthoff=40m\n")
    values = threshold.fixture_parameters(fixture)
    assert values == pytest.approx({"vref": 0.75, "ibias_fb": 3e-9, "vthoff": 0.04})

    fixture.write_text(".include absent.inc\n")
    with pytest.raises(FileNotFoundError, match="absent.inc"):
        threshold.fixture_parameters(fixture)
    fixture.write_text(".include\n")
    with pytest.raises(ValueError, match="without a file"):
        threshold.fixture_parameters(fixture)


def test_project_fixture_sets_every_bench_value():
    values = threshold.fixture_parameters(threshold.FIXTURE)
    for name in ("ibias_csa", "ibias_fb", "ibias_disc", "ibias_dac", "vref", "vthoff", "vth_hold", "vth_ramp"):
        assert name in values
