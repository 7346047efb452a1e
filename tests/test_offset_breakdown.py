"""Tests of the offset breakdown by mismatch group."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import offset_breakdown  # noqa: E402

DECK = """* run
.param mismatch_factor=1
.include cells.spice
.subckt charge_amplifier a b vss
xhold_xp a b vss tg_switch
xreset_p b a vss tg_switch
xcaps a b c2xp ref vss cap_array
.ends charge_amplifier
.subckt bench_fixture a b vss split=0
xdut a b vss charge_amplifier
xloadp a vss sky130_fd_pr__cap_mim_m3_1 w=22.21
+ l=22.21
.ends bench_fixture
xbench a b 0 bench_fixture split={stator_split}
.tran 1n 1u
.control
xnot_an_instance
.endc
.end
"""

CELLS = """.subckt tg_switch a b vss
x0 a b a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends tg_switch
.subckt cap_array vgp vgn c2xp ref vss
x0 vgp c2xp sky130_fd_pr__cap_mim_m3_1 l=7.53 w=7.53
x1 vgp ref sky130_fd_pr__cap_mim_m3_1 l=7.53 w=7.53
x2 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.53 w=7.53
.ends cap_array
"""


# Statistics

def test_statistic_of_a_known_set():
    mean, sigma, worst = offset_breakdown.statistic([1.0, 2.0, 3.0])
    assert (mean, sigma, worst) == pytest.approx((2.0, 1.0, 5.0))


def test_statistic_takes_the_worse_side_of_either_sign():
    assert offset_breakdown.statistic([-0.1, -0.3, -0.2])[2] == pytest.approx(0.5)
    assert offset_breakdown.statistic([0.1, 0.3, 0.2])[2] == pytest.approx(0.5)


def test_largest_group_in_either_order():
    narrow = ("narrow", "few devices", [0.0, 0.1, -0.1])
    wide = ("wide", "many devices", [0.0, 0.5, -0.5])
    assert offset_breakdown.largest([narrow, wide])[0] == "wide"
    assert offset_breakdown.largest([wide, narrow])[0] == "wide"


def test_residual_of_additive_groups():
    nominal = 0.05
    first = [0.2, -0.1, 0.3]
    second = [-0.4, 0.15, 0.0]
    whole = [a + b - nominal for a, b in zip(first, second)]
    assert offset_breakdown.residual(whole, [first, second], nominal) == pytest.approx(0.0, abs=1e-12)
    whole[0] += 0.3
    assert offset_breakdown.residual(whole, [first, second], nominal) == pytest.approx(0.3 / 3 ** 0.5)


def test_statistic_fails_on_too_few_or_bad_values():
    with pytest.raises(ValueError):
        offset_breakdown.statistic([0.1])
    with pytest.raises(ValueError):
        offset_breakdown.statistic([0.1, float("nan")])


# Netlist rewrite

def rewritten(group):
    rewrite = offset_breakdown.Rewrite(offset_breakdown.Netlist(DECK, CELLS), group)
    deck, cells = rewrite.texts()
    return rewrite, deck, cells


def test_group_of_instances_keeps_its_draws():
    rewrite, deck, cells = rewritten("hold_x")
    assert "xbench a b 0 bench_fixture__xbench split={stator_split}" in deck
    assert "xhold_xp a b vss tg_switch" in cells
    assert "xreset_p b a vss quiet_0" in cells
    assert "xcaps a b c2xp ref vss quiet_1" in cells
    assert "xloadp a vss quiet_2" in cells
    assert ".param mismatch_factor=0" in cells
    assert "xquiet p0 p1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21" in cells
    assert rewrite.paths["xbench.xdut.xhold_xp.x0"] == "xbench.xdut.xhold_xp.x0"
    assert rewrite.paths["xbench.xdut.xcaps.x1"] == "xbench.xdut.xcaps.xquiet.x1"
    assert "xnot_an_instance" in deck


def test_group_of_nets_copies_the_array():
    rewrite, _, cells = rewritten("c2x")
    assert "xcaps a b c2xp ref vss cap_array__xbench_xdut_xcaps" in cells
    assert "x0 vgp c2xp sky130_fd_pr__cap_mim_m3_1 l=7.53 w=7.53" in cells
    assert "x1 vgp ref quiet_1" in cells
    assert rewrite.paths["xbench.xdut.xcaps.x0"] == "xbench.xdut.xcaps.x0"
    assert rewrite.paths["xbench.xdut.xcaps.x2"] == "xbench.xdut.xcaps.x2.xquiet"


def test_rest_holds_what_no_group_holds():
    netlist = offset_breakdown.Netlist(DECK, CELLS)
    rest = [leaf[0] for leaf in netlist.leaves(netlist.top, "")
            if offset_breakdown.group_members("rest", leaf)]
    assert rest == ["xbench.xdut.xcaps.x2", "xbench.xloadp"]


def test_nominal_deck_turns_mismatch_off():
    assert ".param mismatch_factor=0" in offset_breakdown.nominal_deck(DECK)
    with pytest.raises(offset_breakdown.NetlistError):
        offset_breakdown.nominal_deck(DECK.replace("mismatch_factor=1", "other=1"))


@pytest.mark.parametrize("deck, cells", [
    (DECK, CELLS.replace(".ends cap_array\n", "")),
    (DECK, CELLS.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5")),
    (DECK, CELLS.replace("tg_switch", "no_switch")),
    (DECK.replace("xbench a b 0", "* xbench a b 0"), CELLS),
    (DECK, CELLS.replace("w=4 l=0.15", "w = 4")),
])
def test_garbled_netlist_fails(deck, cells):
    with pytest.raises(offset_breakdown.NetlistError):
        offset_breakdown.Rewrite(offset_breakdown.Netlist(deck, cells), "hold_x")


# Inputs

def test_offset_figure_is_read_once():
    assert offset_breakdown.offset_figure("offset: 1 mV\noffset_ff = -0.25\n", "x") == -0.25
    for text in ("offset: 1 mV\n", "offset_ff = nan\n", "offset_ff = 0.1\noffset_ff = 0.2\n"):
        with pytest.raises(RuntimeError):
            offset_breakdown.offset_figure(text, "x")


def test_missing_sample_fails(tmp_path):
    bench = tmp_path / "offset"
    for k in range(1, offset_breakdown.SAMPLES + 1):
        (bench / f"tt_temp_-40.0_sample_{k}").mkdir(parents=True)
    folders, temperature = offset_breakdown.sample_folders(str(tmp_path))
    assert len(folders) == offset_breakdown.SAMPLES and temperature == -40.0
    (bench / "tt_temp_-40.0_sample_7").rmdir()
    with pytest.raises(RuntimeError):
        offset_breakdown.sample_folders(str(tmp_path))


def test_decks_must_differ_in_the_seed_alone():
    first = DECK.replace(".param", ".option seed=1\n.param", 1)
    assert offset_breakdown.same_netlist(first, first.replace("seed=1", "seed=17"))
    assert not offset_breakdown.same_netlist(first, first.replace("w=22.21", "w=22.2"))
