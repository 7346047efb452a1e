"""Tests of the bench measurements."""

import cmath
import math
import os

import pytest

from measure import channel, inl, loop, noise, settle, startup
from measure.table import TableError, read_table

SWEEP = [-200 + 40 * k for k in range(11)]


# INL

@pytest.mark.parametrize("bow", [1e-7, -1e-7])
def test_inl_known_bow(bow):
    outputs = [2.4e-3 * c + bow * c * c for c in SWEEP]
    full_scale = abs(outputs[-1])
    expected = 100 * abs(bow) * 200 ** 2 / full_scale
    assert inl.inl_pct(SWEEP, outputs) == pytest.approx(expected, rel=1e-9)


def test_inl_is_share_of_positive_full_scale_not_span():
    outputs = [2.4e-3 * c for c in SWEEP]
    outputs[5] += 0.48e-3
    assert inl.inl_pct(SWEEP, outputs) == pytest.approx(0.1, rel=1e-6)


def test_inl_order_of_points_does_not_matter():
    outputs = [2.4e-3 * c + 3e-8 * c ** 3 for c in SWEEP]
    forward = inl.inl_pct(SWEEP, outputs)
    backward = inl.inl_pct(SWEEP[::-1], outputs[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 0


def test_inl_too_few_points():
    with pytest.raises(ValueError):
        inl.inl_pct([0, 200], [0, 0.48])


# settling

def test_settle_worst_step_in_both_orders():
    firsts = [0.4800, 0.0000, -0.4797]
    references = [0.4805, 0.0001, -0.4800]
    assert settle.settle_err_pct(firsts, references, 0.4805) == pytest.approx(100 * 0.0005 / 0.4805)
    assert settle.settle_err_pct(firsts[::-1], references[::-1], 0.4805) == pytest.approx(100 * 0.0005 / 0.4805)


def test_settle_needs_pairs():
    with pytest.raises(ValueError):
        settle.settle_err_pct([0.48], [], 0.48)


# start-up

def test_startup_counts_from_first_lasting_valid_sample():
    outputs = [0.0, 0.1, 0.4, 0.4799, 0.4800, 0.4801, 0.4800]
    modes = [0.0, 0.5, 0.88, 0.899, 0.9, 0.9, 0.9]
    assert startup.cycles_to_valid(outputs, modes, 0.9) == 4


def test_startup_late_glitch_moves_the_count():
    outputs = [0.48, 0.48, 0.30, 0.48, 0.48]
    modes = [0.9] * 5
    assert startup.cycles_to_valid(outputs, modes, 0.9) == 4
    assert startup.cycles_to_valid(outputs[::-1], modes, 0.9) == 4


def test_startup_common_mode_must_settle():
    outputs = [0.48] * 5
    modes = [0.95, 0.95, 0.905, 0.9, 0.9]
    assert startup.cycles_to_valid(outputs, modes, 0.9) == 3


def test_startup_never_valid():
    assert startup.cycles_to_valid([0.48, 0.48], [0.5, 0.5], 0.9) == 3


# loop gain

def _amplifier(f, gain, poles):
    s = 2j * math.pi * f
    result = gain
    for pole in poles:
        result /= 1 + s / (2 * math.pi * pole)
    return result


def _bench_columns(forward, source, load):
    """What the two runs give around an amplifier -forward driving load through source."""
    tv = forward + source / load
    ti = (1 + forward) * load / source
    vb = 1.0
    va = -tv * vb
    ifwd = 1.0
    iret = ti * ifwd
    return va, vb, ifwd, iret


def _analytic_margin(gain, poles):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(_amplifier(middle, gain, poles)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(_amplifier(low, gain, poles)))


@pytest.mark.parametrize("second_pole", [30e6, 80e6])
def test_loop_gain_and_margin_of_two_pole_loop(second_pole):
    gain, poles = 1000.0, [10e3, second_pole]
    load, source = 1e5, 2e3
    freqs = [10 ** (3 + k / 50) for k in range(401)]
    gains = []
    for f in freqs:
        forward = _amplifier(f, gain, poles) * (load + source) / load
        va, vb, ifwd, iret = _bench_columns(forward, source, load)
        gains.append(loop.loop_gain(va, vb, ifwd, iret))
        assert gains[-1] == pytest.approx(_amplifier(f, gain, poles), rel=1e-9)
    (_, margin), = loop.phase_margins(freqs, gains)
    assert margin == pytest.approx(_analytic_margin(gain, poles), abs=0.2)


def test_loop_sign_of_return_voltage_matters():
    freqs = [10 ** (3 + k / 50) for k in range(401)]
    right, wrong = [], []
    for f in freqs:
        forward = _amplifier(f, 1000.0, [10e3, 50e6])
        va, vb, ifwd, iret = _bench_columns(forward, 1.0, 1e9)
        right.append(loop.loop_gain(va, vb, ifwd, iret))
        wrong.append(loop.loop_gain(-va, vb, ifwd, iret))
    good = loop.phase_margins(freqs, right)[0][1]
    try:
        bad = min(m for _, m in loop.phase_margins(freqs, wrong))
    except ValueError:
        return
    assert abs(bad - good) > 45


def _two_crossings(first_phase, second_phase):
    magnitudes = [10, 3, 0.5, 2, 3, 0.1]
    phases = [-90, -95, first_phase, -120, -130, second_phase]
    freqs = [1e3 * 10 ** k for k in range(6)]
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    return freqs, gains


def test_loop_worst_of_two_crossings_in_both_orders():
    for first, second in ((-100, -150), (-150, -100)):
        freqs, gains = _two_crossings(first, second)
        margins = loop.phase_margins(freqs, gains)
        assert len(margins) == 2
        assert min(m for _, m in margins) < 55


def test_loop_without_crossover_fails():
    freqs = [1e3, 1e4, 1e5]
    with pytest.raises(ValueError):
        loop.phase_margins(freqs, [10 + 0j, 9 + 0j, 8 + 0j])


def test_loop_file_worst_margin(tmp_path):
    path = tmp_path / "loop.txt"
    rows = [" ".join(loop.COLUMNS)]
    for k in range(401):
        f = 10 ** (3 + k / 50)
        va, vb, ifwd, iret = _bench_columns(_amplifier(f, 1000.0, [10e3, 50e6]), 1.0, 1e9)
        values = [f, va.real, va.imag, vb.real, vb.imag, ifwd.real, ifwd.imag, iret.real, iret.imag]
        rows.append(" ".join(repr(float(v)) for v in values))
    path.write_text("\n".join(rows) + "\n")
    _, margin = loop.worst_margin(str(path))
    assert margin == pytest.approx(_analytic_margin(1000.0, [10e3, 50e6]), abs=0.3)


# noise

def test_noise_ktc_floor():
    boltzmann, kelvin, total, feedback, vr = 1.380649e-23, 378.15, 4.05e-12, 0.75e-12, 0.9
    per_node = math.sqrt(boltzmann * kelvin / total)
    differential = math.sqrt(2) * per_node
    sensitivity = 2 * vr / feedback
    result, reset, transfer = noise.noise_ff(differential, total, feedback, 0.0, sensitivity)
    assert result == pytest.approx(0.114, abs=0.001)
    assert transfer == 0


def test_noise_parts_add_in_power():
    result, reset, transfer = noise.noise_ff(30e-6, 4e-12, 0.75e-12, 100e-6, 2.4e12)
    assert reset == pytest.approx(1e15 * 4e-12 * 30e-6 / 0.75e-12 / 2.4e12)
    assert transfer == pytest.approx(1e15 * 100e-6 / 2.4e12)
    assert result == pytest.approx(math.hypot(reset, transfer))


def test_noise_floor_is_the_ktc_part():
    total, feedback, vr = 4.05e-12, 0.75e-12, 0.9
    floor = noise.ktc_floor_ff(total, feedback, 2 * vr / feedback, 105.0)
    assert floor == pytest.approx(0.114, abs=0.001)
    # four times the capacitance doubles the floor; a colder run lowers it
    assert noise.ktc_floor_ff(4 * total, feedback, 2 * vr / feedback, 105.0) == pytest.approx(2 * floor)
    assert noise.ktc_floor_ff(total, feedback, 2 * vr / feedback, -40.0) < floor


def test_noise_floor_rejects_bad_input():
    with pytest.raises(ValueError):
        noise.ktc_floor_ff(4e-12, 0.75e-12, 2.4e12, -300.0)
    with pytest.raises(ValueError):
        noise.ktc_floor_ff(0.0, 0.75e-12, 2.4e12, 27.0)


def test_noise_temperature_from_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert noise.run_temperature() == 105.0
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(ValueError):
        noise.run_temperature()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(ValueError):
        noise.run_temperature()


def test_noise_rejects_bad_sensitivity():
    with pytest.raises(ValueError):
        noise.noise_ff(1e-6, 4e-12, 0.75e-12, 1e-6, 0.0)


# channel

def test_sensitivity_from_both_ends_in_either_order():
    assert channel.sensitivity_mv_ff([200, -200], [0.480, -0.478]) == pytest.approx(2.395)
    assert channel.sensitivity_mv_ff([-200, 200], [-0.478, 0.480]) == pytest.approx(2.395)


def test_sensitivity_sign_follows_output():
    assert channel.sensitivity_mv_ff([200, -200], [-0.48, 0.48]) == pytest.approx(-2.4)


def test_power_counts_delivered_power():
    assert channel.power_mw([(1.8, -200e-6), (0.9, -2e-6)]) == pytest.approx(0.3618)


def test_oxide_excess_over_the_supply():
    assert channel.oxide_excess_mv([1.65, 1.60], [1.62, 1.62]) == pytest.approx(30.0)


def test_oxide_excess_worst_block_in_both_orders():
    assert channel.oxide_excess_mv([1.71, 1.63, 1.64], [1.62] * 3) == pytest.approx(90.0)
    assert channel.oxide_excess_mv([1.63, 1.64, 1.71], [1.62] * 3) == pytest.approx(90.0)


def test_oxide_excess_below_the_supply_is_negative():
    assert channel.oxide_excess_mv([1.95, 1.97], [1.98, 1.98]) == pytest.approx(-10.0)


@pytest.mark.parametrize("oxides, supplies", [([], []), ([1.65, 1.66], [1.62])])
def test_oxide_excess_needs_a_supply_for_each_row(oxides, supplies):
    with pytest.raises(ValueError):
        channel.oxide_excess_mv(oxides, supplies)


def test_channel_command_fails_on_garbled_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "channel_wave.txt").write_text(" time v(sample) v(outp)\n 0 0 0.9\n 1e-9 x 0.9\n")
    (tmp_path / "channel_oxide_wave.txt").write_text(" time v(vdd)\n 0 1.62\n 1e-9\n")
    from measure.table import main_guard
    with pytest.raises(SystemExit) as stop:
        main_guard(channel.main)
    assert stop.value.code == 1


# bench files

def test_table_reads_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("dc_ff vod_v\n200 0.48\n-200 -0.48\n")
    assert read_table(str(path), ["dc_ff", "vod_v"]) == {"dc_ff": [200.0, -200.0], "vod_v": [0.48, -0.48]}


@pytest.mark.parametrize("text", [
    "",
    "dc_ff vod_v\n",
    "dc_ff\n200\n",
    "dc_ff vod_v\n200\n",
    "dc_ff vod_v\n200 nan\n",
    "dc_ff vod_v\n200 0.48x\n",
])
def test_table_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_table(str(path), ["dc_ff", "vod_v"])


def test_table_missing(tmp_path):
    with pytest.raises(TableError):
        read_table(os.path.join(str(tmp_path), "none.txt"), ["dc_ff"])


def test_command_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from measure.table import main_guard
    with pytest.raises(SystemExit) as stop:
        main_guard(inl.main)
    assert stop.value.code == 1


# offset

def test_offset_keeps_its_sign():
    from measure import offset
    assert offset.offset_ff(2.4e-3, 0.4824, 200) == pytest.approx(1.0)
    assert offset.offset_ff(-2.4e-3, 0.4776, 200) == pytest.approx(-1.0)


def test_offset_without_sensitivity_fails():
    from measure import offset
    with pytest.raises(ValueError):
        offset.offset_ff(1e-3, 1e-3, 200)
