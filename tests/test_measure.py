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


@pytest.mark.parametrize("bench", ["channel", "powerup"])
@pytest.mark.parametrize("case", ["garbled_number.txt", "truncated_row.txt", "missing_column.txt", "empty.txt", "no_such_file.txt"])
def test_bad_table_fails(case, bench):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), bench, os.path.join(CASES, case)],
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


def dac_table(currents):
    return {"code": np.arange(len(currents), dtype=float), "current": np.asarray(currents, dtype=float), "y": np.full(len(currents), 0.65)}


def dac_missing_unit(bit, lsb=0.12e-6):
    codes = np.arange(64)
    return -lsb * (codes - ((codes >> bit) & 1))


def test_dacsteps_unit_missing_reads_zero_and_two_lsb():
    figures = measure.dacsteps(dac_table(dac_missing_unit(1)))
    assert figures["step_min"] == pytest.approx(0.0, abs=1e-6)
    assert figures["step_max"] == pytest.approx(0.24, abs=1e-6)
    assert figures["step_max_from_code"] % 4 == 3
    assert figures["lsb"] == pytest.approx(0.12 * 62 / 63, abs=1e-6)


def test_dacsteps_ideal_and_either_sign():
    ideal = -0.12e-6 * np.arange(64)
    assert measure.dacsteps(dac_table(ideal))["step_max"] == pytest.approx(0.12, abs=1e-6)
    assert measure.dacsteps(dac_table(-ideal))["step_max"] == pytest.approx(0.12, abs=1e-6)
    assert measure.dacsteps(dac_table(-ideal))["dnl_max"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("where, other", [(5, 60), (60, 5)])
def test_dacsteps_picks_the_largest_step_in_either_order(where, other):
    steps = np.full(63, 0.12e-6)
    steps[where] = 0.19e-6
    steps[other] = 0.15e-6
    figures = measure.dacsteps(dac_table(np.concatenate([[0.0], np.cumsum(steps)])))
    assert figures["step_max"] == pytest.approx(0.19, abs=1e-6)
    assert figures["step_max_from_code"] == where


def test_dacsteps_refuses_a_short_or_unordered_table():
    with pytest.raises(measure.MeasureError):
        measure.dacsteps(dac_table(dac_missing_unit(1)[:63]))
    table = dac_table(dac_missing_unit(1))
    table["code"] = table["code"][::-1].copy()
    with pytest.raises(measure.MeasureError):
        measure.dacsteps(table)
    with pytest.raises(measure.MeasureError):
        measure.dacsteps(dac_table(np.zeros(64)))


def test_dacsteps_garbled_file_fails(tmp_path):
    path = tmp_path / "dacsteps.txt"
    path.write_text("code current y\n0 -1e-6 0.65\n1 x 0.65\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["current", "y"], "code")
    path.write_text("code current\n0 -1e-6\n1 -2e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["current", "y"], "code")


def drive_table(stuck_bit=None, stuck_level=0.3, lsb=0.12e-6):
    """A dacdrive table with every pin at its rail, or one pin stuck at stuck_level of the supply whose dac then ignores it."""
    codes = np.concatenate([np.arange(64), np.arange(63, -1, -1)]).astype(float)
    table = {"step": np.arange(128, dtype=float), "code": codes, "supply_level": np.full(128, 1.8)}
    seen = codes.astype(int)
    for bit in range(6):
        level = (seen >> bit) & 1
        if bit == stuck_bit:
            level = np.full(128, stuck_level)
            seen = seen & ~(1 << bit)
        table[f"d{bit}"] = 1.8 * level
    table["ideal"] = -4.8e-6 + lsb * codes
    table["cell"] = -4.8e-6 + lsb * seen
    return table


def test_dacdrive_rail_to_rail_pins_match_the_ideal_drive():
    figures = measure.dacdrive(drive_table())
    assert figures["pin_off_rail_max"] == pytest.approx(0.0, abs=1e-9)
    assert figures["difference_max"] == pytest.approx(0.0, abs=1e-9)
    assert figures["range_cell"] == pytest.approx(figures["range_ideal"], abs=1e-9)
    assert figures["range_ideal"] == pytest.approx(0.12 * 63, abs=1e-6)


@pytest.mark.parametrize("bit", [0, 5])
def test_dacdrive_stuck_pin_reads_its_distance_and_the_lost_weight(bit):
    figures = measure.dacdrive(drive_table(stuck_bit=bit, stuck_level=0.2))
    assert figures["pin_off_rail_max"] == pytest.approx(80.0, abs=1e-6)
    assert figures["pin_off_rail_bit"] == bit
    assert figures["difference_max"] == pytest.approx(0.12 * 2 ** bit, abs=1e-6)
    assert figures["range_cell"] == pytest.approx(0.12 * (63 - 2 ** bit), abs=1e-6)


def test_dacdrive_pin_above_its_rail_counts_as_off():
    table = drive_table()
    table["d3"] = table["d3"] + np.where(table["d3"] > 0.9, 0.036, 0.0)
    assert measure.dacdrive(table)["pin_off_rail_max"] == pytest.approx(2.0, abs=1e-6)


def test_dacdrive_refuses_a_wrong_sweep_or_a_dead_dac():
    table = drive_table()
    table["code"] = np.concatenate([np.arange(64), np.arange(64)]).astype(float)
    with pytest.raises(measure.MeasureError):
        measure.dacdrive(table)
    table = drive_table()
    table["ideal"] = np.full(128, -4.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.dacdrive(table)


@pytest.mark.parametrize("case, shift_a, shift_b, worst", [("altstep_worst_a.txt", -0.35, 0.2, -0.35), ("altstep_worst_b.txt", 0.2, -0.5, -0.5)])
def test_altstep_worst_shift_either_cell(case, shift_a, shift_b, worst):
    figures = run("altstep", case)
    assert figures["shift_a"] == pytest.approx(shift_a, abs=1e-4)
    assert figures["shift_b"] == pytest.approx(shift_b, abs=1e-4)
    assert figures["shift_worst"] == pytest.approx(worst, abs=1e-4)
    assert figures["samples"] == 12


def test_altstep_reads_stimulus_not_pin():
    table = measure.read_table(os.path.join(CASES, "altstep_worst_a.txt"), [])
    table["iin"] = table["iin"] + 0.5e-6
    assert measure.altstep(table)["shift_worst"] == pytest.approx(-0.35, abs=1e-4)


def test_altstep_needs_alternating_samples():
    # a level per period gives each cell the same input at every sample
    with pytest.raises(measure.MeasureError, match="do not alternate"):
        run("altstep", "altstep_same_level.txt")


def test_altstep_without_stretch_times_fails():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), "altstep", os.path.join(CASES, "channel_known.txt")],
                            capture_output=True, text=True)


def late_table(arrival=0.30e-6, ready_edges=(0.50e-6,), settle=0.60e-6):
    """The trim case with the reference arriving at 0.30 us, READY rising at 0.50 us,
    every bias line stepping by 10 mV to its final value at 0.60 us, and the
    supply at 100 uA until 1 us and 120 uA after."""
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    time = table["time"]
    vdd = float(np.max(table["vdd"]))
    table["release"] = np.full_like(time, 0.24e-6)
    table["arrival"] = np.full_like(time, arrival)
    ready = np.zeros_like(time)
    for number, edge in enumerate(ready_edges):
        ready = np.where(time >= edge, vdd if number % 2 == 0 else 0.0, ready)
    table["ready"] = ready
    table["rail"] = np.zeros_like(time)
    table["supply"] = np.where(time < 1e-6, 100e-6, 120e-6)
    for number, line in enumerate(measure.BIAS_LINES):
        final = 0.4 + 0.1 * number
        table[line] = np.where(time < settle, final + 0.01 * (-1) ** number, final)
    return table


def test_iref_late_known_answer():
    figures = measure.iref_late(late_table())
    assert figures["ready_delay"] == pytest.approx(200.0, abs=5.0)
    assert figures["ready_rises"] == 1
    # the search starts at 0.6803 us, and the two-period windows counted back
    # from there put the step inside the one that ends at 0.6003 us
    assert figures["bias_settle_clocks"] == pytest.approx(2.51, abs=0.15)
    assert figures["search_after_ready"] == pytest.approx(4.51, abs=0.15)
    assert figures["search_margin"] == pytest.approx(2.0, abs=0.15)
    assert figures["bias_drift"] == pytest.approx(0.0, abs=1e-6)
    assert figures["supply_end"] == pytest.approx(120.0, abs=1e-3)
    assert figures["code"] == 20
    assert figures["code_error"] == 1
    assert figures["rail"] == 0
    assert figures["done_clocks"] == pytest.approx((2.0805 - 0.24) / 0.04, abs=0.01)


def test_iref_late_counts_from_the_last_ready_rise():
    figures = measure.iref_late(late_table(ready_edges=(0.50e-6, 0.54e-6, 0.58e-6)))
    assert figures["ready_rises"] == 2
    assert figures["ready_delay"] == pytest.approx(200.0, abs=5.0)
    assert figures["search_after_ready"] == pytest.approx(2.51, abs=0.15)
    assert figures["bias_settle_clocks"] == pytest.approx(2.51, abs=0.15)


@pytest.mark.parametrize("settle", [0.70e-6, 1.5e-6])
def test_iref_late_lines_moving_in_the_search_drift(settle):
    # lines 4 and 5 step by 10 mV, up and down
    figures = measure.iref_late(late_table(settle=settle))
    assert figures["bias_drift"] == pytest.approx(10.0, abs=1e-3)


def test_iref_absent_reports_the_flag():
    table = late_table(arrival=10.0, ready_edges=())
    table["rail"] = np.where(table["done"] > 0.9, 1.8, 0.0)
    figures = measure.iref_late(table)
    assert figures["rail"] == 1
    assert figures["ready_rises"] == 0
    assert "code_error" not in figures and "ready_delay" not in figures


@pytest.mark.parametrize("ready_edges, message", [((), "never rose"), ((0.2e-6,), "before the reference")])
def test_iref_late_bad_ready_fails(ready_edges, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.iref_late(late_table(ready_edges=ready_edges))


@pytest.mark.parametrize("bench", ["iref_late", "powerup"])
def test_without_ready_column_fails(bench):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), bench,
                             os.path.join(CASES, "trim_best_above.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing columns" in result.stderr


def add_to_holds(table, records, extras):
    for record, extra in zip(records, extras):
        inside = (table["time"] > record[0]) & (table["time"] < record[2] + 0.1e-9)
        table["iout"] = table["iout"] + np.where(inside, extra, 0.0)


@pytest.mark.parametrize("extras, worst", [((0.8e-6, 0.3e-6, -0.04e-6), 0.8e-6), ((-0.2e-6, 0.03e-6, -0.6e-6), -0.6e-6)])
def test_trim_exit_judges_every_sample_from_trim_fall(extras, worst):
    # the sample held across TRIM's fall and those after it each carry their own error
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    half = 0.5 * float(np.max(table["vdd"]))
    fall = measure.crossings(table["time"], table["trim"], half, "fall")[0]
    add_to_holds(table, [r for r in measure.samples(table) if r[2] > fall + 3e-9], extras)
    figures = measure.trim(table)
    assert figures["exit_across"] == pytest.approx(extras[0] * 1e6, abs=1e-4)
    assert figures["exit_first"] == pytest.approx(extras[1] * 1e6, abs=1e-4)
    assert figures["exit_worst"] == pytest.approx(worst * 1e6, abs=1e-4)
    assert figures["offset"] == pytest.approx(-0.15, abs=1e-4)


def test_trim_exit_counts_samples_at_the_final_code():
    # TRIM falls 0.3 ns after an opening edge, and the final code holds for four clocks
    figures = run("trim", "trim_best_above.txt")
    assert figures["exit_samples"] == 4
    assert figures["exit_worst"] == pytest.approx(0.0, abs=1e-4)


def test_trim_exit_ignores_samples_ending_before_trim_fall():
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    half = 0.5 * float(np.max(table["vdd"]))
    fall = measure.crossings(table["time"], table["trim"], half, "fall")[0]
    add_to_holds(table, [r for r in measure.samples(table) if r[2] < fall + 3e-9][-1:], [2e-6])
    assert measure.trim(table)["exit_worst"] == pytest.approx(0.0, abs=1e-4)


def test_trim_without_trim_fall_fails():
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    table["trim"] = np.zeros_like(table["trim"])
    with pytest.raises(measure.MeasureError, match="TRIM to fall once"):
        measure.trim(table)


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


def powerup_table(ready_edges=((480.2e-9, 2400.2e-9),), settle=0.60e-6):
    """The trim case with the supply ramped from zero over 0.1 us, the release at
    0.24 us, READY at the supply between each (rise, fall) pair with 0.1 ns
    edges, every bias line stepping by 10 mV to its final value at settle, and
    TRIM falling with DONE."""
    table = measure.read_table(os.path.join(CASES, "trim_best_above.txt"), [])
    time = table["time"]
    vdd = float(np.max(table["vdd"]))
    table["vdd"] = vdd * np.clip(time / 0.1e-6, 0.0, 1.0)
    table["release"] = np.full_like(time, 0.24e-6)
    ready = np.zeros_like(time)
    for rise, fall in ready_edges:
        ready += np.interp(time, [rise, rise + 0.1e-9, fall, fall + 0.1e-9], [0.0, 1.0, 1.0, 0.0])
    table["ready"] = ready * table["vdd"]
    table["rail"] = np.zeros_like(time)
    done = measure.crossings(time, table["done"], 0.5 * vdd, "rise")[0]
    table["trim"] = np.where((time > 0.32e-6) & (time < done), table["vdd"], 0.0)
    for number, line in enumerate(measure.BIAS_LINES):
        final = 0.4 + 0.1 * number
        table[line] = np.where(time < settle, final + 0.01 * (-1) ** number, final)
    return table


def exit_samples(table):
    half = 0.5 * float(np.max(table["vdd"]))
    done = measure.crossings(table["time"], table["done"], half, "rise")[0]
    return [r for r in measure.samples(table) if r[2] > done - 40e-9][:6]


def add_to_sample(table, record, extra):
    inside = (table["time"] > record[0]) & (table["time"] < record[2] + 0.1e-9)
    table["iout"] = table["iout"] + np.where(inside, extra, 0.0)


def test_powerup_known_answer():
    figures = measure.powerup(powerup_table())
    assert figures["ready_rises"] == 1
    # READY crosses half the supply and the bridge's 5 mV at 480.25 ns
    assert figures["ready_time"] == pytest.approx(480.25, abs=0.01)
    assert figures["ready_after_release"] == pytest.approx(6.006, abs=0.001)
    # the search starts at 0.6803 us, and the two-period windows counted back
    # from there put the step inside the one that ends at 0.6003 us
    assert figures["bias_settle_clocks"] == pytest.approx(3.001, abs=0.01)
    assert figures["search_after_ready"] == pytest.approx(5.001, abs=0.01)
    assert figures["search_margin"] == pytest.approx(2.0, abs=0.05)
    assert figures["done_clocks"] == pytest.approx((2.0805 - 0.24) / 0.04, abs=0.01)
    assert figures["code"] == 20
    assert figures["code_error"] == 1
    assert figures["offset"] == pytest.approx(-0.15, abs=1e-4)
    assert figures["exit_worst"] == pytest.approx(0.0, abs=1e-4)
    assert figures["exit_samples"] == 4
    assert figures["rail"] == 0


def test_powerup_counts_a_ready_glitch_in_the_supply_ramp():
    # READY at the supply while it stands near 0.73 V, below half its final level
    figures = measure.powerup(powerup_table(ready_edges=((40.2e-9, 41.8e-9), (480.2e-9, 2400.2e-9))))
    assert figures["ready_rises"] == 2
    assert figures["ready_time"] == pytest.approx(40.25, abs=0.01)
    assert figures["search_after_ready"] == pytest.approx(5.001, abs=0.01)


def test_powerup_exit_from_the_sample_held_across_trim_fall():
    # the sample that leaves just before TRIM falls is not counted, the one held
    # across the fall and the three after it at the final code are, the sweep's
    # first sample is not
    table = powerup_table()
    before, across, second, third, fourth, swept = exit_samples(table)
    add_to_sample(table, before, 3.0e-6)
    add_to_sample(table, across, -0.8e-6)
    add_to_sample(table, fourth, 0.3e-6)
    add_to_sample(table, swept, 2.0e-6)
    figures = measure.powerup(table)
    assert figures["exit_across"] == pytest.approx(-0.8, abs=1e-4)
    assert figures["exit_first"] == pytest.approx(0.0, abs=1e-4)
    assert figures["exit_worst"] == pytest.approx(-0.8, abs=1e-4)
    assert figures["exit_samples"] == 4
    add_to_sample(table, across, 0.8e-6)
    assert measure.powerup(table)["exit_worst"] == pytest.approx(0.3, abs=1e-4)


def test_powerup_lines_settling_after_the_search_start():
    figures = measure.powerup(powerup_table(settle=0.75e-6))
    assert figures["bias_drift"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("ready_edges, message", [((), "READY never rose")])
def test_powerup_bad_ready_fails(ready_edges, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.powerup(powerup_table(ready_edges=ready_edges))


def test_powerup_rail_leaves_out_the_sweep():
    table = powerup_table()
    table["rail"] = np.where(table["done"] > 0.9, table["vdd"], 0.0)
    figures = measure.powerup(table)
    assert figures["rail"] == 1
    assert "code_error" not in figures and "exit_worst" not in figures and "search_margin" not in figures


# another cell ahead of it, as in signoff's cells.spice, which the measurement passes over
OTHER_CELL = """.subckt other VDD VSS A
xo A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xd A VSS sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
"""

STRESS_NETLIST = """.subckt pair VDD VSS G D
xn D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp D G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ a comment
xr D VDD VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends
"""


def stress_table(gate):
    time = np.arange(0, 20e-9, 5e-12)
    return {"time": time, "cmp_vdd": np.full(time.size, 1.8), "cmp_vss": np.zeros(time.size),
            "cmp_g": gate(time), "cmp_d": np.full(time.size, 0.9)}


def pulse(time, start, length, height, base=0.9):
    return np.where((time >= start) & (time < start + length), height, base)


def stress(tmp_path, table, text=STRESS_NETLIST):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(OTHER_CELL + text.replace("pair", "sith_cmp"))
    return measure.cmpstress(table, str(netlist))


def test_cmpstress_edge_kick_shorter_than_the_hold_drops_out(tmp_path):
    figures = stress(tmp_path, stress_table(lambda t: pulse(t, 5e-9, 0.5e-9, 3.0)))
    # the pmos gate to its vdd bulk, 0.9 v, and the gate to drain at 0.9 v is 0
    assert figures["cmp_level"] == pytest.approx(0.9, abs=1e-6)
    assert figures["cmp_over_rail"] < 0


def test_cmpstress_level_held_longer_than_the_hold_counts(tmp_path):
    figures = stress(tmp_path, stress_table(lambda t: pulse(t, 5e-9, 1.5e-9, 2.5)))
    # nmos gate to source and bulk at vss
    assert figures["cmp_level"] == pytest.approx(2.5, abs=1e-6)
    assert figures["cmp_level_device"] == 1
    assert figures["cmp_over_rail"] == pytest.approx(0.7, abs=1e-6)
    assert figures["cmp_range"] == pytest.approx(1.95)


def test_cmpstress_pmos_gate_below_vss_counts_against_its_bulk(tmp_path):
    figures = stress(tmp_path, stress_table(lambda t: pulse(t, 5e-9, 2e-9, -0.4)))
    assert figures["cmp_level"] == pytest.approx(2.2, abs=1e-6)
    assert figures["cmp_level_device"] == 2
    assert figures["cmp_over_rail"] == pytest.approx(0.4, abs=1e-6)


def test_cmpstress_missing_node_fails(tmp_path):
    table = stress_table(lambda t: pulse(t, 5e-9, 1e-9, 1.0))
    del table["cmp_d"]
    with pytest.raises(measure.MeasureError, match="no column for sith_cmp nodes d"):
        stress(tmp_path, table)


def test_cmpstress_unknown_device_fails(tmp_path):
    text = STRESS_NETLIST.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__diode_pw2nd_05v5")
    with pytest.raises(measure.MeasureError, match="neither a MOS nor passed over"):
        stress(tmp_path, stress_table(lambda t: pulse(t, 5e-9, 1e-9, 1.0)), text)


def test_cmpstress_reads_every_mos_of_sith_cmp():
    path = os.path.join(ROOT, "ip", "sith_cmp.spice")
    devices = measure.mos_devices(path, "sith_cmp")
    with open(path) as handle:
        lines = [line for line in handle if "_01v8 " in line and line.startswith("x")]
    assert len(devices) == len(lines)
    assert all(len(device) == 6 for device in devices)
    assert [device[0] for device in devices] == list(range(1, len(devices) + 1))


def test_cmpstress_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(OTHER_CELL)
    with pytest.raises(measure.MeasureError, match="no subcircuit sith_cmp"):
        measure.cmpstress(stress_table(lambda t: pulse(t, 5e-9, 1e-9, 1.0)), str(netlist))


def test_cmpstress_reads_the_netlist_beside_its_table(tmp_path):
    table = stress_table(lambda t: pulse(t, 5e-9, 1.5e-9, 2.5))
    names = ["time"] + [name for name in table if name != "time"]
    np.savetxt(tmp_path / "cmpstress.txt", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="")
    (tmp_path / "cells.spice").write_text(STRESS_NETLIST.replace("pair", "sith_cmp"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), "cmpstress",
                             str(tmp_path / "cmpstress.txt")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cmp_level = 2.5" in result.stdout
    (tmp_path / "cells.spice").unlink()
    result = subprocess.run([sys.executable, os.path.join(ROOT, "sith", "measure.py"), "cmpstress",
                             str(tmp_path / "cmpstress.txt")], capture_output=True, text=True)
    assert result.returncode == 1 and "no such netlist" in result.stderr


def test_channel_deck_names_each_sith_cmp_port_by_its_net():
    # the channel deck's let lines give each port of sith_cmp a net by hand; hold them
    # to the instance lines of sith_top and of the bench's drive, so a rewiring cannot go unseen
    import re

    def instance(path, name):
        with open(path) as handle:
            for line in handle:
                fields = line.split("$")[0].split()
                if fields and fields[0].lower() == name:
                    return fields[1:]
        raise AssertionError(f"{path}: no {name}")

    def ports(path, cell):
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                    return [field.lower() for field in fields[2:]]
        raise AssertionError(f"{path}: no {cell}")

    deck = os.path.join(ROOT, "bench", "channel.spice")
    top_ports = ports(os.path.join(ROOT, "ip", "sith_top.spice"), "sith_top")
    # the deck includes fixture.spice, which includes drive.spice and its xdut
    xdut = instance(os.path.join(ROOT, "bench", "drive.spice"), "xdut")
    outside = {port: net.lower() for port, net in zip(top_ports, xdut[:-1])}
    xcmp = instance(os.path.join(ROOT, "ip", "sith_top.spice"), "xcmp")
    cmp_ports = ports(os.path.join(ROOT, "ip", "sith_cmp.spice"), "sith_cmp")
    expected = {}
    for port, net in zip(cmp_ports, xcmp[:-1]):
        net = net.lower()
        expected[port] = outside.get(net, f"xdut.{net}")
    with open(deck) as handle:
        lets = dict(re.findall(r"^let cmp_(\w+) = v\(([\w.]+)\)", handle.read(), re.MULTILINE))
    expected.pop("vss")
    assert outside["vss"] == "0"
    assert {port: lets.get(port) for port in expected} == expected
