"""Model parameters and the model's figures."""

import math
import os

import numpy

from measure import wave
from measure.table import read_table


# parameter fits

def capacitance_ff(current, drive_v, frequency_hz, driven):
    """Capacitance in fF from the AC current of a source at one frequency.

    ngspice gives a source's current as flowing into its positive terminal.
    A source that drives a capacitor (driven = True) therefore reads -jwC per
    volt, and a held source that a driven capacitor couples into reads +jwC.
    A capacitance that comes out negative means a swapped drive or probe.
    """
    if drive_v == 0 or frequency_hz <= 0:
        raise ValueError("the drive and the frequency must not be zero")
    omega = 2 * math.pi * frequency_hz
    value = (-1 if driven else 1) * complex(current).imag / (omega * drive_v)
    if value <= 0:
        raise ValueError(f"capacitance of {1e15 * value:.4g} fF is not positive")
    return 1e15 * value


def input_step_v(plate_ff, reference_ff, total_ff, vr):
    """Common-mode step of the virtual grounds in the transfer phase.

    The mass rises by vr through the sensor plate and the reference drive
    falls by vr through Cref, so the common-mode charge (C0 - Cref)*vr lands
    on the whole common-mode capacitance of the input node.
    """
    if total_ff <= plate_ff + reference_ff:
        raise ValueError("the input node's total must exceed the plate and the reference")
    if plate_ff <= 0 or reference_ff <= 0:
        raise ValueError("capacitances must be positive")
    return (plate_ff - reference_ff) * vr / total_ff


def feedback_factor(feedback_ff, island_ff):
    """beta = C2 over the whole differential capacitance at a virtual ground."""
    if not 0 < feedback_ff < island_ff:
        raise ValueError("C2 must be positive and below the island's total")
    return feedback_ff / island_ff


def swing_gain(vod, vid):
    """Large-signal gain between the lowest and the highest output level."""
    if len(vod) != len(vid) or len(vod) < 2:
        raise ValueError("need at least two output levels")
    low = vod.index(min(vod))
    high = vod.index(max(vod))
    if vod[high] == vod[low]:
        raise ValueError("the output levels have no span")
    if vid[high] == vid[low]:
        raise ValueError("the input did not move")
    gain = (vod[high] - vod[low]) / (vid[high] - vid[low])
    if gain <= 0:
        raise ValueError(f"gain {gain:.4g} has the wrong sign")
    return gain


def cubic_fit(vod, vid):
    """Linear gain and cubic term of an OTA's static transfer, from its swing sweep.

    The input needed for each output level is fitted as
    vid = b0 + vod/A + b2*vod^2 + a3*vod^3. The offset and the square term are
    fitted so that they do not bias A and a3, and the model keeps only the odd
    terms, because the even ones cancel in a differential output. A positive
    a3 is a gain that falls with the swing.
    """
    if len(vod) != len(vid) or len(vod) < 5:
        raise ValueError("need at least five output levels")
    levels = numpy.asarray(vod, dtype=float)
    inputs = numpy.asarray(vid, dtype=float)
    if not (numpy.all(numpy.isfinite(levels)) and numpy.all(numpy.isfinite(inputs))):
        raise ValueError("an output level or input is not finite")
    if len(set(vod)) < 5:
        raise ValueError("need five different output levels")
    cubic, square, linear, offset = numpy.polyfit(levels, inputs, 3)
    if linear <= 0:
        raise ValueError(f"linear term {linear:.4g} V/V has the wrong sign")
    residual = inputs - numpy.polyval([cubic, square, linear, offset], levels)
    return {"gain": 1 / linear, "cubic_per_v2": float(cubic), "square_per_v": float(square),
            "offset_v": float(offset), "residual_v": float(numpy.sqrt(numpy.mean(residual ** 2)))}


def unity_gain_hz(frequency, gain):
    """First frequency at which |gain| falls through 1, interpolated on log scales."""
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise ValueError("need at least two frequencies")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ValueError("frequencies must rise")
    if frequency[0] <= 0:
        raise ValueError("frequencies must be positive")
    for k in range(len(frequency) - 1):
        m0, m1 = abs(gain[k]), abs(gain[k + 1])
        if m0 >= 1 > m1:
            share = math.log10(m0) / (math.log10(m0) - math.log10(m1))
            return 10 ** (math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k]))
    raise ValueError("the gain never falls through 1 in the sweep")


def floating_plate_ff(plate_ff, node_ff):
    """Capacitance that a plate adds to a virtual ground while its far node floats.

    node_ff is the whole capacitance of the far node, the plate included, so
    the plate acts in series with the rest of that node.
    """
    if not 0 < plate_ff < node_ff:
        raise ValueError("the plate must be positive and below its node's total")
    return plate_ff * (node_ff - plate_ff) / node_ff


def pedestal_v(charge_p, charge_n, feedback_ff):
    """Differential output step from the charges that the reset switches leave on the islands.

    Charge left on the P island reaches C2 as the sensor's charge does, so a
    positive difference reads as a positive dC.
    """
    if feedback_ff <= 0:
        raise ValueError("C2 must be positive")
    return (charge_p - charge_n) / (1e-15 * feedback_ff)


def noise_output_v(noise_ff, sensitivity_v_per_ff):
    """rms output noise of one sample from the input-referred estimate."""
    if noise_ff < 0 or sensitivity_v_per_ff <= 0:
        raise ValueError("noise must not be negative and the sensitivity must be positive")
    return noise_ff * sensitivity_v_per_ff


# samples

def strobe_samples(time, vod, strobe, threshold):
    """Differential output at every falling edge of the strobe."""
    edges = wave.crossings(time, strobe, threshold, "fall")
    if not edges:
        raise ValueError("the strobe never falls")
    return [wave.value_at(time, vod, edge) for edge in edges]


def gain_err_pct(model_gain, transistor_gain):
    """100 * |G_model - G_transistor| / |G_transistor|."""
    if transistor_gain == 0:
        raise ValueError("the transistor gain is zero")
    return 100 * abs(model_gain - transistor_gain) / abs(transistor_gain)


# spectrum

def coherent_cycles(frequency_hz, rate_hz, length):
    """Odd prime number of sine cycles in a record, nearest the wanted frequency.

    A prime count shares no factor with the record's length, so every sample
    falls on a different phase of the sine.
    """
    if length < 8 or rate_hz <= 0 or not 0 < frequency_hz < rate_hz / 2:
        raise ValueError("need a record of 8 samples or more and a tone below half the rate")
    wanted = frequency_hz * length / rate_hz

    def is_prime(number):
        return number > 2 and all(number % k for k in range(2, int(math.isqrt(number)) + 1))

    candidates = [n for n in range(3, length // 2) if n % 2 and is_prime(n)]
    if not candidates:
        raise ValueError("no prime cycle count fits the record")
    return min(candidates, key=lambda n: (abs(n - wanted), n))


def block_average(samples, block):
    """Mean of each run of block samples, as a decimating converter takes it."""
    if block < 1 or not samples or len(samples) % block:
        raise ValueError(f"{len(samples)} samples do not split into blocks of {block}")
    return [sum(samples[k:k + block]) / block for k in range(0, len(samples), block)]


def power_spectrum(samples):
    """One-sided power of each bin of a rectangular-window record, DC included."""
    if len(samples) < 8:
        raise ValueError("need at least 8 samples")
    values = numpy.asarray(samples, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("a sample is not finite")
    spectrum = numpy.fft.rfft(values) / len(values)
    power = numpy.abs(spectrum) ** 2
    power[1:] *= 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherent record, the signal in bin cycles."""
    power = power_spectrum(samples)
    if not 0 < cycles < len(power) - 1:
        raise ValueError(f"signal bin {cycles} lies outside the spectrum")
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in its bin")
    if rest <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    return 10 * math.log10(signal / rest)


def harmonic_bins(cycles, length, highest):
    """Bins of harmonics 2 to highest of a tone in bin cycles, folded into the first Nyquist zone."""
    if highest < 2 or not 0 < cycles < length // 2:
        raise ValueError("need a tone inside the spectrum and at least the second harmonic")
    bins = []
    for order in range(2, highest + 1):
        folded = order * cycles % length
        folded = min(folded, length - folded)
        if folded in (0, cycles):
            raise ValueError(f"harmonic {order} folds onto DC or the tone")
        bins.append(folded)
    return bins


def thd_db(samples, cycles, highest=5):
    """Total harmonic distortion of a coherent record, harmonics 2 to highest, against the tone."""
    power = power_spectrum(samples)
    if not 0 < cycles < len(power) - 1:
        raise ValueError(f"signal bin {cycles} lies outside the spectrum")
    signal = power[cycles]
    if signal <= 0:
        raise ValueError("no signal in its bin")
    harmonics = sum(power[k] for k in set(harmonic_bins(cycles, len(samples), highest)))
    if harmonics <= 0:
        raise ValueError("the harmonic bins are empty")
    return 10 * math.log10(harmonics / signal)


def spectrum_dbfs(samples, rate_hz, full_scale_v):
    """Frequencies and levels in dB of a full-scale sine's power, DC left out."""
    if full_scale_v <= 0 or rate_hz <= 0:
        raise ValueError("full scale and rate must be positive")
    power = power_spectrum(samples)
    reference = full_scale_v ** 2 / 2
    frequency = [k * rate_hz / len(samples) for k in range(1, len(power))]
    level = [10 * math.log10(max(p, 1e-30) / reference) for p in power[1:]]
    return frequency, level


def spectrum(folder):
    """The model's output spectrum from a run folder of the model bench."""
    samples = read_table(os.path.join(folder, "model_sine.txt"), ["vod_v"])["vod_v"]
    record = read_table(os.path.join(folder, "model_record.txt"), ["rate_hz", "full_scale_v"])
    return spectrum_dbfs(samples, record["rate_hz"][0], record["full_scale_v"][0])
