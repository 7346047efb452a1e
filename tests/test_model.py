"""Tests of the model bench's measurements."""

import math
import os
import random

import pytest

from measure import model
from measure.table import TableError

OMEGA = 2 * math.pi * 1e6


# capacitance from an AC current

def test_capacitance_of_driven_and_coupled_sources():
    assert model.capacitance_ff(complex(0, -OMEGA * 750e-15), 1.0, 1e6, driven=True) == pytest.approx(750)
    assert model.capacitance_ff(complex(0, OMEGA * 750e-15), 1.0, 1e6, driven=False) == pytest.approx(750)
    assert model.capacitance_ff(complex(0, -OMEGA * 750e-15), -1.0, 1e6, driven=False) == pytest.approx(750)


def test_capacitance_catches_swapped_probe_and_factor_of_two():
    with pytest.raises(ValueError):
        model.capacitance_ff(complex(0, OMEGA * 750e-15), 1.0, 1e6, driven=True)
    assert model.capacitance_ff(complex(0, -OMEGA * 750e-15), 2.0, 1e6, driven=True) == pytest.approx(375)
    with pytest.raises(ValueError):
        model.capacitance_ff(complex(0, 1e-9), 0.0, 1e6, driven=True)


# input common-mode step

@pytest.mark.parametrize("share, sign", [(1.14, -1), (0.86, 1)])
def test_input_step_with_reference_off_the_sensor(share, sign):
    reference = 1000 * share
    total = 1000 + reference + 1000 + 750 + 250
    step = model.input_step_v(1000, reference, total, 0.9)
    assert math.copysign(1, step) == sign
    assert step == pytest.approx((1000 - reference) * 0.9 / total)
    assert abs(step) == pytest.approx(0.14 * 0.9 * 1000 / total)


def test_input_step_is_zero_for_a_matched_reference():
    assert model.input_step_v(1000, 1000, 4000, 0.9) == 0


def test_input_step_refuses_a_short_total():
    with pytest.raises(ValueError):
        model.input_step_v(1000, 1000, 1500, 0.9)


# feedback factor and OTA fits

def test_feedback_factor():
    assert model.feedback_factor(750, 4000) == pytest.approx(0.1875)
    with pytest.raises(ValueError):
        model.feedback_factor(4000, 750)


def test_swing_gain_in_both_orders_and_with_offset():
    vod = [-0.48, 0.0, 0.48]
    vid = [-0.48 / 5000 + 1e-3, 1e-3, 0.48 / 5000 + 1e-3]
    assert model.swing_gain(vod, vid) == pytest.approx(5000)
    assert model.swing_gain(vod[::-1], vid[::-1]) == pytest.approx(5000)


def test_swing_gain_refuses_a_wrong_sign_or_no_span():
    with pytest.raises(ValueError):
        model.swing_gain([-0.48, 0.48], [1e-4, -1e-4])
    with pytest.raises(ValueError):
        model.swing_gain([0.1, 0.1], [0.0, 1e-4])
    with pytest.raises(ValueError):
        model.swing_gain([0.1], [0.0])


LEVELS = [0.05 * k for k in range(-10, 11)]


@pytest.mark.parametrize("cubic", [2e-5, -2e-5])
def test_cubic_fit_known_terms(cubic):
    vid = [1e-3 + v / 8000 + 3e-6 * v ** 2 + cubic * v ** 3 for v in LEVELS]
    fit = model.cubic_fit(LEVELS, vid)
    assert fit["gain"] == pytest.approx(8000, rel=1e-6)
    assert fit["cubic_per_v2"] == pytest.approx(cubic, rel=1e-6)
    assert fit["square_per_v"] == pytest.approx(3e-6, rel=1e-6)
    assert fit["offset_v"] == pytest.approx(1e-3, rel=1e-9)
    assert fit["residual_v"] < 1e-12


def test_cubic_fit_in_either_order():
    vid = [v / 8000 + 2e-5 * v ** 3 for v in LEVELS]
    forward = model.cubic_fit(LEVELS, vid)
    backward = model.cubic_fit(LEVELS[::-1], vid[::-1])
    assert backward["gain"] == pytest.approx(forward["gain"])
    assert backward["cubic_per_v2"] == pytest.approx(forward["cubic_per_v2"])


def test_cubic_fit_refuses_a_wrong_sign_and_short_or_bad_input():
    with pytest.raises(ValueError):
        model.cubic_fit(LEVELS, [-v / 8000 for v in LEVELS])
    with pytest.raises(ValueError):
        model.cubic_fit([-0.5, 0, 0.5], [-1e-4, 0, 1e-4])
    with pytest.raises(ValueError):
        model.cubic_fit([0.1] * 3 + [0.2, 0.3], [0.0, 0.0, 0.0, 1e-5, 2e-5])
    with pytest.raises(ValueError):
        model.cubic_fit(LEVELS, [v / 8000 for v in LEVELS[:-1]] + [math.nan])
    with pytest.raises(ValueError):
        model.cubic_fit(LEVELS, [v / 8000 for v in LEVELS[:-1]])


def test_unity_gain_of_one_pole():
    frequency = [10 ** (k / 20) for k in range(0, 181)]
    gain = [7000 / complex(1, f / 3000) for f in frequency]
    assert model.unity_gain_hz(frequency, gain) == pytest.approx(21e6, rel=2e-3)


def test_unity_gain_missing_fails():
    with pytest.raises(ValueError):
        model.unity_gain_hz([1, 10, 100], [100, 50, 20])
    with pytest.raises(ValueError):
        model.unity_gain_hz([10, 1], [100, 0.1])


# floating plate

def test_floating_plate_is_the_series_combination():
    assert model.floating_plate_ff(750, 800) == pytest.approx(750 * 50 / 800)
    assert model.floating_plate_ff(50, 800) == pytest.approx(model.floating_plate_ff(750, 800))
    assert model.floating_plate_ff(750, 1500) == pytest.approx(375)


def test_floating_plate_refuses_a_node_no_larger_than_its_plate():
    with pytest.raises(ValueError):
        model.floating_plate_ff(750, 750)
    with pytest.raises(ValueError):
        model.floating_plate_ff(0, 750)


# pedestal

def test_pedestal_sign_follows_the_p_island():
    assert model.pedestal_v(1e-15, 0, 750) == pytest.approx(1e-15 / 750e-15)
    assert model.pedestal_v(0, 1e-15, 750) == pytest.approx(-1e-15 / 750e-15)
    with pytest.raises(ValueError):
        model.pedestal_v(1e-15, 0, 0)


def test_noise_output():
    assert model.noise_output_v(0.2, 2.4e-3) == pytest.approx(0.48e-3)
    with pytest.raises(ValueError):
        model.noise_output_v(-0.2, 2.4e-3)


# samples and the model's agreement

def test_strobe_samples_on_falling_edges():
    time = [k * 1e-9 for k in range(40)]
    strobe = [1.8 if 5 <= k < 15 or 25 <= k < 35 else 0.0 for k in range(40)]
    vod = [0.1 * k for k in range(40)]
    samples = model.strobe_samples(time, vod, strobe, 0.9)
    assert samples == [pytest.approx(1.45), pytest.approx(3.45)]


def test_strobe_that_never_falls_fails():
    with pytest.raises(ValueError):
        model.strobe_samples([0, 1, 2], [0, 0, 0], [0, 0, 0], 0.9)


@pytest.mark.parametrize("model_gain", [2.424, 2.448])
def test_gain_error_above_and_below(model_gain):
    assert model.gain_err_pct(model_gain, 2.436) == pytest.approx(100 * 0.012 / 2.436)


def test_gain_error_is_share_of_the_transistors():
    assert model.gain_err_pct(2.0, 1.0) == pytest.approx(100)
    assert model.gain_err_pct(1.0, 2.0) == pytest.approx(50)
    with pytest.raises(ValueError):
        model.gain_err_pct(2.4, 0)


# coherent record and SNDR

def test_coherent_cycles_are_prime_and_nearest():
    assert model.coherent_cycles(1e3, 31250, 4096) == 131
    assert model.coherent_cycles(1e3, 31250, 1024) == 31
    with pytest.raises(ValueError):
        model.coherent_cycles(20e3, 31250, 4096)


def test_block_average():
    assert model.block_average([1, 3, 5, 7], 2) == [2, 6]
    with pytest.raises(ValueError):
        model.block_average([1, 2, 3], 2)


def test_sndr_of_sine_with_known_noise_and_harmonic():
    length = 4096
    cycles = 131
    amplitude = 1.0
    harmonic = 1e-3
    sigma = 1e-3
    generator = random.Random(7)
    samples = [amplitude * math.sin(2 * math.pi * cycles * k / length)
               + harmonic * math.sin(2 * math.pi * 3 * cycles * k / length)
               + generator.gauss(0, sigma) for k in range(length)]
    expected = 10 * math.log10((amplitude ** 2 / 2) / (harmonic ** 2 / 2 + sigma ** 2))
    assert model.sndr_db(samples, cycles) == pytest.approx(expected, abs=0.2)


def test_sndr_harmonic_alone_and_a_wrong_bin():
    length = 1024
    samples = [math.sin(2 * math.pi * 31 * k / length) + 0.01 * math.sin(2 * math.pi * 62 * k / length)
               for k in range(length)]
    assert model.sndr_db(samples, 31) == pytest.approx(40, abs=1e-6)
    assert model.sndr_db(samples, 62) == pytest.approx(-40, abs=1e-6)
    with pytest.raises(ValueError):
        model.sndr_db(samples, 600)


def test_sndr_without_noise_fails():
    samples = [math.sin(2 * math.pi * 31 * k / 1024) for k in range(1024)]
    with pytest.raises(ValueError):
        model.sndr_db(samples, 31)


# harmonic distortion

def test_harmonic_bins_fold_into_the_first_zone():
    assert model.harmonic_bins(131, 4096, 5) == [262, 393, 524, 655]
    assert model.harmonic_bins(1000, 4096, 5) == [2000, 1096, 96, 904]


def test_harmonic_bins_refuse_a_harmonic_on_the_tone_or_dc():
    with pytest.raises(ValueError):
        model.harmonic_bins(4, 16, 3)
    with pytest.raises(ValueError):
        model.harmonic_bins(4, 16, 4)
    with pytest.raises(ValueError):
        model.harmonic_bins(131, 4096, 1)


def tone_with(length, cycles, harmonics):
    return [math.sin(2 * math.pi * cycles * k / length)
            + sum(level * math.sin(2 * math.pi * order * cycles * k / length + 0.3 * order)
                  for order, level in harmonics.items()) for k in range(length)]


@pytest.mark.parametrize("second, third", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_thd_of_known_harmonics(second, third):
    samples = tone_with(1024, 31, {2: second, 3: third, 7: 0.1})
    assert model.thd_db(samples, 31, 5) == pytest.approx(10 * math.log10(second ** 2 + third ** 2), abs=1e-6)
    assert model.thd_db(samples, 31, 7) == pytest.approx(10 * math.log10(second ** 2 + third ** 2 + 0.01),
                                                         abs=1e-6)


def test_thd_counts_a_folded_harmonic():
    # the third harmonic of bin 401 in 1024 lies at 1203 and folds to 179
    samples = tone_with(1024, 401, {3: 1e-2})
    assert model.thd_db(samples, 401, 3) == pytest.approx(-40, abs=1e-6)


def test_thd_without_a_signal_fails():
    with pytest.raises(ValueError):
        model.thd_db([0.0] * 1024, 31)
    with pytest.raises(ValueError):
        model.thd_db(tone_with(1024, 31, {}), 700)
    with pytest.raises(ValueError):
        model.thd_db(tone_with(1024, 31, {})[:-1] + [math.nan], 31)


def test_spectrum_of_a_full_scale_sine(tmp_path):
    length = 1024
    samples = [0.48 * math.sin(2 * math.pi * 31 * k / length) for k in range(length)]
    frequency, level = model.spectrum_dbfs(samples, 31250, 0.48)
    assert frequency[30] == pytest.approx(31 * 31250 / length)
    assert level[30] == pytest.approx(0, abs=1e-9)
    (tmp_path / "model_sine.txt").write_text("vod_v\n" + "".join(f"{value}\n" for value in samples))
    (tmp_path / "model_record.txt").write_text("rate_hz full_scale_v\n31250 0.24\n")
    frequency, level = model.spectrum(str(tmp_path))
    assert level[30] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_spectrum_with_a_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        model.spectrum(str(tmp_path))
    assert not os.listdir(tmp_path)
