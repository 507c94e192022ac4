import os
import re
import shlex
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAW = "draw_sith_core.py"


def readme_targets():
    with open(os.path.join(ROOT, "README.md")) as handle:
        text = handle.read()
    found = re.findall(r"^    make ([^#\n]+?)\s*(?:#.*)?$", text, flags=re.MULTILINE)
    if not found:
        raise AssertionError("README.md lists no make command")
    return [shlex.split(line) for line in found]


def simulating_scripts():
    # scripts that start signoff on the drawn core; --schematic runs need no layout
    scripts = set()
    for folder in ("tools", "sith"):
        for name in os.listdir(os.path.join(ROOT, folder)):
            path = os.path.join(ROOT, folder, name)
            if not os.path.isfile(path):
                continue  # __pycache__, where Python writes bytecode
            with open(path, errors="replace") as handle:
                source = handle.read()
            if re.search(r"""["']signoff["'],\s*["'](sim|run)["']|^\s*signoff (sim|run) """, source, re.MULTILINE) \
                    and "--schematic" not in source:
                scripts.add(f"{folder}/{name}")
    return scripts


def simulates(line, scripts):
    words = shlex.split(line)
    if "signoff" in words and ("sim" in words or "run" in words) and "--schematic" not in words:
        return True
    return any(word in scripts for word in words)


@pytest.mark.parametrize("target", readme_targets(), ids=lambda target: " ".join(target))
def test_readme_target_draws_the_core_before_it_simulates(target):
    result = subprocess.run(["make", "-n", "-B", *target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    scripts = simulating_scripts()
    drawn = False
    for line in result.stdout.splitlines():
        if DRAW in line:
            drawn = True
        if simulates(line, scripts):
            assert drawn, f"make {' '.join(target)} simulates before the core is drawn: {line}"


def test_a_target_without_the_layout_is_caught(tmp_path):
    with open(os.path.join(ROOT, "Makefile")) as handle:
        makefile = handle.read().replace("channel: rtl gds", "channel: rtl")
    path = tmp_path / "Makefile"
    path.write_text(makefile)
    result = subprocess.run(["make", "-n", "-B", "-f", str(path), "channel"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert not any(DRAW in line for line in lines)
    assert any(simulates(line, simulating_scripts()) for line in lines)


@pytest.mark.parametrize("block", ["sith_dac", "sith_clk"])
def test_generated_block_matches_its_generator(block):
    generated = subprocess.run([sys.executable, os.path.join(ROOT, "tools", f"gen_{block}.py")],
                               capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "ip", f"{block}.spice")) as handle:
        assert handle.read() == generated
