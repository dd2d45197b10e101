import math
import re

import numpy as np


# WAVEFORM FILES

def read_rows(path):
    """Header words and the numbers below them, from a file of whitespace-separated columns."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    if not lines:
        raise ValueError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return header, data


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = read_rows(path)
    header = [name.lower() for name in header]

    # wrdata prints 11 digits, so two points closer than that share a time
    # stamp. Such a repeat is dropped when its values agree; any other repeat
    # or a step back in time is an error.
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time is not increasing")
    repeats = np.flatnonzero(steps == 0)
    if repeats.size:
        span = np.ptp(data[:, 1:], axis=0)
        tolerance = 1e-6 * np.where(span > 0, span, 1.0)
        if np.any(np.abs(data[repeats + 1, 1:] - data[repeats, 1:]) > tolerance):
            raise ValueError(f"{path}: repeated time with different values")
        data = np.delete(data, repeats + 1, axis=0)
    time = data[:, 0]

    table = {"time": time}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name.lower())]
    return table


def printed_values(text, names):
    """Values that ngspice printed as "name = number ..." (print, meas); the last print of a name counts."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([^\s=]+)\s*=\s*(\S*)", line)
        if match and match[1].lower() in wanted:
            found[match[1].lower()] = match[2]
    values = {}
    for key, name in wanted.items():
        if key not in found:
            raise ValueError(f"{name} was not printed")
        try:
            values[name] = float(found[key])
        except ValueError:
            raise ValueError(f"{name} = {found[key]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} = {found[key]}")
    return values


# WINDOWS

def _window(time, value, start, stop):
    """The samples inside [start, stop], with interpolated end points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of 2 or more points")
    if not stop > start:
        raise ValueError(f"empty window {start} to {stop}")
    # A window that ends on the last sample can overshoot it by rounding.
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start} to {stop} leaves the data ({time[0]} to {time[-1]})")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return window_time, window_value


def _mean(time, value, start, stop):
    window_time, window_value = _window(time, value, start, stop)
    area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    return area / (stop - start)


def fourier_component(time, value, frequency, start, cycles):
    """Complex amplitude of the component at frequency over whole cycles from start.

    The phase is taken against exp(j*2*pi*frequency*t) on the absolute time axis.
    """
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise ValueError("frequency must be positive and cycles a whole number")
    stop = start + cycles / frequency
    t, v = _window(time, value, start, stop)
    omega = 2 * math.pi * frequency

    # Integrated by parts, exact for the piecewise-linear waveform. The
    # segment term uses sinc so that femtosecond steps lose no precision.
    step = np.diff(t)
    middle = (t[1:] + t[:-1]) / 2
    segments = np.sum(np.diff(v) * np.exp(-1j * omega * middle) * np.sinc(omega * step / (2 * math.pi)))
    ends = v[-1] * np.exp(-1j * omega * stop) - v[0] * np.exp(-1j * omega * start)
    integral = (ends - segments) / (-1j * omega)

    return integral * 2 / (stop - start)


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the component at frequency over whole cycles from start."""
    return abs(fourier_component(time, value, frequency, start, cycles))


def period_averages(time, value, period, start, count):
    """Mean over each of count consecutive periods from start."""
    if period <= 0 or count < 1:
        raise ValueError("period must be positive and count at least 1")
    return np.array([_mean(time, value, start + index * period, start + (index + 1) * period)
                     for index in range(count)])


def ripple_pp(time, value, start, stop):
    _, window_value = _window(time, value, start, stop)
    return float(window_value.max() - window_value.min())


# FIGURES

def check_one_release(time, reset):
    """Time at which reset falls through half its high level; raises if it never does or rises again.

    A logic upset in the simulation shows as a second reset pulse, which would
    restart the amplifier and spoil any figure taken after it.
    """
    time = np.asarray(time, dtype=float)
    reset = np.asarray(reset, dtype=float)
    if time.shape != reset.shape or time.size < 2:
        raise ValueError("time and reset must be equal arrays of 2 or more points")
    half = reset.max() / 2
    if not reset[0] > half:
        raise ValueError("reset does not start asserted")
    low = np.flatnonzero(reset < half)
    if low.size == 0:
        raise ValueError("reset is never released")
    again = np.flatnonzero(reset[low[0]:] > half)
    if again.size:
        raise ValueError(f"reset rose again at {time[low[0] + again[0]]:.6g} s")
    return float(time[low[0]])


def crossings(time, value, level):
    """Interpolated times at which value rises and falls through level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of 2 or more points")
    above = value > level

    def times(index):
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    return times(np.flatnonzero(~above[:-1] & above[1:])), times(np.flatnonzero(above[:-1] & ~above[1:]))


def check_clock_runs(time, clock, start, period, level, tolerance=0.05):
    """Raises unless the clock rises at start and then once a period to the end.

    A gated clock that drops a pulse with the reset low stretches one chopping
    phase to a whole period, which the reset check alone does not see.
    """
    time = np.asarray(time, dtype=float)
    if period <= 0 or not 0 < tolerance < 0.5:
        raise ValueError("period must be positive and tolerance between 0 and 0.5")
    rises, _ = crossings(time, clock, level)
    rises = rises[rises > start - period / 2]
    if rises.size == 0 or rises[0] > start + tolerance * period:
        raise ValueError(f"the clock does not start at {start * 1e6:.2f} us")
    gaps = np.diff(rises)
    wrong = np.flatnonzero(np.abs(gaps - period) > tolerance * period)
    if wrong.size:
        first = wrong[0]
        kind = "missed a pulse" if gaps[first] > period else "gave an extra pulse"
        raise ValueError(f"the clock {kind} after {rises[first] * 1e6:.2f} us")
    if rises[-1] < time[-1] - (1 + tolerance) * period:
        raise ValueError(f"the clock stopped after {rises[-1] * 1e6:.2f} us")
    return rises.size


def check_release_edge(time, go, release, rises, falls, edge, late=1e-6):
    """Raises unless the reset was released on the rising CLK edge that follows
    the first falling edge after go, EN and rdy together, came high.

    rises and falls are the start times of the CLK edges. go rising within an
    edge of a falling edge may be captured there or one period later, so both
    releases are taken, each up to late after its edge. A release one period
    early is a flip-flop that passed its input at the opening edge, which the
    silicon cannot do.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    if edge <= 0 or rises.size == 0 or falls.size == 0:
        raise ValueError("no CLK edges or no edge length")
    go = np.asarray(go, dtype=float)
    level = go.max() / 2
    up, _ = crossings(time, go, level)
    up = up[up < release]
    if up.size == 0 or not np.interp(release, time, go) > level:
        raise ValueError(f"EN and rdy are not both high at the release at {release * 1e6:.3f} us")
    captures = falls[falls + edge > up[-1]][:2]
    if captures.size and captures[0] - up[-1] > edge:
        captures = captures[:1]
    expected = [rises[rises > capture][0] for capture in captures if np.any(rises > capture)]
    if not any(start <= release <= start + late for start in expected):
        listed = " or ".join(f"{start * 1e6:.3f}" for start in expected) or "none"
        raise ValueError(f"rst released at {release * 1e6:.3f} us, expected at the CLK edge at {listed} us "
                         f"after EN and rdy at {up[-1] * 1e6:.3f} us")


def unresolved_edges(time, starts, length, tolerance=1e-12):
    """Edge start times that the time points do not resolve.

    An edge is resolved when a time point falls on its start and on its end,
    and the first step after the start covers at most half the edge. A step
    across the whole edge lets the flip-flops of the logic settle in either
    state.
    """
    time = np.asarray(time, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0) or not length > 0:
        raise ValueError("time must increase over 2 or more points and the edge must have a length")
    starts = starts[(starts >= time[0]) & (starts + length <= time[-1])]
    missed = []
    for start in starts:
        index = np.searchsorted(time, start - tolerance)
        on_start = abs(time[index] - start) <= tolerance
        short_step = on_start and time[index + 1] - start <= length / 2
        end = np.searchsorted(time, start + length - tolerance)
        on_end = end < time.size and abs(time[end] - start - length) <= tolerance
        if not (short_step and on_end):
            missed.append(float(start))
    return missed


def settling_time(times_of_periods, averages, final, tolerance):
    """End time of the first period average of the final run inside the band."""
    times_of_periods = np.asarray(times_of_periods, dtype=float)
    averages = np.asarray(averages, dtype=float)
    if averages.size == 0 or times_of_periods.shape != averages.shape:
        raise ValueError("need equal, non-empty lists of times and averages")
    if np.any(np.isnan(averages)):
        raise ValueError("nan in averages")

    outside = np.flatnonzero(np.abs(averages - final) > tolerance * abs(final))
    if outside.size == 0:
        return float(times_of_periods[0])
    if outside[-1] == averages.size - 1:
        raise ValueError(f"never settled: last average {averages[-1]} against {final}")
    return float(times_of_periods[outside[-1] + 1])


def _loglog(frequency, psd, points):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(psd)))


def _chopped_psds(frequency, front_psd, back_psd):
    frequency = np.asarray(frequency, dtype=float)
    front_psd = np.asarray(front_psd, dtype=float)
    back_psd = np.asarray(back_psd, dtype=float)
    if not (frequency.shape == front_psd.shape == back_psd.shape) or frequency.size < 2:
        raise ValueError("frequency and PSDs must be equal arrays of 2 or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency grid must be positive and increasing")
    if not (np.all(front_psd > 0) and np.all(back_psd > 0)):
        raise ValueError("PSDs must be positive")
    return frequency, front_psd, back_psd


def _folded(frequency, front_psd, chopping_frequency, harmonics):
    # The weights of all odd harmonics add up to 1. What lies above the last
    # one is taken at its density, where the front noise is white.
    orders = np.arange(1, harmonics + 1, 2)
    weights = 8 / (math.pi**2 * orders**2)
    densities = _loglog(frequency, front_psd, orders * chopping_frequency)
    return np.sum(weights * densities) + (1 - weights.sum()) * densities[-1]


def chopped_noise(frequency, front_psd, back_psd, chopping_frequency, band=(10.0, 1000.0), harmonics=9):
    """Chopped input-referred noise density in V/rtHz from one-phase PSDs in V^2/Hz."""
    frequency, front_psd, back_psd = _chopped_psds(frequency, front_psd, back_psd)
    low, high = band
    if harmonics < 1 or not 0 < low < high:
        raise ValueError("bad band or harmonics")
    if frequency[0] > low or frequency[-1] < max(high, harmonics * chopping_frequency):
        raise ValueError(f"grid {frequency[0]} to {frequency[-1]} Hz misses the band or the harmonics")

    # front devices folded from the odd harmonics
    folded = _folded(frequency, front_psd, chopping_frequency, harmonics)

    # cascodes averaged over the band
    grid = np.geomspace(low, high, 2001)
    grid = np.union1d(grid, frequency[(frequency > low) & (frequency < high)])
    back = _loglog(frequency, back_psd, grid)
    baseband = np.sum(np.diff(grid) * (back[1:] + back[:-1]) / 2) / (high - low)

    return math.sqrt(folded + baseband)


def chopped_density(frequency, front_psd, back_psd, chopping_frequency, points, harmonics=9):
    """Chopped input-referred density in V/rtHz at each point: the folded front part, flat, and the back part there."""
    frequency, front_psd, back_psd = _chopped_psds(frequency, front_psd, back_psd)
    points = np.asarray(points, dtype=float)
    if harmonics < 1 or points.size < 1 or not np.all(np.isfinite(points)):
        raise ValueError("bad points or harmonics")
    if frequency[0] > points.min() or frequency[-1] < max(points.max(), harmonics * chopping_frequency):
        raise ValueError(f"grid {frequency[0]} to {frequency[-1]} Hz misses the points or the harmonics")
    folded = _folded(frequency, front_psd, chopping_frequency, harmonics)
    return np.sqrt(folded + _loglog(frequency, back_psd, points))


def _loop_arrays(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be equal arrays of 2 or more points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise ValueError("bad frequency grid or loop gain")
    return frequency, loop_gain


def _falling_crossings(magnitude):
    return np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))


def _margin_at(frequency, loop_gain, index):
    """Phase margin and frequency where |loop_gain| falls through 1 between points index and index + 1.

    The phase is unwrapped from the first point, taken within half a turn of 0.
    """
    magnitude = np.log(np.abs(loop_gain))
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    phase = np.unwrap(np.angle(loop_gain[: index + 2]))
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    return 180 + math.degrees(crossing_phase), crossing


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the highest frequency where |loop_gain| falls through 1.

    loop_gain is the complex return ratio with the loop's own inversion taken out,
    so a stable loop has a phase near 0 well below its crossover.
    """
    frequency, loop_gain = _loop_arrays(frequency, loop_gain)
    falling = _falling_crossings(np.log(np.abs(loop_gain)))
    if falling.size == 0:
        raise ValueError("the loop gain never falls through 1")
    return _margin_at(frequency, loop_gain, falling[-1])


def local_margin(frequency, loop_gain):
    """Worst phase margin over every fall of |loop_gain| through 1, its frequency, and the number of falls.

    For a local loop, which has no zero at DC and should fall through 1 once. A
    loop below 1 over the whole sweep never regulates its node, and one still
    above 1 at the top of the sweep crosses where nothing was read; both raise.
    """
    frequency, loop_gain = _loop_arrays(frequency, loop_gain)
    magnitude = np.log(np.abs(loop_gain))
    if magnitude.max() < 0:
        raise ValueError(f"the loop gain never reaches 1 (at most {20 * magnitude.max() / math.log(10):.3g} dB)")
    if magnitude[-1] >= 0:
        raise ValueError(f"the loop gain is still {20 * magnitude[-1] / math.log(10):.3g} dB at {frequency[-1]:.3g} Hz, "
                         "the end of the sweep")
    falling = _falling_crossings(magnitude)
    margins = [_margin_at(frequency, loop_gain, index) for index in falling]
    margin, crossing = min(margins)
    return margin, crossing, len(margins)


def worst(values, direction):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise ValueError("need a non-empty list without nan")
    if direction == "max":
        return float(values.max())
    if direction == "min":
        return float(values.min())
    if direction == "abs":
        return float(values[np.argmax(np.abs(values))])
    raise ValueError(f"unknown direction {direction}")
