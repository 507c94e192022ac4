import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "trim_cosim_check.spice")
VVP = os.path.join(ROOT, "build", "rtl", "sith_trim.vvp")

RTL = os.path.join(ROOT, "rtl", "sith_trim.sv")

# target, cmp held mid-rail, expected code and rail
CASES = {1: (20, 0), 2: (63, 1), 3: (0, 1), 4: (63, 1), 5: (41, 0)}


def timing():
    """Integer localparams of sith_trim, so a change of timing needs no edit here."""
    with open(RTL) as handle:
        found = dict(re.findall(r"^\s*localparam int (\w+) = (\d+);", handle.read(), re.MULTILINE))
    missing = {"SettleClocks", "BitClocks", "ReadyClocks"} - set(found)
    assert not missing, f"{RTL} lacks {sorted(missing)}"
    return {name: int(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isfile(VVP), f"{VVP} is missing; run make rtl"
    folder = tmp_path_factory.mktemp("trim_cosim")
    os.symlink(os.path.join(ROOT, "build"), folder / "build")
    run = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = re.findall(r"^(case|code|settle_clocks|rail) = (\S+)$", run.stdout, re.MULTILINE)
    cases = {}
    for name, value in figures:
        if name == "case":
            current = cases.setdefault(int(value), {})
        else:
            current[name] = float(value)
    return cases


@pytest.mark.parametrize("case", sorted(CASES))
def test_search_result(results, case):
    code, rail = CASES[case]
    assert results[case]["code"] == code
    assert results[case]["rail"] == rail
    # two synchronizer ticks, the longer of settling and the bias hold-off
    # with its deciding clock, six bits, and one more when ph holds the last
    # settling clock
    clocks = timing()
    start = max(clocks["SettleClocks"], clocks["ReadyClocks"] + 1)
    shortest = 2 + start + 6 * clocks["BitClocks"]
    assert shortest <= results[case]["settle_clocks"] <= shortest + 1
