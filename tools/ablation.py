"""Runs the channel with parts of the gate-switch technique removed and writes doc/ablation.md."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "ablation")
CORNERS = ["tt", "ff"]
FIGURES = ["held_error_rms", "offset_a", "offset_b", "valid_window"]
COMMAND = ["signoff", "sim", "signoff/sith.toml", "channel", "--corner", ",".join(CORNERS),
           "--samples", "0", "--at", "fclk=25e6", "--schematic", "-j", "2"]
SUMMARY = re.compile(r"^channel (\S+)[^:]*: (.*)$")
ROW = re.compile(r"^row (\S+), (.*)$")

# device edits per variant: name -> ("gate", expected gate, new gate) or ("remove",)
VARIANTS = {
    "full": ("full technique", {}),
    "nfet_dummy": ("nfet with its dummy, pfets off", {
        "xgp": ("gate", "PGN", "VDD"),
        "xdp": ("gate", "PG", "VDD"),
    }),
    "no_dummies": ("complementary, no dummies", {
        "xdn": ("remove",),
        "xdp": ("remove",),
    }),
    "plain_nfet": ("plain nfet", {
        "xgp": ("remove",),
        "xdn": ("remove",),
        "xdp": ("remove",),
    }),
}


class AblationError(Exception):
    pass


def edit_cell(path, edits):
    with open(path) as handle:
        lines = handle.readlines()
    found = set()
    result = []
    for number, line in enumerate(lines):
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name not in edits:
            result.append(line)
            continue
        if name in found:
            raise AblationError(f"{path}: {name} appears twice")
        found.add(name)
        following = lines[number + 1].lstrip() if number + 1 < len(lines) else ""
        if following.startswith("+"):
            raise AblationError(f"{path}: {name} runs on to a continuation line")
        edit = edits[name]
        if edit[0] == "remove":
            continue
        _, expected, new = edit
        if len(fields) < 5 or fields[2].upper() != expected:
            raise AblationError(f"{path}: gate of {name} is not {expected}: {line.strip()}")
        fields[2] = new
        result.append(" ".join(fields) + "\n")
    missing = sorted(set(edits) - found)
    if missing:
        raise AblationError(f"{path}: no device line for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.writelines(result)


def prepare(variant):
    folder = os.path.join(WORK, variant)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.join(folder, "build"))
    for part in ("ip", "bench", "sith", "signoff"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    rtl = os.path.join(ROOT, "build", "rtl")
    if not os.path.isfile(os.path.join(rtl, "sith_trim.vvp")):
        raise AblationError("build/rtl/sith_trim.vvp is missing, run make rtl")
    os.symlink(rtl, os.path.join(folder, "build", "rtl"))
    edit_cell(os.path.join(folder, "ip", "sith_cell.spice"), VARIANTS[variant][1])
    return folder


def run(variant):
    folder = prepare(variant)
    result = subprocess.run(COMMAND, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = collect(variant, result.returncode, result.stdout)
    print(f"{variant}: done", flush=True)
    return figures


def collect(variant, returncode, stdout):
    figures = {}
    verdicts = []
    for line in stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            verdicts.append(match.group(2).split(" ")[0])
            continue
        match = SUMMARY.match(line.strip())
        if match:
            pairs = (item.split("=", 1) for item in match.group(2).split(", "))
            figures[match.group(1)] = {key.strip(): float(value) for key, value in pairs}

    # signoff sim exits with 1 when a row is missed, which a weakened switch is expected to do
    log = os.path.join(WORK, variant, "sim.log")
    unread = [verdict for verdict in verdicts if verdict not in ("met", "missed")]
    expected = returncode == 0 or (returncode == 1 and "missed" in verdicts)
    if unread or not expected:
        raise AblationError(f"{variant}: signoff sim exited with {returncode}, see {log}")
    for corner in CORNERS:
        if corner not in figures:
            raise AblationError(f"{variant}: no figures at {corner}, see {log}")
        missing = [name for name in FIGURES if name not in figures[corner]]
        if missing:
            raise AblationError(f"{variant}: no {', '.join(missing)} at {corner}, see {log}")
    return figures


def table(results):
    lines = ["| Variant | Corner | Held error (uA rms) | Offset A (uA) | Offset B (uA) | Valid window (ns) |",
             "|---|---|---|---|---|---|"]
    for variant, (title, _) in VARIANTS.items():
        for corner in CORNERS:
            f = results[variant][corner]
            lines.append(f"| {title} | {corner} | {f['held_error_rms']:.3f} | {f['offset_a']:.3f} | "
                         f"{f['offset_b']:.3f} | {f['valid_window']:.2f} |")
    return lines


def summary(results):
    def held(variant, corner):
        return results[variant][corner]["held_error_rms"]

    def ratios(variant):
        return " and ".join(f"{held(variant, c) / held('full', c):.1f} times at {c}" for c in CORNERS)

    def offset_share(variant, corner):
        figures = results[variant][corner]
        mean = (figures["offset_a"] + figures["offset_b"]) / 2
        return 100 * mean ** 2 / figures["held_error_rms"] ** 2

    change = " and ".join(f"{held('nfet_dummy', c) - held('full', c):+.3f} uA rms at {c}" for c in CORNERS)
    return (
        f"Holding both pfets off changes the held error by {change}, because the memory gate sits where the "
        f"pfet half of the switch hardly conducts. Without the dummies the held error is {ratios('no_dummies')} "
        f"that of the full technique, and with the plain nfet {ratios('plain_nfet')}. The offsets are each "
        "cell's mean error over the sine period after trim. Without the dummies they make up "
        f"{offset_share('no_dummies', 'tt'):.0f} % of the mean-square held error at tt, because the charge "
        "left on the memory gate grows with the input and the trim at zero input removes only its "
        "zero-input part."
    )


def write(results):
    lines = [
        "# Gate switch ablation",
        "",
        "The memory gate of sith_cell is sampled through a complementary switch (nfet and pfet w=4 l=0.15), "
        "each device with a half-size dummy driven in antiphase. Each variant edits the device lines of a "
        "copy of ip/sith_cell.spice, and the trimmed channel is run on the schematic with "
        f"`{' '.join(COMMAND)}` by tools/ablation.py (`make ablation`). The nfet variant keeps both pfets "
        "with their gates at VDD, so their capacitance stays on the gate node. The variants without dummies "
        "delete xdn and xdp, and the plain nfet also xgp. The schematic has none of the drawn core's "
        "wiring capacitance, so its figures are lower than those of the extracted core in the README. "
        + summary(results),
        "",
        *table(results),
        "",
    ]
    with open(os.path.join(ROOT, "doc", "ablation.md"), "w") as handle:
        handle.write("\n".join(lines))


def main():
    os.makedirs(WORK, exist_ok=True)
    try:
        # each run takes two cores, so the variants go one at a time
        results = {variant: run(variant) for variant in VARIANTS}
    except AblationError as error:
        sys.exit(f"ablation: {error}")
    print("\n".join(table(results)))
    write(results)


if __name__ == "__main__":
    main()
