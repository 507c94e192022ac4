"""Held-current figures of the sith track-and-hold from ngspice wrdata tables.

Currents in the tables are in A and positive into the pin. Figures print in uA.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

CELLS = ("a", "b")
WINDOW = 2e-9
GUARD = 1e-9
VALID_BAND = 0.25e-6
THRESHOLD_LEVELS = 6
BIAS_BAND = 0.25e-3
BIAS_LINES = ("pin", "vbp", "vbd", "vcn", "vcna", "vcnb")


class MeasureError(Exception):
    pass


def read_table(path, needed, scale="time"):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {}
    for column, name in enumerate(header):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        table[name] = data[:, column]
    missing = [name for name in [scale, *needed] if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(table[scale]) < 0):
        raise MeasureError(f"{path}: {scale} is not monotonic")
    return table


def constant(table, name):
    values = table[name]
    if np.ptp(values) > 1e-12 * max(1.0, abs(values[0])):
        raise MeasureError(f"column {name} is not constant")
    return float(values[0])


def crossings(time, value, level, edge):
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level(value, share=0.5):
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.5:
        raise MeasureError("phase signal does not switch")
    return low + share * (high - low)


def window_mean(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def samples(table):
    """One record per opening edge: (opening edge, cell, leaving edge, held - zero scale, input, pin, valid) in A and s.

    The held value is the mean of IOUT over 2 ns ending 1 ns before the holding
    cell's Y switch opens. The other cell's opening edge comes with it and kicks
    Y through the open switch's capacitance, by up to 7 uA at ff for 0.2 ns.

    The input is the stimulus at the opening edge, read ahead of the source's
    own impedance. The pin current carries the source's draw at the pin voltage
    and the kickback of every edge, so it is kept apart as the mean over one
    clock period centred on the opening edge. The zero scale is the IREF pin
    current averaged over the last period of the hold.

    The valid window is the time from the opening edge until IOUT stays within
    0.25 uA of the end-of-hold value.
    """
    time = table["time"]
    edges = {}
    for cell in CELLS:
        gate = table[f"g{cell}"]
        bus = table[f"y{cell}"]
        edges[cell] = (crossings(time, gate, level(gate), "fall"),
                       crossings(time, bus, level(bus), "rise"),
                       crossings(time, bus, level(bus, 0.9), "fall"))
    every = np.sort(np.concatenate([edges[cell][0] for cell in CELLS]))
    if every.size < 3:
        raise MeasureError("too few opening edges")
    period = float(np.median(np.diff(every)))

    records = []
    for cell in CELLS:
        opens, joins, leaves = edges[cell]
        # the divider settles in the first periods after power-up
        for t_open in opens[opens > time[0] + 2 * period]:
            later = leaves[leaves > t_open]
            if later.size == 0:
                continue
            t_leave = later[0]
            if not np.any((joins > t_open) & (joins < t_leave)):
                raise MeasureError(f"cell {cell} did not join Y after its opening edge at {t_open:.4g} s")
            if t_open + period / 2 > time[-1]:
                continue
            end = t_leave - GUARD
            held = window_mean(time, table["iout"], end - WINDOW, end)
            zero = window_mean(time, table["iref"], t_leave - period, t_leave)
            stimulus = float(np.interp(t_open, time, table["stimulus"]))
            pin = window_mean(time, table["iin"], t_open - period / 2, t_open + period / 2)
            valid = settled_after(time, table["iout"], held, t_open, end - WINDOW) - t_open
            records.append((t_open, cell, t_leave, held - zero, stimulus, pin, valid))
    records.sort()
    return records


def settled_after(time, value, target, start, stop):
    """First moment after which value stays within VALID_BAND of target up to stop."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    deviation = np.abs(np.interp(t, time, value) - target) - VALID_BAND
    outside = np.nonzero(deviation > 0)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == t.size - 1:
        return stop
    d0, d1 = deviation[last], deviation[last + 1]
    return float(t[last] + d0 * (t[last + 1] - t[last]) / (d0 - d1))


def select(records, start, stop):
    chosen = [r for r in records if start <= r[0] < stop]
    cells = {r[1] for r in chosen}
    if len(cells) < 2:
        raise MeasureError(f"no samples of both cells between {start:.4g} and {stop:.4g} s")
    return chosen


def errors(records):
    return np.array([r[3] - r[4] for r in records])


def both_cells(records):
    """Mean of the two cells' mean errors, in A."""
    error = errors(records)
    return float(np.mean([np.mean(error[[r[1] == cell for r in records]]) for cell in CELLS]))


def clock_period(records):
    opens = np.array([r[0] for r in records])
    if opens.size < 3:
        raise MeasureError("too few opening edges to find the clock period")
    return float(np.median(np.diff(opens)))


def finished_before(table, moment):
    """The trim's DONE rose once, ahead of moment, and stayed high."""
    half = 0.5 * float(np.max(table["vdd"]))
    rises = crossings(table["time"], table["done"], half, "rise")
    falls = crossings(table["time"], table["done"], half, "fall")
    if rises.size != 1 or falls.size != 0 or rises[0] > moment:
        raise MeasureError("the trim had not finished when the measured period began")


def channel(table):
    start = constant(table, "start")
    stop = constant(table, "stop")
    finished_before(table, start)
    chosen = select(samples(table), start, stop)
    error = errors(chosen)
    by_cell = {cell: error[[r[1] == cell for r in chosen]] for cell in CELLS}
    return {
        "held_error_rms": float(np.sqrt(np.mean(error ** 2))) * 1e6,
        "held_error_peak": float(np.max(np.abs(error))) * 1e6,
        "offset_a": float(np.mean(by_cell["a"])) * 1e6,
        "offset_b": float(np.mean(by_cell["b"])) * 1e6,
        "pin_draw": float(np.mean([r[4] - r[5] for r in chosen])) * 1e6,
        "valid_window": float(max(r[6] for r in chosen)) * 1e9,
        "samples": len(chosen),
    }


def dcsweep(table):
    start = constant(table, "start")
    step = constant(table, "step")
    levels = int(round(constant(table, "levels")))
    records = samples(table)
    period = clock_period(records)
    chosen = []
    for level in range(levels):
        end = start + (level + 1) * step
        chosen += select(records, end - 2 * period - 0.25 * period, end - 0.25 * period)
    held = np.array([r[3] for r in chosen])
    current = np.array([r[4] for r in chosen])
    if np.ptp(current) < 1e-6:
        raise MeasureError("the sweep does not move the input")
    gain, offset = np.polyfit(current, held, 1)
    residual = held - (gain * current + offset)
    return {
        "residual_peak": float(np.max(np.abs(residual))) * 1e6,
        "gain": float(gain),
        "intercept": float(offset) * 1e6,
    }


def code_at(table, moment):
    code = 0
    for bit in range(6):
        column = table[f"d{bit}"]
        level = 0.5 * float(np.max(table["vdd"])) if "vdd" in table else 0.5 * float(np.max(column))
        if np.interp(moment, table["time"], column) > level:
            code |= 1 << bit
    return code


def bit_clocks(table, release, done, period):
    """Clocks of each trim bit, from CRST.

    CRST stays high from reset through the first clock of the search, and
    rises again at the end of every bit, for the first clock of the next.
    """
    half = 0.5 * float(np.max(table["vdd"]))
    time = table["time"]
    rises = crossings(time, table["crst"], half, "rise")
    falls = crossings(time, table["crst"], half, "fall")
    rises = rises[(rises > release) & (rises < done + 0.5 * period)]
    falls = falls[(falls > release) & (falls < done)]
    if falls.size == 0 or rises.size != 6 or rises[0] < falls[0]:
        raise MeasureError(f"expected CRST to fall once and rise six times in the search, found {falls.size} and {rises.size}")
    starts = np.concatenate(([falls[0] - period], rises[:-1]))
    return [int(round(length)) for length in (rises - starts) / period]


def trim(table):
    pre_start = constant(table, "pre_start")
    pre_stop = constant(table, "pre_stop")
    time = table["time"]
    records = samples(table)
    period = clock_period(records)
    pretrim = both_cells(select(records, pre_start, pre_stop))

    half = 0.5 * float(np.max(table["vdd"]))
    releases = crossings(time, table["rstn"], half, "rise")
    dones = crossings(time, table["done"], half, "rise")
    if releases.size != 1 or dones.size != 1 or dones[0] < releases[0]:
        raise MeasureError("expected one reset release followed by one rise of done")
    settle = math.ceil((dones[0] - releases[0]) / period - 0.25)
    bits = bit_clocks(table, releases[0], dones[0], period)
    final = code_at(table, dones[0] + 0.25 * period)
    offsets, groups = swept_offsets(table, records, dones[0], final)
    best = min(offsets, key=lambda code: (abs(offsets[code]), code))

    exit_errors = trim_exit(table, records, final, groups[final])
    return {
        "offset": offsets[final] * 1e6,
        "exit_across": exit_errors[0] * 1e6,
        "exit_first": exit_errors[1] * 1e6,
        "exit_worst": max(exit_errors, key=abs) * 1e6,
        "exit_samples": len(exit_errors),
        "offset_pretrim": pretrim * 1e6,
        "settle_clocks": settle,
        "shortest_bit": min(bits),
        "code_error": abs(final - best),
        "code": final,
    }


def trim_exit(table, records, final, settled):
    """Error of every sample at the final code whose end-of-hold window lies after TRIM
    falls, less its own cell's settled error on the final code, in A, in order. The first
    is the sample held across the fall.

    The list ends at the first sample whose end-of-hold window sees another code.
    """
    half = 0.5 * float(np.max(table["vdd"]))
    falls = crossings(table["time"], table["trim"], half, "fall")
    if falls.size != 1:
        raise MeasureError(f"expected TRIM to fall once, found {falls.size} falls")
    reference = {}
    for cell in CELLS:
        own = [r[3] - r[4] for r in settled if r[1] == cell]
        if not own:
            raise MeasureError(f"no settled samples of cell {cell} at the final code")
        reference[cell] = float(np.mean(own))
    after = [r for r in records if r[2] - GUARD - WINDOW > falls[0]]
    if not after or after[0][0] > falls[0]:
        raise MeasureError("no sample was held across TRIM's fall")
    exits = []
    for record in after:
        end = record[2] - GUARD
        if code_at(table, end - WINDOW) != final or code_at(table, end) != final:
            break
        exits.append(record[3] - record[4] - reference[record[1]])
    if len(exits) < 2:
        raise MeasureError("fewer than two samples at the final code after TRIM's fall")
    return exits


def swept_offsets(table, records, done, final):
    """Offset of each code that the logic steps through after DONE, final-2 to final+2, in A, and the samples of each."""
    # runs of one code after the trim, less the first sample of each; a sample
    # whose end-of-hold window sees the code change belongs to neither run
    runs = []
    for record in (r for r in records if r[0] > done):
        code = code_at(table, record[2] - GUARD - WINDOW)
        if code != code_at(table, record[2] - GUARD):
            runs.append((None, []))
            continue
        if not runs or runs[-1][0] != code:
            runs.append((code, []))
        runs[-1][1].append(record)
    # each code is judged on its last run only, because the output path is
    # still settling from the trim in the first run after DONE
    groups = {}
    for code, run in runs:
        if code is not None:
            groups[code] = run[1:]
    offsets = {}
    for code, group in groups.items():
        if {r[1] for r in group} == set(CELLS):
            offsets[code] = both_cells(group)
    expected = {code for code in range(final - 2, final + 3) if 0 <= code <= 63}
    if set(offsets) != expected:
        raise MeasureError(f"codes after the trim {sorted(offsets)} are not {sorted(expected)}")
    return offsets, groups


def bias_settled(table, start, stop, period):
    """Start of the first window from which every bias line stays within BIAS_BAND of its
    value in the last window before stop.

    A window is two clock periods, one of each cell, because the cascode lines
    alternate by about 0.5 mV from one period to the next. The search's code
    steps kick the lines by up to 0.6 mV, so stop is taken at the search start.
    """
    time = table["time"]
    frame = 2 * period
    count = int((stop - start) // frame)
    if count < 2:
        raise MeasureError("fewer than two frames between the reference's arrival and DONE")
    starts = stop - frame * np.arange(count, 0, -1)
    settled = float(starts[0])
    for line in BIAS_LINES:
        means = np.array([window_mean(time, table[line], first, first + frame) for first in starts])
        outside = np.nonzero(np.abs(means - means[-1]) > BIAS_BAND)[0]
        if outside.size:
            settled = max(settled, float(starts[outside[-1]] + frame))
    return settled


def iref_late(table):
    """Trim with the reference arriving after release, or never.

    Times are taken from the stimulus: the reference's arrival is the moment the
    bench lets its current through, and clocks are counted from there or from
    READY. The supply current is the mean over the last ten clock periods.
    """
    release = constant(table, "release")
    arrival = constant(table, "arrival")
    time = table["time"]
    records = samples(table)
    period = clock_period(records)
    half = 0.5 * float(np.max(table["vdd"]))

    dones = crossings(time, table["done"], half, "rise")
    if dones.size != 1 or dones[0] < release or np.any(crossings(time, table["done"], half, "fall") > dones[0]):
        raise MeasureError("expected DONE to rise once after the reset release and stay high")
    done = dones[0]
    flagged = int(np.interp(done + 0.25 * period, time, table["rail"]) > half)
    final = code_at(table, done + 0.25 * period)
    figures = {
        "done_clocks": (done - release) / period,
        "rail": flagged,
        "code": final,
    }

    rises = crossings(time, table["ready"], half, "rise")
    if np.any(rises < arrival) or np.interp(arrival, time, table["ready"]) > half:
        raise MeasureError("READY was high before the reference arrived")
    if arrival < time[-1]:
        if rises.size == 0:
            raise MeasureError("READY never rose after the reference arrived")
        crst_falls = crossings(time, table["crst"], half, "fall")
        crst_falls = crst_falls[crst_falls > rises[-1]]
        if crst_falls.size == 0:
            raise MeasureError("no search began after READY rose")
        start = crst_falls[0]
        settled = bias_settled(table, arrival, start, period)
        # the lines' level before the search against their level before DONE
        frame = 2 * period
        drift = max(abs(window_mean(time, table[line], start - frame, start) - window_mean(time, table[line], done - frame, done))
                    for line in BIAS_LINES)
        figures["ready_delay"] = (rises[0] - arrival) * 1e9
        figures["ready_rises"] = int(rises.size)
        figures["bias_settle_clocks"] = (settled - rises[0]) / period
        figures["search_after_ready"] = (start - rises[-1]) / period
        figures["search_margin"] = (start - settled) / period
        figures["bias_drift"] = drift * 1e3
        if not flagged:
            offsets, _ = swept_offsets(table, records, done, final)
            best = min(offsets, key=lambda code: (abs(offsets[code]), code))
            figures["code_error"] = abs(final - best)
            figures["offset"] = offsets[final] * 1e6
    else:
        figures["ready_rises"] = int(rises.size)

    last = time[-1] - 10 * period
    figures["supply_end"] = window_mean(time, table["supply"], last, time[-1]) * 1e6
    return figures


def edges(table):
    """Rising clock edges as the cosimulated logic saw them, against a regular grid.

    An edge that lands on a grid point already taken is an extra edge, and its
    delay is its distance from that point.
    """
    time = table["time"]
    if time.size < 8:
        raise MeasureError("fewer than eight logic clock edges")
    period = float(np.median(np.diff(time)))
    index = np.round((time - time[0]) / period).astype(int)
    offset = time - (time[0] + index * period)
    first = np.concatenate(([True], np.diff(index) > 0))
    extra = offset[~first] - offset[np.nonzero(~first)[0] - 1]
    return {
        "logic_edges": int(time.size),
        "extra_edges": int(np.count_nonzero(~first)),
        "extra_edge_delay_max": float(np.max(extra)) * 1e9 if extra.size else 0.0,
        "missing_edges": int(index[-1] + 1 - np.count_nonzero(first)),
    }


def clamp(table):
    """Error of the first three samples opened after each out-of-range event, from settled.

    Each sample is taken against the mean error of its own cell over the settled
    samples at 50 uA before the event, so the untrimmed offset of both cells
    cancels.
    """
    records = samples(table)
    length = constant(table, "out_length")
    figures = {}
    for event in ("low", "high"):
        start = constant(table, f"{event}_start")
        settled = select(records, constant(table, f"before_{event}"), start)
        error = errors(settled)
        reference = {cell: float(np.mean(error[[r[1] == cell for r in settled]])) for cell in CELLS}
        after = [r for r in records if r[0] > start + length][:3]
        if len(after) < 3:
            raise MeasureError(f"fewer than three samples after the {event} event")
        for number, record in enumerate(after, start=1):
            error = record[3] - record[4] - reference[record[1]]
            figures[f"after_{event}_{number}"] = error * 1e6
    return figures


def dacsteps(table):
    code = table["code"]
    if code.size != 64 or np.any(code != np.arange(64)):
        raise MeasureError("the dac table must hold codes 0 to 63 in order")
    current = table["current"]
    steps = np.diff(current)
    lsb = (current[-1] - current[0]) / 63
    if abs(lsb) < 1e-9:
        raise MeasureError("the dac output does not move with the code")

    # step_max is the locked figure; the rest say where and by how much
    worst = int(np.argmax(np.abs(steps)))
    return {
        "step_max": float(np.max(np.abs(steps))) * 1e6,
        "step_min": float(np.min(np.abs(steps))) * 1e6,
        "step_max_from_code": worst,
        "lsb": abs(lsb) * 1e6,
        "dnl_max": float(np.max(np.abs(steps / lsb - 1))),
        "y_spread": float(np.ptp(table["y"])) * 1e3,
    }


def dacdrive(table):
    """The dac with each code pin driven by the flow's output cell, against the same dac driven ideally.

    The table holds one row per step of the code, 0 to 63 and back, read 2 ns
    before the step ends. pin_off_rail_max is the largest distance of a code pin
    from the rail that its bit asks for, in percent of the supply, over every pin
    and step; difference_max is the largest difference of the sunk currents of
    the two dacs at any step; the ranges run from code 0 to code 63, each the
    mean of its two steps.
    """
    code = table["code"]
    expected = np.concatenate([np.arange(64), np.arange(63, -1, -1)])
    if code.size != expected.size or np.any(code != expected):
        raise MeasureError("the dacdrive table must hold codes 0 to 63 and back, in order")
    supply = table["supply_level"]
    if np.any(supply <= 0):
        raise MeasureError("the dacdrive table has no supply level")
    off = np.zeros((6, code.size))
    for bit in range(6):
        wanted = (code.astype(int) >> bit) & 1
        share = table[f"d{bit}"] / supply
        off[bit] = np.abs(share - wanted)
    worst_bit, worst_step = np.unravel_index(np.argmax(off), off.shape)

    def span(current):
        return abs(np.mean(current[code == 63]) - np.mean(current[code == 0]))

    ideal_range = span(table["ideal"])
    if ideal_range < 1e-6:
        raise MeasureError("the ideally driven dac does not move with the code")
    difference = np.abs(table["cell"] - table["ideal"])
    return {
        "pin_off_rail_max": float(off[worst_bit, worst_step]) * 100,
        "pin_off_rail_bit": int(worst_bit),
        "pin_off_rail_code": int(code[worst_step]),
        "difference_max": float(np.max(difference)) * 1e6,
        "difference_code": int(code[int(np.argmax(difference))]),
        "range_cell": span(table["cell"]) * 1e6,
        "range_ideal": ideal_range * 1e6,
    }


# the kit's 1.8 v devices: 1.95 v between any two terminals, or the supply
# where that is higher
DEVICE_RANGE = 1.95
HOLD = 1e-9
HOLD_STEP = 10e-12
MOS = re.compile(r"^sky130_fd_pr__([np])fet_01v8$")
NOT_MOS = re.compile(r"^sky130_fd_pr__(res_\w+|cap_\w+)$")


def mos_devices(path, cell):
    """(ordinal, name, d, g, s, b) of every MOS of subcircuit cell in path, nodes in lower case.

    The ordinal counts the cell's MOS devices from 1 in netlist order. Resistors
    and capacitors are passed over; any other element fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    with open(path) as handle:
        lines = []
        for line in handle:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    devices, inside, found = [], False, False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = fields[1].lower() == cell.lower()
            found = found or inside
        elif word == ".ends":
            inside = False
        elif not inside:
            continue
        elif word.startswith("x"):
            model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise MeasureError(f"{path}: no kit device in {line.strip()!r}")
            if MOS.match(model):
                nodes = fields[1:fields.index(model)]
                if len(nodes) != 4:
                    raise MeasureError(f"{path}: a MOS with {len(nodes)} nodes in {line.strip()!r}")
                devices.append((len(devices) + 1, fields[0], *[node.lower() for node in nodes]))
            elif not NOT_MOS.match(model):
                raise MeasureError(f"{path}: device {model} is neither a MOS nor passed over")
        else:
            raise MeasureError(f"{path}: unread line {line.strip()!r} in {cell}")
    if not found or not devices:
        raise MeasureError(f"{path}: no subcircuit {cell} with MOS devices")
    return devices


def sliding_min(value, width):
    """Minimum of every run of width consecutive values (van Herk and Gil-Werman)."""
    count = value.size - width + 1
    if count < 1:
        raise MeasureError("the table is shorter than one hold")
    padded = np.concatenate([value, np.full((-value.size) % width, np.inf)]).reshape(-1, width)
    prefix = np.minimum.accumulate(padded, axis=1).ravel()
    suffix = np.minimum.accumulate(padded[:, ::-1], axis=1)[:, ::-1].ravel()
    return np.minimum(suffix[:count], prefix[width - 1:width - 1 + count])


def held_level(time, value):
    """Highest level that value stays at or above for HOLD without a break, read on a HOLD_STEP grid."""
    grid = np.arange(time[0], time[-1], HOLD_STEP)
    return float(np.max(sliding_min(np.interp(grid, time, value), int(round(HOLD / HOLD_STEP)) + 1)))


def cmpstress(table, netlist):
    """Voltages across sith_cmp's MOS devices, each taken as the level held for 1 ns.

    netlist is the one that the run simulated (signoff's cells.spice). The
    table holds each node of sith_cmp as cmp_<node>, in lower case. For every
    MOS the magnitudes of its gate-source, gate-drain, gate-bulk and
    drain-source voltages are read as the highest level held for HOLD without a
    break, so that the kicks of switching edges drop out. cmp_level is the
    largest of these over the devices, cmp_level_device the ordinal of that
    device among sith_cmp's MOS in netlist order, cmp_range the devices' range
    at the largest supply level, and cmp_over_rail how far a node of sith_cmp
    stays beyond a rail for the same time (negative when none leaves them).
    """
    devices = mos_devices(netlist, "sith_cmp")
    nodes = sorted({node for device in devices for node in device[2:]})
    missing = [node for node in nodes if f"cmp_{node}" not in table]
    if missing:
        raise MeasureError(f"no column for sith_cmp nodes {', '.join(missing)}")
    time = table["time"]
    voltage = {node: table[f"cmp_{node}"] for node in nodes}
    supply, ground = voltage["vdd"], voltage["vss"]
    worst, worst_device = -np.inf, 0
    levels = {}
    for number, _, drain, gate, source, bulk in devices:
        for pair in ((gate, source), (gate, drain), (gate, bulk), (drain, source)):
            key = tuple(sorted(pair))
            if key not in levels:
                levels[key] = held_level(time, np.abs(voltage[key[0]] - voltage[key[1]]))
            if levels[key] > worst:
                worst, worst_device = levels[key], number
    over = max(max(held_level(time, voltage[node] - supply), held_level(time, ground - voltage[node]))
               for node in nodes if node not in ("vdd", "vss"))
    return {
        "cmp_level": worst,
        "cmp_level_device": worst_device,
        "cmp_range": max(DEVICE_RANGE, float(np.max(supply))),
        "cmp_over_rail": over,
    }


def altstep(table):
    """Error of each sample held while the other cell tracks a full-scale step, from settled.

    Each sample is taken against its own cell's error at the same input in the
    static 0 and 100 uA stretches, so the untrimmed offset and the gain error
    cancel. The reference samples are the two before the last of each stretch,
    because the last is held while the input already steps. shift_a and shift_b
    are the largest of each cell, shift_worst the largest of both, all with
    their sign.
    """
    records = samples(table)
    period = clock_period(records)
    high = constant(table, "high_start")
    alternate = constant(table, "alternate_start")
    references = []
    for stop in (high, alternate):
        for record in select(records, stop - 3 * period, stop - period):
            references.append((record[1], record[4], record[3] - record[4]))
    if abs(references[0][1] - references[-1][1]) < 50e-6:
        raise MeasureError("the static stretches do not differ by full scale")

    shifts = {cell: [] for cell in CELLS}
    last = {}
    for record in records:
        if record[0] < alternate:
            continue
        cell, stimulus = record[1], record[4]
        if cell in last and abs(stimulus - last[cell]) < 50e-6:
            raise MeasureError(f"cell {cell}: successive samples at {last[cell] * 1e6:.3g} and {stimulus * 1e6:.3g} uA do not alternate")
        last[cell] = stimulus
        matches = [error for owner, level, error in references if owner == cell and abs(level - stimulus) < 1e-6]
        if not matches:
            raise MeasureError(f"cell {cell}: no settled sample at {stimulus * 1e6:.3g} uA")
        shifts[cell].append(record[3] - record[4] - matches[0])
    if any(len(values) < 3 for values in shifts.values()):
        raise MeasureError("fewer than three alternating samples of a cell")

    def worst(values):
        return float(max(values, key=abs))

    return {
        "shift_a": worst(shifts["a"]) * 1e6,
        "shift_b": worst(shifts["b"]) * 1e6,
        "shift_worst": worst(shifts["a"] + shifts["b"]) * 1e6,
        "samples": sum(len(values) for values in shifts.values()),
    }


def cmpthreshold(table):
    """Dynamic threshold of the comparator against its dc threshold, in held current above zero scale.

    The bench's search ends on the input at which the comparator's decision
    turns, and then holds that input with trim low. The held value there less
    zero scale, mean of both cells, is the threshold that the trim sees.
    """
    start = constant(table, "samples_start")
    static = constant(table, "static_threshold")
    highs = constant(table, "decisions_high")
    if highs < 0.5 or highs > THRESHOLD_LEVELS - 0.5:
        raise MeasureError(f"the search read the same decision at all {THRESHOLD_LEVELS} levels, so it did not bracket the threshold")
    chosen = select(samples(table), start, table["time"][-1])
    inputs = [r[4] for r in chosen]
    if max(inputs) - min(inputs) > 1e-12:
        raise MeasureError("the input moves during the held-value samples")
    dynamic = (inputs[0] + both_cells(chosen)) * 1e6
    return {
        "static_threshold": static,
        "dynamic_threshold": dynamic,
        "threshold_difference": dynamic - static,
    }


def powerup(table):
    """Trim from an unpowered channel, supply and reference ramped from zero.

    Logic levels are read against half the supply as it stands, with the 5 mV
    band of the logic's bridge. The exit samples are taken as the trim bench
    takes them (trim_exit): every sample at the final code whose end-of-hold
    window lies after TRIM's fall, the one held across it first, against its
    own cell's error on the final code's last run in the sweep after DONE.
    """
    release = constant(table, "release")
    time = table["time"]
    half = 0.5 * table["vdd"]

    def rises(column):
        state, found = False, []
        margins = table[column] - half
        for index, margin in enumerate(margins):
            if not state and margin > 5e-3:
                state = True
                if index == 0:
                    found.append(time[0])
                else:
                    before = margins[index - 1]
                    found.append(time[index - 1] + (5e-3 - before) * (time[index] - time[index - 1]) / (margin - before))
            elif state and margin < -5e-3:
                state = False
        return np.array(found)

    def falls(column):
        return crossings(time, table[column] - half, 0.0, "fall")

    after = time >= release
    records = samples({name: column[after] for name, column in table.items()})
    period = clock_period(records)

    dones = rises("done")
    if dones.size != 1 or dones[0] < release or np.any(falls("done") > dones[0]):
        raise MeasureError("expected DONE to rise once after the reset release and stay high")
    done = dones[0]
    ready = rises("ready")
    if ready.size == 0:
        raise MeasureError("READY never rose")
    flagged = int(np.interp(done + 0.25 * period, time, table["rail"] - half) > 0)
    final = code_at(table, done + 0.25 * period)
    figures = {
        "ready_rises": int(ready.size),
        "ready_time": ready[0] * 1e9,
        "ready_after_release": (ready[-1] - release) / period,
        "done_clocks": (done - release) / period,
        "rail": flagged,
        "code": final,
    }
    if flagged:
        return figures

    starts = falls("crst")
    starts = starts[starts > max(ready[-1], release)]
    if starts.size == 0:
        raise MeasureError("no search began after READY rose")
    start = starts[0]
    settled = bias_settled(table, time[0], start, period)
    frame = 2 * period
    drift = max(abs(window_mean(time, table[line], start - frame, start) - window_mean(time, table[line], done - frame, done))
                for line in BIAS_LINES)
    figures["bias_settle_clocks"] = (settled - ready[-1]) / period
    figures["search_after_ready"] = (start - ready[-1]) / period
    figures["search_margin"] = (start - settled) / period
    figures["bias_drift"] = drift * 1e3

    offsets, groups = swept_offsets(table, records, done, final)
    best = min(offsets, key=lambda code: (abs(offsets[code]), code))
    figures["code_error"] = abs(final - best)
    figures["offset"] = offsets[final] * 1e6

    # every sample at the final code whose end-of-hold window lies after TRIM's
    # fall, the one held across it first, as the trim bench takes them; TRIM's
    # rise with the supply lies before the release
    after_release = {name: column[after] for name, column in table.items()}
    exits = trim_exit(after_release, records, final, groups[final])
    figures["exit_across"] = exits[0] * 1e6
    figures["exit_first"] = exits[1] * 1e6
    figures["exit_worst"] = max(exits, key=abs) * 1e6
    figures["exit_samples"] = len(exits)
    return figures


RECORD = ["time", "ga", "gb", "ya", "yb", "iout", "stimulus", "iin", "iref"]
BENCHES = {
    "altstep": (altstep, RECORD + ["high_start", "alternate_start"]),
    "dacdrive": (dacdrive, ["code", "supply_level", "cell", "ideal"] + [f"d{bit}" for bit in range(6)]),
    "dacsteps": (dacsteps, ["current", "y"]),
    "channel": (channel, RECORD + ["start", "stop", "done", "vdd"]),
    "cmpstress": (cmpstress, ["cmp_vdd", "cmp_vss"]),
    "cmpthreshold": (cmpthreshold, RECORD + ["static_threshold", "samples_start", "decisions_high"]),
    "clamp": (clamp, RECORD + ["before_low", "low_start", "before_high", "high_start", "out_length"]),
    "dcsweep": (dcsweep, RECORD + ["start", "step", "levels"]),
    "edges": (edges, ["time"]),
    "iref_late": (iref_late, RECORD + ["release", "arrival", "supply", "done", "rail", "crst", "vdd", "ready", *BIAS_LINES]
                  + [f"d{bit}" for bit in range(6)]),
    "powerup": (powerup, RECORD + ["release", "done", "rail", "crst", "trim", "vdd", "ready", *BIAS_LINES]
                + [f"d{bit}" for bit in range(6)]),
    "trim": (trim, RECORD + ["pre_start", "pre_stop", "rstn", "done", "trim", "crst", "vdd"] + [f"d{bit}" for bit in range(6)]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("table", nargs="?", help="waveform table (default: BENCH.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give a table or set SIGNOFF_DIR")
        path = os.path.join(folder, f"{args.bench}.txt")
    function, needed = BENCHES[args.bench]
    try:
        scale = {"dacsteps": "code", "dacdrive": "step"}.get(args.bench, "time")
        table = read_table(path, needed, scale)
        if args.bench == "cmpstress":
            # the netlist that the run simulated, beside its table
            figures = function(table, os.path.join(os.path.dirname(os.path.abspath(path)), "cells.spice"))
        else:
            figures = function(table)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
