# ==============================================================================
# dac_dnl.py  differential nonlinearity of the trim DAC
# ==============================================================================

from __future__ import annotations

import sys

import numpy as np

from catchpulse import measure, post

CODES = 16
COLUMNS = ["code", "settling", "current"]
RECORD = "dac_dnl.txt"

# The current at the middle of a code window and at its end may differ by
# this much before the window counts as unsettled.
SETTLED_LSB = 0.01

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def nonlinearity(currents):
    """DNL of the steps into codes 1 to 15, in LSB of the end-point line, and that LSB."""
    currents = np.asarray(currents, float)
    if currents.shape != (CODES,):
        raise ValueError(f"{currents.size} currents, expected one for each of the {CODES} codes")
    if not np.all(np.isfinite(currents)):
        raise ValueError("a current is not finite")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError(f"the output moves by {(currents[-1] - currents[0]) * 1e9:.4g} nA from code 0 "
                         f"to code {CODES - 1}, so it does not rise with the code")
    return np.diff(currents) / lsb - 1, lsb


def figures(currents):
    dnl, lsb = nonlinearity(currents)
    worst = int(np.argmax(np.abs(dnl)))
    return {
        "dnl_lsb": float(abs(dnl[worst])),
        "dnl_signed_lsb": float(dnl[worst]),
        "lsb_na": float(lsb * 1e9),
        "worst_code": worst + 1,
    }


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------


def read_currents(path):
    """Currents at the end of each code window, after checking that each had settled."""
    data = measure.read_wrdata(path, COLUMNS)
    for name in COLUMNS:
        if np.iscomplexobj(data[name]):
            raise ValueError(f"{path}: {name} is complex")
    if not np.array_equal(data["code"], np.arange(CODES)):
        raise ValueError(f"{path}: the codes are {data['code'].tolist()}, expected 0 to {CODES - 1}")
    current, settling = data["current"], data["settling"]
    _, lsb = nonlinearity(current)
    drift = np.abs(current - settling) / lsb
    if drift.max() > SETTLED_LSB:
        code = int(np.argmax(drift))
        raise ValueError(f"{path}: the current of code {code} still moves by {drift.max():.3g} LSB "
                         f"in the second half of its window")
    return current


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def run_figures(folder):
    return figures(read_currents(folder / RECORD))


def main(argv=None):
    return post.command_line({"dac_dnl": run_figures}, "dac_dnl", ["dac_dnl", *(argv or [])])


if __name__ == "__main__":
    sys.exit(main())
