import argparse
import math
import os
import sys
from pathlib import Path

from bottomrail import waveform
from bottomrail.sizing import L1_SWING, SETTLE, SIGNALS, WAVE

MODES = ("clock", "free")


class SpecError(Exception):
    pass


def supply(environ):
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise SpecError("SIGNOFF_VDD not set, no supply to take power at")
    try:
        vdd = float(text)
    except ValueError:
        raise SpecError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise SpecError(f"SIGNOFF_VDD {text!r} is not a supply")
    return vdd


def mean_current(t, current, start):
    mean = waveform.mean(t, current, start)
    if mean <= 0:
        raise SpecError(f"mean divider current {mean * 1e3:.4g} mA, the divider draws nothing from VCC")
    return mean


def measure(mode, path, environ):
    """Figures of one waveform as (name, value) pairs, and the reasons of those that could not be read."""
    t, vectors = waveform.read_wrdata(path, SIGNALS)
    out = vectors["v(q)"] - vectors["v(q_n)"]
    found, errors = [], []

    def take(name, scale, function):
        try:
            found.append((name, function() * scale))
        except (waveform.WaveformError, SpecError) as error:
            errors.append(f"{name}: {error}")

    if mode == "clock":
        clock = vectors["v(clk)"] - vectors["v(clk_n)"]
        try:
            division = waveform.divides(t, out, t, clock, SETTLE, 2 * L1_SWING)
        except waveform.WaveformError as error:
            errors.append(f"divides: clock {error}")
        else:
            found.append(("divides", int(division.divides)))
            if not division.divides:
                print(f"note: no division by 2 ({division.reason})", file=sys.stderr)
        take("division_ratio", 1, lambda: waveform.frequency(t, clock, SETTLE) / waveform.frequency(t, out, SETTLE))
        take("swing_mv", 1e3, lambda: waveform.swing(t, out, SETTLE))
        take("rise_ps", 1e12, lambda: waveform.rise_time(t, out, SETTLE)[1])
        take("fall_ps", 1e12, lambda: waveform.fall_time(t, out, SETTLE)[1])
        take("notch_mv", 1e3, lambda: waveform.notch(t, out, SETTLE)[1])
    else:
        take("sof_ghz", 1e-9, lambda: waveform.self_oscillating_frequency(t, out, SETTLE))
    take("power_mw", 1e3, lambda: mean_current(t, vectors["i(vidiv)"], SETTLE) * supply(environ))
    return found, errors


def wave_path(given, environ, name=WAVE):
    """The wrdata file of a signoff run: the one given, else name in $SIGNOFF_DIR, else None."""
    if given is not None:
        return given
    if not environ.get("SIGNOFF_DIR"):
        return None
    return Path(environ["SIGNOFF_DIR"]) / name


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="divide-by-2 figures of a signoff run")
    parser.add_argument("mode", choices=MODES)
    parser.add_argument("--wave", type=Path, help=f"wrdata file (default: {WAVE} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    path = wave_path(args.wave, environ)
    if path is None:
        print("sizing_spec FAILED: SIGNOFF_DIR not set and no --wave given", file=sys.stderr)
        return 1
    try:
        found, errors = measure(args.mode, path, environ)
    except waveform.WaveformError as error:
        print(f"sizing_spec FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value}" if name == "divides" else f"{name} = {value:.6g}")
    for error in errors:
        print(f"sizing_spec FAILED: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
