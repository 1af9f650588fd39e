import math
from collections import namedtuple
from pathlib import Path

import numpy as np

# LIMITS

LOW_FRACTION = 0.1            # lower edge threshold, share of the settled swing
HIGH_FRACTION = 0.9           # upper edge threshold, also where a plateau starts and ends
MID_FRACTION = 0.5            # edge and period reference level
MIN_POINTS = 16               # samples a wrdata file must hold
MIN_PERIODS = 4               # whole periods behind a frequency
DIVIDE_TOLERANCE = 0.01       # relative, output frequency against half the clock frequency
SWING_FRACTION = 0.5          # share of the expected swing a dividing output must reach

Division = namedtuple("Division", "divides ratio reason")


class WaveformError(Exception):
    """A waveform file or a waveform that cannot be measured."""


# WRDATA FILE

def read_wrdata(path, names, min_points=MIN_POINTS, keep_last=False):
    """Time and {name: values} of an ngspice wrdata file holding a time column before each vector.

    With keep_last, a time point written twice with other values (ngspice does so at some breakpoints,
    the currents of the second row taken after the step) keeps its second row."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no wrdata file")
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise WaveformError(f"{path}:{number}: {len(words)} columns, {columns} expected for {len(names)} vectors")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        if any(value != row[0] for value in row[0::2]):
            raise WaveformError(f"{path}:{number}: time columns disagree")
        # ngspice writes some time points twice over; an exact repeat is dropped, any other step back fails.
        if rows and row == rows[-1][1]:
            continue
        if keep_last and rows and row[0] == rows[-1][1][0]:
            rows[-1] = (number, row)
            continue
        if rows and row[0] <= rows[-1][1][0]:
            raise WaveformError(f"{path}:{number}: time {row[0]:g} s does not increase")
        rows.append((number, row))
    if not rows:
        raise WaveformError(f"{path}: empty wrdata file")
    if len(rows) < min_points:
        raise WaveformError(f"{path}:{rows[-1][0]}: {len(rows)} points, at least {min_points} needed")
    data = np.array([row for _, row in rows])
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def mean(t, v, start):
    """Time-weighted mean after start, because the simulator crowds its steps on the edges."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = t >= start
    t, v = t[inside], v[inside]
    if t.size < 2 or t[-1] <= t[0]:
        raise WaveformError(f"{t.size} samples after {start:g} s, a mean needs a span")
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


# LEVELS AND CROSSINGS

def crossings(t, v, level, direction=0):
    """Times at which v passes level, linearly interpolated, rising (+1), falling (-1) or both (0)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def weighted_median(values, weights):
    order = np.argsort(values, kind="stable")
    total = np.cumsum(weights[order])
    return values[order][np.searchsorted(total, total[-1] / 2)]


def levels(t, v, start, stop=math.inf):
    """Settled high and low levels, the time-weighted medians of the samples above and below mid-range."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    if t.size < 2:
        raise WaveformError(f"fewer than 2 samples between {start:g} s and {stop:g} s")

    # Weight each sample by the time it stands for, because the simulator crowds its steps on the edges.
    span = np.diff(t)
    weights = np.concatenate(([0.0], span)) / 2 + np.concatenate((span, [0.0])) / 2
    middle = (v.max() + v.min()) / 2
    upper, lower = v > middle, v < middle
    if not upper.any() or not lower.any():
        raise WaveformError(f"no swing after {start:g} s")
    return weighted_median(v[upper], weights[upper]), weighted_median(v[lower], weights[lower])


def swing(t, v, start):
    """Output swing, the settled high level less the settled low level."""
    high, low = levels(t, v, start)
    return high - low


# EDGES

def rise_time(t, v, start):
    """Rise time, from the 10 % to the 90 % crossing of the settled swing on each rising edge after start."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    high, low = levels(t, v, start)
    size = high - low
    rising = crossings(t, v, low + MID_FRACTION * size, 1)
    falling = crossings(t, v, low + MID_FRACTION * size, -1)
    begins = crossings(t, v, low + LOW_FRACTION * size, 1)
    ends = crossings(t, v, low + HIGH_FRACTION * size, 1)

    # An edge cut off by either end of the record is left out. One bounded by an opposite edge must reach
    # both thresholds.
    values = []
    for edge in rising[rising > start]:
        previous = falling[falling < edge].max(initial=-math.inf)
        following = falling[falling > edge].min(initial=math.inf)
        begin = begins[(begins > previous) & (begins <= edge)]
        end = ends[(ends >= edge) & (ends < following)]
        if (not begin.size and previous > -math.inf) or (not end.size and following < math.inf):
            raise WaveformError(f"edge at {edge:g} s does not pass both {LOW_FRACTION:.0%} and "
                                f"{HIGH_FRACTION:.0%} of the swing")
        if begin.size and end.size:
            values.append(float(end[0] - begin[-1]))
    if not values:
        raise WaveformError(f"no whole edge after {start:g} s")
    return values, max(values)


def fall_time(t, v, start):
    """Fall time, from the 90 % to the 10 % crossing of the settled swing on each falling edge after start."""
    return rise_time(t, -np.asarray(v, float), start)


# CLOCK FEEDTHROUGH

def notch(t, v, start):
    """Notch voltage, the deepest dip from the settled level toward the other level inside a plateau, the
    plateau running from the 90 % settling point after an edge to where the output leaves for the next edge."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    high, low = levels(t, v, start)
    size = high - low
    middle = low + MID_FRACTION * size
    top, bottom = low + HIGH_FRACTION * size, low + LOW_FRACTION * size
    edges = sorted([(time, 1) for time in crossings(t, v, middle, 1)] +
                   [(time, -1) for time in crossings(t, v, middle, -1)])
    bounds = {1: (crossings(t, v, top, 1), crossings(t, v, top, -1), high),
              -1: (crossings(t, v, bottom, -1), crossings(t, v, bottom, 1), low)}

    values = []
    for (opening, sign), (closing, _) in zip(edges, edges[1:]):
        if opening <= start:
            continue
        settles, leaves, level = bounds[sign]
        settles = settles[(settles > opening) & (settles < closing)]
        leaves = leaves[(leaves > opening) & (leaves < closing)]
        if not settles.size or not leaves.size or leaves[-1] <= settles[0]:
            raise WaveformError(f"output does not settle between the edges at {opening:g} s and {closing:g} s")

        # Only local extremes count, because the sample next to a plateau end is still on the edge.
        inside = np.nonzero((t > settles[0]) & (t < leaves[-1]))[0]
        inside = inside[(inside > 0) & (inside < t.size - 1)]
        toward = sign * v
        dips = inside[(toward[inside] < toward[inside - 1]) & (toward[inside] <= toward[inside + 1])]
        depth = max((sign * level - toward[dips]).max(initial=0.0), 0.0)
        values.append(float(depth))
    if not values:
        raise WaveformError(f"no whole plateau after {start:g} s")
    return values, max(values)


# FREQUENCY AND DIVISION

def frequency(t, v, start):
    """Frequency, the inverse of the mean period between rising mid-level crossings after start."""
    high, low = levels(t, v, start)
    rising = crossings(t, v, low + MID_FRACTION * (high - low), 1)
    rising = rising[rising > start]
    if rising.size < MIN_PERIODS + 1:
        raise WaveformError(f"{max(rising.size - 1, 0)} whole periods after {start:g} s, "
                            f"at least {MIN_PERIODS} needed")
    return (rising.size - 1) / (rising[-1] - rising[0])


def self_oscillating_frequency(t, v, start):
    """Self-oscillating frequency, twice the output frequency with the clock held at its crossing."""
    return 2 * frequency(t, v, start)


def divides(t, v_out, t_clock, v_clock, start, expected_swing):
    """The output divides by 2 when its frequency is half the clock frequency within DIVIDE_TOLERANCE and
    its swing reaches SWING_FRACTION of the expected swing."""
    clock = frequency(t_clock, v_clock, start)
    try:
        output = frequency(t, v_out, start)
        size = swing(t, v_out, start)
    except WaveformError as error:
        return Division(False, None, f"output: {error}")

    ratio = clock / output
    reasons = []
    if abs(2 * output / clock - 1) > DIVIDE_TOLERANCE:
        reasons.append(f"clock to output frequency ratio {ratio:.3f}")
    if size < SWING_FRACTION * expected_swing:
        reasons.append(f"swing {size * 1e3:.1f} mV under {SWING_FRACTION:.0%} of {expected_swing * 1e3:.1f} mV")
    return Division(not reasons, ratio, ", ".join(reasons))
