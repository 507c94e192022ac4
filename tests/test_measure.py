import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "sith"))

import measure  # noqa: E402


def run(bench, case):
    return measure.BENCHES[bench][0](measure.read_table(os.path.join(CASES, case), measure.BENCHES[bench][1]))


@pytest.mark.parametrize("case", ["channel_known.txt", "channel_kick_a.txt"])
def test_channel_known_answer(case):
    figures = run("channel", case)
    assert figures["held_error_rms"] == pytest.approx((0.5 * (0.3 ** 2 + 0.1 ** 2)) ** 0.5, abs=1e-4)
    assert figures["offset_a"] == pytest.approx(0.3, abs=1e-4)
    assert figures["offset_b"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["held_error_peak"] == pytest.approx(0.3, abs=1e-4)
    assert figures["samples"] == 20


def test_channel_reads_stimulus_not_pin():
    figures = run("channel", "channel_known.txt")
    assert figures["pin_draw"] == pytest.approx(0.2, abs=1e-4)
    table = measure.read_table(os.path.join(CASES, "channel_known.txt"), [])
    table["iin"] = table["iin"] + 0.5e-6
    assert measure.channel(table)["held_error_rms"] == pytest.approx(figures["held_error_rms"], abs=1e-6)
    table["stimulus"] = table["stimulus"] + 0.5e-6
    assert measure.channel(table)["offset_a"] == pytest.approx(-0.2, abs=1e-4)


@pytest.mark.parametrize("case", ["channel_known.txt", "channel_kick_a.txt"])
def test_channel_valid_window_is_the_worst_cell(case):
    # 1.6 ns to the y switch, its 0.2 ns edge, 4.875 ns of kick above 0.25 uA, less half the gate edge
    assert run("channel", case)["valid_window"] == pytest.approx(6.625, abs=0.01)


def test_channel_without_done_fails():
    with pytest.raises(measure.MeasureError, match="trim had not finished"):
        run("channel", "channel_no_done.txt")


def test_channel_takes_input_at_opening_edge():
    table = measure.read_table(os.path.join(CASES, "channel_known.txt"), [])
    records = measure.samples(table)
    t_open, cell, t_leave, held, current, pin, valid = records[3]
    assert t_leave - t_open == pytest.approx(40e-9, abs=0.1e-9)
    assert current == pytest.approx(2e-6 + 0.1e-6 * (t_open / 1e-9), rel=1e-9)
    assert pin == pytest.approx(current - 0.2e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["dcsweep_peak_high.txt", "dcsweep_peak_low.txt"])
def test_dcsweep_residual_peak_either_sign(case):
    figures = run("dcsweep", case)
    assert figures["residual_peak"] == pytest.approx(0.4, abs=1e-4)
    assert figures["gain"] == pytest.approx(1.01, abs=1e-6)
    assert figures["intercept"] == pytest.approx(-0.3, abs=1e-4)


@pytest.mark.parametrize("case, error, offset, shortest", [("trim_best_above.txt", 1, -0.15, 6), ("trim_best_below.txt", 2, 0.3, 5)])
def test_trim_best_code_either_side(case, error, offset, shortest):
    figures = run("trim", case)
    assert figures["code"] == 20
    assert figures["code_error"] == error
    assert figures["offset"] == pytest.approx(offset, abs=1e-4)
    assert figures["offset_pretrim"] == pytest.approx(0.9, abs=1e-4)
    assert figures["settle_clocks"] == 46
    assert figures["shortest_bit"] == shortest


def test_trim_without_bit_edges_fails():
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    table["crst"] = np.zeros_like(table["crst"])
    with pytest.raises(measure.MeasureError, match="CRST"):
        measure.trim(table)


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


def test_clamp_known_answer():
    figures = run("clamp", "clamp_known.txt")
    expected = {"after_low_1": 2.0, "after_low_2": 0.5, "after_low_3": -0.15,
                "after_high_1": -1.2, "after_high_2": 0.35, "after_high_3": 0.05}
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


def test_clamp_record_too_short_fails():
    with pytest.raises(measure.MeasureError, match="fewer than three samples after the high event"):
        run("clamp", "clamp_short.txt")


def test_clamp_without_event_times_fails():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), "clamp", os.path.join(CASES, "channel_known.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing columns" in result.stderr


def test_trim_judges_each_code_on_its_last_run():
    # the output path settles from the trim in the first clocks after DONE
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    half = 0.5 * float(np.max(table["vdd"]))
    done = measure.crossings(table["time"], table["done"], half, "rise")[0]
    settling = (table["time"] > done) & (table["time"] < done + 4 * 40e-9)
    table["iout"] = table["iout"] + np.where(settling, 0.5e-6, 0.0)
    figures = measure.trim(table)
    assert figures["offset"] == pytest.approx(-0.15, abs=1e-4)
    assert figures["code_error"] == 1


@pytest.mark.parametrize("first, second", [(0.8e-6, 0.3e-6), (-0.2e-6, -0.6e-6)])
def test_trim_second_sample_after_done(first, second):
    # each of the first two samples after DONE carries its own settling error
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    half = 0.5 * float(np.max(table["vdd"]))
    done = measure.crossings(table["time"], table["done"], half, "rise")[0]
    after = [r for r in measure.samples(table) if r[0] > done][:2]
    for record, extra in zip(after, (first, second)):
        inside = (table["time"] > record[0]) & (table["time"] < record[2] + 0.1e-9)
        table["iout"] = table["iout"] + np.where(inside, extra, 0.0)
    figures = measure.trim(table)
    assert figures["after_done_2"] == pytest.approx(second * 1e6, abs=1e-4)
    assert figures["offset"] == pytest.approx(-0.15, abs=1e-4)


def test_cmpthreshold_known_answer():
    # stimulus 1.2 uA, cells -1.0 and -1.3 uA, so 0.05 uA above zero scale
    figures = run("cmpthreshold", "threshold_known.txt")
    assert figures["dynamic_threshold"] == pytest.approx(0.05, abs=1e-4)
    assert figures["static_threshold"] == pytest.approx(0.02, abs=1e-9)
    assert figures["threshold_difference"] == pytest.approx(0.03, abs=1e-4)


def test_cmpthreshold_without_static_fails():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), "cmpthreshold", os.path.join(CASES, "channel_known.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing columns" in result.stderr


@pytest.mark.parametrize("highs", [0, 6])
def test_cmpthreshold_unbracketed_fails(highs):
    table = measure.read_table(os.path.join(CASES, "threshold_known.txt"), measure.BENCHES["cmpthreshold"][1])
    table["decisions_high"] = np.full_like(table["time"], highs)
    with pytest.raises(measure.MeasureError, match="did not bracket"):
        measure.cmpthreshold(table)
