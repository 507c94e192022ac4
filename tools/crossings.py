"""Runs each block's shortest bench at the crossings of the supply, temperature and process ranges."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join("build", "crossings")
CONFIG = os.path.join(WORK, "crossings.toml")
JOBS = 3

# name, process, vdd, temp, passives; passives follow the process except in the last two
CROSSINGS = [
    ("ss_cold", "ss", 1.62, -20, "high"),
    ("ss_hot", "ss", 1.62, 100, "high"),
    ("ff_hot_low_vdd", "ff", 1.62, 100, "low"),
    ("ff_cold_low_vdd", "ff", 1.62, -20, "low"),
    ("sf_cold", "sf", 1.8, -20, None),
    ("sf_hot", "sf", 1.8, 100, None),
    ("fs_cold", "fs", 1.8, -20, None),
    ("fs_hot", "fs", 1.8, 100, None),
    ("ss_low_rc", "ss", 1.62, -20, "low"),
    ("ff_high_rc", "ff", 1.98, 100, "high"),
]

BENCHES = {
    "loop": "sampling loops of sith_core with sith_ggi and sith_bias",
    "comparator": "transimpedance stage of sith_cmp",
    "clk": "phase sequence of sith_clk",
    "switch": "gate switch of sith_cell",
    "clamp": "input clamp of sith_ggi in the channel",
    "dacsteps": "steps of sith_dac over its 63 code transitions, with sith_bias",
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
SUMMARY = re.compile(r"^(\S+) (\S+)[^:]*: (.*)$")
ROW = re.compile(r"^row (\S+), (.*)$")
MORE = re.compile(r" and (\d+) more$")


def write_config():
    lines = [
        "# written by tools/crossings.py",
        'include = "signoff/sith.toml"',
        'name = "crossings"',
    ]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    os.makedirs(os.path.join(ROOT, WORK), exist_ok=True)
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_figures(folder):
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def run(bench, corner):
    out = os.path.join(WORK, "runs", bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, WORK, f"{bench}.{corner}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    return judge(bench, corner, result.returncode, result.stdout, os.path.join(ROOT, out, "spec", bench, corner))


def judge(bench, corner, returncode, stdout, folder):
    outcome = {"figures": {}, "misses": [], "rows": [], "failure": None}

    # signoff's summary names the figures and counts any it leaves out, and the logs must hold them all
    summary = None
    verdicts = []
    for line in stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            outcome["rows"].append(match.group(1))
            verdicts.append(match.group(2).split(" ")[0])
            if verdicts[-1] != "met":
                outcome["misses"].append(f"{match.group(1)}: {match.group(2)}")
            continue
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            items = match.group(3).split(", ")
            more = MORE.search(items[-1])
            summary = ([item.split("=", 1)[0] for item in items], int(more.group(1)) if more else 0)

    # a missed row makes signoff sim exit with 1, anything else is a failed run
    unread = [verdict for verdict in verdicts if verdict not in ("met", "missed")]
    expected = returncode == 0 or (returncode == 1 and "missed" in verdicts)
    if unread or not expected:
        outcome["failure"] = f"signoff sim exited with {returncode}, see {WORK}/{bench}.{corner}.log"
        return outcome
    if not summary:
        outcome["failure"] = "no figures printed"
        return outcome
    logged = read_figures(folder)
    named, more = summary
    missing = [name for name in named if name not in logged]
    if missing or len(logged) != len(named) + more:
        outcome["failure"] = f"the logs do not hold the {len(named) + more} figures that signoff printed"
    outcome["figures"] = logged
    return outcome


def value_text(values):
    if len(values) > 3:
        return f"{min(values):.4g} to {max(values):.4g} ({len(values)} values)"
    return " / ".join(f"{value:.4g}" for value in values)


def write_doc(results):
    names = [c[0] for c in CROSSINGS]
    lines = [
        "# Crossings",
        "",
        "The specification's ranges allow corners that the five sign-off corners do not reach, such as fast "
        "transistors at the low supply or skewed process at both ends of the temperature range. Each block's "
        "shortest bench is run once at these crossings by tools/crossings.py (`make crossings`), "
        "outside CI, and every figure is recorded below. The runs use the library, benches and rows of "
        "signoff/sith.toml through a configuration of kind models that tools/crossings.py writes under "
        "build/crossings/, with one `signoff sim` per bench and crossing. As in signoff/sith.toml, the loop "
        "and clamp benches simulate sith_core from its drawn layout with the extracted capacitance, and every "
        "other block, and the switch bench's cell, from its schematic.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines.append(f"| {name} | {process} | {vdd} | {temp} | {passives or 'typical'} |")
    lines += [
        "",
        "Resistors and capacitors follow the process as in the sign-off corners (high with ss, low with ff), "
        "except at ss_low_rc and ff_high_rc, where they are set against the transistors. ss_cold is the "
        "sign-off ss corner itself.",
        "",
        "## Rows missed",
        "",
    ]
    misses = [(bench, corner, miss) for bench in BENCHES for corner in names for miss in results[bench, corner]["misses"]]
    failures = [(bench, corner, results[bench, corner]["failure"]) for bench in BENCHES for corner in names
                if results[bench, corner]["failure"]]
    if misses or failures:
        lines += ["| Bench | Crossing | Row or run |", "|---|---|---|"]
        lines += [f"| {bench} | {corner} | {miss} |" for bench, corner, miss in misses]
        lines += [f"| {bench} | {corner} | run failed: {failure} |" for bench, corner, failure in failures]
    else:
        lines.append("Every row of signoff/sith.toml and signoff/sith.limits.toml on these benches was met at every crossing.")
    rows = sorted({row for result in results.values() for row in result["rows"]})
    lines += ["", f"The rows judged were {', '.join(rows) or 'none'}."]
    for bench, about in BENCHES.items():
        figures = []
        for corner in names:
            figures += [name for name in results[bench, corner]["figures"] if name not in figures]
        lines += ["", f"## {bench}", "", f"Bench `{bench}`, {about}. A figure printed up to three times "
                  "is listed in the order printed, and one printed more often as its range.", ""]
        lines.append("| Figure | " + " | ".join(names) + " |")
        lines.append("|---|" + "---|" * len(names))
        for figure in figures:
            cells = [value_text(results[bench, corner]["figures"].get(figure, [])) or "none" for corner in names]
            lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    with open(os.path.join(ROOT, "doc", "crossings.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses, failures


def main():
    shutil.rmtree(os.path.join(ROOT, WORK), ignore_errors=True)
    write_config()
    jobs = [(bench, c[0]) for bench in BENCHES for c in CROSSINGS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    misses, failures = write_doc(results)
    for bench, corner, miss in misses:
        print(f"miss: {bench} at {corner}: {miss}")
    for bench, corner, failure in failures:
        print(f"failed: {bench} at {corner}: {failure}", file=sys.stderr)
    print(f"{len(misses)} rows missed and {len(failures)} runs failed at {len(CROSSINGS)} crossings, see doc/crossings.md")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
