# ==============================================================================
# test_datasheet.py  datasheet tables from a sign-off run
# ==============================================================================

from pathlib import Path

import pytest

from catchpulse import datasheet

CASES = Path(__file__).parent / "cases"
GAIN = {"name": "charge_gain", "min": 35, "max": 75, "unit": "uV/e-"}
ENC = {"name": "enc", "max": 150, "unit": "e- rms"}
HEADROOM = {"name": "pair_headroom", "min": 0.1, "unit": "V"}


def test_values_drop_repeated_lines():
    found = datasheet.values(CASES / "datasheet_values.csv")
    assert len(found["charge_gain"]) == 3
    assert len(found["enc"]) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_the_bar_in_either_order(order):
    entries = datasheet.values(CASES / "datasheet_values.csv")
    enc = entries["enc"][::order]
    gain = entries["charge_gain"][::order]
    assert datasheet.worst(ENC, enc) == [("ss_hot ileak=1e-08", 134.3, "e- rms")]
    assert datasheet.worst(GAIN, gain) == [("ss_hot ileak=0", 41.2, "uV/e-"), ("ff_cold ileak=0", 66.9, "uV/e-")]
    assert datasheet.worst(HEADROOM, [("a", 0.5, "V"), ("b", 0.2, "V")][::order]) == [("b", 0.2, "V")]


def test_limit_text():
    assert datasheet.limit_text(GAIN) == "35 to 75 uV/e-"
    assert datasheet.limit_text(ENC) == "at most 150 e- rms"
    assert datasheet.limit_text({"name": "x", "stretch": True}) == "printed, stretch"


def test_characteristics_mark_a_missed_row():
    found = datasheet.values(CASES / "datasheet_values.csv")
    strict = dict(ENC, max=120)
    text = datasheet.characteristics([{"charge_gain": GAIN, "enc": strict}, {}], [found, {}], "abc1234", set())
    assert text.startswith(datasheet.HEADER)
    assert "revision abc1234" in text
    assert "     - missed" in text
    assert "     - met" in text


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet.values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(FileNotFoundError):
        datasheet.values(tmp_path / "values.csv")
    with pytest.raises(ValueError):
        datasheet.characteristics([{"power": {"name": "power", "max": 10}}, {}],
                                  [datasheet.values(CASES / "datasheet_values.csv"), {}], "x", set())


def test_read_printed(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("note: a line of text\ngain_error_pct = 3.25\nenc_e = 114.9\n")
    assert datasheet.measure.read_printed(path, ["enc_e", "gain_error_pct"]) == {"enc_e": 114.9,
                                                                                 "gain_error_pct": 3.25}
    with pytest.raises(ValueError):
        datasheet.measure.read_printed(path, ["trimmed_e"])
    path.write_text("enc_e = nan\n")
    with pytest.raises(ValueError):
        datasheet.measure.read_printed(path, ["enc_e"])
    with pytest.raises(FileNotFoundError):
        datasheet.measure.read_printed(tmp_path / "absent.log", ["enc_e"])
