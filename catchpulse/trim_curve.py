# ==============================================================================
# trim_curve.py  DC threshold of every trim code
# ==============================================================================

from __future__ import annotations

import argparse
import sys

from catchpulse import curves, post, threshold


def trim_curve(channel):
    """Gain and the DC trip point of every code, in V above the baseline and in e-."""
    gain = channel.gain()
    rows = []
    for code in range(threshold.CODES):
        volts = channel.dc_threshold(code)
        rows.append((code, volts * 1e3, volts / gain))
    return gain, rows


def figures(gain, rows):
    values = {"gain_uv_per_e": gain * 1e6}
    for code, millivolts, electrons in rows:
        values[f"dc_threshold_mv_code{code}"] = millivolts
    for code, millivolts, electrons in rows:
        values[f"dc_threshold_e_code{code}"] = electrons
    values.update(curves.trim_steps([millivolts for _, millivolts, _ in rows],
                                    [electrons for _, _, electrons in rows]))
    return values


def run(settings):
    spice = threshold.open_channel(settings)
    try:
        gain, rows = trim_curve(threshold.Channel(spice, settings))
    except threshold.NgspiceError as error:
        raise threshold.NgspiceError(f"{error} (see {spice.folder / 'threshold.log'})") from None
    finally:
        spice.close()
    curves.write_table(settings.folder / curves.TRIM_RECORD, curves.TRIM_COLUMNS, rows)
    return figures(gain, rows)


def main(argv=None):
    argparse.ArgumentParser(prog="python -m catchpulse.trim_curve").parse_args(argv)
    try:
        values = run(threshold.settings_from_environment())
    except (OSError, ValueError, threshold.NgspiceError) as error:
        print(f"trim_curve: {error}", file=sys.stderr)
        return 1
    post.show(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
