import argparse
import os
import sys
from pathlib import Path

from bottomrail import waveform
from bottomrail.sizing_spec import wave_path

CHAINS = 4                    # chains of 0 to 3 cml_buf_1 in benches/limiter/chain.cir
SETTLE = 1.5e-9               # s, before the figures
L1_SWING = 0.2                # V per side of a divider output
WAVE = "wave.txt"


class LimiterError(Exception):
    pass


def signals(chains=CHAINS):
    names = ["v(p)", "v(p_n)"]
    for stages in range(chains):
        names += [f"v(q{stages})", f"v(q{stages}_n)"]
    return tuple(names)


def least_stages(divides):
    """The least chain length from which every longer chain divides, or one past the longest."""
    if not divides:
        raise LimiterError("no chain to judge")
    stages = len(divides)
    for length in range(len(divides) - 1, -1, -1):
        if not divides[length]:
            break
        stages = length
    return stages


def measure(path, chains=CHAINS):
    t, vectors = waveform.read_wrdata(path, signals(chains))
    clock = vectors["v(p)"] - vectors["v(p_n)"]
    divides, notes = [], []
    for stages in range(chains):
        output = vectors[f"v(q{stages})"] - vectors[f"v(q{stages}_n)"]
        try:
            division = waveform.divides(t, output, t, clock, SETTLE, 2 * L1_SWING)
        except waveform.WaveformError as error:
            raise LimiterError(f"input of the chains: {error}") from None
        divides.append(division.divides)
        if not division.divides:
            notes.append(f"{stages} stages: {division.reason}")
    return divides, notes


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="division after limiter chains of a signoff run")
    parser.add_argument("--wave", type=Path, help=f"wrdata file (default: {WAVE} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    path = wave_path(args.wave, environ, WAVE)
    if path is None:
        print("limiter_spec FAILED: SIGNOFF_DIR not set and no --wave given", file=sys.stderr)
        return 1
    try:
        divides, notes = measure(path)
    except (waveform.WaveformError, LimiterError) as error:
        print(f"limiter_spec FAILED: {error}", file=sys.stderr)
        return 1
    for stages, value in enumerate(divides):
        print(f"divides_{stages} = {int(value)}")
    print(f"stages = {least_stages(divides)}")
    for note in notes:
        print(f"note: no division after {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
