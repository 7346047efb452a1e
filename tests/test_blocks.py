"""Tests of the block bench measurements."""

import cmath
import math

import pytest

from measure import array, cap_values, driver, injection, ota_ac, ota_cm, phase, switch_ron, trace
from measure.table import main_guard


def write_wrdata(path, scale, columns):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale[0]]
    for name, values in columns.items():
        names += [name, name] if isinstance(values[0], complex) else [name]
    rows = []
    for k, point in enumerate(scale[1]):
        fields = [point]
        for values in columns.values():
            value = values[k]
            fields += [value.real, value.imag] if isinstance(value, complex) else [value]
        rows.append(" ".join(f"{field:.12e}" for field in fields))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def run_main(module, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main_guard(module.main)


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures.setdefault(name, []).append(float(value))
    return figures


def ramp(start, stop, low, high):
    """A step from low to high, linear between start and stop, as a function of time."""
    def level(t):
        if t <= start:
            return low
        if t >= stop:
            return high
        return low + (high - low) * (t - start) / (stop - start)
    return level


@pytest.mark.parametrize("module", [array, cap_values, driver, injection, ota_ac, ota_cm, phase, switch_ron])
def test_command_fails_without_its_files(module, tmp_path, monkeypatch):
    with pytest.raises(SystemExit) as stop:
        run_main(module, tmp_path, monkeypatch)
    assert stop.value.code == 1


# waveform arithmetic

def test_integral_runs_from_the_first_point():
    assert trace.integral([0.0, 1.0, 3.0], [2.0, 2.0, 4.0]) == pytest.approx([0.0, 2.0, 8.0])
    with pytest.raises(ValueError):
        trace.integral([0.0, 1.0], [1.0])


def test_area_interpolates_both_ends():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert trace.area(time, time, 0.5, 2.5) == pytest.approx(3.0)
    assert trace.area(time, [-t for t in time], 0.5, 2.5) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        trace.area(time, time, 2.5, 0.5)


def test_first_crossing_takes_either_direction():
    time = [0.0, 1.0, 2.0]
    values = [1.0, 0.0, 1.0]
    assert trace.first_crossing(time, values, 0.5) == pytest.approx(0.5)
    assert trace.first_crossing(time, values, 0.5, after=0.6) == pytest.approx(1.5)
    assert trace.first_crossing(time, [0.0, 1.0, 0.0], 0.5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        trace.first_crossing(time, values, 2.0)


@pytest.mark.parametrize("step", [-100.0, 100.0])
def test_unwrapped_phase_keeps_turning(step):
    values = [cmath.exp(1j * math.radians(step * k)) for k in range(8)]
    phases = [math.degrees(phase) for phase in trace.unwrapped_phase(values)]
    assert phases == pytest.approx([step * k for k in range(8)])


def test_db_of_magnitude():
    assert trace.db(10.0) == pytest.approx(20.0)
    assert trace.db(-0.1j) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        trace.db(0.0)


def test_capacitance_from_ac_current():
    current = 2j * math.pi * 1e6 * 750e-15
    assert trace.capacitance(1e6, current) == pytest.approx(750e-15)
    assert trace.capacitance(1e6, -current) == pytest.approx(750e-15)
    assert trace.capacitance(2e6, current) == pytest.approx(375e-15)
    with pytest.raises(ValueError):
        trace.capacitance(1e6, 4.7e-6)
    with pytest.raises(ValueError):
        trace.capacitance(0.0, current)


def test_settling_time_is_the_last_entry_into_the_band():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.2, 0.95, 1.02, 1.0, 1.0]
    assert trace.settling_time(time, values, 1.0, 0.03, 0.0, 5.0) == pytest.approx(2 + 2 / 3)
    below = [2 - value for value in values]
    assert trace.settling_time(time, below, 1.0, 0.03, 0.0, 5.0) == pytest.approx(2 + 2 / 3)


def test_settling_time_fails_without_settling_or_moving():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        trace.settling_time(time, [0.0, 0.5, 0.9], 1.0, 0.01, 0.0, 2.0)
    with pytest.raises(ValueError):
        trace.settling_time(time, [1.0, 1.0, 1.0], 1.0, 0.01, 0.0, 2.0)


def test_largest_difference_after_start_in_both_orders():
    time = [0.0, 1.0, 2.0, 3.0]
    nodes = {"a": [3.0, 1.0, 1.2, 1.0], "b": [0.0, 0.5, 0.0, -0.5]}
    assert trace.largest_difference(time, nodes, [("a", "b"), ("b", None)], 1.0) == pytest.approx(1.5)
    assert trace.largest_difference(time, nodes, [("b", None), ("a", "b")], 1.0) == pytest.approx(1.5)
    assert trace.largest_difference(time, nodes, [("a", None)], 1.0) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        trace.largest_difference(time, nodes, [("a", "c")], 1.0)


# cap_values

def test_capacitor_error_is_the_worst_in_both_orders():
    assert cap_values.error_max_pct([757.5, 750.0], [750.0, 750.0]) == pytest.approx(1.0)
    assert cap_values.error_max_pct([1000.0, 980.0], [1000.0, 1000.0]) == pytest.approx(2.0)
    assert cap_values.error_max_pct([980.0, 1000.0], [1000.0, 1000.0]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        cap_values.error_max_pct([750.0], [750.0, 1000.0])


CAP_AMMETERS = ("i(vsense_gp_a)", "i(vsense_gn_a)", "i(vsense_gp_b)", "i(vsense_gn_b)",
                "i(vsense_gp_x)", "i(vsense_gn_x)")


def _cap_columns(values_ff):
    omega = 2j * math.pi * 1e6
    return {name: [omega * value * 1e-15] for name, value in zip(CAP_AMMETERS, values_ff)}


def test_cap_values_command(tmp_path, monkeypatch, capsys):
    columns = _cap_columns([750.0, 742.5, 1000.0, 1005.0, 751.5, 749.25])
    write_wrdata(tmp_path / "cap_values.txt", ("frequency", [1e6]), columns)
    run_main(cap_values, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["c2n_ff"] == [pytest.approx(742.5, rel=1e-5)]
    assert figures["crefn_ff"] == [pytest.approx(1005.0, rel=1e-5)]
    assert figures["c2xp_ff"] == [pytest.approx(751.5, rel=1e-5)]
    assert figures["c2xn_ff"] == [pytest.approx(749.25, rel=1e-5)]
    assert figures["err_max_pct"] == [pytest.approx(1.0, rel=1e-4)]


@pytest.mark.parametrize("worst", [4, 5])
def test_cap_values_judges_c2x_against_750_ff(worst, tmp_path, monkeypatch, capsys):
    values = [750.0, 750.0, 1000.0, 1000.0, 750.0, 750.0]
    values[worst] = 765.0
    write_wrdata(tmp_path / "cap_values.txt", ("frequency", [1e6]), _cap_columns(values))
    run_main(cap_values, tmp_path, monkeypatch)
    assert printed(capsys)["err_max_pct"] == [pytest.approx(2.0, rel=1e-4)]


def test_cap_values_command_fails_without_the_c2x_ammeters(tmp_path, monkeypatch):
    columns = _cap_columns([750.0, 750.0, 1000.0, 1000.0])
    write_wrdata(tmp_path / "cap_values.txt", ("frequency", [1e6]), columns)
    with pytest.raises(SystemExit):
        run_main(cap_values, tmp_path, monkeypatch)


def test_cap_values_command_fails_on_a_real_current(tmp_path, monkeypatch):
    columns = {name: [4.7e-6] for name in CAP_AMMETERS}
    write_wrdata(tmp_path / "cap_values.txt", ("frequency", [1e6]), columns)
    with pytest.raises(SystemExit):
        run_main(cap_values, tmp_path, monkeypatch)


# array

def test_array_offset_keeps_its_sign():
    assert array.offset_ff(0.0, 1.8e-3, 0.9) == pytest.approx(1.0)
    assert array.offset_ff(1.8e-3, 0.0, 0.9) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        array.offset_ff(0.0, 1.8e-3, 0.0)


def test_array_command_reads_at_its_times(tmp_path, monkeypatch, capsys):
    time = [k * 10e-9 for k in range(31)]
    charge = [ramp(100e-9, 120e-9, 0.0, 0.9e-3)(t) for t in time]
    write_wrdata(tmp_path / "array.txt", ("time", time), {"v(qdiff)": charge, "v(ref_src)": [0.9] * 31})
    run_main(array, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["qstart"] == [pytest.approx(0.0)]
    assert figures["offset_ff"] == [pytest.approx(0.5)]


# injection

def _clock(time, falls):
    levels = []
    for t in time:
        level = 1.8
        for fall in falls:
            level = min(level, 1.8 - ramp(fall - 1e-9, fall + 1e-9, 0.0, 1.8)(t) + ramp(fall + 400e-9, fall + 402e-9, 0.0, 1.8)(t))
        levels.append(level)
    return levels


def test_reset_edge_is_the_second_fall():
    time = [k * 1e-9 for k in range(2000)]
    p1e = _clock(time, [500e-9, 1500e-9])
    assert injection.reset_edge(time, p1e, 1.8) == pytest.approx(1500e-9)
    with pytest.raises(ValueError):
        injection.reset_edge(time, _clock(time, [500e-9]), 1.8)


def test_island_charge_counts_the_window_only():
    time = [k * 1e-9 for k in range(300)]
    pulse = [1e-6 if 100e-9 <= t < 110e-9 else 0.0 for t in time]
    late = [1e-6 if 200e-9 <= t < 210e-9 else 0.0 for t in time]
    assert injection.island_charge(time, pulse, 100e-9) == pytest.approx(1e-14, rel=1e-9)
    assert injection.island_charge(time, late, 100e-9) == pytest.approx(0.0)
    assert injection.island_charge(time, pulse, 150e-9) == pytest.approx(0.0)


def test_injection_offset_sign_and_scale():
    assert injection.offset_ff(-2e-15, -3e-15, 0.9) == pytest.approx(1 / 1.8)
    assert injection.offset_ff(-3e-15, -2e-15, 0.9) == pytest.approx(-1 / 1.8)
    with pytest.raises(ValueError):
        injection.offset_ff(0.0, 0.0, -0.9)


def test_injection_command(tmp_path, monkeypatch, capsys):
    time = [k * 1e-9 for k in range(2100)]
    edge = 1500e-9
    current_p = [-1e-6 if edge <= t < edge + 3e-9 else 0.0 for t in time]
    current_n = [-1e-6 if edge <= t < edge + 2e-9 else 0.0 for t in time]
    columns = {"v(p1e)": _clock(time, [500e-9, edge]), "v(vdd)": [1.8] * len(time), "v(vr)": [0.9] * len(time),
               "i(vsense_p)": current_p, "i(vsense_n)": current_n}
    write_wrdata(tmp_path / "injection.txt", ("time", time), columns)
    run_main(injection, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["tedge"] == [pytest.approx(edge)]
    assert figures["injection_p_fc"] == [pytest.approx(-3.0, rel=1e-5)]
    assert figures["injection_n_fc"] == [pytest.approx(-2.0, rel=1e-5)]
    assert figures["offset_ff"] == [pytest.approx(-1 / 1.8, rel=1e-5)]


# ota_cm

def test_gm_from_opposite_output_currents():
    assert ota_cm.gm_us(complex(2.9e-4, 1e-9), complex(-2.9e-4, -1e-9)) == pytest.approx(580.0, rel=1e-6)
    assert ota_cm.gm_us(-2.9e-4, 2.9e-4) == pytest.approx(580.0)


def test_gm_ratio_takes_the_lowest_in_both_orders():
    assert ota_cm.gm_ratio_min([560.0, 580.0, 590.0], 580.0) == pytest.approx(560 / 580)
    assert ota_cm.gm_ratio_min([590.0, 580.0, 560.0], 580.0) == pytest.approx(560 / 580)
    with pytest.raises(ValueError):
        ota_cm.gm_ratio_min([], 580.0)
    with pytest.raises(ValueError):
        ota_cm.gm_ratio_min([560.0], 0.0)


def test_ota_cm_command_uses_the_centre(tmp_path, monkeypatch, capsys):
    for k, (label, _) in enumerate(ota_cm.LEVELS):
        gm = 290e-6 if label == ota_cm.CENTRE else 280e-6 + 1e-6 * k
        write_wrdata(tmp_path / f"ota_cm_{label}.txt", ("frequency", [1e3]),
                     {"i(vhold_p)": [complex(gm / 2, 0)], "i(vhold_n)": [complex(-gm / 2, 0)]})
    run_main(ota_cm, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["gm_0p90_us"] == [pytest.approx(290.0)]
    assert figures["gm_ratio_min"] == [pytest.approx(280 / 290)]


def test_ota_cm_command_fails_on_a_missing_level(tmp_path, monkeypatch):
    for label, _ in ota_cm.LEVELS[1:]:
        write_wrdata(tmp_path / f"ota_cm_{label}.txt", ("frequency", [1e3]),
                     {"i(vhold_p)": [1e-4 + 0j], "i(vhold_n)": [-1e-4 + 0j]})
    with pytest.raises(SystemExit):
        run_main(ota_cm, tmp_path, monkeypatch)


# phase

PHASE_EDGES = {
    "p1": (3.005e-6, 4.018e-6), "p1e": (3.002e-6, 4.017e-6), "p2": (4.004e-6, 3.019e-6),
    "p2e": (4.001e-6, 3.0192e-6),
}


def _phase_waves(time, vdd=1.8):
    """p1 and p1e high before their fall, p2 and p2e low before their rise, and mirrored complements."""
    waves = {}
    for name, (first, second) in PHASE_EDGES.items():
        if name.startswith("p1"):
            shape = [vdd - ramp(first - 0.1e-9, first + 0.1e-9, 0, vdd)(t) + ramp(second - 0.1e-9, second + 0.1e-9, 0, vdd)(t)
                     for t in time]
        else:
            shape = [ramp(second - 0.1e-9, second + 0.1e-9, 0, vdd)(t) - ramp(first - 0.1e-9, first + 0.1e-9, 0, vdd)(t)
                     for t in time]
        waves[name] = shape
    waves["p1b"] = [vdd - v for v in waves["p1"]]
    waves["p1eb"] = [vdd - v for v in waves["p1e"]]
    waves["p2b"] = [vdd - v for v in waves["p2"]]
    return waves


def _phase_time():
    coarse = [k * 20e-9 for k in range(331)]
    fine = [start + k * 0.01e-9 for start in (2.99e-6, 3.99e-6, 4.11e-6, 4.99e-6, 5.99e-6) for k in range(4000)]
    return sorted(set(coarse) | set(fine))


def test_phase_relations_have_their_signs():
    time = _phase_time()
    times = phase.phase_crossings(time, _phase_waves(time), 1.8, 2.5e-6)
    figures = phase.relations_ns(times)
    assert figures["gap12_ns"] == pytest.approx(14.0, abs=1e-3)
    assert figures["gap21_ns"] == pytest.approx(13.0, abs=1e-3)
    assert figures["p1e_lead_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["p1_lag_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["strobe_lead_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["strobe_start_ns"] == pytest.approx(0.2, abs=1e-3)


def test_phase_skew_worst_in_both_orders():
    times = {name: 0.0 for pair in phase.COMPLEMENTS for name in pair}
    times["t_p1b_rise"] = 20e-12
    times["t_p2b_rise"] = -30e-12
    assert phase.skew_max_ns(times) == pytest.approx(0.03)
    times["t_p1b_rise"], times["t_p2b_rise"] = -30e-12, 20e-12
    assert phase.skew_max_ns(times) == pytest.approx(0.03)


def test_phase_transition_rise_and_fall():
    time = [k * 0.1e-9 for k in range(100)]
    rising = [ramp(2e-9, 4e-9, 0.0, 1.8)(t) for t in time]
    falling = [1.8 - value for value in rising]
    assert phase.transition_s(time, rising, 1.8, "rise", 0.0) == pytest.approx(1.6e-9)
    assert phase.transition_s(time, falling, 1.8, "fall", 0.0) == pytest.approx(1.6e-9)
    with pytest.raises(ValueError):
        phase.transition_s(time, rising, 1.8, "fall", 0.0)


def test_phase_hold_flag():
    time = [k * 0.1e-6 for k in range(30)]
    waves = {"p1": [1.8] * 30, "p1e": [1.8] * 30, "p2": [0.0] * 30, "p2x": [0.0] * 30, "p2e": [0.0] * 30}
    levels = phase.hold_levels(time, waves, 0.2e-6, 1.95e-6)
    assert phase.hold_ok(levels, 1.8) == 1
    waves["p2e"] = [0.0] * 10 + [0.2] + [0.0] * 19
    levels = phase.hold_levels(time, waves, 0.2e-6, 1.95e-6)
    assert levels["hold_p2e"] == pytest.approx(0.2)
    assert phase.hold_ok(levels, 1.8) == 0


def test_phase_overshoot_above_and_below_the_rails():
    time = [k * 1e-9 for k in range(10)]
    waves = {name: [0.0] * 10 for name in phase.PHASES}
    supply = [1.8] * 10
    assert phase.overshoot_mv(time, waves, supply, 1e-9, 8e-9) == 0.0
    waves["p2"][4] = 1.81
    waves["p1b"][5] = -0.02
    assert phase.overshoot_mv(time, waves, supply, 1e-9, 8e-9) == pytest.approx(20.0)
    waves["p2"][4], waves["p1b"][5] = 1.83, -0.02
    assert phase.overshoot_mv(time, waves, supply, 1e-9, 8e-9) == pytest.approx(30.0)



def test_phase_hold_flag_sees_p2x():
    time = [k * 0.1e-6 for k in range(30)]
    waves = {"p1": [1.8] * 30, "p1e": [1.8] * 30, "p2": [0.0] * 30, "p2x": [0.0] * 30, "p2e": [0.0] * 30}
    waves["p2x"] = [0.0] * 12 + [0.5] + [0.0] * 17
    levels = phase.hold_levels(time, waves, 0.2e-6, 1.95e-6)
    assert levels["hold_p2x"] == pytest.approx(0.5)
    assert phase.hold_ok(levels, 1.8) == 0


def test_phase_range_pin_high_low_or_refused():
    time = [k * 1e-9 for k in range(10)]
    assert phase.range_high(time, [1.79] * 10, 1.8) is True
    assert phase.range_high(time, [0.01] * 10, 1.8) is False
    for name in ("p2x", "p2xb"):
        assert name in phase.switching(True)
        assert name not in phase.switching(False)
    for name in ("p1x", "p1xb"):
        assert name in phase.switching(True)
        assert name in phase.switching(False)
    with pytest.raises(ValueError):
        phase.range_high(time, [0.9] * 10, 1.8)
    with pytest.raises(ValueError):
        phase.range_high(time, [0.0] * 5 + [1.8] * 5, 1.8)


def test_phase_skew_takes_the_range_pair_in_both_orders():
    pairs = phase.COMPLEMENTS + phase.RANGE_COMPLEMENTS
    times = {name: 0.0 for pair in pairs for name in pair}
    times["t_p2xb_fall"] = 45e-12
    times["t_p1eb_rise"] = -20e-12
    assert phase.skew_max_ns(times, pairs) == pytest.approx(0.045)
    assert phase.skew_max_ns(times) == pytest.approx(0.02)
    times["t_p2xb_fall"], times["t_p1eb_rise"] = 20e-12, -45e-12
    assert phase.skew_max_ns(times, pairs) == pytest.approx(0.045)
    times["t_p1xb_rise"] = 47e-12
    assert phase.skew_max_ns(times, pairs) == pytest.approx(0.047)
    times["t_p1xb_rise"], times["t_p1x_fall"] = 0.0, 48e-12
    assert phase.skew_max_ns(times, pairs) == pytest.approx(0.048)
    del times["t_p2xb_rise"]
    with pytest.raises(ValueError):
        phase.skew_max_ns(times, pairs)
    with pytest.raises(ValueError):
        phase.skew_max_ns(times, [])


def test_phase_range_alignment_signs():
    times = {"t_p2_rise": 3.019e-6, "t_p2_fall": 4.004e-6, "t_p2x_rise": 3.0187e-6, "t_p2x_fall": 4.00405e-6,
             "t_p1_fall": 3.005e-6, "t_p1_rise": 4.018e-6, "t_p1x_fall": 3.00508e-6, "t_p1x_rise": 4.0178e-6}
    figures = phase.range_alignment_ns(times)
    assert figures["p2x_rise_lag_ns"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["p2x_fall_lag_ns"] == pytest.approx(0.05, abs=1e-6)
    assert figures["p1x_fall_lag_ns"] == pytest.approx(0.08, abs=1e-6)
    assert figures["p1x_rise_lag_ns"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["gap12x_ns"] == pytest.approx(13.62, abs=1e-6)
    assert figures["gap21x_ns"] == pytest.approx(13.75, abs=1e-6)
    times["t_p1x_fall"], times["t_p2x_rise"] = 3.0187e-6, 3.00508e-6
    assert phase.range_alignment_ns(times)["gap12x_ns"] == pytest.approx(-13.62, abs=1e-6)
    del times["t_p2x_fall"]
    with pytest.raises(ValueError):
        phase.range_alignment_ns(times)
    times["t_p2x_fall"] = 4.00405e-6
    del times["t_p1x_rise"]
    with pytest.raises(ValueError):
        phase.range_alignment_ns(times)


def test_phase_range_idle_takes_the_larger_departure():
    time = [k * 1e-9 for k in range(10)]
    supply = [1.8] * 10
    waves = {"p2x": [0.0] * 10, "p2xb": [1.8] * 10}
    assert phase.range_idle_mv(time, waves, supply, time[0], time[-1], "p2x") == pytest.approx(0.0)
    waves["p2x"][3], waves["p2xb"][6] = 0.3, 1.7
    assert phase.range_idle_mv(time, waves, supply, time[0], time[-1], "p2x") == pytest.approx(300.0)
    waves["p2x"][3], waves["p2xb"][6] = -0.1, 1.3
    assert phase.range_idle_mv(time, waves, supply, time[0], time[-1], "p2x") == pytest.approx(500.0)
    with pytest.raises(ValueError):
        phase.range_idle_mv(time, {"p2x": waves["p2x"]}, supply, time[0], time[-1], "p2x")
    with pytest.raises(ValueError):
        phase.range_idle_mv(time, waves, supply[:5], time[0], time[-1], "p2x")
    with pytest.raises(ValueError):
        phase.range_idle_mv(time, waves, supply, time[0], time[-1], "p1x")


def test_phase_range_idle_reads_each_pair_alone():
    time = [k * 1e-9 for k in range(10)]
    supply = [1.8] * 10
    waves = {"p1x": [0.0] * 10, "p1xb": [1.8] * 10, "p2x": [0.0] * 10, "p2xb": [1.8] * 10}
    waves["p1xb"][4] = 1.6
    assert phase.range_idle_mv(time, waves, supply, time[0], time[-1], "p1x") == pytest.approx(200.0)
    assert phase.range_idle_mv(time, waves, supply, time[0], time[-1], "p2x") == pytest.approx(0.0)
    waves["p1xb"][4], waves["p1x"][2] = 1.8, 0.05
    assert phase.range_idle_mv(time, waves, supply, time[0], time[-1], "p1x") == pytest.approx(50.0)


def _edge_pair(time, rise, fall, vdd=1.8):
    """A pulse that rises and falls with 0.2 ns edges, and its complement."""
    pulse = [ramp(rise - 0.1e-9, rise + 0.1e-9, 0, vdd)(t) - ramp(fall - 0.1e-9, fall + 0.1e-9, 0, vdd)(t)
             for t in time]
    return pulse, [vdd - value for value in pulse]


PULSE_RISE_S = 4.0178e-6
PULSE_FALL_S = 4.1178e-6
RELEASE_S = 5.002e-6


def _pulse_waves(time, rise_lag=30e-12, fall_lag=-20e-12, fall=PULSE_FALL_S, vdd=1.8):
    """A p1x pulse of the low range and p1xb, whose fall lags p1x's rise and whose rise lags p1x's fall."""
    pulse, _ = _edge_pair(time, PULSE_RISE_S, fall, vdd)
    late, _ = _edge_pair(time, PULSE_RISE_S + rise_lag, fall + fall_lag, vdd)
    return pulse, [vdd - value for value in late]


def _next_reset(waves, time, vdd=1.8):
    """p1e and p1eb with one more cycle: p1e falls again at RELEASE_S and rises 1.015 us later."""
    second, _ = _edge_pair(time, RELEASE_S, RELEASE_S + 1.015e-6, vdd)
    waves["p1e"] = [value - high for value, high in zip(waves["p1e"], second)]
    waves["p1eb"] = [vdd - value for value in waves["p1e"]]


def _write_phase_run(folder, range_level, p2x_switches, complement_lag=40e-12, p1x_shape=None,
                     p1x_complement_lag=30e-12, pulse_lags=(30e-12, -20e-12)):
    """phase.txt with the edges of PHASE_EDGES, p2x 0.3 ns early on its rise and 50 ps late on its fall.

    p1x_shape is "p1" (80 ps late on its fall and 0.2 ns early on its rise),
    "pulse" (the low range's pulse of _pulse_waves) or "static", and follows
    the range pin unless given.
    """
    time = _phase_time()
    waves = _phase_waves(time)
    _next_reset(waves, time)
    if p2x_switches:
        waves["p2x"], _ = _edge_pair(time, 3.0187e-6, 4.00405e-6)
        late_fall, _ = _edge_pair(time, 3.0187e-6 + complement_lag, 4.00404e-6)
        waves["p2xb"] = [1.8 - value for value in late_fall]
    else:
        waves["p2x"], waves["p2xb"] = [0.0] * len(time), [1.8] * len(time)
    shape = p1x_shape or ("p1" if range_level > 0.9 else "pulse")
    if shape == "p1":
        low, _ = _edge_pair(time, 3.00508e-6, 4.0178e-6)
        waves["p1x"] = [1.8 - value for value in low]
        late, _ = _edge_pair(time, 3.00508e-6 + p1x_complement_lag, 4.0178e-6 + p1x_complement_lag)
        waves["p1xb"] = late
    elif shape == "pulse":
        waves["p1x"], waves["p1xb"] = _pulse_waves(time, *pulse_lags)
    else:
        waves["p1x"], waves["p1xb"] = [0.0] * len(time), [1.8] * len(time)
    columns = {f"v({name})": waves[name] for name in phase.PHASES}
    columns.update({"v(range)": [range_level] * len(time), "v(vdd)": [1.8] * len(time),
                    "i(vsense)": [-2e-6] * len(time)})
    write_wrdata(folder / "phase.txt", ("time", time), columns)


def test_phase_pulse_width_and_lead():
    time = _phase_time()
    waves = _phase_waves(time)
    _next_reset(waves, time)
    waves["p1x"], waves["p1xb"] = _pulse_waves(time)
    edges = phase.pulse_edges(time, waves, 1.8, 2.5e-6)
    assert edges["t_p1x_rise"] == pytest.approx(PULSE_RISE_S, abs=1e-12)
    assert edges["t_p1xb_fall"] == pytest.approx(PULSE_RISE_S + 30e-12, abs=1e-12)
    assert edges["t_p1xb_rise"] == pytest.approx(PULSE_FALL_S - 20e-12, abs=1e-12)
    figures = phase.pulse_ns(edges)
    assert figures["p1x_width_ns"] == pytest.approx(100.0, abs=1e-3)
    assert figures["p1x_lead_ns"] == pytest.approx(884.2, abs=1e-3)


def test_phase_pulse_skew_worst_edge_in_both_orders():
    pairs = phase.COMPLEMENTS + phase.PULSE_COMPLEMENTS
    times = {name: 0.0 for pair in pairs for name in pair}
    times["t_p1xb_fall"], times["t_p1xb_rise"] = 44e-12, -12e-12
    assert phase.skew_max_ns(times, pairs) == pytest.approx(0.044)
    times["t_p1xb_fall"], times["t_p1xb_rise"] = 12e-12, -44e-12
    assert phase.skew_max_ns(times, pairs) == pytest.approx(0.044)
    assert phase.skew_max_ns(times) == pytest.approx(0.0)


def test_phase_pulse_refuses_a_pulse_that_does_not_end_or_a_late_release():
    time = _phase_time()
    waves = _phase_waves(time)
    _next_reset(waves, time)
    waves["p1x"], waves["p1xb"] = _pulse_waves(time, fall=7e-6)
    with pytest.raises(ValueError):
        phase.pulse_edges(time, waves, 1.8, 2.5e-6)
    waves = _phase_waves(time)
    waves["p1x"], waves["p1xb"] = _pulse_waves(time)
    with pytest.raises(ValueError):
        phase.pulse_edges(time, waves, 1.8, 2.5e-6)
    del waves["p1xb"]
    with pytest.raises(ValueError):
        phase.pulse_edges(time, waves, 1.8, 2.5e-6)


def test_phase_pulse_figures_refuse_missing_or_disordered_edges():
    edges = {"t_p1x_rise": 4.0e-6, "t_p1x_fall": 4.1e-6, "t_release": 5.0e-6}
    assert phase.pulse_ns(edges)["p1x_lead_ns"] == pytest.approx(900.0)
    with pytest.raises(ValueError):
        phase.pulse_ns({**edges, "t_p1x_fall": 3.9e-6})
    with pytest.raises(ValueError):
        phase.pulse_ns({**edges, "t_release": 4.05e-6})
    del edges["t_release"]
    with pytest.raises(ValueError):
        phase.pulse_ns(edges)


def test_phase_command_in_the_high_range(tmp_path, monkeypatch, capsys):
    _write_phase_run(tmp_path, 1.8, True)
    run_main(phase, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["pair_skew_ps"] == [pytest.approx(40.0, abs=0.5)]
    assert figures["skew_max_ns"] == [pytest.approx(0.04, abs=5e-4)]
    assert figures["p2x_rise_lag_ns"] == [pytest.approx(-0.3, abs=1e-3)]
    assert figures["p2x_fall_lag_ns"] == [pytest.approx(0.05, abs=1e-3)]
    assert figures["p1x_fall_lag_ns"] == [pytest.approx(0.08, abs=1e-3)]
    assert figures["p1x_rise_lag_ns"] == [pytest.approx(-0.2, abs=1e-3)]
    assert figures["gap12x_ns"] == [pytest.approx(13.62, abs=1e-3)]
    assert figures["gap21x_ns"] == [pytest.approx(13.75, abs=1e-3)]
    assert figures["gap12_ns"] == [pytest.approx(14.0, abs=1e-3)]
    assert figures["idd_ua"] == [pytest.approx(-2.0)]
    assert figures["hold_ok"] == [1]
    assert "p2x_idle_mv" not in figures and "p1x_idle_mv" not in figures


def test_phase_command_takes_the_p1x_pair_into_the_skew(tmp_path, monkeypatch, capsys):
    _write_phase_run(tmp_path, 1.8, True, complement_lag=20e-12, p1x_complement_lag=45e-12)
    run_main(phase, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["pair_skew_ps"] == [pytest.approx(45.0, abs=0.5)]


def test_phase_command_in_the_low_range(tmp_path, monkeypatch, capsys):
    _write_phase_run(tmp_path, 0.0, False)
    run_main(phase, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["p1x_width_ns"] == [pytest.approx(100.0, abs=1e-3)]
    assert figures["p1x_lead_ns"] == [pytest.approx(884.2, abs=1e-3)]
    assert figures["p2x_idle_mv"] == [pytest.approx(0.0)]
    assert figures["p2x_idle_ok"] == [1]
    assert figures["p1x_rest_mv"] == [pytest.approx(0.0)]
    assert figures["p1x_rest_ok"] == [1]
    assert figures["pair_skew_ps"] == [pytest.approx(30.0, abs=0.5)]
    assert "p2x_rise_lag_ns" not in figures and "gap12x_ns" not in figures


@pytest.mark.parametrize("lags, worst", [((45e-12, -10e-12), 45.0), ((10e-12, -46e-12), 46.0)])
def test_phase_command_takes_both_edges_of_the_pulse_into_the_skew(tmp_path, monkeypatch, capsys, lags, worst):
    _write_phase_run(tmp_path, 0.0, False, pulse_lags=lags)
    run_main(phase, tmp_path, monkeypatch)
    assert printed(capsys)["pair_skew_ps"] == [pytest.approx(worst, abs=0.5)]


def test_phase_command_shows_p2x_switching_in_the_low_range(tmp_path, monkeypatch, capsys):
    _write_phase_run(tmp_path, 0.0, True)
    run_main(phase, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["p2x_idle_mv"] == [pytest.approx(1800.0)]
    assert figures["p2x_idle_ok"] == [0]


def test_phase_command_shows_p1x_rising_again_in_p2(tmp_path, monkeypatch, capsys):
    _write_phase_run(tmp_path, 0.0, False)
    path = tmp_path / "phase.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(p1x)")
    for number, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if 5.5e-6 < float(fields[0]) < 5.6e-6:
            fields[column] = "3.0e-01"
            lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    run_main(phase, tmp_path, monkeypatch)
    figures = printed(capsys)
    assert figures["p1x_rest_mv"] == [pytest.approx(300.0)]
    assert figures["p1x_rest_ok"] == [0]
    assert figures["p2x_idle_ok"] == [1]


@pytest.mark.parametrize("shape", ["static", "p1"])
def test_phase_command_fails_without_a_pulse_in_the_low_range(tmp_path, monkeypatch, shape):
    _write_phase_run(tmp_path, 0.0, False, p1x_shape=shape)
    with pytest.raises(SystemExit) as stop:
        run_main(phase, tmp_path, monkeypatch)
    assert stop.value.code == 1


@pytest.mark.parametrize("range_level, p2x_switches", [(1.8, False), (0.9, True)])
def test_phase_command_fails_on_a_dead_p2x_or_a_floating_pin(tmp_path, monkeypatch, range_level, p2x_switches):
    _write_phase_run(tmp_path, range_level, p2x_switches)
    with pytest.raises(SystemExit) as stop:
        run_main(phase, tmp_path, monkeypatch)
    assert stop.value.code == 1


def _garble_a_field(text):
    lines = text.splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("range_level, edit", [(1.8, lambda text: text.replace("v(range)", "v(other)", 1)),
                                               (0.0, _garble_a_field)])
def test_phase_command_fails_on_a_broken_record(tmp_path, monkeypatch, range_level, edit):
    _write_phase_run(tmp_path, range_level, range_level > 0.9)
    path = tmp_path / "phase.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(SystemExit) as stop:
        run_main(phase, tmp_path, monkeypatch)
    assert stop.value.code == 1


# switch_ron

def _switch_current(time, on, rise_ns, fall_ns):
    on_edge, off_edge = switch_ron.CLOCK_ON_S, switch_ron.CLOCK_OFF_S
    return [ramp(on_edge, on_edge + rise_ns * 1e-9, 0.0, on)(t) - ramp(off_edge, off_edge + fall_ns * 1e-9, 0.0, on)(t)
            for t in time]


def _switch_time():
    return sorted(set([k * 10e-9 for k in range(701)] + [5e-6 + k * 0.01e-9 for k in range(500)]
                      + [6e-6 + k * 0.01e-9 for k in range(500)]))


def test_switch_resistance_and_times():
    time = _switch_time()
    current = _switch_current(time, 4e-5, 2.0, 1.0)
    on = switch_ron.on_current(time, current)
    assert on == pytest.approx(4e-5)
    assert switch_ron.resistance_ohm(on) == pytest.approx(250.0)
    assert switch_ron.turn_on_ns(time, current, on) == pytest.approx(1.8, abs=1e-3)
    assert switch_ron.turn_off_ns(time, current, on) == pytest.approx(0.9, abs=1e-3)


def test_switch_turn_off_counts_a_reversed_current():
    time = _switch_time()
    edge = switch_ron.CLOCK_OFF_S
    current = [4e-5 if t < edge else -2e-5 * max(0.0, 1 - (t - edge) / 1e-9) for t in time]
    assert switch_ron.turn_off_ns(time, current, 4e-5) == pytest.approx(0.8, abs=1e-3)


def test_switch_resistance_needs_a_forward_current():
    with pytest.raises(ValueError):
        switch_ron.resistance_ohm(-4e-5)


def test_switch_injection_from_running_charge():
    time = _switch_time()
    pulse = [-1e-6 * max(0.0, 1 - abs(t - 6.02e-6) / 10e-9) for t in time]
    assert switch_ron.injection_fc(time, pulse) == pytest.approx(-10.0, rel=1e-6)
    assert switch_ron.injection_fc(time, [-value for value in pulse]) == pytest.approx(10.0, rel=1e-6)


def test_switch_drift_and_supply():
    time = _switch_time()
    slope = [0.9 + 1e3 * t for t in time]
    assert switch_ron.drift_uv(time, slope) == pytest.approx(1e3 * 0.95e-6 * 1e6)
    assert switch_ron.drift_uv(time, [1.8 - v for v in slope]) == pytest.approx(-1e3 * 0.95e-6 * 1e6)
    assert switch_ron.supply_na(time, [1.2e-6] * len(time)) == pytest.approx(100.0)


# driver

def _driver_waves(time, vr=0.9, settle_ns=10.0):
    """in_mass rises at 4 us and falls at 5 us. mass follows 2 ns later, and ref moves at once."""
    in_mass = [ramp(4e-6, 4.0002e-6, 0.0, 1.8)(t) - ramp(5e-6, 5.0002e-6, 0.0, 1.8)(t) for t in time]
    in_ref = [1.8 - value for value in in_mass]
    tail = settle_ns * 1e-9

    def output(t, start, rise, fall):
        level = ramp(start, start + rise, 0.0, vr)(t) - ramp(start + 1e-6, start + 1e-6 + fall, 0.0, vr)(t)
        if start + rise <= t < start + rise + tail:
            level += 1e-3 * (1 - (t - start - rise) / tail)
        return level

    mass = [output(t, 4.002e-6, 4e-9, 5e-9) for t in time]
    ref = [vr - output(t, 4.0e-6, 6e-9, 3e-9) for t in time]
    return mass, ref, in_mass, in_ref


def _driver_time():
    return sorted(set([k * 10e-9 for k in range(601)] + [3.99e-6 + k * 0.05e-9 for k in range(4000)]
                      + [4.99e-6 + k * 0.05e-9 for k in range(4000)]))


def test_driver_edges_and_skew():
    time = _driver_time()
    mass, ref, in_mass, in_ref = _driver_waves(time)
    points = driver.edges(time, mass, ref, in_mass, in_ref, 1.8, time[-1])
    figures = driver.timing_ns(points)
    assert figures["rise_ns"] == pytest.approx(0.8 * 4, abs=0.01)
    assert figures["fall_ns"] == pytest.approx(0.8 * 6, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(4 - 3, abs=0.01)


def test_driver_worst_edge_in_both_orders():
    points = {"mass_10": 0.0, "mass_90": 3e-9, "ref_r10": 0.0, "ref_r90": 4e-9, "ref_90": 0.0, "ref_10": 5e-9,
              "mass_f90": 0.0, "mass_f10": 2e-9, "mass_50": 1e-9, "ref_50": 2e-9}
    assert driver.timing_ns(points)["rise_ns"] == pytest.approx(4.0)
    assert driver.timing_ns(points)["fall_ns"] == pytest.approx(5.0)
    assert driver.timing_ns(points)["skew_ns"] == pytest.approx(-1.0)
    points.update({"mass_90": 4e-9, "ref_r90": 3e-9, "ref_10": 2e-9, "mass_f10": 5e-9, "mass_50": 3e-9})
    assert driver.timing_ns(points)["rise_ns"] == pytest.approx(4.0)
    assert driver.timing_ns(points)["fall_ns"] == pytest.approx(5.0)
    assert driver.timing_ns(points)["skew_ns"] == pytest.approx(1.0)


def test_driver_settling_from_the_input():
    time = _driver_time()
    mass, ref, in_mass, in_ref = _driver_waves(time, settle_ns=50.0)
    points = driver.edges(time, mass, ref, in_mass, in_ref, 1.8, time[-1])
    settle = driver.settle_ns(time, mass, ref, points, 0.9, time[-1])
    # in_mass crosses vdd/2 at 4.0001 us, and the 1 mV tail that starts at 4.006 us
    # enters the 90 uV band after 91 % of its 50 ns
    assert settle == pytest.approx(6 - 0.1 + 0.91 * 50, abs=0.01)


def test_driver_crossing_outside_the_window_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(ValueError):
        driver.crossing_in(time, [0.0, 0.0, 0.0, 1.0], 0.5, "rise", 0.0, 2.0)


def test_driver_shoot_through_needs_both_switches():
    from_vr = [0.0, 5e-6, 1e-6, 0.0]
    to_out = [0.0, 2e-6, 0.0, 0.0]
    to_vss = [4e-6, 4e-6, 3e-6, 0.0]
    assert driver.shoot_through_ua(from_vr, to_out, to_vss) == pytest.approx(3.0)
    assert driver.shoot_through_ua(from_vr, [0.0] * 4, to_vss) == pytest.approx(4.0)
    assert driver.shoot_through_ua(to_vss, [0.0] * 4, from_vr) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        driver.shoot_through_ua(from_vr, to_out, to_vss[:2])


# ota_ac

def test_cs_is_half_the_parallel_pair():
    current = 2j * math.pi * 1e6 * 2 * 108e-15
    assert ota_ac.cs_ff(1e6, current) == pytest.approx(108.0)


def test_unity_crossing_of_one_pole():
    freqs = [0.9e6 + k * 1e3 for k in range(201)]
    gains = [1000 / (1 + 1j * f / 1e3) for f in freqs]
    crossing, phase_deg = ota_ac.unity_crossing(freqs, gains)
    assert crossing == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=1e-5)
    assert phase_deg == pytest.approx(-math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=1e-3)


def test_unity_crossing_phase_past_minus_180():
    freqs = [10 ** (2 + k / 400) for k in range(1601)]
    gains = [1000 / (1 + 1j * f / 1e4) ** 3 for f in freqs]
    crossing, phase_deg = ota_ac.unity_crossing(freqs, gains)
    assert crossing == pytest.approx(1e4 * math.sqrt(99), rel=1e-3)
    assert phase_deg == pytest.approx(-3 * math.degrees(math.atan(math.sqrt(99))), abs=0.05)


def test_unity_crossing_missing_fails():
    with pytest.raises(ValueError):
        ota_ac.unity_crossing([1.0, 10.0], [10 + 0j, 5 + 0j])


def test_gain_at_a_frequency():
    assert ota_ac.gain_db_at([1.0, 10.0], [1000 + 0j, 100 + 0j], 1.0) == pytest.approx(60.0)


def test_loop_gain_from_either_injection():
    assert ota_ac.loop_gain(-10.0, 1.0, 1e-9) == pytest.approx(10.0, rel=1e-6)
    assert ota_ac.loop_gain(10.0, 1.0, 1e-9) == pytest.approx(-10.0, rel=1e-6)
    assert ota_ac.loop_gain(-1e9, 1.0, 1 / 11) == pytest.approx(10.0, rel=1e-6)
    assert ota_ac.loop_gain(-3.0, 1.0, 1 / 6) == pytest.approx(1.4)


def test_loop_gains_of_differential_and_common_mode_breaks():
    voltage = {"frequency": [1e3], "v(vg_tp)": [-5.0 + 0j], "v(vg_tn)": [5.0 + 0j],
               "v(gate_tp)": [0.5 + 0j], "v(gate_tn)": [-0.5 + 0j],
               "v(cmfb_t)": [-3.0 + 0j], "v(cmfb_gate_t)": [1.0 + 0j]}
    current = {"frequency": [1e3], "i(vprobe_tp)": [-1 / 6 + 0j], "i(vprobe_tn)": [1 / 6 + 0j],
               "i(vprobe_cm)": [-1 / 6 + 0j]}
    diff = ota_ac.loop_gains(voltage, current, ota_ac.LOOPS[0])
    common = ota_ac.loop_gains(voltage, current, ota_ac.LOOPS[2])
    assert diff == [pytest.approx((10 * 5 - 1) / (10 + 5 + 2))]
    assert common == [pytest.approx(1.4)]


def test_swing_gain_is_the_lower_in_both_orders():
    assert ota_ac.swing_gain_db(1000 + 0j, 100j) == pytest.approx(40.0)
    assert ota_ac.swing_gain_db(100j, 1000 + 0j) == pytest.approx(40.0)


def test_cmfb_switch_resistance_worst_of_both_paths():
    out = [-1e-6, -2e-6]
    cmfb = [-0.5e-6, -4e-6]
    assert ota_ac.switch_ron_kohm(out, cmfb) == pytest.approx(2.0)
    assert ota_ac.switch_ron_kohm(cmfb, out) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        ota_ac.switch_ron_kohm([0.0], cmfb)
    with pytest.raises(ValueError):
        ota_ac.switch_ron_kohm([], cmfb)
