# ==============================================================================
# test_gmid.py  EKV extraction and gm/ID table checks
# ==============================================================================

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from catchpulse import gmid

CASES = Path(__file__).resolve().parent / "cases"
TABLES = CASES / "gmid_tables"
UT = 1.380649e-23 * 300.15 / 1.602176634e-19
VECTORS = ["i(vm0_0)", "i(vm0_1)", "i(vm0_2)"]
SCALE = np.linspace(0.0, 0.008, 5)


# ------------------------------------------------------------------------------
# Synthetic EKV device
# ------------------------------------------------------------------------------

def ekv_current(vgs, n, ispec, vt0, lambda_c):
    """I_D of a saturated sEKV device, written apart from the module."""
    target = (np.asarray(vgs) - vt0) / (n * UT)

    # bisection of ln(q/2) + q = target in log q
    low = np.full_like(target, 1e-30)
    high = np.full_like(target, 1e3)
    for _ in range(200):
        middle = np.sqrt(low * high)
        below = np.log(middle / 2.0) + middle < target
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    charge = np.sqrt(low * high)

    # (q + 1)^2 = (lambda_c IC + 1)^2 + 4 IC solved for IC
    a = lambda_c**2
    b = 2.0 * lambda_c + 4.0
    c = charge * (charge + 2.0)
    return ispec * 2.0 * c / (b + np.sqrt(b * b + 4.0 * a * c))


SWEEP = np.arange(0.0, 1.8 + 1e-9, 0.002)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_gm_ratio_known_points():
    assert gmid.ekv_gm_ratio(1.0) == pytest.approx(0.6180340, rel=1e-6)
    assert gmid.ekv_gm_ratio(1e-9) == pytest.approx(1.0, rel=1e-6)
    assert gmid.ekv_gm_ratio(100.0) == pytest.approx(2.0 / (1.0 + math.sqrt(401.0)), rel=1e-9)


def test_gm_ratio_matches_slope_of_gate_voltage():
    # gm/ID = d ln IC / dV_G, so equation (4.5) must be the inverse slope of (4.7a)
    n, lambda_c = 1.4, 0.3
    log_ic = np.linspace(-6.0, 5.0, 2001)
    voltage = gmid.ekv_overdrive(np.exp(log_ic), n, lambda_c)
    slope = np.gradient(log_ic, voltage)
    expected = gmid.ekv_gm_ratio(np.exp(log_ic), lambda_c) / (n * UT)
    assert np.allclose(slope[5:-5], expected[5:-5], rtol=1e-4)


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "n, ispec, vt0, lambda_c",
    [
        (1.35, 300e-9, 0.45, 0.0),
        (1.60, 40e-9, 0.70, 0.25),
    ],
)
def test_extraction_recovers_synthetic_device(n, ispec, vt0, lambda_c):
    current = ekv_current(SWEEP, n, ispec, vt0, lambda_c)
    result = gmid.extract(SWEEP, current)
    assert result.n == pytest.approx(n, rel=0.02)
    assert result.ispec_A == pytest.approx(ispec, rel=0.02)
    assert result.vt0_V == pytest.approx(vt0, abs=0.003)
    assert result.lambda_c == pytest.approx(lambda_c, abs=0.02)


def test_extraction_survives_leakage_floor():
    current = ekv_current(SWEEP, 1.35, 300e-9, 0.45, 0.0) + 2e-15
    result = gmid.extract(SWEEP, current)
    assert result.n == pytest.approx(1.35, rel=0.02)
    assert result.ispec_A == pytest.approx(300e-9, rel=0.02)


def test_plateau_floor_skips_low_current_device():
    # a parasitic device with a steeper slope carries the current below 1 nA
    parasitic = ekv_current(SWEEP, 1.20, 1e-11, 0.20, 1.0)
    main = ekv_current(SWEEP, 1.60, 1e-4, 1.20, 0.0)
    current = parasitic + main
    assert gmid.extract(SWEEP, current).n == pytest.approx(1.20, rel=0.02)
    assert gmid.extract(SWEEP, current, plateau_floor_A=1e-9).n == pytest.approx(1.60, rel=0.02)


def test_extraction_rejects_bad_sweeps():
    current = ekv_current(SWEEP, 1.35, 300e-9, 0.45, 0.0)
    with pytest.raises(gmid.GmidError, match="strictly increasing"):
        gmid.extract(SWEEP[::-1], current[::-1])
    with pytest.raises(gmid.GmidError, match="non-finite"):
        gmid.extract(SWEEP, np.where(SWEEP > 1.0, np.nan, current))
    with pytest.raises(gmid.GmidError, match="moderate inversion"):
        gmid.extract(SWEEP[:100], current[:100])


def test_table_rows_are_thinned_in_log_ic():
    current = ekv_current(SWEEP, 1.35, 300e-9, 0.45, 0.0)
    sweep = gmid.Sweep(gmid.Geometry(1.0, 1.0), SWEEP, current, current * 1e-3)
    result = gmid.extract(SWEEP, current)
    rows = gmid.table_rows(sweep, result, -1.0)
    ic = np.array([float(row[7]) for row in rows])
    assert 30 <= len(rows) <= gmid.TABLE_POINTS
    assert np.all(np.diff(ic) > 0.0) and ic[0] >= gmid.TABLE_IC_MIN
    assert all(float(row[2]) <= 0.0 for row in rows)
    assert gmid.model_error_pct(sweep, result) < 0.5


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_valid_sweep_file_is_read():
    table = gmid.read_sweep(CASES / "gmid_sweep_valid.txt", VECTORS, SCALE)
    assert table.shape == (5, 4)
    assert table[4, 3] == pytest.approx(1.8e-12)


@pytest.mark.parametrize(
    "name, message",
    [
        ("gmid_sweep_header.txt", "unexpected header"),
        ("gmid_sweep_text.txt", "line 3: non-numeric field"),
        ("gmid_sweep_columns.txt", "line 4: 3 columns, expected 4"),
        ("gmid_sweep_truncated.txt", "3 rows, expected 5"),
        ("gmid_sweep_scale.txt", "sweep column does not match"),
    ],
)
def test_garbled_sweep_file_fails(name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_sweep(CASES / name, VECTORS, SCALE)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="sweep file missing"):
        gmid.read_sweep(tmp_path / "absent.txt", VECTORS, SCALE)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.GmidError, match="holds no SKY130 kit"):
        gmid.model_library()


def test_kit_without_models_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.GmidError, match="holds no SKY130 kit"):
        gmid.model_library()


@pytest.mark.parametrize("value", [None, "", "  "])
def test_unset_kit_root_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(gmid.GmidError, match="PDK_ROOT is not set"):
        gmid.model_library()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="ngspice not found"):
        gmid.run_ngspice("* empty\n.end\n", "out.txt", tmp_path)


def test_failing_ngspice_run_fails(tmp_path):
    deck = "* bad deck\nX1 a b nosuchsubckt\n.control\nop\nwrdata out.txt v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(gmid.GmidError, match="ngspice failed"):
        gmid.run_ngspice(deck, "out.txt", tmp_path)


def test_deck_stacks_long_devices():
    deck = gmid.sweep_deck("pfet_01v8", [gmid.Geometry(0.42, 70.0)], Path("/kit/lib.spice"), "out.txt")
    devices = [line for line in deck.splitlines() if line.startswith("XM")]
    assert len(devices) == 3 * 4
    assert all("L=17.5 " in line and " ad=0.1218 " in line and " ps=1.42" in line for line in devices)
    assert all(" m=" not in line for line in devices)
    assert "vg 0 gate 0" in deck and "vd1 0 bus1 1.2" in deck


# ------------------------------------------------------------------------------
# Design API
# ------------------------------------------------------------------------------

def test_parameters_at_and_between_lengths():
    exact = gmid.load_parameters("nfet_01v8", 1.0, table_dir=TABLES)
    assert exact.n == pytest.approx(1.30)
    assert exact.ispec_sq_A == pytest.approx(4.0e-07)
    assert exact.vt0_V == pytest.approx(0.55)

    middle = gmid.load_parameters("sky130_fd_pr__nfet_01v8", math.sqrt(2.0), table_dir=TABLES)
    assert middle.n == pytest.approx(1.40)
    assert middle.ispec_sq_A == pytest.approx(8.0e-07)
    assert middle.vt0_V == pytest.approx(0.525)
    assert middle.lambda_c == pytest.approx(0.10)


@pytest.mark.parametrize("length", [0.3, 2.5])
def test_parameters_out_of_range_fail(length):
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.load_parameters("nfet_01v8", length, table_dir=TABLES)


def test_bad_parameter_requests_fail():
    with pytest.raises(gmid.GmidError, match="unknown device"):
        gmid.load_parameters("nfet_05v0", 1.0, table_dir=TABLES)
    with pytest.raises(gmid.GmidError, match="below the smallest"):
        gmid.load_parameters("nfet_01v8", 1.0, width_um=0.3, table_dir=TABLES)
    with pytest.raises(gmid.GmidError, match="columns"):
        gmid.load_parameters("nfet_01v8", 1.0, table_dir=CASES / "gmid_bad_tables")
    with pytest.raises(gmid.GmidError, match="table missing"):
        gmid.load_parameters("nfet_01v8", 1.0, table_dir=CASES / "gmid_no_tables")


def test_inversion_coefficient_scaling():
    def ic(current, width, length=1.0):
        return gmid.inversion_coefficient("nfet_01v8", current, width, length, table_dir=TABLES)

    assert ic(1e-6, 1.0) == pytest.approx(2.5)
    assert ic(1e-6, 2.0) == pytest.approx(ic(1e-6, 1.0) / 2.0)
    assert ic(2e-6, 1.0) == pytest.approx(ic(1e-6, 1.0) * 2.0)
    assert ic(-1e-6, 1.0) == pytest.approx(2.5)
    assert ic(1e-6, 1.0, 2.0) == pytest.approx(1e-6 / (1.6e-6 / 2.0))


def test_gm_over_id_model_and_table():
    weak = gmid.gm_over_id("nfet_01v8", 1e-6, 1.0, table_dir=TABLES)
    assert weak == pytest.approx(1.0 / (1.30 * UT), rel=1e-5)
    moderate = gmid.gm_over_id("pfet_01v8", 1.0, 1.0, table_dir=TABLES)
    assert moderate == pytest.approx(float(gmid.ekv_gm_ratio(1.0, 0.80)) / (2.20 * UT))

    def table(ic, length):
        return gmid.gm_over_id("nfet_01v8", ic, length, source="table", table_dir=TABLES)

    assert table(math.sqrt(0.1), 1.0) == pytest.approx(22.5)
    assert table(1.0, math.sqrt(2.0)) == pytest.approx(18.0)
    with pytest.raises(gmid.GmidError, match="IC outside"):
        table(20.0, 1.0)


def test_size_command_prints_design_point(capsys):
    arguments = ["--tables", str(TABLES), "size", "nfet_01v8",
                 "--current", "1e-6", "--width", "1", "--length", "1"]
    assert gmid.main(arguments) == 0
    output = capsys.readouterr().out
    assert "IC            2.5" in output
    assert "gm/ID table" in output


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def test_ngspice_extraction_matches_committed_table(tmp_path):
    geometry = gmid.Geometry(1.0, 0.5)
    sweep = gmid.simulate("nfet_01v8", [geometry], workdir=tmp_path)[0]
    result = gmid.extract(sweep.vgs, sweep.drain_current)

    with open(gmid.TABLE_DIR / gmid.PARAMETER_FILE) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    key = ("nfet_01v8", "0.5", "1")
    row = next(row for row in rows if (row["device"], row["L_um"], row["W_um"]) == key)

    assert 1.1 < result.n < 1.8
    assert result.n == pytest.approx(float(row["n"]), rel=0.005)
    assert result.ispec_A * 0.5 == pytest.approx(float(row["ispec_sq_A"]), rel=0.005)
    assert result.vt0_V == pytest.approx(float(row["vt0_V"]), abs=0.001)
    assert np.all(sweep.gds[sweep.vgs > 0.8] > 0.0)
