"""Types out the datasheet's table of electrical characteristics from a signoff run folder."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
LOGS = ["post.log", "command.log", "run.log"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")

# parameter, bench, figure, unit, runs, conditions, source
ROWS = [
    ("Held error, rms", "channel", "held_error_rms", "uA", "nominal", "25 MHz, 500 kHz sine of 50 uA on 50 uA, after trim", "extracted layout"),
    ("Held error, rms, mismatch", "channel", "held_error_rms", "uA", "samples", "as above, 8 samples at tt, 3 each at ss and ff", "extracted layout"),
    ("Held error, rms, 50 MHz", "channel", "held_error_rms", "uA", "fclk", "50 MHz clock, 500 kHz sine", "extracted layout"),
    ("Held error, peak", "channel", "held_error_peak", "uA", "nominal", "25 MHz, 500 kHz sine", "extracted layout"),
    ("Valid output window", "channel", "valid_window", "ns", "nominal", "opening edge to within 0.25 uA of the held value", "extracted layout"),
    ("Valid output window, mismatch", "channel", "valid_window", "ns", "samples", "as above, with mismatch", "extracted layout"),
    ("Supply power", "channel", "power", "mW", "nominal", "sampling the sine", "extracted layout"),
    ("DC residual, peak", "dcsweep", "residual_peak", "uA", "nominal", "0 to 100 uA, best-fit gain and offset, code 32", "extracted layout"),
    ("Gain", "dcsweep", "gain", "", "nominal", "0 to 100 uA, code 32", "extracted layout"),
    ("Offset after trim", "trim", "offset", "uA", "samples", "zero input, mean of both cells, 5 samples per corner", "extracted layout"),
    ("Offset before trim", "trim", "offset_pretrim", "uA", "samples", "zero input, code 32", "extracted layout"),
    ("Trim time", "trim", "settle_clocks", "clocks", "samples", "reset release to DONE", "extracted layout"),
    ("Trim code error", "trim", "code_error", "LSB", "samples", "final code against the best code", "extracted layout"),
    ("Sample held across TRIM's fall", "trim", "exit_across", "uA", "samples", "opening edge at DONE's rise, held error less its cell's settled error at the final code", "extracted layout"),
    ("Samples after TRIM falls, worst", "trim", "exit_worst", "uA", "samples", "that sample and the next three at the final code, as above", "extracted layout"),
    ("Search margin after power-up", "powerup", "search_margin", "clocks", "nominal", "supply and IREF ramped from zero over 1 us, bias lines within 0.25 mV to the first CRST fall, ss and ff", "extracted layout"),
    ("Samples after TRIM falls, after power-up", "powerup", "exit_worst", "uA", "nominal", "as for the trim, ss and ff", "extracted layout"),
    ("Comparator threshold, windows against dc", "model", "cmp_dynamic", "uA", "nominal", "trim mode with the channel's clock, code 32", "extracted layout"),
    ("DAC step, largest", "dacsteps", "step_max", "uA", "samples", "any of the 63 transitions, 5 samples per corner", "schematic"),
    ("DAC range, driven by the logic's output cells", "dacdrive", "range_cell", "uA", "nominal", "code 0 to 63, each pin driven by sky130_fd_sc_hd__clkdlybuf4s15_1", "schematic"),
    ("DAC code pin, distance from its rail", "dacdrive", "pin_off_rail_max", "%", "nominal", "as above, code 0 to 63 and back, of the supply", "schematic"),
    ("DAC current, output cells against ideal drive", "dacdrive", "difference_max", "uA", "nominal", "largest difference at any step of that sweep", "schematic"),
    ("Held sample while the other cell moves full scale", "altstep", "shift_worst", "uA", "nominal", "input alternating 0 and 100 uA, code 32, against settled", "extracted layout"),
    ("Loop phase margin, cell A", "loop", "pm_a", "deg", "nominal", "0, 50 and 100 uA", "extracted layout"),
    ("Loop unity-gain frequency, cell A", "loop", "ugf_a", "MHz", "nominal", "0, 50 and 100 uA", "extracted layout"),
    ("Comparator phase margin", "comparator", "pm", "deg", "nominal", "transimpedance stage, reset open", "schematic"),
    ("Comparator device voltage", "channel", "cmp_level", "V", "nominal", "largest terminal-to-terminal voltage of any sith_cmp MOS held for 1 ns, through the trim and the sine after it", "schematic comparator, extracted core"),
    ("Comparator node beyond a rail", "channel", "cmp_over_rail", "V", "nominal", "as above, any node of sith_cmp beyond VDD or VSS, held for 1 ns", "schematic comparator, extracted core"),
    ("Recovery from -20 uA", "clamp", "after_low_3", "uA", "nominal", "third sample after the input returns to 50 uA", "extracted layout"),
    ("Recovery from 150 uA", "clamp", "after_high_1", "uA", "nominal", "first sample after the input returns to 50 uA", "extracted layout"),
    ("Non-overlap at the opening edge", "clk", "t_nov_open_min", "ns", "nominal", "shortest swap", "schematic"),
    ("Non-overlap at the closing edge", "clk", "t_nov_close_min", "ns", "nominal", "shortest swap", "schematic"),
    ("Model held error, rms", "model", "held_error_rms", "uA", "nominal", "4096-sample coherent record, after the model's own trim", "model"),
    ("Model against transistors", "model", "agreement", "uA", "nominal", "difference of the rms held errors over one 500 kHz period, each after its own trim", "model, extracted layout"),
    ("Model against transistors, per sample", "model", "sample_difference_rms", "uA", "nominal", "rms of the sample-by-sample difference of the held errors over that period", "model, extracted layout"),
    ("Model against transistors, before trim", "model", "pretrim_difference", "uA", "nominal", "held value at zero input and code 32", "model, extracted layout"),
    ("Model SNDR", "model", "sndr", "dB", "nominal", "4096-point spectrum, 83 cycles", "model"),
    ("Model SFDR", "model", "sfdr", "dB", "nominal", "4096-point spectrum, 83 cycles", "model"),
    ("Model injected step at 100 uA, cell A", "model", "injection_a_100", "uA", "nominal", "from the fit at each corner", "model"),
    ("Residual injection", "modelfit", "injection_rms", "uA", "nominal", "rms over the 500 kHz sine of the injected step less its mean, the larger cell (tt only)", "model"),
]


def figures(folder):
    values = {}
    found = False
    for name in LOGS:
        log = folder / name
        if log.is_file():
            found = True
            for line in log.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise SystemExit(f"{folder}: no log")
    return values


def runs(spec, bench, kind):
    folders = sorted(path for path in (spec / bench).iterdir() if path.is_dir()) if (spec / bench).is_dir() else []
    if kind == "nominal":
        folders = [path for path in folders if path.name in CORNERS]
    elif kind == "samples":
        folders = [path for path in folders if "_sample_" in path.name]
    else:
        folders = [path for path in folders if "_fclk_" in path.name]
    if not folders:
        raise SystemExit(f"{spec / bench}: no {kind} runs")
    return folders


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def main(argv):
    spec = Path(argv[1] if len(argv) > 1 else "build/signoff/sith") / "spec"
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | From |", "|---|---|---|---|---|---|---|"]
    for label, bench, name, unit, kind, conditions, source in ROWS:
        every, typical = [], []
        for folder in runs(spec, bench, kind):
            values = figures(folder).get(name)
            if not values:
                raise SystemExit(f"{folder}: no {name}")
            every += values
            if folder.name == "tt":
                typical += values
        typ = number(typical[0]) if len(set(typical)) == 1 else "-"
        lines.append(f"| {label} | {conditions} | {number(min(every))} | {typ} | {number(max(every))} | {unit} | {source} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
