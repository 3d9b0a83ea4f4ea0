import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def probe_runs(frequency, gain, source_impedance, load_impedance):
    """Both probe runs of an ideal loop driven through source_impedance into load_impedance."""
    ratio = source_impedance / load_impedance
    vy = -1.0 / (1.0 + gain + ratio)
    vx = (gain + ratio) / (1.0 + gain + ratio)
    v = 1.0 / (1.0 / load_impedance + (1.0 + gain) / source_impedance)
    probe = -(1.0 + gain) * v / source_impedance
    return vx, vy, probe


def exact_margin(dc_gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), dc_gain, pole1, pole2)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


def test_loop_gain_returns_the_loop_of_a_loaded_driver():
    frequency = np.logspace(2, 9, 141)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    vx, vy, probe = probe_runs(frequency, gain, 2e3, 6e3)
    assert np.allclose(measure.loop_gain(vx, vy, probe), gain * 6e3 / 8e3)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 281)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    margin, crossover = measure.phase_margin(frequency, gain)
    expected, expected_crossover = exact_margin(1000.0, 1e3, 2e6)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.03)


def test_phase_margin_through_the_probe_with_a_swapped_current_differs():
    frequency = np.logspace(2, 9, 281)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    vx, vy, probe = probe_runs(frequency, gain, 2e3, 6e3)
    right, _ = measure.phase_margin(frequency, measure.loop_gain(vx, vy, probe))
    expected, _ = exact_margin(1000.0 * 6 / 8, 1e3, 2e6)
    assert right == pytest.approx(expected, abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, measure.loop_gain(vx, vy, -probe))


def test_phase_margin_fails_without_a_crossing():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e6, 1e9, 1e10))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e4))


def test_worst_in_both_orders():
    assert measure.worst([1.5, 3.25], True) == 3.25
    assert measure.worst([3.25, 1.5], True) == 3.25
    assert measure.worst([1.5, 3.25], False) == 1.5
    assert measure.worst([3.25, 1.5], False) == 1.5
    with pytest.raises(measure.MeasureError):
        measure.worst([], True)


def staircase(time, errors_mv, loads_ma=(0.1, 1.0, 10.0, 20.0)):
    """Output and load of a dc run whose output holds each error from the middle of its stair on."""
    vout = np.full_like(time, 1.0)
    stair = np.full_like(time, loads_ma[0] * 1e-3)
    for (load, at), error, shown in zip(measure.DC_READ.items(), errors_mv, loads_ma):
        vout = np.where(time >= at - 4e-6, 1.2 + error / 1000.0, vout)
        stair = np.where(time >= at - 7.9e-6, shown * 1e-3, stair)
    return vout, stair


def test_dc_highest_and_lowest_error(tmp_path):
    time = np.linspace(0, 44e-6, 2201)
    vout, stair = staircase(time, [3.1, 1.0, -5.0, -2.2])
    write_table(tmp_path / "dc.txt", ["time", "v(vout)", "v(stair)"], np.column_stack([time, vout, stair]))
    figures = measure.bench_dc(tmp_path)
    assert figures["vout_err_hi_mv"] == pytest.approx(3.1)
    assert figures["vout_err_lo_mv"] == pytest.approx(-5.0)
    assert figures["vout_err_10ma_mv"] == pytest.approx(-5.0)


def test_dc_worst_in_the_other_order(tmp_path):
    time = np.linspace(0, 44e-6, 2201)
    vout, stair = staircase(time, [-2.2, -5.0, 1.0, 3.1])
    write_table(tmp_path / "dc.txt", ["time", "v(vout)", "v(stair)"], np.column_stack([time, vout, stair]))
    figures = measure.bench_dc(tmp_path)
    assert figures["vout_err_hi_mv"] == pytest.approx(3.1)
    assert figures["vout_err_lo_mv"] == pytest.approx(-5.0)


def test_dc_refuses_a_wrong_staircase(tmp_path):
    time = np.linspace(0, 44e-6, 2201)
    vout, stair = staircase(time, [0.0, 0.0, 0.0, 0.0], loads_ma=(0.1, 1.0, 20.0, 10.0))
    write_table(tmp_path / "dc.txt", ["time", "v(vout)", "v(stair)"], np.column_stack([time, vout, stair]))
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)


def test_dc_garbled_and_missing_fail(tmp_path):
    shutil.copy(CASES / "dc_garbled.txt", tmp_path / "dc.txt")
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path / "absent")
    time = np.linspace(0, 30e-6, 301)
    write_table(tmp_path / "dc.txt", ["time", "v(vout)", "v(stair)"],
                np.column_stack([time, np.full(301, 1.2), np.full(301, 1e-4)]))
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)


def test_read_table_joins_complex_columns(tmp_path):
    write_table(tmp_path / "ac.txt", ["frequency", "v(x)", "v(x)"], [[1e3, 0.5, -0.25], [1e4, 0.1, 0.2]])
    table = measure.read_table(tmp_path / "ac.txt")
    assert table["v(x)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["frequency"][1] == pytest.approx(1e4)


def test_read_table_refuses_a_changed_header(tmp_path):
    (tmp_path / "t.txt").write_text("a b\n1 2\nc d\n3 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "t.txt")


def write_psr_runs(folder, stair_states, start_state, rejection, bypass, released=None):
    released = released or {}
    """Bench files for psr: staircase states by load and way, and rejection by load and state."""
    levels = lambda state: [1.8 if state > i else 0.0 for i in range(3)]
    rows = []
    for load, at in measure.STAIRCASE_UP.items():
        rows.append([at - 1e-6, 1.8] + levels(stair_states[(load, "up")]))
        rows.append([at + 0.05e-6, 1.8] + levels(stair_states[(load, "up")]))
    for load, at in measure.STAIRCASE_DOWN.items():
        if load == 20.0:
            continue
        rows.append([at - 1e-6, 1.8] + levels(stair_states[(load, "down")]))
        rows.append([at + 0.05e-6, 1.8] + levels(stair_states[(load, "down")]))
    rows.sort()
    names = ["time", "v(vin)", "v(xldo.s1)", "v(xldo.s2)", "v(xldo.s3)"]
    write_table(folder / "psr_stair.txt", names, rows)
    write_table(folder / "psr_start.txt", names, [[0, 0, 0, 0, 0], [30e-6, 1.8] + levels(start_state)])
    points, values = [], []
    for (load, state), value in rejection.items():
        held = released.get((load, state), state)
        points.append([0, load / 1000.0, state, 1.8] + levels(held))
        values.append([1e5, value])
    write_table(folder / "psr_op.txt", ["scale", "load_a", "asked", "vin_dc", "s1", "s2", "s3"], points)
    write_table(folder / "psr_ac.txt", ["frequency", "psr_db"], values)
    write_table(folder / "psr_bypass.txt", ["frequency", "load_a", "psr_db"],
                [[1e5, load / 1000.0, value] for load, value in bypass.items()])


PSR_STAIR = {(0.1, "up"): 0, (1.0, "up"): 0, (10.0, "up"): 0, (20.0, "up"): 1,
             (10.0, "down"): 1, (1.0, "down"): 0, (0.1, "down"): 0}
PSR_REJECTION = {(0.1, 0): -45.0, (1.0, 0): -46.0, (10.0, 0): -52.0, (10.0, 1): -47.5,
                 (20.0, 1): -44.0, (20.0, 2): -49.0}
PSR_BYPASS = {0.1: -37.5, 1.0: -37.5, 10.0: -36.8, 20.0: -35.8}


def test_psr_takes_the_worse_state_and_its_improvement(tmp_path):
    write_psr_runs(tmp_path, PSR_STAIR, 2, PSR_REJECTION, PSR_BYPASS)
    figures = measure.bench_psr(tmp_path)
    assert figures["psr_10ma_db"] == pytest.approx(-47.5)
    assert figures["improve_10ma_db"] == pytest.approx(10.7)
    assert figures["psr_20ma_db"] == pytest.approx(-44.0)
    assert figures["state_10ma_up"] == 0 and figures["state_10ma_down"] == 1
    assert figures["state_20ma_start"] == 2
    assert figures["psr_worst_db"] == pytest.approx(-44.0)


def test_psr_order_of_states_does_not_matter(tmp_path):
    stair = dict(PSR_STAIR)
    stair[(10.0, "up")], stair[(10.0, "down")] = 1, 0
    write_psr_runs(tmp_path, stair, 2, PSR_REJECTION, PSR_BYPASS)
    assert measure.bench_psr(tmp_path)["psr_10ma_db"] == pytest.approx(-47.5)


def test_psr_fails_when_a_reached_state_has_no_operating_point(tmp_path):
    rejection = dict(PSR_REJECTION)
    del rejection[(20.0, 2)]
    write_psr_runs(tmp_path, PSR_STAIR, 2, rejection, PSR_BYPASS)
    with pytest.raises(measure.MeasureError):
        measure.bench_psr(tmp_path)


def test_psr_prints_the_state_that_the_operating_point_holds(tmp_path):
    write_psr_runs(tmp_path, PSR_STAIR, 2, PSR_REJECTION, PSR_BYPASS, released={(20.0, 2): 1})
    figures = measure.bench_psr(tmp_path)
    assert figures["state_20ma_start"] == 1
    assert figures["psr_20ma_db"] == pytest.approx(-44.0)


def test_psr_refuses_a_broken_thermometer_code():
    with pytest.raises(measure.MeasureError):
        measure.detector_state([0.0, 1.8, 0.0], 1.8)
    assert measure.detector_state([1.8, 1.8, 0.1], 1.8) == 2


def test_step_undershoot_of_a_known_dip(tmp_path):
    time = np.linspace(0, 11e-6, 11001)
    vout = 1.2 - 0.15 * np.exp(-((time - 1.06e-6) / 20e-9) ** 2)
    write_table(tmp_path / "step.txt", ["time", "v(vout)"], np.column_stack([time, vout]))
    figures = measure.bench_step(tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.01)


def test_step_overshoot_and_ringing_after_the_dip(tmp_path):
    time = np.linspace(0, 11e-6, 11001)
    dip = -0.12 * np.exp(-((time - 1.1e-6) / 30e-9) ** 2)
    bump = 0.04 * np.exp(-((time - 1.6e-6) / 80e-9) ** 2)
    ring = np.where(time > 2e-6, 0.003 * np.sin(2 * np.pi * 20e6 * time), 0.0)
    vout = 1.2 + dip + bump + ring - 0.01 * (time > 1.5e-6)
    write_table(tmp_path / "step.txt", ["time", "v(vout)"], np.column_stack([time, vout]))
    figures = measure.bench_step(tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(120.0, abs=1.0)
    assert figures["overshoot_mv"] == pytest.approx(40.0, abs=1.0)
    assert figures["settled_mv"] == pytest.approx(-10.0, abs=0.5)
    assert figures["ring_pp_mv"] == pytest.approx(6.0, abs=0.3)


def test_step_refuses_a_short_run(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    write_table(tmp_path / "step.txt", ["time", "v(vout)"], np.column_stack([time, np.full(2001, 1.2)]))
    with pytest.raises(measure.MeasureError):
        measure.bench_step(tmp_path)


def test_step_time_at_which_a_lagging_pass_current_meets_the_load(tmp_path):
    time = np.linspace(0, 4e-6, 40001)
    load = np.interp(time, [1e-6, 1.5e-6], [0.1e-3, 20e-3])
    lagged = np.interp(time - 40e-9, [1e-6, 1.5e-6], [0.1e-3, 20e-3])
    supply = 50e-6 + np.where(time < 1.52e-6, lagged, load)
    vout = np.full_like(time, 1.2)
    write_table(tmp_path / "step.txt", ["time", "v(vout)", "pass_current"], np.column_stack([time, vout, supply]))
    assert measure.bench_step(tmp_path)["pass_meets_load_ns"] == pytest.approx(520.0, abs=2.0)


def test_iq_of_a_known_supply_current(tmp_path):
    time = np.linspace(0, 50e-6, 501)
    supply = 0.1e-3 + 55e-6 + 5e-6 * np.sin(2 * np.pi * time / 10e-6) + np.where(time < 40e-6, 1e-3, 0.0)
    write_table(tmp_path / "iq.txt", ["time", "supply_current"], np.column_stack([time, supply]))
    assert measure.bench_iq(tmp_path)["ignd_ua"] == pytest.approx(55.0, abs=0.05)


def line_run(folder, high, low):
    time = np.linspace(0, 40e-6, 401)
    vin = np.interp(time, [0, 10e-6, 20e-6, 30e-6], [0, 1.8, 1.8, 1.5])
    vout = np.where(time < 25e-6, high, low)
    write_table(folder / "line.txt", ["time", "v(vin)", "v(vout)"], np.column_stack([time, vin, vout]))


def test_line_difference_sign(tmp_path):
    line_run(tmp_path, 1.2010, 1.1975)
    assert measure.bench_line(tmp_path)["dv_mv"] == pytest.approx(-3.5)
    line_run(tmp_path, 1.1975, 1.2010)
    assert measure.bench_line(tmp_path)["dv_mv"] == pytest.approx(3.5)


def test_line_refuses_a_wrong_input(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    write_table(tmp_path / "line.txt", ["time", "v(vin)", "v(vout)"],
                np.column_stack([time, np.full(401, 1.8), np.full(401, 1.2)]))
    with pytest.raises(measure.MeasureError):
        measure.bench_line(tmp_path)


def test_startup_keeps_the_larger_error_with_its_sign(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    write_table(tmp_path / "startup_0.1m.txt", ["time", "v(vout)"], np.column_stack([time, np.full(201, 1.203)]))
    write_table(tmp_path / "startup_20m.txt", ["time", "v(vout)"], np.column_stack([time, np.full(201, 1.19)]))
    assert measure.bench_startup(tmp_path)["vout_err_mv"] == pytest.approx(-10.0)


def test_command_line_fails_without_a_folder(capsys):
    assert measure.main(["measure.py", "dc", "/nonexistent/folder"]) == 2
    assert measure.main(["measure.py", "nobench"]) == 2


def ripple(capacitance, optimum, slope, quadrature):
    return slope * (capacitance - optimum) + 1j * quadrature


def test_cancellation_fit_finds_a_known_null():
    capacitance = np.array([8, 12, 16, 18, 20, 22, 25, 32, 40]) * 1e-15
    optimum, floor_db, *_, inside, bend = measure.cancellation_fit(capacitance, ripple(capacitance, 19.3e-15, 1e12, 2e-3))
    assert optimum == pytest.approx(19.3e-15, rel=0.01)
    assert floor_db == pytest.approx(20 * math.log10(2e-3), abs=0.3)
    assert inside and bend < 1e-9


def test_cancellation_fit_ignores_the_order_of_points():
    capacitance = np.array([40, 8, 22, 16, 25, 12, 20, 18, 32]) * 1e-15
    assert measure.cancellation_fit(capacitance, ripple(capacitance, 19.3e-15, 1e12, 2e-3))[0] == pytest.approx(19.3e-15, rel=0.01)


def test_cancellation_fit_marks_a_null_off_the_sweep():
    capacitance = np.array([8, 12, 16, 18]) * 1e-15
    optimum, *_, inside, _ = measure.cancellation_fit(capacitance, ripple(capacitance, 30e-15, 1e12, 2e-3))
    assert optimum == pytest.approx(30e-15, rel=0.01)
    assert not inside


def test_cvar_sweep_splits_the_null_into_gain_and_need(tmp_path):
    omega = 2 * math.pi * 100e3
    gate_z, gain, needed = 2e5 * np.exp(-0.4j), 48.0 * np.exp(0.02j), 1.1e-12 + 0.05e-12j
    targets = np.array([6, 10, 14, 18, 22, 25, 28, 32, 40]) * 1e-15
    rows, split, gate = [], [], []
    for point, (load, way, state) in enumerate([(0.1e-3, 0, 0), (1e-3, 0, 0), (10e-3, 0, 0), (20e-3, 0, 1), (20e-3, 1, 2)]):
        line = 1j * omega * gate_z * (gain * targets - needed)
        rows += [[point, c, 20 * np.log10(abs(v)), v.real, v.imag] for c, v in zip(targets, line)]
        offset = -1j * omega * gate_z * needed
        switches = [1.8 if state > i else 0.0 for i in range(3)]
        split.append([point, load, way, state, 24e-15, 1.8, 1.0, 1.2, *switches,
                      offset.real, offset.imag, 0.01, 0.0, 0.9, 0.0])
        gate.append([point, gate_z.real, gate_z.imag])
    write_table(tmp_path / "cvar_sweep.txt", ["point", "cvar_f", "psr_db", "ripple", "ripple"], np.array(rows))
    write_table(tmp_path / "cvar_split.txt", ["point", "load_a", "way", "asked", "bank_f", "vin_dc", "vg_dc", "vout_dc",
                                              "s1", "s2", "s3", "ripple", "ripple",
                                              "cap_ripple", "cap_ripple", "vg_ripple", "vg_ripple"], np.array(split))
    write_table(tmp_path / "cvar_gate.txt", ["point", "gate_z", "gate_z"], np.array(gate))
    figures = measure.bench_cvar_sweep(tmp_path)
    assert figures["gain_1ma"] == pytest.approx(48.0, rel=1e-6)
    assert figures["gain_phase_1ma_deg"] == pytest.approx(math.degrees(0.02), abs=1e-6)
    assert figures["comp_over_50_1ma_ff"] == pytest.approx(22.0, rel=1e-6)
    assert figures["cvar_opt_1ma_ff"] == pytest.approx(1e15 * (needed / gain).real, rel=0.01)
    assert figures["state_20ma"] == 1 and figures["state_20ma_down"] == 2


def write_loop_runs(folder, margins_by_run):
    frequency = np.logspace(0, 9, 361)
    for stem, pole2 in margins_by_run.items():
        gain = two_pole(frequency, 1000.0, 1e3, pole2)
        vx, vy, probe = probe_runs(frequency, gain, 2e3, 6e3)
        write_table(folder / f"{stem}_v.txt", ["frequency", "probe_x", "probe_x", "probe_y", "probe_y"],
                    np.column_stack([frequency, vx.real, vx.imag, vy.real, vy.imag]))
        write_table(folder / f"{stem}_i.txt", ["frequency", "probe_i", "probe_i"],
                    np.column_stack([frequency, probe.real, probe.imag]))


@pytest.mark.parametrize("worst_mode", ["active", "bypass"])
def test_loop_keeps_the_worst_of_every_load_and_mode(tmp_path, worst_mode):
    runs = {f"loop_{mode}_{measure.deck_label(load)}": 2e6
            for mode in ("active", "bypass") for load in measure.LOOP_LOADS_MA}
    runs[f"loop_{worst_mode}_3m"] = 0.5e6
    write_loop_runs(tmp_path, runs)
    figures = measure.bench_loop(tmp_path)
    expected, _ = exact_margin(750.0, 1e3, 0.5e6)
    assert figures[f"pm_{worst_mode}_3ma_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["pm_min_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["pm_active_0p3ma_deg"] > expected + 10


def test_loop_fails_when_a_load_is_missing(tmp_path):
    runs = {f"loop_{mode}_{measure.deck_label(load)}": 2e6
            for mode in ("active", "bypass") for load in measure.LOOP_LOADS_MA}
    del runs["loop_bypass_20m"]
    write_loop_runs(tmp_path, runs)
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)


def write_modes_runs(folder, byp_kick=0.03, en_overshoot=0.02, ramp_dips=(-0.012, 0.025), en_pin_stays=False):
    time = np.linspace(0, 45e-6, 4501)
    for load in ("1m", "20m"):
        byp = np.where((time > 20e-6) & (time < 30e-6), 1.8, 0.0)
        vout = 1.2 + byp_kick * np.exp(-((time - 31e-6) / 0.2e-6) ** 2)
        keep = time <= 40e-6
        write_table(folder / f"modes_byp_{load}.txt", ["time", "v(vout)", "v(byp)"],
                    np.column_stack([time[keep], vout[keep], byp[keep]]))
    en = np.where((time > 20e-6) & (time < 30e-6) & (not en_pin_stays), 0.0, 1.8)
    vout = np.where(en > 0, 1.2, 0.3) + en_overshoot * np.exp(-((time - 33e-6) / 0.5e-6) ** 2)
    write_table(folder / "modes_en_20m.txt", ["time", "v(vout)", "v(en)"], np.column_stack([time, vout, en]))
    time = np.linspace(0, 260e-6, 13001)
    edges = (80e-6, 200e-6)
    state = np.where((time > edges[0]) & (time < edges[1]), 1.8, 0.0)
    vout = 1.2 + sum(dip * np.exp(-((time - at - 0.5e-6) / 0.2e-6) ** 2) for dip, at in zip(ramp_dips, edges))
    write_table(folder / "modes_ramp.txt", ["time", "v(vout)", "v(vin)", "v(xldo.s1)", "v(xldo.s2)", "v(xldo.s3)"],
                np.column_stack([time, vout, np.full_like(time, 1.8), state, np.zeros_like(time),
                                 np.zeros_like(time)]))


def test_modes_excursion_of_known_kicks(tmp_path):
    write_modes_runs(tmp_path)
    figures = measure.bench_modes(tmp_path)
    assert figures["byp_low_20ma_mv"] == pytest.approx(30.0, abs=0.2)
    assert figures["byp_high_20ma_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["en_high_overshoot_mv"] == pytest.approx(20.0, abs=0.2)
    assert figures["ramp_steps"] == 2 and figures["ramp_states_max"] == 1
    assert figures["ramp_step_worst_mv"] == pytest.approx(25.0, abs=0.2)
    assert figures["worst_mv"] == pytest.approx(30.0, abs=0.2)


def test_modes_worst_keeps_its_sign_in_both_orders(tmp_path):
    write_modes_runs(tmp_path, byp_kick=0.01, ramp_dips=(-0.045, 0.02))
    assert measure.bench_modes(tmp_path)["ramp_step_worst_mv"] == pytest.approx(-45.0, abs=0.3)
    write_modes_runs(tmp_path, byp_kick=0.01, ramp_dips=(0.02, -0.045))
    assert measure.bench_modes(tmp_path)["worst_mv"] == pytest.approx(-45.0, abs=0.3)


def test_modes_refuses_a_pin_that_never_moved_and_a_missing_run(tmp_path):
    write_modes_runs(tmp_path, en_pin_stays=True)
    with pytest.raises(measure.MeasureError):
        measure.bench_modes(tmp_path)
    write_modes_runs(tmp_path)
    (tmp_path / "modes_byp_20m.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_modes(tmp_path)
