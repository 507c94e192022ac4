import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "sith"))

import measure  # noqa: E402


def run(bench, case):
    return measure.BENCHES[bench][0](measure.read_table(os.path.join(CASES, case), measure.BENCHES[bench][1]))


def test_channel_known_answer():
    figures = run("channel", "channel_known.txt")
    assert figures["held_error_rms"] == pytest.approx((0.5 * (0.3 ** 2 + 0.1 ** 2)) ** 0.5, abs=1e-4)
    assert figures["offset_a"] == pytest.approx(0.3, abs=1e-4)
    assert figures["offset_b"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["held_error_peak"] == pytest.approx(0.3, abs=1e-4)
    assert figures["samples"] == 20


def test_channel_takes_input_at_opening_edge():
    table = measure.read_table(os.path.join(CASES, "channel_known.txt"), [])
    records = measure.samples(table)
    t_open, cell, t_leave, held, current = records[3]
    assert t_leave - t_open == pytest.approx(40e-9, abs=0.1e-9)
    assert current == pytest.approx(2e-6 + 0.1e-6 * (t_open / 1e-9), rel=1e-9)


@pytest.mark.parametrize("case", ["dcsweep_peak_high.txt", "dcsweep_peak_low.txt"])
def test_dcsweep_residual_peak_either_sign(case):
    figures = run("dcsweep", case)
    assert figures["residual_peak"] == pytest.approx(0.4, abs=1e-4)
    assert figures["gain"] == pytest.approx(1.01, abs=1e-6)
    assert figures["intercept"] == pytest.approx(-0.3, abs=1e-4)


@pytest.mark.parametrize("case, error, offset", [("trim_best_above.txt", 1, -0.15), ("trim_best_below.txt", 2, 0.3)])
def test_trim_best_code_either_side(case, error, offset):
    figures = run("trim", case)
    assert figures["code"] == 20
    assert figures["code_error"] == error
    assert figures["offset"] == pytest.approx(offset, abs=1e-4)
    assert figures["offset_pretrim"] == pytest.approx(0.9, abs=1e-4)
    assert figures["settle_clocks"] == 46


@pytest.mark.parametrize("case", ["garbled_number.txt", "truncated_row.txt", "missing_column.txt", "empty.txt", "no_such_file.txt"])
def test_bad_table_fails(case):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), "channel", os.path.join(CASES, case)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure:" in result.stderr


def test_missing_signoff_dir_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), "trim"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
