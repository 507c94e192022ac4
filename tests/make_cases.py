"""Writes the waveform tables in tests/cases/ that the tests of sith/measure.py read.

Each table is made of straight segments between breakpoints, so the answers can
be worked out by hand. Run it again after changing a case:
    python3 tests/make_cases.py
"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
PERIOD = 40e-9
EDGE = 0.1e-9
VDD = 1.8
ZERO_SCALE = 10e-6
PIN_DRAW = 0.2e-6

# one 80 ns frame of phases, (rise, fall) in ns, as the clock generator makes them
PHASES = {"ga": (2.8, 40.2), "ya": (41.8, 80.2), "gb": (42.8, 80.2), "yb": (1.8, 40.2)}


def phase_level(name, t):
    rise, fall = (value * 1e-9 for value in PHASES[name])
    frame = 2 * PERIOD
    local = t % frame
    if rise > fall:
        rise -= frame
    level = 0.0
    for shift in (-frame, 0.0, frame):
        r, f = rise + shift, fall + shift
        if r <= local < r + EDGE:
            level = max(level, (local - r) / EDGE)
        elif r + EDGE <= local < f:
            level = 1.0
        elif f <= local < f + EDGE:
            level = max(level, 1.0 - (local - f) / EDGE)
    return level * VDD


def opening_edges(frames):
    """(time, cell, leave) of every opening edge whose hold ends inside the record."""
    edges = [(0.2e-9, "b", 40.2e-9)]
    for frame in range(frames):
        base = frame * 2 * PERIOD
        edges.append((base + 40.2e-9, "a", base + 80.2e-9))
        edges.append((base + 80.2e-9, "b", base + 120.2e-9))
    stop = frames * 2 * PERIOD
    return [edge for edge in edges if edge[2] + EDGE < stop]


def breakpoints(frames, extra=()):
    points = {0.0, frames * 2 * PERIOD}
    for frame in range(frames):
        base = frame * 2 * PERIOD
        for rise, fall in PHASES.values():
            for edge in (rise, fall):
                t = base + edge * 1e-9
                points.update({t, t + EDGE})
    points.update(extra)
    stop = frames * 2 * PERIOD
    return np.array(sorted(p for p in points if 0.0 <= p <= stop))


def table(frames, stimulus, held_error, columns=None, extra=(), pin=None, kick=None):
    """Columns of a channel record; held_error(t_open, cell) gives the error in A.

    The pin current is the stimulus less a draw unless pin(t) is given. kick(cell)
    gives (height, length) of a step on IOUT at the start of that cell's holds,
    which falls back to the held value over 1 ns.
    """
    pin = pin or (lambda t: stimulus(t) - PIN_DRAW)
    edges = opening_edges(frames)
    time = breakpoints(frames, extra)
    holds = [(open_ + 1.6e-9, leave, cell, stimulus(open_ + EDGE / 2) + held_error(open_, cell)) for open_, cell, leave in edges]
    marks = [[start + 2 * EDGE, stop + EDGE, stop + 2 * EDGE] for start, stop, _, _ in holds]
    if kick:
        marks += [[start + 2 * EDGE + kick(cell)[1], start + 2 * EDGE + kick(cell)[1] + 1e-9] for start, _, cell, _ in holds]
    time = np.unique(np.concatenate([time] + marks))
    time = time[time <= frames * 2 * PERIOD]

    # the held current flows until the y switch has half closed
    output = np.zeros_like(time)
    for index, t in enumerate(time):
        for start, stop, cell, value in holds:
            if start + 2 * EDGE - 1e-15 <= t <= stop + EDGE + 1e-15:
                output[index] = ZERO_SCALE + value
                if kick:
                    height, length = kick(cell)
                    since = t - (start + 2 * EDGE)
                    output[index] += height * min(1.0, max(0.0, (length + 1e-9 - since) / 1e-9))
    data = {
        "time": time,
        "ga": np.array([phase_level("ga", t) for t in time]),
        "gb": np.array([phase_level("gb", t) for t in time]),
        "ya": np.array([phase_level("ya", t) for t in time]),
        "yb": np.array([phase_level("yb", t) for t in time]),
        "iout": output,
        "stimulus": np.array([stimulus(t) for t in time]),
        "iin": np.array([pin(t) for t in time]),
        "iref": np.full_like(time, ZERO_SCALE),
    }
    for name, function in (columns or {}).items():
        data[name] = np.array([function(t) for t in time])
    return data, edges


def write(name, data):
    names = list(data)
    rows = np.column_stack([data[n] for n in names])
    with open(os.path.join(CASES, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def channel_case(name, kicked, done_rise=50e-9):
    ramp = lambda t: 2e-6 + 0.1e-6 * (t / 1e-9)
    error = lambda t, cell: 0.3e-6 if cell == "a" else -0.1e-6
    kick = lambda cell: (2e-6, 4e-9) if cell == kicked else (0.0, 4e-9)
    columns = {
        "start": lambda t: 100e-9,
        "stop": lambda t: 900e-9,
        "done": lambda t: VDD if t >= done_rise else 0.0,
        "vdd": lambda t: VDD,
    }
    data, _ = table(12, ramp, error, columns, extra=[done_rise - 1e-12, done_rise], kick=kick)
    write(name, data)


def dcsweep_case(name, peak_level, sign):
    levels, clocks = 21, 4
    step = clocks * PERIOD
    # each step falls 19.5 ns after an opening edge, so a one-period average
    # of the input centred on that edge would run 0.7 ns into the next level
    start = 19.5e-9
    frames = levels * clocks // 2 + 2
    residual = {peak_level: 2 * sign * 0.2e-6, peak_level - 2: -sign * 0.2e-6, peak_level + 2: -sign * 0.2e-6}

    def level_of(t):
        return min(max(int((t - start) // step), 0), levels - 1)

    current = lambda t: 5e-6 * level_of(t)
    error = lambda t, cell: 0.01 * current(t) - 0.3e-6 + residual.get(level_of(t), 0.0)
    extra = [start + k * step for k in range(levels)] + [start + k * step - 0.01e-9 for k in range(1, levels)]
    columns = {"start": lambda t: start, "step": lambda t: step, "levels": lambda t: levels}
    data, _ = table(frames, current, error, columns, extra)
    write(name, data)


def trim_case(name, final, best, bits):
    release = 6 * PERIOD
    done = release + 46 * PERIOD + 0.5e-9
    sweep = [c for c in range(final - 2, final + 3) if 0 <= c <= 63]
    hold = 4 * PERIOD
    frames = math.ceil((done + (len(sweep) + 2) * hold) / (2 * PERIOD)) + 1

    def code(t):
        if t < release:
            return 32
        if t < done:
            return final
        index = int((t - done) // hold) - 1
        return sweep[index] if 0 <= index < len(sweep) else final

    offsets = {c: (c - best) * 0.15e-6 + (0.02e-6 if c == best else 0.0) for c in sweep}

    def error(t, cell):
        if t < 5 * PERIOD:
            return 1.1e-6 if cell == "a" else 0.7e-6
        return offsets.get(code(t + PERIOD - 1e-9), 0.0) + (0.05e-6 if cell == "a" else -0.05e-6)

    # crst is high through the first clock of every bit, from reset on
    search = done - 0.5e-9 - sum(bits) * PERIOD
    ends = search + np.cumsum(bits) * PERIOD + 0.3e-9
    crst_edges = [search + PERIOD + 0.3e-9] + [e for end in ends for e in (end, end + PERIOD)]

    def crst(t):
        if t < search + PERIOD + 0.3e-9:
            return VDD
        return VDD if any(end <= t < end + PERIOD for end in ends) else 0.0

    bit = lambda b: (lambda t: VDD if (code(t) >> b) & 1 else 0.0)
    columns = {f"d{b}": bit(b) for b in range(6)}
    columns.update({
        "rstn": lambda t: VDD if t >= release else 0.0,
        "done": lambda t: VDD if t >= done else 0.0,
        "trim": lambda t: VDD if release + 2 * PERIOD <= t < done else 0.0,
        "crst": crst,
        "vdd": lambda t: VDD,
        "pre_start": lambda t: 0.5 * PERIOD,
        "pre_stop": lambda t: 4.5 * PERIOD,
    })
    extra = [release - 1e-12, release, release + 2 * PERIOD - 1e-12, release + 2 * PERIOD, done - 1e-12, done]
    extra += [done + k * hold + d for k in range(len(sweep) + 2) for d in (-1e-12, 0.0)]
    extra += [e + d for e in crst_edges for d in (-1e-12, 0.0)]
    data, _ = table(frames, lambda t: 0.0, error, columns, extra)
    write(name, data)


def clamp_case(name, frames):
    low, high, length = 490e-9, 1130e-9, 160e-9
    after_low = {680.2e-9: 2.0e-6, 720.2e-9: 0.5e-6, 760.2e-9: -0.15e-6}
    after_high = {1320.2e-9: -1.2e-6, 1360.2e-9: 0.35e-6, 1400.2e-9: 0.05e-6}

    def stimulus(t):
        if low <= t < low + length:
            return -20e-6
        if high <= t < high + length:
            return 150e-6
        return 50e-6

    # the cells' own offsets, which the measurement must cancel cell by cell
    def error(t, cell):
        offset = 0.3e-6 if cell == "a" else -0.1e-6
        if low < t < low + length:
            return offset + 25e-6
        if high < t < high + length:
            return offset - 40e-6
        for extra in (after_low, after_high):
            for moment, value in extra.items():
                if abs(t - moment) < 1e-12:
                    return offset + value
        return offset

    columns = {
        "before_low": lambda t: 250e-9,
        "low_start": lambda t: low,
        "before_high": lambda t: 890e-9,
        "high_start": lambda t: high,
        "out_length": lambda t: length,
    }
    extra = [edge + shift for edge in (low, low + length, high, high + length) for shift in (-1e-12, 0.0)]
    data, _ = table(frames, stimulus, error, columns, extra)
    write(name, data)


def altstep_case(name, shifts, periods=2, frames=14):
    """Static 0 and 100 uA stretches, then levels of periods clocks each; shifts maps a sample's number to its extra error."""
    high, alternate = 324e-9, 564e-9

    def stimulus(t):
        if t < high:
            return 0.0
        if t < alternate:
            return 100e-6
        return 100e-6 * (int((t - alternate) // (periods * PERIOD)) % 2)

    # offsets and a gain error of the cells, which the measurement must cancel
    def error(t, cell):
        number = round((t - 0.2e-9) / PERIOD)
        offset = 0.3e-6 if cell == "a" else -0.1e-6
        return offset - 0.01 * stimulus(t) + shifts.get(number, 0.0)

    columns = {"high_start": lambda t: high, "alternate_start": lambda t: alternate}
    moves = [high] + [alternate + k * periods * PERIOD for k in range(2 * frames)]
    extra = [move + shift for move in moves for shift in (-1e-12, 0.0)]
    data, _ = table(frames, stimulus, error, columns, extra)


def threshold_case(name):
    error = lambda t, cell: -1.0e-6 if cell == "a" else -1.3e-6
    columns = {"static_threshold": lambda t: 0.02, "samples_start": lambda t: 4 * PERIOD, "decisions_high": lambda t: 3}
    data, _ = table(8, lambda t: 1.2e-6, error, columns)
    write(name, data)


def broken_cases():
    with open(os.path.join(CASES, "channel_known.txt")) as handle:
        lines = handle.readlines()
    header = lines[0].split()
    with open(os.path.join(CASES, "garbled_number.txt"), "w") as handle:
        handle.writelines(lines[:40] + [lines[40].replace("e-0", "x-0", 1)] + lines[41:])
    with open(os.path.join(CASES, "truncated_row.txt"), "w") as handle:
        handle.writelines(lines[:60] + [" ".join(lines[60].split()[:-2]) + "\n"])
    column = header.index("iout")
    with open(os.path.join(CASES, "missing_column.txt"), "w") as handle:
        for line in lines:
            fields = line.split()
            handle.write(" ".join(fields[:column] + fields[column + 1:]) + "\n")
    open(os.path.join(CASES, "empty.txt"), "w").close()


if __name__ == "__main__":
    os.makedirs(CASES, exist_ok=True)
    channel_case("channel_known.txt", "b")
    channel_case("channel_kick_a.txt", "a")
    channel_case("channel_no_done.txt", "b", done_rise=1.0)
    dcsweep_case("dcsweep_peak_high.txt", 5, +1)
    dcsweep_case("dcsweep_peak_low.txt", 15, -1)
    trim_case("trim_best_above.txt", 20, 21, [6, 6, 6, 6, 6, 6])
    trim_case("trim_best_below.txt", 20, 18, [6, 6, 5, 6, 6, 6])
    clamp_case("clamp_known.txt", 19)
    threshold_case("threshold_known.txt")
    clamp_case("clamp_short.txt", 17)
    # the last sample of each static stretch is held while the input steps, so it is no reference
    altstep_case("altstep_worst_a.txt", {8: 0.7e-6, 14: -0.6e-6, 17: 0.12e-6, 19: -0.35e-6, 20: 0.2e-6, 24: -0.05e-6})
    altstep_case("altstep_worst_b.txt", {16: -0.5e-6, 21: 0.2e-6, 23: -0.1e-6, 26: 0.3e-6})
    altstep_case("altstep_same_level.txt", {}, periods=1)
    broken_cases()
