"""Tests of the model bench's readers, on files written as its decks write them."""

import math

import pytest

from measure.table import TableError
from model import bench

OMEGA = 2 * math.pi * 1e6


def write_ac(folder, name, currents):
    """An ngspice wrdata file of one frequency, each current given as a complex number."""
    header = " frequency" + "".join(f" {vector} {vector}" for vector in currents)
    row = " 1e6" + "".join(f" {value.real:.12e} {value.imag:.12e}" for value in currents.values())
    (folder / name).write_text(header + "\n" + row + "\n")


def capacitance_files(folder, feedback=737e-15, coupling=6.7e-15, reference=1134e-15,
                      plate=1e-12, common=4180e-15, island=4450e-15):
    """AC currents of the capacitance deck for a circuit with known parts."""
    # held virtual grounds read +jwC from driven plates
    write_ac(folder, "cap_feedback.txt", {"i(vvgp)": complex(0, OMEGA * (feedback - coupling)),
                                          "i(vvgn)": complex(0, -OMEGA * (feedback - coupling))})
    write_ac(folder, "cap_reference.txt", {"i(vvgp)": complex(0, OMEGA * reference),
                                           "i(vvgn)": complex(0, OMEGA * reference)})
    write_ac(folder, "cap_plate.txt", {"i(vsensor_p)": complex(0, OMEGA * plate),
                                       "i(vsensor_n)": complex(0, OMEGA * plate)})
    # driven nodes read -jwC; split each total over the four probes
    parts = ["i(vvgp)", "i(vota_inp)", "i(vsw_b)", "i(vsensor_p)"]
    shares = [0.6, 0.05, 0.02, 0.33]
    write_ac(folder, "cap_common.txt", {p: complex(0, -OMEGA * common * s) for p, s in zip(parts, shares)})
    write_ac(folder, "cap_differential.txt", {p: complex(0, -OMEGA * island * s) for p, s in zip(parts, shares)})


def test_capacitances_known_circuit(tmp_path):
    capacitance_files(tmp_path)
    caps = bench.capacitances(str(tmp_path), 0.9)
    assert caps["c2_ff"] == pytest.approx(737 - 6.7)
    assert caps["cref_ff"] == pytest.approx(1134)
    assert caps["plate_ff"] == pytest.approx(1000)
    assert caps["island_common_ff"] == pytest.approx(4180)
    assert caps["beta"] == pytest.approx((737 - 6.7) / 4450)
    assert caps["dvicm_v"] == pytest.approx((1000 - 1134) * 0.9 / 4180)


@pytest.mark.parametrize("reference, sign", [(1140e-15, -1), (860e-15, 1)])
def test_capacitances_step_sign_with_reference_off_the_sensor(tmp_path, reference, sign):
    capacitance_files(tmp_path, reference=reference)
    assert math.copysign(1, bench.capacitances(str(tmp_path), 0.9)["dvicm_v"]) == sign


def test_capacitances_catch_a_feedback_probe_in_phase(tmp_path):
    capacitance_files(tmp_path)
    write_ac(tmp_path, "cap_feedback.txt", {"i(vvgp)": complex(0, OMEGA * 730e-15),
                                            "i(vvgn)": complex(0, OMEGA * 730e-15)})
    with pytest.raises(ValueError):
        bench.capacitances(str(tmp_path), 0.9)


def test_capacitances_missing_file_fails(tmp_path):
    capacitance_files(tmp_path)
    (tmp_path / "cap_plate.txt").unlink()
    with pytest.raises(TableError):
        bench.capacitances(str(tmp_path), 0.9)


def test_amplifier_gain_and_bandwidth(tmp_path):
    (tmp_path / "ota_swing.txt").write_text(
        " v-sweep v(outp) v(outn) v(inp) v(inn)\n"
        " -0.49 0.655 1.145 0.900051 0.900149\n 0 0.9 0.9 0.9001 0.9001\n 0.49 1.145 0.655 0.900149 0.900051\n")
    frequency = [10 ** (k / 20) for k in range(0, 181)]
    rows = []
    for f in frequency:
        gain = 7000 / complex(1, f / 3000)
        rows.append(f" {f:.9e} {gain.real / 2:.12e} {gain.imag / 2:.12e} {-gain.real / 2:.12e} {-gain.imag / 2:.12e}")
    (tmp_path / "ota_gain.txt").write_text(" frequency v(outp) v(outp) v(outn) v(outn)\n" + "\n".join(rows) + "\n")
    amp = bench.amplifier(str(tmp_path))
    assert amp["a_dc"] == pytest.approx(5000)
    assert amp["a_small"] == pytest.approx(7000, rel=1e-6)
    assert amp["gbw_hz"] == pytest.approx(21e6, rel=2e-3)


def test_amplifier_with_outputs_swapped_fails(tmp_path):
    (tmp_path / "ota_swing.txt").write_text(
        " v-sweep v(outp) v(outn) v(inp) v(inn)\n -0.49 0.655 1.145 0.900149 0.900051\n 0.49 1.145 0.655 0.900051 0.900149\n")
    (tmp_path / "ota_gain.txt").write_text(" frequency v(outp) v(outp) v(outn) v(outn)\n 1 1 0 0 0\n 10 0.1 0 0 0\n")
    with pytest.raises(ValueError):
        bench.amplifier(str(tmp_path))


def test_pedestal_from_island_currents(tmp_path):
    # p1e falls twice; 2 fC lands on P and 1 fC on N 10 ns after the second fall
    rows = []
    for k in range(2001):
        time = k * 1e-9
        p1e = 1.8 if (500 <= k < 1000 or 1500 <= k < 1800) else 0.0
        pulse = 1e-6 if 1810 <= k < 1812 else 0.0
        rows.append(f" {time:.9e} {p1e} {pulse:.6e} {pulse / 2:.6e}")
    (tmp_path / "pedestal_wave.txt").write_text(" time v(p1e) i(vsense_p) i(vsense_n)\n" + "\n".join(rows) + "\n")
    assert bench.pedestal(str(tmp_path), 1.8, 750) == pytest.approx(1e-15 / 750e-15, rel=1e-6)


def test_transistor_gain_from_strobed_samples(tmp_path):
    rows = []
    for k in range(16001):
        time = k * 1e-9
        cycle, phase = divmod(k, 2000)
        level = 0.2436 if cycle < 4 else -0.2436
        strobe = 1.8 if 1100 <= phase < 1990 else 0.0
        rows.append(f" {time:.9e} {0.9 + level:.6f} {0.9 - level:.6f} {strobe}")
    (tmp_path / "channel_wave.txt").write_text(" time v(outp) v(outn) v(sample)\n" + "\n".join(rows) + "\n")
    gain, samples = bench.transistor_gain(str(tmp_path), 1.8)
    assert gain == pytest.approx(2.436)
    assert len(samples) == 8


def test_transistor_gain_with_too_few_samples_fails(tmp_path):
    rows = [f" {k * 1e-9:.9e} 1.0 0.8 {1.8 if 1100 <= k < 1990 else 0.0}" for k in range(4001)]
    (tmp_path / "channel_wave.txt").write_text(" time v(outp) v(outn) v(sample)\n" + "\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError):
        bench.transistor_gain(str(tmp_path), 1.8)


def test_expand_drops_supplied_cells(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(f"title\n.include {bench.ROOT}/spice/phase_generator.spice\n"
                    f".include {bench.ROOT}/benches/mems_sensor.spice\n.end\n")
    text = bench.expand(str(deck), {"phase_generator"})
    assert ".subckt phase_generator" not in text
    assert ".subckt mems_sensor" in text


def test_expand_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.expand(str(deck), set())
