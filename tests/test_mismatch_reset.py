# ============================================================================
# test_mismatch_reset.py    mismatch draw kept across alterparam and reset
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def kit_library():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"PDK_ROOT={root} holds no SKY130 kit: {library} is missing")
    return library


def operating_points(library, section, seed, folder):
    deck = folder / "deck.sp"
    body = (CASES / "mismatch_reset.sp").read_text()
    header = f"* mismatch draw\n.lib {library} {section}\n.option seed={seed}\n"
    deck.write_text(header + body.split("\n", 1)[1])
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=folder, timeout=120, check=False)
    values = [float(value) for value in re.findall(r"^v\(d\) = (\S+)", run.stdout, re.M)]
    if run.returncode != 0 or len(values) != 2:
        raise RuntimeError(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return values


def test_reset_keeps_the_mismatch_draw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = kit_library()
    before, after = operating_points(library, "tt_mm", 7, tmp_path)
    other, _ = operating_points(library, "tt_mm", 8, tmp_path)
    nominal, _ = operating_points(library, "tt", 7, tmp_path)

    # the draw is live, so a redraw would show
    assert abs(before - nominal) > 1e-3
    assert abs(other - before) > 1e-3

    assert after == pytest.approx(before, abs=1e-6)


def test_made_up_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="holds no SKY130 kit"):
        kit_library()


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit_library()
