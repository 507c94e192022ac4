import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sith"))
import model  # noqa: E402

PHIT = 0.025864
MEMORY = {"n": 1.55, "is": 8.8e-4, "vt": 0.66, "phit": PHIT}
ZERO = 10e-6
LEVELS = np.array([0, 25, 50, 75, 100]) * 1e-6


def cell_points(gain, offset, q0, q1, cgate=3300.0, vref=0.56):
    """Static points of a cell made from known parameters."""
    values = dict(MEMORY, q0=q0, q1=q1, cgate=cgate, vref=vref, gain=gain, offset=offset)
    points = []
    for level in LEVELS:
        gate = model.gate_voltage(ZERO + level, MEMORY)
        step = (q0 + q1 * (gate - vref)) / cgate
        points.append({"cell": "a", "input": level, "held": float(model.static_held(level, ZERO, values)),
                       "gate_track": float(gate), "gate_held": float(gate + step)})
    return points


def test_memory_law_recovers_its_parameters():
    current = ZERO + LEVELS
    fitted = model.memory_law(current, model.gate_voltage(current, MEMORY), PHIT)
    assert fitted["n"] == pytest.approx(MEMORY["n"], abs=0.011)
    gm = model.transconductance(current, fitted)
    assert gm == pytest.approx(model.transconductance(current, MEMORY), rel=0.02)


def test_memory_law_rejects_a_falling_gate():
    current = ZERO + LEVELS
    with pytest.raises(model.FitError):
        model.memory_law(current, model.gate_voltage(current, MEMORY)[::-1], PHIT)


def test_transconductance_is_the_slope_of_the_gate_voltage():
    current = np.array([20e-6, 60e-6, 110e-6])
    slope = 1e-9 / (model.gate_voltage(current + 0.5e-9, MEMORY) - model.gate_voltage(current - 0.5e-9, MEMORY))
    assert model.transconductance(current, MEMORY) == pytest.approx(slope, rel=1e-4)


def test_fit_cell_recovers_gain_offset_and_charge():
    fitted = model.fit_cell(cell_points(-0.004, -0.3e-6, -0.9, -10.0), ZERO, 3300.0, 0.56, PHIT)
    assert fitted["gain"] == pytest.approx(-0.004, abs=2e-4)
    assert fitted["offset"] == pytest.approx(-0.3e-6, abs=0.02e-6)
    assert fitted["q0"] == pytest.approx(-0.9, abs=0.02)
    assert fitted["q1"] == pytest.approx(-10.0, rel=0.05)


def test_fit_cell_sees_twice_the_charge():
    once = model.fit_cell(cell_points(0.0, 0.0, -0.9, -10.0), ZERO, 3300.0, 0.56, PHIT)
    twice = model.fit_cell(cell_points(0.0, 0.0, -1.8, -20.0), ZERO, 3300.0, 0.56, PHIT)
    assert twice["q0"] / once["q0"] == pytest.approx(2.0, rel=0.02)


def parameters(q1_a, q1_b):
    values = {"izs": 10.0, "vref": 0.56, "phit": PHIT, "dac_bit0": 0.12, "cmp_offset": 0.0, "cmp_dynamic": 0.0}
    for cell, q1 in (("a", q1_a), ("b", q1_b)):
        values.update({f"is_{cell}": MEMORY["is"], f"n_{cell}": MEMORY["n"], f"vt_{cell}": MEMORY["vt"],
                       f"q0_{cell}": -0.9, f"q1_{cell}": q1, f"cgate_{cell}": 3300.0, f"ctrack_{cell}": 2800.0, f"tdelay_{cell}": 0.0,
                       f"gain_{cell}": 0.0})
    return values


def test_injection_rms_takes_the_larger_cell_in_either_order():
    small = model.fit_figures(parameters(-5.0, -5.0))["injection_rms"]
    large = model.fit_figures(parameters(-20.0, -20.0))["injection_rms"]
    assert large > 1.5 * small
    assert model.fit_figures(parameters(-5.0, -20.0))["injection_rms"] == pytest.approx(large)
    assert model.fit_figures(parameters(-20.0, -5.0))["injection_rms"] == pytest.approx(large)


def test_injection_rms_of_a_charge_that_does_not_follow_the_gate_is_only_gm():
    figures = model.fit_figures(parameters(0.0, 0.0))
    sine = 50e-6 * (1 - np.cos(2 * np.pi * np.arange(50) / 50))
    step = model.transconductance(ZERO + sine, MEMORY) * (-0.9 / 3300.0)
    assert figures["injection_rms"] == pytest.approx(np.std(step) * 1e6, rel=1e-6)


def test_spectrum_of_a_known_harmonic():
    n = np.arange(4096)
    held = 50 * (1 - np.cos(2 * np.pi * 83 * n / 4096)) + 0.05 * np.cos(2 * np.pi * 166 * n / 4096)
    sndr, sfdr, power = model.spectrum(held, 83)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert power[166] == pytest.approx(-60.0, abs=0.01)


def test_spectrum_rejects_a_wrong_signal_bin():
    held = 50 * (1 - np.cos(2 * np.pi * 83 * np.arange(4096) / 4096))
    with pytest.raises(model.FitError):
        model.spectrum(held, 4000)


def write_samples(path, rows):
    path.write_text("segment opened stimulus held code done\n" + "".join(f"{row}\n" for row in rows))


def test_held_error_against_the_stimulus(tmp_path):
    rows = [f"period {40 * k} {k} {k + 0.5} 40 1" for k in range(50)]
    rows += [f"period {2000 + 40 * k} {k} {k - 0.5} 40 1" for k in range(50)]
    write_samples(tmp_path / "samples.txt", rows)
    samples = model.read_samples(tmp_path / "samples.txt")
    assert model.held_error_rms(samples["period"]) == pytest.approx(0.5)


def test_model_figures_need_whole_records(tmp_path):
    rows = [f"period {40 * k} 0 0 40 1" for k in range(49)]
    write_samples(tmp_path / "samples.txt", rows)
    with pytest.raises(model.FitError):
        model.model_figures(model.read_samples(tmp_path / "samples.txt"), 83)


@pytest.mark.parametrize("late_row", [0, 49, 50])
def test_model_figures_need_done_on_every_judged_sample(tmp_path, late_row):
    # 50 period samples and a 4096-sample record, one of them taken before DONE
    rows = [f"period {40 * k} 0 0 40 {0 if k == late_row else 1}" for k in range(50)]
    held = 50 * (1 - np.cos(2 * np.pi * 83 * np.arange(4096) / 4096))
    rows += [f"record {4000 + 40 * k} {h} {h} 40 {0 if 50 + k == late_row else 1}" for k, h in enumerate(held)]
    write_samples(tmp_path / "samples.txt", rows)
    with pytest.raises(model.FitError, match="after DONE"):
        model.model_figures(model.read_samples(tmp_path / "samples.txt"), 83)


def test_model_figures_with_done_throughout(tmp_path):
    rows = [f"period {40 * k} 0 0 40 1" for k in range(50)]
    held = 50 * (1 - np.cos(2 * np.pi * 83 * np.arange(4096) / 4096))
    rows += [f"record {4000 + 40 * k} {h} {h + 0.01} 40 1" for k, h in enumerate(held)]
    write_samples(tmp_path / "samples.txt", rows)
    figures = model.model_figures(model.read_samples(tmp_path / "samples.txt"), 83)
    assert figures["held_error_rms"] == pytest.approx(0.01, abs=1e-6)


def test_garbled_samples_fail(tmp_path):
    write_samples(tmp_path / "samples.txt", ["period 0 1.0 x 40 1"])
    with pytest.raises(model.FitError):
        model.read_samples(tmp_path / "samples.txt")
    (tmp_path / "headless.txt").write_text("period 0 1 1 40 1\n")
    with pytest.raises(model.FitError):
        model.read_samples(tmp_path / "headless.txt")


def test_unreadable_parameters_fail(tmp_path):
    (tmp_path / "params").write_text("izs 10\ntau\n")
    with pytest.raises(model.FitError):
        model.read_parameters(tmp_path / "params")


def core_table(truth, dac_32):
    """A core run made from known cell parameters, on the test cases' clock."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import make_cases

    start, step, slope = 60e-9, 120e-9, 157.08
    ramp = start + 5 * step

    def stimulus(t):
        if t < ramp:
            return 25e-6 * max(0, int((t - start) // step)) if t >= start else 0.0
        return max(0.0, 100e-6 - slope * (t - ramp))

    def lagged(t, cell):
        value = stimulus(t)
        if ramp < t < ramp + 100e-6 / slope:
            value += (truth[cell]["ctrack"] * 1e-15 / model.transconductance(make_cases.ZERO_SCALE + value, truth[cell])
                      + truth[cell]["tdelay"]) * slope
        return value

    def held_error(t_open, cell):
        value = lagged(t_open, cell)
        return float(model.static_held(value, make_cases.ZERO_SCALE, truth[cell])) + dac_32 * 1e-6 - stimulus(t_open)

    frames = 18
    edges = make_cases.opening_edges(frames)

    def gate(cell):
        def level(t):
            for t_open, owner, leave in edges:
                if owner == cell and t_open <= t < leave:
                    value = lagged(t_open, cell)
                    current = make_cases.ZERO_SCALE + value
                    track = model.gate_voltage(current, truth[cell])
                    return track + (truth[cell]["q0"] + truth[cell]["q1"] * (track - truth[cell]["vref"])) / truth[cell]["cgate"]
            return model.gate_voltage(make_cases.ZERO_SCALE + stimulus(t), truth[cell])
        return level

    columns = {"gate_a": gate("a"), "gate_b": gate("b"), "start": lambda t: start, "step": lambda t: step,
               "ramp": lambda t: ramp, "slope": lambda t: slope}
    extra = [start + k * step - shift for k in range(6) for shift in (1e-12, 0.0)]
    extra += [moment - 1e-12 for t_open, _, leave in edges for moment in (t_open, leave)]
    extra += list(np.linspace(ramp, ramp + 100e-6 / slope, 200))
    data, _ = make_cases.table(frames, stimulus, held_error, columns, extra=extra)
    return data


def test_fit_recovers_a_known_core():
    truth = {}
    for cell, offset, q1, ctrack, tdelay in (("a", -0.3e-6, -7.0, 2800.0, 0.8e-9), ("b", -0.1e-6, -9.0, 2600.0, 1.2e-9)):
        truth[cell] = dict(MEMORY, q0=-0.6, q1=q1, cgate=2300.0, vref=0.56, gain=-0.002, offset=offset, ctrack=ctrack, tdelay=tdelay)
    dac = {0: -4.8, 1: -4.68, 2: -4.56, 4: -4.32, 8: -3.84, 16: -2.88, 32: -0.96}
    fitted = model.fit(core_table(truth, dac[32]), {"a": 2300.0, "b": 2300.0}, dac, 0.07, 27.0, 0.025)
    for cell in ("a", "b"):
        assert fitted[f"gain_{cell}"] == pytest.approx(truth[cell]["gain"], abs=3e-4)
        assert fitted[f"offset_{cell}"] == pytest.approx(truth[cell]["offset"] * 1e6, abs=0.03)
        assert fitted[f"q1_{cell}"] == pytest.approx(truth[cell]["q1"], rel=0.1)
        assert fitted[f"ctrack_{cell}"] == pytest.approx(truth[cell]["ctrack"], rel=0.1)
        assert fitted[f"tdelay_{cell}"] == pytest.approx(truth[cell]["tdelay"] * 1e9, abs=0.2)
    assert fitted["dac_bit5"] == pytest.approx(3.84)
    assert fitted["cmp_offset"] == pytest.approx(0.07 - 0.06)
    assert fitted["cmp_dynamic"] == pytest.approx(0.025)

