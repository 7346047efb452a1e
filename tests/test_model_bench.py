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
                      plate=1e-12, common=4180e-15, island=4450e-15,
                      extension=737e-15, extension_node=785e-15, common_node=783e-15):
    """AC currents of the capacitance deck for a circuit with known parts.

    extension is C2X less its far plate's coupling, extension_node the whole
    capacitance of its outer node with the plates in antiphase, and
    common_node the same with them in phase. Floating the outer nodes takes
    extension^2/extension_node off the island and a little more off the
    common mode, where the coupling adds instead of cancelling.
    """
    # held virtual grounds read +jwC from driven plates
    write_ac(folder, "cap_feedback.txt", {"i(vvgp)": complex(0, OMEGA * (feedback - coupling)),
                                          "i(vvgn)": complex(0, -OMEGA * (feedback - coupling))})
    write_ac(folder, "cap_feedback_x.txt", {"i(vvgp)": complex(0, OMEGA * extension),
                                            "i(vvgn)": complex(0, -OMEGA * extension),
                                            "i(vc2xp)": complex(0, -OMEGA * extension_node)})
    write_ac(folder, "cap_reference.txt", {"i(vvgp)": complex(0, OMEGA * reference),
                                           "i(vvgn)": complex(0, OMEGA * reference)})
    write_ac(folder, "cap_plate.txt", {"i(vsensor_p)": complex(0, OMEGA * plate),
                                       "i(vsensor_n)": complex(0, OMEGA * plate)})
    # driven nodes read -jwC; split each total over the four probes
    parts = ["i(vvgp)", "i(vota_inp)", "i(vsw_b)", "i(vsensor_p)"]
    shares = [0.6, 0.05, 0.02, 0.33]
    common_float = common - (extension + 6e-15) ** 2 / common_node
    island_float = island - extension ** 2 / extension_node
    for name, total in (("cap_common.txt", common), ("cap_differential.txt", island),
                        ("cap_common_float.txt", common_float), ("cap_differential_float.txt", island_float)):
        write_ac(folder, name, {p: complex(0, -OMEGA * total * s) for p, s in zip(parts, shares)})


def test_capacitances_low_range(tmp_path):
    capacitance_files(tmp_path)
    caps = bench.capacitances(str(tmp_path), 0.9, high_range=False)
    island = 4450 - 737 ** 2 / 785
    common = 4180 - 743 ** 2 / 783
    assert caps["c2_ff"] == pytest.approx(737 - 6.7)
    assert caps["c2x_ff"] == pytest.approx(737)
    assert caps["c2x_node_ff"] == pytest.approx(785 - 737)
    assert caps["c2x_island_ff"] == pytest.approx(737 * 48 / 785)
    assert caps["feedback_ff"] == pytest.approx(737 - 6.7)
    assert caps["cref_ff"] == pytest.approx(1134)
    assert caps["plate_ff"] == pytest.approx(1000)
    assert caps["island_ff"] == pytest.approx(island)
    assert caps["island_common_ff"] == pytest.approx(common)
    assert caps["beta"] == pytest.approx((737 - 6.7) / island)
    assert caps["dvicm_v"] == pytest.approx((1000 - 1134) * 0.9 / common)


def test_capacitances_high_range(tmp_path):
    capacitance_files(tmp_path)
    caps = bench.capacitances(str(tmp_path), 0.9, high_range=True)
    assert caps["c2x_island_ff"] == pytest.approx(737)
    assert caps["feedback_ff"] == pytest.approx(737 - 6.7 + 737)
    assert caps["island_ff"] == pytest.approx(4450)
    assert caps["island_common_ff"] == pytest.approx(4180)
    assert caps["beta"] == pytest.approx((737 - 6.7 + 737) / 4450)
    assert caps["dvicm_v"] == pytest.approx((1000 - 1134) * 0.9 / 4180)


@pytest.mark.parametrize("high_range", [False, True])
@pytest.mark.parametrize("reference, sign", [(1140e-15, -1), (860e-15, 1)])
def test_capacitances_step_sign_with_reference_off_the_sensor(tmp_path, reference, sign, high_range):
    capacitance_files(tmp_path, reference=reference)
    assert math.copysign(1, bench.capacitances(str(tmp_path), 0.9, high_range)["dvicm_v"]) == sign


def test_capacitances_catch_a_feedback_probe_in_phase(tmp_path):
    capacitance_files(tmp_path)
    write_ac(tmp_path, "cap_feedback.txt", {"i(vvgp)": complex(0, OMEGA * 730e-15),
                                            "i(vvgn)": complex(0, OMEGA * 730e-15)})
    with pytest.raises(ValueError):
        bench.capacitances(str(tmp_path), 0.9, False)


def test_capacitances_catch_outer_nodes_that_never_floated(tmp_path):
    capacitance_files(tmp_path)
    for name in ("cap_common", "cap_differential"):
        (tmp_path / f"{name}_float.txt").write_text((tmp_path / f"{name}.txt").read_text())
    with pytest.raises(bench.BenchError):
        bench.capacitances(str(tmp_path), 0.9, False)


def test_capacitances_catch_a_node_read_as_the_plate_alone(tmp_path):
    capacitance_files(tmp_path, extension_node=737e-15)
    with pytest.raises(ValueError):
        bench.capacitances(str(tmp_path), 0.9, False)


@pytest.mark.parametrize("missing", ["cap_plate.txt", "cap_feedback_x.txt", "cap_differential_float.txt"])
def test_capacitances_missing_file_fails(tmp_path, missing):
    capacitance_files(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(TableError):
        bench.capacitances(str(tmp_path), 0.9, True)


def write_swing(folder, levels, gain=5000.0, cubic=2e-5, offset=1e-4):
    """An OTA swing sweep whose input follows vid = offset + vod/gain + cubic*vod^3."""
    rows = []
    for vod in levels:
        vid = offset + vod / gain + cubic * vod ** 3
        rows.append(f" {vod:.6f} {0.9 + vod / 2:.12f} {0.9 - vod / 2:.12f} {0.9 + vid / 2:.12f} {0.9 - vid / 2:.12f}")
    (folder / "ota_swing.txt").write_text(" v-sweep v(outp) v(outn) v(inp) v(inn)\n" + "\n".join(rows) + "\n")


def write_open_loop(folder):
    frequency = [10 ** (k / 20) for k in range(0, 181)]
    rows = []
    for f in frequency:
        gain = 7000 / complex(1, f / 3000)
        rows.append(f" {f:.9e} {gain.real / 2:.12e} {gain.imag / 2:.12e} {-gain.real / 2:.12e} {-gain.imag / 2:.12e}")
    (folder / "ota_gain.txt").write_text(" frequency v(outp) v(outp) v(outn) v(outn)\n" + "\n".join(rows) + "\n")


def test_amplifier_gain_cubic_and_bandwidth(tmp_path):
    levels = [0.049 * k for k in range(-10, 11)]
    write_swing(tmp_path, levels)
    write_open_loop(tmp_path)
    amp = bench.amplifier(str(tmp_path))
    assert amp["a_dc"] == pytest.approx(5000, rel=1e-6)
    assert amp["a3_per_v2"] == pytest.approx(2e-5, rel=1e-3)
    assert amp["a_fs"] == pytest.approx(1 / (1 / 5000 + 2e-5 * 0.49 ** 2), rel=1e-6)
    assert amp["a_small"] == pytest.approx(7000, rel=1e-6)
    assert amp["gbw_hz"] == pytest.approx(21e6, rel=2e-3)


def test_amplifier_with_three_levels_fails(tmp_path):
    write_swing(tmp_path, [-0.49, 0.0, 0.49])
    write_open_loop(tmp_path)
    with pytest.raises(ValueError):
        bench.amplifier(str(tmp_path))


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
    gain, samples = bench.transistor_gain(str(tmp_path), 1.8, 200)
    assert gain == pytest.approx(2.436)
    assert len(samples) == 8
    gain, _ = bench.transistor_gain(str(tmp_path), 1.8, 400)
    assert gain == pytest.approx(1.218)


def test_transistor_gain_with_too_few_samples_fails(tmp_path):
    rows = [f" {k * 1e-9:.9e} 1.0 0.8 {1.8 if 1100 <= k < 1990 else 0.0}" for k in range(4001)]
    (tmp_path / "channel_wave.txt").write_text(" time v(outp) v(outn) v(sample)\n" + "\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError):
        bench.transistor_gain(str(tmp_path), 1.8, 200)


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


# run parameters and the decks that carry them

@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("2.5U", 2.5e-6), ("10meg", 1e7), ("1m", 1e-3),
                                         ("1.0", 1.0), ("8e-6", 8e-6), ("-3k", -3e3)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "2 u", "1.0.0", "2x", "nan", "{range}"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def write_header(folder, extra=""):
    header = folder / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.include /kit/models.spice\n"
                      ".option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.8\n.param vr=0.9\n" + extra)
    return str(header)


def test_header_parameters_in_order(tmp_path):
    lines, values = bench.header_parameters(write_header(tmp_path, ".param range=1.0\n.PARAM period=8u ibias=2.5u\n"))
    assert lines == [".param MC_MM_SWITCH=0", ".param vdd=1.8", ".param vr=0.9", ".param range=1.0",
                     ".PARAM period=8u ibias=2.5u"]
    assert values["range"] == "1.0"
    assert values["period"] == "8u"
    assert values["ibias"] == "2.5u"


def test_header_parameters_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.header_parameters(write_header(tmp_path, ".param range\n"))


def test_run_conditions_default():
    assert bench.run_conditions({}, {"vdd": "1.8"}) == {"range": 0.0, "period": 2e-6, "ibias": 10e-6}
    assert bench.run_conditions({"SIGNOFF_RANGE": ""}, {}) == {"range": 0.0, "period": 2e-6, "ibias": 10e-6}


def test_run_conditions_from_environment_and_header():
    environ = {"SIGNOFF_RANGE": "1.0", "SIGNOFF_PERIOD": "8u", "SIGNOFF_IBIAS": "2.5u"}
    values = {"range": "1", "period": "8e-6", "ibias": "2.5u"}
    assert bench.run_conditions(environ, values) == {"range": 1.0, "period": pytest.approx(8e-6),
                                                     "ibias": pytest.approx(2.5e-6)}


@pytest.mark.parametrize("environ, values", [
    ({"SIGNOFF_RANGE": "1.0"}, {}),
    ({}, {"range": "1.0"}),
    ({"SIGNOFF_RANGE": "1.0"}, {"range": "0"}),
    ({"SIGNOFF_RANGE": "0"}, {"range": "1.0"}),
    ({"SIGNOFF_PERIOD": "4u"}, {"period": "8u"}),
    ({"SIGNOFF_RANGE": "2"}, {"range": "2"}),
    ({"SIGNOFF_RANGE": "0.5"}, {"range": "0.5"}),
    ({"SIGNOFF_PERIOD": "1u"}, {"period": "1u"}),
    ({"SIGNOFF_PERIOD": "10u"}, {"period": "10u"}),
    ({"SIGNOFF_IBIAS": "0"}, {"ibias": "0"}),
    ({"SIGNOFF_IBIAS": "ten"}, {"ibias": "ten"}),
])
def test_run_conditions_refused(environ, values):
    with pytest.raises(bench.BenchError):
        bench.run_conditions(environ, values)


BODY = ("hosta-charge test deck\n.param period=2u ibias=10u range=0\nv1 a 0 {range}\n"
        ".control\nrun\n.endc\n.end\n")


def test_deck_text_puts_the_run_parameters_after_the_body():
    text = bench.deck_text(BODY, "/run/header.spice", "/run/cells.spice", [".param range=1.0", ".param vdd=1.8"])
    lines = text.splitlines()
    assert lines[:3] == ["hosta-charge test deck", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[-1] == ".end"
    assert lines[-3:-1] == [".param range=1.0", ".param vdd=1.8"]
    assert lines.index(".param range=1.0") > lines.index(".param period=2u ibias=10u range=0")
    assert lines.index(".param range=1.0") > lines.index(".endc")


def test_deck_text_without_end_fails():
    with pytest.raises(bench.BenchError):
        bench.deck_text(BODY.replace(".end\n", ""), "h", "n", [".param range=1.0"])
    with pytest.raises(bench.BenchError):
        bench.deck_text("title only", "h", "n", [])
