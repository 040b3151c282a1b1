# ==============================================================================
# test_extraction.py  extraction budget of the drawn core
# ==============================================================================

from pathlib import Path

import pytest

from catchpulse import extraction

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "extraction_known.spice"


def figures_of(path, **nets):
    netlist = extraction.read_netlist(path)
    return {figure.label: figure for figure in extraction.budget(netlist, **nets)}


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("0.12f", 0.12e-15), ("1.2e-16", 1.2e-16), ("250a", 250e-18), ("3p", 3e-12),
    ("2Meg", 2e6), ("2M", 2e-3), ("1.5E-3u", 1.5e-9), (".5f", 0.5e-15),
])
def test_spice_numbers(text, value):
    assert extraction.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3fF", "1.2.3", "f", "", "1e", "0x10"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        extraction.spice_number(text)


# ------------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------------

def test_known_sums():
    figures = figures_of(KNOWN)
    assert [round(figure.femtofarads, 6) for figure in figures.values()] == [0.23, 2.15, 3.78, 1.75]
    assert all(figure.within for figure in figures.values())
    assert [figure.budget_ff for figure in figures.values()] == [0.3, 5.0, 10.0, 3.0]


def test_mim_device_is_left_out():
    netlist = extraction.read_netlist(KNOWN)
    assert extraction.mim_devices(netlist) == 1
    assert all(capacitor.name.startswith("Cw") for capacitor in netlist.capacitors)


def test_mim_capacitor_card_is_a_device():
    figures = list(figures_of(CASES / "extraction_mim_card.spice").values())
    assert figures[0].femtofarads == pytest.approx(0.2, abs=1e-9)
    assert extraction.mim_devices(extraction.read_netlist(CASES / "extraction_mim_card.spice")) == 1


def test_nets_as_options():
    # the pair's tail taken as vss: every capacitor on vss
    figures = list(figures_of(KNOWN, tail_net="vss").values())
    assert figures[3].femtofarads == pytest.approx(1.5 + 3.3 + 1.1 + 0.6 + 10.0, abs=1e-9)


def test_main_prints_every_figure(capsys):
    assert extraction.main([str(KNOWN)]) == 0
    printed = capsys.readouterr().out
    for text in ("0.230 fF", "2.150 fF", "3.780 fF", "1.750 fF"):
        assert text in printed
    assert "OVER" not in printed


def test_over_budget_fails(capsys):
    assert extraction.main([str(CASES / "extraction_over.spice")]) == 1
    captured = capsys.readouterr()
    assert "0.350 fF    0.3 fF  OVER" in captured.out
    assert "over budget: in to out" in captured.err


def test_over_budget_on_the_tail_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(KNOWN.read_text().replace("Cw8 vss xfeedback_tail 6e-16",
                                                 "Cw8 vss xfeedback_tail 2e-15"))
    figures = list(figures_of(netlist).values())
    assert figures[3].femtofarads == pytest.approx(3.15, abs=1e-9)
    assert not figures[3].within
    assert extraction.main([str(netlist)]) == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(extraction.ExtractionError, match="extracted netlist missing"):
        extraction.read_netlist(tmp_path / "core.spice")
    assert extraction.main([str(tmp_path / "core.spice")]) == 2
    assert "extracted netlist missing" in capsys.readouterr().err


def test_garbled_netlist_fails():
    with pytest.raises(extraction.ExtractionError, match="line 5: unparsed line 'Cw2 out vss'"):
        extraction.read_netlist(CASES / "extraction_garbled.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Cw5 out vss 3.3f", "Cw5 out vss 3.3fF", "not a SPICE number"),
    ("Cw5 out vss 3.3f", "L5 out vss 3.3n", "is not a capacitor"),
    ("Cw5 out vss 3.3f", "Cw5 out vss 3.3f extra", "two nodes and a value"),
    ("Cw5 out vss 3.3f", "Cw5 out out 3.3f", "joins out to itself"),
    ("Cw5 out vss 3.3f", "Cw5 out vss -3.3f", "is negative"),
    ("Cw5 out vss 3.3f", ".param wire=3.3f", "unparsed card"),
    ("w=1 l=1\nX3", "w=1 l=1 stray\nX3", "follows the parameters"),
    (".ends core", "", "has no .ends"),
    (".subckt core", ".subckt other", "no .subckt core"),
])
def test_damaged_netlists_fail(tmp_path, old, new, message):
    netlist = tmp_path / "core.spice"
    text = KNOWN.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))
    with pytest.raises(extraction.ExtractionError, match=message):
        figures_of(netlist)


def test_netlist_without_the_tail_fails(capsys):
    with pytest.raises(extraction.ExtractionError, match="tail net xfeedback_tail is not in .subckt core"):
        figures_of(CASES / "extraction_no_tail.spice")
    assert extraction.main([str(CASES / "extraction_no_tail.spice")]) == 2


def test_netlist_without_capacitors_fails():
    with pytest.raises(extraction.ExtractionError, match="holds no extracted capacitor"):
        extraction.read_netlist(CASES / "extraction_no_capacitors.spice")


def test_net_without_wiring_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    text = KNOWN.read_text()
    for line in ("Cw7 xfeedback_tail vss 1.1f\n", "Cw8 vss xfeedback_tail 6e-16\n",
                 "Cw9 xfeedback_tail xfeedback_x 0.05f\n"):
        text = text.replace(line, "")
    netlist.write_text(text)
    with pytest.raises(extraction.ExtractionError, match="has no extracted capacitance"):
        figures_of(netlist)
