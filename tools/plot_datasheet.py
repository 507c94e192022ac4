import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sith import measure, model

CORNERS = ("tt", "ss", "ff", "sf", "fs")
LOOP_LEVELS = (0, 50, 100)
SIZE = (6, 3.5)
DPI = 100

plt.rcParams.update({"axes.titlesize": 10, "axes.labelsize": 9, "xtick.labelsize": 8, "ytick.labelsize": 8})


class PlotError(Exception):
    pass


def bench_file(folder, bench, corner, name):
    path = folder / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the {bench} bench at {corner} has not run into this folder)")
    return path


def measured(folder, bench, corner):
    """The bench's table and the figures that measure.py takes from it."""
    function, needed = measure.BENCHES[bench]
    path = bench_file(folder, bench, corner, f"{bench}.txt")
    table = measure.read_table(path, needed)
    try:
        return table, function(table)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


# held error over the measured period

def load_held_error(folder):
    curves = {}
    for corner in CORNERS:
        table, figures = measured(folder, "channel", corner)
        start = measure.constant(table, "start")
        stop = measure.constant(table, "stop")
        chosen = measure.select(measure.samples(table), start, stop)
        moment = np.array([r[0] for r in chosen]) - start
        clock = 1 / measure.clock_period(chosen)
        curves[corner] = (moment * 1e6, measure.errors(chosen) * 1e6, figures["held_error_rms"], clock, 1 / (stop - start))
    return curves


def draw_held_error(curves, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (moment, error, rms, clock, signal) in curves.items():
        axes.plot(moment, error, marker=".", linewidth=0.8, label=f"{corner}, {rms:.2f} uA rms")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel(f"time in the {signal / 1e3:.0f} kHz period (us)")
    axes.set_ylabel("held error (uA)")
    axes.set_title(f"Held error after trim, {clock / 1e6:.0f} MHz clock")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


# dc sweep residual

def load_dc_residual(folder):
    curves = {}
    for corner in CORNERS:
        table, figures = measured(folder, "dcsweep", corner)

        # the residuals themselves are not returned, so the selection and fit
        # are repeated here and held to the bench's own peak
        start = measure.constant(table, "start")
        step = measure.constant(table, "step")
        levels = int(round(measure.constant(table, "levels")))
        records = measure.samples(table)
        period = measure.clock_period(records)
        chosen = []
        for level in range(levels):
            end = start + (level + 1) * step
            chosen += measure.select(records, end - 2 * period - 0.25 * period, end - 0.25 * period)
        held = np.array([r[3] for r in chosen])
        current = np.array([r[4] for r in chosen])
        gain, offset = np.polyfit(current, held, 1)
        residual = (held - (gain * current + offset)) * 1e6
        peak = float(np.max(np.abs(residual)))
        if abs(peak - figures["residual_peak"]) > 1e-6 * max(1.0, figures["residual_peak"]):
            raise PlotError(f"dcsweep at {corner}: residual peak {peak:.6g} uA differs from the bench's {figures['residual_peak']:.6g} uA")
        order = np.argsort(current, kind="stable")
        curves[corner] = (current[order] * 1e6, residual[order], peak, figures["gain"])
    return curves


def draw_dc_residual(curves, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for number, (corner, (current, residual, peak, gain)) in enumerate(curves.items()):
        levels = np.unique(current)
        means = [np.mean(residual[current == level]) for level in levels]
        axes.plot(current, residual, ".", color=f"C{number}", label=f"{corner}, peak {peak:.3f} uA, gain {gain:.4f}")
        axes.plot(levels, means, color=f"C{number}", linewidth=0.6)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("residual (uA)")
    axes.set_title("DC sweep residual from the best-fit line, code 32")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# trim search

def load_trim(folder):
    table, figures = measured(folder, "trim", "tt_sample_1")
    time = table["time"]
    records = measure.samples(table)
    period = measure.clock_period(records)
    half = 0.5 * float(np.max(table["vdd"]))
    release = measure.crossings(time, table["rstn"], half, "rise")[0]
    done = measure.crossings(time, table["done"], half, "rise")[0]

    opened = np.array([r[0] for r in records])
    grid = np.arange(opened[0], time[-1], period / 8)
    codes = np.array([measure.code_at(table, moment) for moment in grid])
    held = np.array([r[3] for r in records]) * 1e6
    return {
        "clocks": (grid - release) / period,
        "codes": codes,
        "opened": (opened - release) / period,
        "held": held,
        "done": (done - release) / period,
        "code": figures["code"],
        "offset": figures["offset"],
        # the search steers the output to the comparator, so IOUT is left out of the scale
        "in_scale": (opened < release) | (opened > done),
    }


def draw_trim(trim, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.step(trim["clocks"], trim["codes"], where="post", linewidth=1)
    upper.set_ylim(-2, 65)
    upper.set_yticks([0, 16, 32, 48, 63])
    upper.set_ylabel("DAC code")
    upper.set_title(f"Trim search, tt, sample 1 (final code {trim['code']}, offset {trim['offset']:+.3f} uA)")

    held = trim["held"]
    scale = held[trim["in_scale"]]
    margin = 0.1 * np.ptp(scale) + 0.1
    low, high = float(np.min(scale)) - margin, float(np.max(scale)) + margin
    inside = (held >= low) & (held <= high)
    lower.plot(trim["opened"][inside], held[inside], ".", markersize=4, label="held sample")
    off = ~inside
    if np.any(off):
        lower.plot(trim["opened"][off], np.clip(held[off], low, high), "x", markersize=4, color="tab:red", clip_on=False,
                   label="off scale (output steered to the comparator)")
    lower.set_ylim(low, high)
    lower.set_ylabel("held - zero scale (uA)")
    lower.set_xlabel("clocks after reset release")
    lower.legend(fontsize=7, loc="upper left")
    for axes in (upper, lower):
        axes.axvline(trim["done"], color="gray", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    save(figure, path)


# loop gain

def read_loop(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected frequency and value for gain and phase of both cells")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: fewer than two rows or a non-finite value")
    frequency = data[:, 0]
    if np.any(data[:, [2, 4, 6]] != frequency[:, None]) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequency columns differ or do not rise")
    return {"frequency": frequency, "gain_a": data[:, 1], "phase_a": data[:, 3], "gain_b": data[:, 5], "phase_b": data[:, 7]}


def load_loop(folder):
    return {level: read_loop(bench_file(folder, "loop", "tt", f"loop_{level}.txt")) for level in LOOP_LEVELS}


def draw_loop(loops, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for number, (level, loop) in enumerate(loops.items()):
        colour = f"C{number}"
        # the cells nearly coincide, so A is drawn wide and pale under a dashed B
        for cell, style, width, alpha in (("a", "-", 2.5, 0.4), ("b", "--", 0.9, 1.0)):
            label = f"cell {cell.upper()}, {level} uA"
            upper.semilogx(loop["frequency"], loop[f"gain_{cell}"], style, color=colour, linewidth=width, alpha=alpha, label=label)
            lower.semilogx(loop["frequency"], loop[f"phase_{cell}"], style, color=colour, linewidth=width, alpha=alpha)
    upper.axhline(0, color="black", linewidth=0.5)
    upper.set_ylabel("gain (dB)")
    upper.set_title("Sampling loop gain, tt")
    upper.legend(fontsize=6, ncol=3)
    lower.axhline(-180, color="black", linewidth=0.5)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    save(figure, path)


# model spectrum

def load_model_spectrum(folder):
    path = bench_file(folder, "model", "tt", "model_channel.txt")
    rows = model.read_samples(path)
    record = rows.get("record")
    if record is None or len(record) != 4096:
        raise PlotError(f"{path}: the record segment does not hold 4096 samples")
    stimulus = np.abs(np.fft.rfft(record[:, 1] - np.mean(record[:, 1])))
    cycles = int(np.argmax(stimulus[1:])) + 1
    try:
        sndr, sfdr, power = model.spectrum(record[:, 2], cycles)
    except model.FitError as error:
        raise PlotError(f"{path}: {error}") from None
    period = float(np.median(np.diff(record[:, 0]))) * 1e-9
    frequency = np.arange(power.size) / (len(record) * period)
    return {"frequency": frequency[1:], "power": power[1:], "sndr": sndr, "sfdr": sfdr, "signal": frequency[cycles]}


def draw_model_spectrum(spectrum, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(spectrum["frequency"] / 1e6, spectrum["power"], linewidth=0.6,
              label=f"SNDR {spectrum['sndr']:.1f} dB, SFDR {spectrum['sfdr']:.1f} dB")
    axes.set_xlim(0, spectrum["frequency"][-1] / 1e6)
    axes.set_ylim(max(-160.0, float(np.min(spectrum["power"])) - 5), 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Model held output, tt, 4096 points, {spectrum['signal'] / 1e3:.0f} kHz input")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


PLOTS = {
    "held_error": (load_held_error, draw_held_error),
    "dc_residual": (load_dc_residual, draw_dc_residual),
    "trim": (load_trim, draw_trim),
    "loop": (load_loop, draw_loop),
    "model_spectrum": (load_model_spectrum, draw_model_spectrum),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run of signoff/sith.toml.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "sith"),
                        help="signoff output folder (default build/signoff/sith)")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="draw only this plot (repeatable)")
    parser.add_argument("--to", default=str(ROOT / "doc"), help="folder for the PNG files (default doc)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    target = Path(args.to)
    names = args.only or list(PLOTS)

    # every plot's data is read before any file is written
    try:
        if not (folder / "spec").is_dir():
            raise PlotError(f"{folder}: no spec folder, not the output of a signoff run")
        data = {name: PLOTS[name][0](folder) for name in names}
    except (PlotError, measure.MeasureError, model.FitError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    target.mkdir(parents=True, exist_ok=True)
    for name in names:
        PLOTS[name][1](data[name], target / f"plot_{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
