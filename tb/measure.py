#!/usr/bin/env python3
"""Figures of the lipcaplessldo benches, from the tables that each deck writes with wrdata.

Run after a deck, in the project's root, as `python3 tb/measure.py BENCH [RUN_FOLDER]`;
the folder defaults to $SIGNOFF_DIR. Every figure is printed as `name = value`.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

VOUT_NOMINAL = 1.2
LOADS_MA = (0.1, 1.0, 10.0, 20.0)
# angular frequency of the rejection figures, 100 kHz
OMEGA_PSR = 2.0 * math.pi * 100e3


class MeasureError(Exception):
    pass


def read_table(path):
    """Rows of a wrdata file as a dict of columns; complex vectors join their two columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    header, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if header is None:
                header = words
            elif words != header:
                raise MeasureError(f"{path}:{number}: header changed")
            continue
        if header is None or len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {header}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    values = table[name]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"column {name} is not finite")
    return values


def worst(values, highest):
    """The highest or lowest of a set, which must not be empty."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values) if highest else min(values)


def loop_gain(voltage_run_x, voltage_run_y, current_run_probe):
    """Middlebrook's double injection, with a series source x to y and a current into y.

    The first run drives the series source, and gives the voltages on either side of it.
    The second run drives the current source, and gives the current through the series
    source (from x to y). The result is the loop gain T, positive at DC for negative feedback.
    """
    t_voltage = -voltage_run_x / voltage_run_y
    returned = -current_run_probe
    t_current = returned / (1.0 - returned)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover in Hz, at the first fall of |T| through one."""
    magnitude = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    falls = np.where((magnitude[:-1] > 0.0) & (magnitude[1:] <= 0.0))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never crosses one")
    if abs(phase[0]) > 45.0:
        raise MeasureError(f"loop gain phase at the lowest frequency is {phase[0]:.0f} degrees, not near zero")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + crossing_phase, 10.0 ** log_f


def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at} outside the run")
    return float(np.interp(at, time, signal))


def average(time, signal, start, stop):
    """Time average of a transient signal from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    area = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0
    return float(area / (stop - start))


def load_label(load_ma):
    return f"{load_ma:g}".replace(".", "p") + "ma"


def deck_label(load_ma):
    return f"{load_ma:g}m"


# end of each stair of tb/dc.sp, and the load it must hold there
DC_READ = {0.1: 19.9e-6, 1.0: 27.9e-6, 10.0: 35.9e-6, 20.0: 43.9e-6}


def bench_dc(folder):
    table = read_table(folder / "dc.txt")
    time = column(table, "time")
    vout = column(table, "v(vout)")
    stair = column(table, "v(stair)")
    figures, errors = {}, []
    for load, at in DC_READ.items():
        held = value_at(time, stair, at) * 1000.0
        if not math.isclose(held, load, rel_tol=1e-3):
            raise MeasureError(f"the load at {at * 1e6:g} us is {held:g} mA, not {load:g} mA")
        error = (value_at(time, vout, at) - VOUT_NOMINAL) * 1000.0
        figures[f"vout_err_{load_label(load)}_mv"] = error
        errors.append(error)
    figures["vout_err_hi_mv"] = worst(errors, True)
    figures["vout_err_lo_mv"] = worst(errors, False)
    return figures


# end of the 1.8 V plateau and of the 1.5 V plateau of tb/line.sp
LINE_READ = {1.8: 19.9e-6, 1.5: 39.9e-6}


def bench_line(folder):
    table = read_table(folder / "line.txt")
    time = column(table, "time")
    vin = column(table, "v(vin)")
    vout = column(table, "v(vout)")
    levels = {}
    for supply, at in LINE_READ.items():
        if not math.isclose(value_at(time, vin, at), supply, abs_tol=1e-3):
            raise MeasureError(f"the input at {at * 1e6:g} us is not {supply} V")
        levels[supply] = value_at(time, vout, at)
    return {"vout_1p8v_v": levels[1.8], "vout_1p5v_v": levels[1.5],
            "dv_mv": (levels[1.5] - levels[1.8]) * 1000.0}


def pm_of_runs(voltage_file, current_file):
    first = read_table(voltage_file)
    second = read_table(current_file)
    frequency = column(first, "frequency").real
    if not np.allclose(frequency, column(second, "frequency").real):
        raise MeasureError("the two probe runs have different frequencies")
    gain = loop_gain(column(first, "probe_x"), column(first, "probe_y"), column(second, "probe_i"))
    return phase_margin(frequency, gain)


def margin_figures(folder, runs):
    """Phase margin and crossover of each pair of probe runs, named by label, and the worst margin."""
    figures, margins = {}, []
    for label, stem in runs:
        margin, crossover = pm_of_runs(folder / f"{stem}_v.txt", folder / f"{stem}_i.txt")
        figures[f"pm_{label}_deg"] = margin
        figures[f"fc_{label}_mhz"] = crossover / 1e6
        margins.append(margin)
    figures["pm_min_deg"] = worst(margins, False)
    return figures


LOOP_LOADS_MA = (0.1, 0.3, 1.0, 2.0, 3.0, 5.0, 10.0, 20.0)


def bench_loop(folder):
    return margin_figures(folder, [(f"{mode}_{load_label(load)}", f"loop_{mode}_{deck_label(load)}")
                                   for mode in ("active", "bypass") for load in LOOP_LOADS_MA])


def bench_tge(folder):
    return margin_figures(folder, [(f"s{state}", f"tge_s{state}") for state in range(4)])


STAIRCASE_UP = {0.1: 29.9e-6, 1.0: 59.9e-6, 10.0: 89.9e-6, 20.0: 119.9e-6}
STAIRCASE_DOWN = {20.0: 119.9e-6, 10.0: 149.9e-6, 1.0: 179.9e-6, 0.1: 209.9e-6}
START_END = 29.9e-6


def detector_state(switches, supply):
    """Number of C_var sections switched in; the code must be a thermometer."""
    bits = [float(level) > supply / 2.0 for level in switches]
    if bits != sorted(bits, reverse=True):
        raise MeasureError(f"switch levels {list(switches)} are not a thermometer code")
    return sum(bits)


def state_at(table, at):
    time = column(table, "time")
    supply = value_at(time, column(table, "v(vin)"), at)
    return detector_state([value_at(time, column(table, f"v(xldo.s{i})"), at) for i in (1, 2, 3)], supply)


def bench_psr(folder):
    """Worst rejection over loads and over every detector state that a load was reached in.

    Each state found at the end of a transient is asked of an operating point by nodesets;
    the state printed is the one that operating point holds.
    """
    stair = read_table(folder / "psr_stair.txt")
    start = read_table(folder / "psr_start.txt")
    reached = {load: {"up": state_at(stair, STAIRCASE_UP[load]), "down": state_at(stair, STAIRCASE_DOWN[load])}
               for load in LOADS_MA}
    reached[20.0]["start"] = state_at(start, START_END)

    points = read_table(folder / "psr_op.txt")
    rejection = column(read_table(folder / "psr_ac.txt"), "psr_db")
    loads = column(points, "load_a") * 1000.0
    if len(loads) != len(rejection):
        raise MeasureError(f"{len(loads)} operating points but {len(rejection)} ac runs")
    asked = column(points, "asked")
    held = [detector_state([column(points, f"s{i}")[row] for i in (1, 2, 3)], column(points, "vin_dc")[row])
            for row in range(len(loads))]
    bypass_table = read_table(folder / "psr_bypass.txt")
    bypass_loads = column(bypass_table, "load_a") * 1000.0
    bypass_values = column(bypass_table, "psr_db")

    figures, worst_active = {}, []
    for load in LOADS_MA:
        label = load_label(load)
        values = []
        for way, state in reached[load].items():
            rows = [row for row in range(len(loads)) if np.isclose(loads[row], load) and asked[row] == state]
            if not rows:
                raise MeasureError(f"state {state} reached {way} at {load} mA has no operating point")
            values.append(worst(rejection[rows], True))
            # the operating point can settle in another state than the transient left behind
            figures[f"state_{label}_{way}"] = held[rows[0]]
        bypass_rows = np.isclose(bypass_loads, load)
        if bypass_rows.sum() != 1:
            raise MeasureError(f"psr_bypass.txt needs one point at {load} mA")
        active = worst(values, True)
        bypass = float(bypass_values[bypass_rows][0])
        figures[f"psr_{label}_db"] = active
        figures[f"psr_bypass_{label}_db"] = bypass
        figures[f"improve_{label}_db"] = bypass - active
        worst_active.append(active)
    figures["psr_worst_db"] = worst(worst_active, True)
    return figures


def bench_startup(folder):
    figures, errors = {}, []
    for load in (0.1, 20.0):
        table = read_table(folder / f"startup_{deck_label(load)}.txt")
        time = column(table, "time")
        error = (value_at(time, column(table, "v(vout)"), time[-1]) - VOUT_NOMINAL) * 1000.0
        figures[f"vout_err_{load_label(load)}_mv"] = error
        errors.append(error)
    figures["vout_err_mv"] = max(errors, key=abs)
    return figures


def bench_step(folder, step_start=1e-6, step_time=500e-9, load_low=0.1e-3, load_high=20e-3,
               settle_window=0.5e-6, ring_window=1e-6):
    """Undershoot, overshoot above the settled level after the dip, and the ringing left at the end."""
    table = read_table(folder / "step.txt")
    time = column(table, "time")
    vout = column(table, "v(vout)")
    if time[-1] < step_start + step_time + settle_window + ring_window:
        raise MeasureError("the run ends before the output can settle")
    before = value_at(time, vout, step_start)
    after = time >= step_start
    lowest = int(np.argmin(np.where(after, vout, np.inf)))
    settled = average(time, vout, time[-1] - settle_window, time[-1])
    tail = time >= time[-1] - ring_window
    figures = {
        "undershoot_mv": float((before - vout[lowest]) * 1000.0),
        "overshoot_mv": float((vout[lowest:].max() - settled) * 1000.0),
        "settled_mv": float((settled - VOUT_NOMINAL) * 1000.0),
        "ring_pp_mv": float((vout[tail].max() - vout[tail].min()) * 1000.0),
    }
    if "gate_current" in table:
        gate = column(table, "gate_current")
        figures["gate_sink_peak_ua"] = float(-gate[after].min() * 1e6)
    if "pass_current" in table:
        # the pass current is the supply current less its rest value before the step
        span = load_high - load_low
        load = np.interp(time, [step_start, step_start + step_time], [load_low, load_high])
        supply = column(table, "pass_current")
        passing = supply - (value_at(time, supply, step_start) - load_low)
        deficit = np.where(after, load - passing, 0.0)
        behind = np.where(deficit > 0.01 * span)[0]
        if len(behind) == 0:
            figures["pass_meets_load_ns"] = 0.0
        else:
            caught = np.where((np.arange(len(time)) > behind[0]) & (deficit <= 0.001 * span))[0]
            if len(caught) == 0:
                raise MeasureError("pass current never meets the load")
            figures["pass_meets_load_ns"] = float((time[caught[0]] - step_start) * 1e9)
    if "v(xldo.s1)" in table:
        figures["state_end"] = state_at(table, time[-1])
    return figures


def bench_iq(folder, start=40e-6, stop=50e-6, load=0.1e-3):
    table = read_table(folder / "iq.txt")
    time = column(table, "time")
    supply = average(time, column(table, "supply_current"), start, stop)
    return {"ignd_ua": (supply - load) * 1e6}


def excursion(time, signal, reference_at, start, stop):
    """The largest departure from the level at reference_at within start to stop, with its sign."""
    if not time[0] <= reference_at <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run")
    reference = value_at(time, signal, reference_at)
    inside = (time >= start) & (time <= stop)
    departure = signal[inside] - reference
    return float(departure[np.argmax(np.abs(departure))])


# edges of tb/modes.sp: the mode is changed at 20 us and changed back at 30 us
MODE_EDGES = (20e-6, 30e-6)


def mode_pin_checked(table, pin, high_between):
    """The pin must be high between the edges exactly when asked, and low outside them otherwise."""
    time = column(table, "time")
    level = column(table, f"v({pin})")
    supply = float(np.max(level))
    inside = value_at(time, level, sum(MODE_EDGES) / 2) > supply / 2
    outside = value_at(time, level, MODE_EDGES[0] - 1e-6) > supply / 2
    if inside != high_between or outside == high_between:
        raise MeasureError(f"{pin} does not change at the edges of the mode run")


def state_changes(table):
    """Times at which the detector state changes, with the states before and after."""
    time = column(table, "time")
    supply = column(table, "v(vin)")
    switches = [column(table, f"v(xldo.s{i})") for i in (1, 2, 3)]
    states = [detector_state([switch[k] for switch in switches], supply[k]) if supply[k] > 1.0 else 0
              for k in range(len(time))]
    return [(time[k], states[k - 1], states[k]) for k in range(1, len(time)) if states[k] != states[k - 1]]


def bench_modes(folder, settle=0.2e-6, window=3e-6):
    figures = {}
    first, second = MODE_EDGES
    for load in (1.0, 20.0):
        table = read_table(folder / f"modes_byp_{deck_label(load)}.txt")
        mode_pin_checked(table, "byp", True)
        time, vout = column(table, "time"), column(table, "v(vout)")
        figures[f"byp_high_{load_label(load)}_mv"] = 1000.0 * excursion(time, vout, first - 0.1e-6, first, second)
        figures[f"byp_low_{load_label(load)}_mv"] = 1000.0 * excursion(time, vout, second - 0.1e-6, second,
                                                                     time[-1])
    table = read_table(folder / "modes_en_20m.txt")
    mode_pin_checked(table, "en", False)
    time, vout = column(table, "time"), column(table, "v(vout)")
    before = value_at(time, vout, first - 0.1e-6)
    falling = (time >= first) & (time <= second)
    figures["en_low_rise_mv"] = float((vout[falling].max() - before) * 1000.0)
    settled = value_at(time, vout, time[-1])
    rising = time >= second
    figures["en_high_overshoot_mv"] = float((vout[rising].max() - settled) * 1000.0)

    table = read_table(folder / "modes_ramp.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    steps, highest = [], 0
    for at, old, new in state_changes(table):
        if at < 15e-6:
            continue
        stop = min(at + window, time[-1])
        value = 1000.0 * excursion(time, vout, at - settle, at, stop)
        figures[f"ramp_s{old}_to_s{new}_{at * 1e6:.1f}us_mv"] = value
        steps.append(value)
        highest = max(highest, new)
    figures["ramp_states_max"] = highest
    figures["ramp_steps"] = len(steps)
    figures["ramp_step_worst_mv"] = max(steps, key=abs) if steps else 0.0
    figures["worst_mv"] = max([value for name, value in figures.items() if name.endswith("_mv")
                               and not name.startswith("en_low")], key=abs)
    return figures


def cancellation_fit(capacitance, ripple):
    """Optimum C_var and rejection floor, from the complex output ripple against C_var.

    The output ripple is linear in C_var near the null, a + k C: a line through the points
    nearest the smallest ripple gives the C that leaves least ripple and the part left over,
    in quadrature with the injected current, which C_var cannot reach.
    """
    order = np.argsort(capacitance)
    capacitance = np.asarray(capacitance, dtype=float)[order]
    ripple = np.asarray(ripple, dtype=complex)[order]
    best = int(np.argmin(np.abs(ripple)))
    window = slice(max(best - 2, 0), min(best + 3, len(ripple)))
    slope, offset = np.polyfit(capacitance[window], ripple[window], 1)
    optimum = -float(np.real(offset * np.conj(slope))) / float(np.abs(slope) ** 2)
    floor = abs(offset + slope * optimum)
    spread = float(np.max(np.abs(np.polyval([slope, offset], capacitance[window]) - ripple[window])))
    inside = capacitance[0] < optimum < capacitance[-1]
    return optimum, 20.0 * math.log10(floor), slope, offset, inside, spread / abs(slope * capacitance[-1])


def bench_cvar_sweep(folder):
    """Optimum C_var at each load and in each state that the staircase reached it in, and what sets it.

    The gate's transimpedance to the output (a test current into VG) splits the null into the
    capacitance that an ideal amplifier of gain 50 would need and the gain that the current
    amplifier reaches in the circuit, from C_var's current to the current into VG. Figures of a
    load reached from above in another state than from below carry the suffix _down.
    """
    sweep = read_table(folder / "cvar_sweep.txt")
    split = read_table(folder / "cvar_split.txt")
    gate = read_table(folder / "cvar_gate.txt")
    if not np.array_equal(column(gate, "point"), column(split, "point")):
        raise MeasureError("cvar_gate.txt and cvar_split.txt hold different points")
    sweep_points = column(sweep, "point")
    capacitance = column(sweep, "cvar_f")
    ripple = column(sweep, "ripple")
    points, loads, ways, asked = (column(split, name) for name in ("point", "load_a", "way", "asked"))
    switches = [column(split, f"s{i}") for i in (1, 2, 3)]
    figures = {}
    for load in LOADS_MA:
        rows = np.where(np.isclose(loads * 1000.0, load))[0]
        if len(rows) == 0:
            raise MeasureError(f"cvar_split.txt has no row at {load} mA")
        for row in rows:
            point = points[row]
            swept = np.isclose(sweep_points, point)
            if swept.sum() < 3:
                raise MeasureError(f"cvar_sweep.txt has {swept.sum()} points at {load} mA")
            optimum, floor_db, slope, offset, inside, bend = cancellation_fit(capacitance[swept], ripple[swept])
            label = load_label(load) + ("_down" if ways[row] > 0.5 else "")
            held = detector_state([switch[row] for switch in switches], column(split, "vin_dc")[row])
            bank = float(column(split, "bank_f")[row])
            gate_z = column(gate, "gate_z")[row]
            gain = slope / (1j * OMEGA_PSR * gate_z)
            sign = float(np.sign(np.real(gain)))
            needed = -offset / (1j * OMEGA_PSR * gate_z) * sign
            # the operating point can settle in another state than the staircase left behind
            figures[f"state_{label}"] = held
            figures[f"state_reached_{label}"] = round(float(asked[row]))
            figures[f"cvar_opt_{label}_ff"] = optimum * 1e15
            figures[f"null_inside_{label}"] = 1.0 if inside else 0.0
            figures[f"fit_bend_{label}"] = bend
            figures[f"psr_floor_{label}_db"] = floor_db
            figures[f"cvar_bank_{label}_ff"] = bank * 1e15
            figures[f"bank_over_opt_{label}"] = bank / optimum
            figures[f"gain_{label}"] = float(np.abs(gain)) * sign
            figures[f"gain_phase_{label}_deg"] = float(np.degrees(np.angle(gain * sign)))
            figures[f"comp_over_50_{label}_ff"] = float(np.real(needed)) / 50.0 * 1e15
            figures[f"comp_quad_over_50_{label}_ff"] = float(np.imag(needed)) / 50.0 * 1e15
            figures[f"cap_ripple_{label}_pct"] = 100.0 * float(np.abs(column(split, "cap_ripple")[row]))
            figures[f"vg_ripple_{label}"] = float(np.abs(column(split, "vg_ripple")[row]))
            figures[f"vg_{label}_v"] = float(column(split, "vg_dc")[row])
            if "cap_ripple" in sweep:
                # CAP's own ripple with no C_var, and CAP's ripple per unit of C_var current
                cap_slope, cap_offset = np.polyfit(capacitance[swept], column(sweep, "cap_ripple")[swept], 1)
                figures[f"cap_own_ripple_{label}_pct"] = 100.0 * float(np.abs(cap_offset))
                figures[f"cap_zin_{label}_mohm"] = float(np.abs(cap_slope)) / OMEGA_PSR / 1e6
    return figures


def bench_cvar_need(folder):
    """Current needed at the gate for a null with the current amplifier's output cut, over 50."""
    level = read_table(folder / "need_level.txt")
    gate = read_table(folder / "need_gate.txt")
    ripple = read_table(folder / "need_ripple.txt")
    figures = {}
    for row, load in enumerate(column(level, "load_a") * 1000.0):
        label = load_label(load)
        needed = -column(ripple, "ripple")[row] / (1j * OMEGA_PSR * column(gate, "gate_z")[row])
        figures[f"bypass_need_over_50_{label}_ff"] = float(np.real(needed)) / 50.0 * 1e15
        figures[f"bypass_need_quad_over_50_{label}_ff"] = float(np.imag(needed)) / 50.0 * 1e15
        figures[f"bypass_psr_{label}_db"] = 20.0 * math.log10(abs(column(ripple, "ripple")[row]))
        figures[f"bypass_cap_ripple_{label}_pct"] = 100.0 * float(np.abs(column(ripple, "cap_ripple")[row]))
        figures[f"vg_{label}_v"] = float(column(level, "vg_dc")[row])
        figures[f"vtrig_{label}_v"] = float(column(level, "vtrig_dc")[row])
        figures[f"vg_over_vtrig_{label}_mv"] = 1000.0 * float(column(level, "vg_dc")[row] - column(level, "vtrig_dc")[row])
        figures[f"cap_{label}_v"] = float(column(level, "cap_dc")[row])
    return figures


BENCHES = {
    "dc": bench_dc, "line": bench_line, "loop": bench_loop, "tge": bench_tge,
    "psr": bench_psr, "startup": bench_startup, "step": bench_step, "iq": bench_iq,
    "cvar_sweep": bench_cvar_sweep, "cvar_need": bench_cvar_need, "modes": bench_modes,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("measure.py: no run folder", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
