# ==============================================================================
# test_dac_dnl.py  trim DAC nonlinearity from known and simulated currents
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from catchpulse import dac_dnl
from wrdata import run_main, write_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "dac_dnl"
UNIT = 18e-9
CODES = np.arange(16)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def ideal():
    return (2 * CODES - 15) * UNIT


def from_steps(steps, lsb=2 * UNIT):
    """Currents of codes 0 to 15 from the 15 steps between them, in LSB."""
    return -15 * UNIT + lsb * np.concatenate(([0.0], np.cumsum(steps)))


def spread(errors):
    """Steps with the given DNL at some codes and the rest shared out, so the end points stay."""
    errors = dict(errors)
    rest = -sum(errors.values()) / (15 - len(errors))
    return [1 + errors.get(code, rest) for code in range(1, 16)]


def record(folder, currents, settling=None):
    currents = np.asarray(currents, float)
    settling = currents if settling is None else np.asarray(settling, float)
    write_wrdata(folder / dac_dnl.RECORD, {"code": CODES, "settling": settling, "current": currents})


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return run_main(dac_dnl.main, [], capsys)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_ideal_dac_has_no_nonlinearity(tmp_path, monkeypatch, capsys):
    record(tmp_path, ideal())
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-7)
    assert figures["lsb_na"] == pytest.approx(36, rel=1e-6)


def test_step_of_one_and_a_half_lsb_on_the_end_point_line():
    figures = dac_dnl.figures(from_steps(spread({9: 0.5})))
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["dnl_signed_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["worst_code"] == 9
    assert figures["lsb_na"] == pytest.approx(36, rel=1e-9)


def test_lsb_comes_from_the_end_points_and_not_the_nominal_step():
    steps = np.ones(15)
    steps[5] = 1.5
    figures = dac_dnl.figures(from_steps(steps))
    assert figures["dnl_lsb"] == pytest.approx(1.5 * 15 / 15.5 - 1, abs=1e-9)
    assert figures["lsb_na"] == pytest.approx(36 * 15.5 / 15, rel=1e-9)
    assert figures["worst_code"] == 6


def test_non_monotonic_step():
    figures = dac_dnl.figures(from_steps(spread({8: -1.5})))
    assert figures["dnl_lsb"] == pytest.approx(1.5, abs=1e-9)
    assert figures["dnl_signed_lsb"] == pytest.approx(-1.5, abs=1e-9)
    assert figures["worst_code"] == 8


@pytest.mark.parametrize("errors, worst, value", [
    ({5: 0.3, 12: -0.4}, 12, -0.4),
    ({5: -0.4, 12: 0.3}, 5, -0.4),
    ({5: 0.45, 12: -0.2}, 5, 0.45),
    ({5: -0.2, 12: 0.45}, 12, 0.45),
])
def test_worst_code_in_both_orders(errors, worst, value):
    figures = dac_dnl.figures(from_steps(spread(errors)))
    assert figures["worst_code"] == worst
    assert figures["dnl_signed_lsb"] == pytest.approx(value, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(abs(value), abs=1e-9)


def test_simulated_record(tmp_path, monkeypatch, capsys):
    text = (CASES / "simulated.txt").read_text()
    (tmp_path / dac_dnl.RECORD).write_text(text)
    currents = np.loadtxt(CASES / "simulated.txt", skiprows=1)[:, 2]
    lsb = (currents[-1] - currents[0]) / 15
    expected = np.diff(currents) / lsb - 1

    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(expected)), rel=1e-6)
    assert figures["worst_code"] == 8
    assert figures["lsb_na"] == pytest.approx(36.37, abs=0.01)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------


def test_outputs_swapped_fail():
    with pytest.raises(ValueError, match="does not rise"):
        dac_dnl.figures(-ideal())


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "no such file" in error


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, error = run_main(dac_dnl.main, [], capsys)
    assert code == 1 and not figures
    assert "SIGNOFF_DIR" in error


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not a number"),
    ("fifteen_codes.txt", "expected 0 to 15"),
    ("codes_out_of_order.txt", "does not increase"),
    ("header.txt", "expected code settling current"),
])
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, name, message):
    (tmp_path / dac_dnl.RECORD).write_text((CASES / name).read_text())
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert message in error


def test_unsettled_window_fails(tmp_path, monkeypatch, capsys):
    settling = ideal()
    settling[11] += 0.05 * 2 * UNIT
    record(tmp_path, ideal(), settling)
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "code 11 still moves" in error


def test_wrong_number_of_currents_fails():
    with pytest.raises(ValueError, match="15 currents"):
        dac_dnl.figures(ideal()[:15])
