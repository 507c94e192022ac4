"""Parameter fit of the sith real-number model from block runs of the core.

Currents in the tables are in A, as in measure.py. The fitted parameters are
written in the model's units: uA, V, fF and fC, and A for the memory's
specific current.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

try:
    from . import measure
except ImportError:
    import measure

CELLS = measure.CELLS
LEVELS = 5
SETTLED = 1.25
TRACK_WINDOW = (2.5e-9, 0.5e-9)
DAC_CODES = (0, 1, 2, 4, 8, 16, 32)
BOLTZMANN_OVER_Q = 8.617333e-5
LAG_SPREAD = 0.15


class FitError(Exception):
    pass


def core_points(table):
    """Held and gate-voltage points of each cell from the core run.

    Returns (zero scale in A, static points, ramp points). Static points are
    taken from the two samples opened at least SETTLED clocks into each dc
    level, ramp points from two clocks into the ramp to its end.
    """
    time = table["time"]
    start = measure.constant(table, "start")
    step = measure.constant(table, "step")
    ramp = measure.constant(table, "ramp")
    slope = measure.constant(table, "slope")
    records = measure.samples(table)
    period = measure.clock_period(records)
    zero = float(np.mean(table["iref"][time > start]))

    static, ramped = [], []
    for t_open, cell, t_leave, held, stimulus, pin, valid in records:
        end = t_leave - measure.GUARD
        point = {
            "cell": cell,
            "input": stimulus,
            "held": held,
            "gate_track": measure.window_mean(time, table[f"gate_{cell}"], t_open - TRACK_WINDOW[0], t_open - TRACK_WINDOW[1]),
            "gate_held": measure.window_mean(time, table[f"gate_{cell}"], end - measure.WINDOW, end),
        }
        level = int((t_open - start) // step)
        if 0 <= level < LEVELS and t_open - start - level * step >= SETTLED * period:
            static.append(point)
        elif ramp + 2 * period <= t_open <= ramp + 100e-6 / slope:
            ramped.append(point)
    for cell in CELLS:
        levels = {round(p["input"] * 1e6) for p in static if p["cell"] == cell}
        if len(levels) < LEVELS:
            raise FitError(f"cell {cell}: settled samples at {len(levels)} dc levels, expected {LEVELS}")
        if sum(p["cell"] == cell for p in ramped) < 3:
            raise FitError(f"cell {cell}: fewer than three ramp samples")
    return zero, static, ramped, slope


def gate_voltage(current, memory):
    """Vg = vt + 2 n phit ln(exp(sqrt(I / Is)) - 1), from weak to strong inversion."""
    return memory["vt"] + 2 * memory["n"] * memory["phit"] * np.log(np.expm1(np.sqrt(current / memory["is"])))


def transconductance(current, memory):
    """gm = sqrt(I Is) (1 - exp(-sqrt(I / Is))) / (n phit)."""
    root = np.sqrt(current / memory["is"])
    return np.sqrt(current * memory["is"]) * (1 - np.exp(-root)) / (memory["n"] * memory["phit"])


def memory_law(current, gate, phit):
    """Slope factor n, specific current Is (A) and vt (V) of the memory through the tracked points."""
    best = None
    for n in np.linspace(1.0, 2.5, 151):
        for specific in np.logspace(-7, -1, 601):
            shape = 2 * n * phit * np.log(np.expm1(np.sqrt(current / specific)))
            vt = np.mean(gate - shape)
            error = np.sqrt(np.mean((gate - shape - vt) ** 2))
            if best is None or error < best[0]:
                best = (error, n, specific, vt)
    error, n, specific, vt = best
    if error > 2e-3:
        raise FitError(f"the memory law misses the tracked gate voltages by {error * 1e3:.2g} mV rms")
    return {"n": n, "is": specific, "vt": vt, "phit": phit}


def fit_cell(points, zero, cgate, vref, phit):
    """Gain, offset and injection of one cell, in the model's units.

    The injected step is gm dV with dV = Q / C, Q linear in the gate voltage.
    Gain and offset are fitted to what the injection leaves.
    """
    level = np.array([p["input"] for p in points])
    held = np.array([p["held"] for p in points])
    track = np.array([p["gate_track"] for p in points])
    step = np.array([p["gate_held"] for p in points]) - track
    cell = memory_law(zero + level, track, phit)
    charge = cgate * step
    q1, q0 = np.polyfit(track - vref, charge, 1)
    cell.update(q0=q0, q1=q1, cgate=cgate, vref=vref)
    left = held - level - injected(level, zero, cell)
    gain, offset = np.polyfit(level, left, 1)
    cell.update(gain=gain, offset=offset)
    return cell


def injected(level, zero, cell):
    """Held-current step in A for inputs in A."""
    memory = zero + np.asarray(level)
    gate = gate_voltage(memory, cell)
    gm = transconductance(memory, cell)
    charge = cell["q0"] + cell["q1"] * (gate - cell["vref"])
    return gm * charge / cell["cgate"]


def static_held(level, zero, cell):
    return (1 + cell["gain"]) * np.asarray(level) + cell["offset"] + injected(level, zero, cell)


def fit(table, caps, dac, threshold, temp, dynamic=0.0):
    """Model parameters from the core run and the block runs.

    caps are the held gate capacitances in fF, dac the dac's net sink in uA by
    code, threshold the comparator's dc threshold above zero scale in uA,
    dynamic what the integration windows add to it in uA, and temp the
    temperature in C.
    """
    phit = BOLTZMANN_OVER_Q * (temp + 273.15)
    zero, static, ramped, slope = core_points(table)
    vref = float(np.mean([p["gate_track"] for p in static if abs(p["input"] - 50e-6) < 1e-6]))
    parameters = {"izs": zero * 1e6, "vref": vref, "phit": phit}
    for cell in CELLS:
        mine = [p for p in static if p["cell"] == cell]
        values = fit_cell(mine, zero, caps[cell], vref, phit)
        # the ramp falls, so a lag of tau leaves the held value tau * slope high;
        # tau = ctrack / gm + delay, the gate charged through gm behind a fixed
        # delay of the loop's faster poles
        lags = np.array([(p["held"] - static_held(p["input"], zero, values)) / (slope * (1 + values["gain"]))
                         for p in ramped if p["cell"] == cell])
        gm = np.array([transconductance(zero + p["input"], values) for p in ramped if p["cell"] == cell])
        charge, delay = np.polyfit(1 / gm, lags, 1)
        ctrack = float(charge) * 1e15
        spread = float(np.sqrt(np.mean(((charge / gm + delay) / lags - 1) ** 2)))
        if not 0 < ctrack < 20000 or not -1e-9 < delay < 5e-9 or spread > LAG_SPREAD:
            raise FitError(f"cell {cell}: tau of {ctrack:.4g} fF / gm + {delay * 1e9:.3g} ns with a spread of {spread:.0%} does not fit the ramp")
        parameters.update({
            f"is_{cell}": values["is"],
            f"n_{cell}": values["n"],
            f"vt_{cell}": values["vt"],
            f"q0_{cell}": values["q0"],
            f"q1_{cell}": values["q1"],
            f"cgate_{cell}": values["cgate"],
            f"ctrack_{cell}": ctrack,
            f"tdelay_{cell}": float(delay) * 1e9,
            f"gain_{cell}": values["gain"],
            f"offset_{cell}": values["offset"] * 1e6 - dac[32],
        })
    parameters["dac_zero"] = dac[0]
    for bit in range(6):
        parameters[f"dac_bit{bit}"] = dac[1 << bit] - dac[0]
    parameters["cmp_offset"] = threshold - 0.5 * parameters["dac_bit0"]
    parameters["cmp_dynamic"] = dynamic
    return parameters


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected a name and a value")
        parameters[fields[0]] = float(fields[1])
    return parameters


# decks through signoff's header and netlist

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def inline(path, cells):
    """The deck's text with its includes inlined, less the files that define listed cells."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        included = (Path(path).parent / match.group(1)).resolve()
        defined = re.findall(r"^\s*\.subckt\s+(\S+)", included.read_text(), re.IGNORECASE | re.MULTILINE)
        if defined and all(name.lower() in cells for name in defined):
            continue
        lines += inline(included, cells)
    return lines


def run_deck(deck, folder, replace=None, netlist=None):
    """Run one bench deck in folder with the corner's header and netlist; returns its output."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    cells = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)}
    body = inline(ROOT / deck, cells)
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n"
    # ngspice lowers the case of sim_args, so the logic is linked into the folder
    for vvp in set(re.findall(r"\$ROOT/build/rtl/(\w+)\.vvp", text)):
        link = folder / f"{vvp.lower()}.vvp"
        if not link.exists():
            link.symlink_to(ROOT / "build" / "rtl" / f"{vvp}.vvp")
        text = text.replace(f"$ROOT/build/rtl/{vvp}.vvp", f"./{vvp.lower()}.vvp")
    for old, new in (replace or {}).items():
        text, count = re.subn(old, new, text, flags=re.MULTILINE)
        if count != 1:
            raise FitError(f"{deck}: {old!r} matched {count} times")
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise FitError(f"{deck}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def printed(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise FitError(f"no value printed for {name}")
        values[name] = float(match.group(1))
    return values


def fit_corner(folder):
    """Run the four block benches and fit; writes sith_model.params in folder."""
    dac = printed(run_deck("bench/model_dac.spice", folder), [f"dac_{code}" for code in DAC_CODES])
    dac = {code: dac[f"dac_{code}"] for code in DAC_CODES}
    run_deck("bench/model_core.spice", folder)
    table = measure.read_table(folder / "model_core.txt", ["ga", "gb", "ya", "yb", "gate_a", "gate_b", "iout", "stimulus", "iin", "iref", "start", "step", "ramp", "slope"])
    zero, static, ramped, slope = core_points(table)
    gates = {cell: float(np.mean([p["gate_track"] for p in static if p["cell"] == cell and abs(p["input"] - 50e-6) < 1e-6])) for cell in CELLS}
    output = run_deck("bench/model_gate.spice", folder, {r"^\.param vg_a=.*$": f".param vg_a={gates['a']:.6f}", r"^\.param vg_b=.*$": f".param vg_b={gates['b']:.6f}"})
    caps = printed(output, ["cap_a", "cap_b"])
    threshold = printed(run_deck("bench/model_cmp.spice", folder), ["threshold"])["threshold"]
    run_deck("bench/cmp_threshold.spice", folder)
    windows = measure.cmpthreshold(measure.read_table(folder / "cmpthreshold.txt", measure.BENCHES["cmpthreshold"][1]))
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise FitError("SIGNOFF_TEMP is not set")
    parameters = fit(table, {"a": caps["cap_a"], "b": caps["cap_b"]}, dac, threshold, float(temp), windows["threshold_difference"])
    write_parameters(parameters, folder / "sith_model.params")
    return parameters


def fit_figures(parameters):
    """Injected step of each cell at 0, 50 and 100 uA, and its part that follows the 500 kHz sine, in uA.

    injection_rms is the rms over one period of 50 - 50 cos of the injected
    step less its mean, the larger of the two cells. The mean is an offset
    that the trim takes out.
    """
    figures = {}
    sine = 50e-6 * (1 - np.cos(2 * np.pi * np.arange(50) / 50))
    spread = []
    for cell in CELLS:
        values = {name: parameters[f"{name}_{cell}"] for name in ("is", "n", "vt", "q0", "q1", "cgate")}
        values.update(vref=parameters["vref"], phit=parameters["phit"])
        zero = parameters["izs"] * 1e-6
        for level in (0, 50, 100):
            figures[f"injection_{cell}_{level}"] = float(injected(level * 1e-6, zero, values)) * 1e6
        step = injected(sine, zero, values)
        spread.append(float(np.sqrt(np.mean((step - np.mean(step)) ** 2))) * 1e6)
        figures[f"gain_{cell}"] = parameters[f"gain_{cell}"] * 100
    figures["injection_rms"] = max(spread)
    for cell in CELLS:
        memory = {name: parameters[f"{name}_{cell}"] for name in ("is", "n")}
        memory["phit"] = parameters["phit"]
        gm = transconductance(parameters["izs"] * 1e-6 + 50e-6, memory)
        figures[f"lag_{cell}_50"] = parameters[f"ctrack_{cell}"] * 1e-15 / gm * 1e9 + parameters[f"tdelay_{cell}"]
    figures["lsb"] = parameters["dac_bit0"]
    figures["cmp_offset"] = parameters["cmp_offset"]
    figures["cmp_dynamic"] = parameters["cmp_dynamic"]
    return figures


def run_on_copy(deck, folder, text, name):
    """Run deck on a copy of the netlist, written as name in folder; returns the figures it printed."""
    copy = folder / name
    copy.write_text(text)
    output = run_deck(deck, folder, netlist=str(copy))
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", output)
    if failed:
        raise FitError(f"{deck}: a measure failed: {failed[0]}")
    return [line.strip() for line in output.splitlines() if re.fullmatch(r"\w+ = \S+", line.strip())]


# the model's own runs

MODEL_VVP = ROOT / "build" / "rtl" / "model_channel.vvp"


def run_model(folder, parameters, name="model_channel", options=()):
    """Run the model with its own trim; returns its table of samples."""
    if not MODEL_VVP.is_file():
        raise FitError(f"{MODEL_VVP} is not built (make rtl)")
    out = f"{name}.txt"
    result = subprocess.run(["vvp", "-n", str(MODEL_VVP), f"+params={parameters}", f"+out={out}", *options],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise FitError(f"the model run failed, see {folder / (name + '.log')}")
    return read_samples(folder / out)


def read_samples(path):
    rows = {}
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["segment", "opened", "stimulus", "held", "code", "done"]:
        raise FitError(f"{path}: not a model sample table")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 6:
            raise FitError(f"{path}:{number}: expected six fields")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number") from None
        rows.setdefault(fields[0], []).append(values)
    return {segment: np.array(values) for segment, values in rows.items()}


def held_error_rms(rows):
    return float(np.sqrt(np.mean((rows[:, 2] - rows[:, 1]) ** 2)))


def spectrum(held, cycles):
    """SNDR and SFDR in dB of a coherent record, and its power spectrum in dB of full scale."""
    record = held.size
    power = np.abs(np.fft.rfft(held - np.mean(held))) ** 2
    if not 0 < cycles < record // 2 or power[cycles] <= 0:
        raise FitError("the signal bin is empty or out of range")
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    sndr = 10 * np.log10(signal / np.sum(rest))
    sfdr = 10 * np.log10(signal / np.max(rest))
    return sndr, sfdr, 10 * np.log10(power / signal + 1e-30)


def model_figures(rows, cycles, period_samples=50):
    if "period" not in rows or len(rows["period"]) != period_samples:
        raise FitError(f"the model's 500 khz period does not hold {period_samples} samples")
    record = rows.get("record")
    if record is None or len(record) != 4096:
        raise FitError("the model's coherent record does not hold 4096 samples")
    # every judged sample comes after DONE, the moment the channel declares IOUT valid
    if np.any(rows["period"][:, 4] != 1) or np.any(record[:, 4] != 1):
        raise FitError("the model's judged samples do not all come after DONE")
    sndr, sfdr, _ = spectrum(record[:, 2], cycles)
    return {
        "held_error_rms": held_error_rms(record),
        "period_error_rms": held_error_rms(rows["period"]),
        "code": int(rows["period"][0, 3]),
        "sndr": sndr,
        "sfdr": sfdr,
    }


def pretrim(rows, period):
    """Mean held value at zero input and code 32, before the reset release."""
    before = rows["trim"][(rows["trim"][:, 0] >= 2 * period) & (rows["trim"][:, 0] < 8 * period)]
    if len(before) != 6 or np.any(before[:, 3] != 32):
        raise FitError("the model's first samples are not six at code 32")
    return float(np.mean(before[:, 2]))


def bench(folder):
    parameters = fit_corner(folder)
    cycles = 83
    rows = run_model(folder, "sith_model.params", options=[f"+cycles={cycles}"])
    figures = model_figures(rows, cycles)
    fitted = fit_figures(parameters)
    for cell in CELLS:
        figures[f"injection_{cell}_100"] = fitted[f"injection_{cell}_100"]
    # the comparator's threshold in trim mode less its dc threshold, from the
    # run of bench/cmp_threshold.spice that the fit makes at this corner; the
    # row cmp_dynamic_threshold reads it here, so the deck runs once per corner
    figures["cmp_dynamic"] = fitted["cmp_dynamic"]

    run_deck("bench/channel.spice", folder)
    table = measure.read_table(folder / "channel.txt", ["ga", "gb", "ya", "yb", "iout", "stimulus", "iin", "iref", "done", "vdd",
                                                        "d0", "d1", "d2", "d3", "d4", "d5", "start", "stop"])
    transistors = measure.channel(table)
    records = measure.samples(table)
    period = measure.clock_period(records)
    start = measure.constant(table, "start")
    chosen = measure.select(records, start, measure.constant(table, "stop"))
    if len(chosen) != len(rows["period"]):
        raise FitError(f"the transistor period holds {len(chosen)} samples, the model's {len(rows['period'])}")

    figures["transistor_error_rms"] = transistors["held_error_rms"]
    figures["agreement"] = abs(figures["period_error_rms"] - transistors["held_error_rms"])
    difference = rows["period"][:, 2] - rows["period"][:, 1] - measure.errors(chosen) * 1e6
    figures["sample_difference_rms"] = float(np.sqrt(np.mean(difference ** 2)))
    figures["sample_difference_peak"] = float(np.max(np.abs(difference)))
    figures["transistor_code"] = measure.code_at(table, start)
    figures["pretrim"] = pretrim(rows, period * 1e9)
    figures["transistor_pretrim"] = measure.both_cells(measure.select(records, 2 * period, 8 * period)) * 1e6
    figures["pretrim_difference"] = abs(figures["pretrim"] - figures["transistor_pretrim"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["fit", "bench"])
    args = parser.parse_args(argv)
    if not os.environ.get("SIGNOFF_DIR"):
        parser.error("run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if args.bench == "fit":
            figures = fit_figures(fit_corner(folder))
        else:
            figures = bench(folder)
    except (FitError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
