import ast
from pathlib import Path

import pytest

from alcentro.placement import Device, PlacementError, Resistor, check, centroids, joints, mirror_problems, parse

ROOT = Path(__file__).resolve().parents[1]

PAIR = {
    "A": Device("mid_p", "in_p", "tail", "tail", fingers=2),
    "B": Device("mid_n", "in_n", "tail", "tail", fingers=2),
    "X": Device("tail", "tail", "tail", "tail", dummy=True),
}

LOADS = {
    "A": Device("mid_p", "cm_control", "vss", "vss"),
    "B": Device("mid_n", "cm_control", "vss", "vss"),
    "X": Device("vss", "vss", "vss", "vss", dummy=True),
}

ZEROS = {
    "A": Resistor("mid_p", "zero_p", "vss", units=2),
    "B": Resistor("mid_n", "zero_n", "vss", units=2),
    "X": Resistor("vss", "vss", "vss", dummy=True),
}

UNITS = {
    "A": Device("d_a", "g_a", "s", "b"),
    "B": Device("d_b", "g_b", "s", "b"),
}


def test_common_centroid_pair_is_accepted():
    rows = ["XABBAX", "XBAABX"]
    assert check(rows, PAIR) == []
    centres = centroids(parse(rows, PAIR))
    assert centres["A"] == pytest.approx((5.0, 0.5))
    assert centres["B"] == pytest.approx((5.0, 0.5))
    assert "X" not in centres


def test_abba_over_baab_coincides():
    rows = ["ABBA", "BAAB"]
    centres = centroids(parse(rows, UNITS))
    assert centres["A"] == centres["B"] == pytest.approx((2.0, 0.5))


def test_aabb_over_aabb_does_not_coincide():
    rows = ["AABB", "AABB"]
    centres = centroids(parse(rows, UNITS))
    assert centres["A"] == pytest.approx((1.0, 0.5))
    assert centres["B"] == pytest.approx((3.0, 0.5))
    problems = check(rows, UNITS)
    assert len(problems) >= 1
    assert any("centroids of A" in problem for problem in problems)


def test_vertical_offset_is_reported():
    rows = ["ABBA", "ABBA"]
    assert centroids(parse(rows, UNITS))["A"][1] == pytest.approx(0.5)
    lopsided = ["AAAB", "BBBA"]
    centres = centroids(parse(lopsided, UNITS))
    assert centres["A"][1] == pytest.approx(0.25)
    assert centres["B"][1] == pytest.approx(0.75)
    assert any("do not coincide" in problem for problem in check(lopsided, UNITS))


def test_finger_orientation_follows_case():
    row = parse(["Ab"], UNITS)[0]
    first, second = row.fingers
    assert (first.left_net, first.right_net) == ("s", "d_a")
    assert (second.left_net, second.right_net) == ("d_b", "s")


def test_unit_fingers_alternate():
    row = parse(["XA"], PAIR)[0]
    nets = [region.nets for region in row.regions]
    assert nets == [("tail",), ("tail", "tail"), ("mid_p", "mid_p"), ("tail",)]


def test_joint_between_nets_is_reported():
    problems = check(["XaBbA|X"], LOADS)
    assert problems == ["row 0, x 1: drain of X (vss) meets drain of A (mid_p)"]


def test_loads_with_breaks_are_accepted():
    rows = ["X|aBbA|X"]
    assert check(rows, LOADS) == []
    centres = centroids(parse(rows, LOADS))
    assert centres["A"] == pytest.approx(centres["B"])


def test_joint_is_reported_in_either_order():
    left = check(["Ab"], UNITS, matched=())
    right = check(["Ba"], UNITS, matched=())
    assert left == ["row 0, x 1: drain of A (d_a) meets drain of B (d_b)"]
    assert right == ["row 0, x 1: drain of B (d_b) meets drain of A (d_a)"]
    assert check(["aB"], UNITS, matched=()) == []
    assert check(["bA"], UNITS, matched=()) == []


def test_drain_joint_between_two_devices():
    problems = check(["aBAb"], UNITS, matched=())
    assert problems == ["row 0, x 2: drain of B (d_b) meets source of A (s)",
                        "row 0, x 3: drain of A (d_a) meets drain of B (d_b)"]


def test_joints_count_every_shared_region():
    parsed = parse(["XABBAX", "XBAABX"], PAIR)
    found = joints(parsed)
    assert len(found) == 2 * 9
    assert all(not joint.nets_differ for joint in found)


def test_body_joint_is_reported():
    devices = dict(UNITS, C=Device("s", "g_c", "d_c", "other"))
    problems = check(["AC"], devices, matched=())
    assert any("body" in problem for problem in problems)


@pytest.mark.parametrize("rows, message", [
    (["ABQA"], "no Q"),
    (["ABBA", "BAA"], "unequal length"),
    (["ABBA", ""], "empty"),
    ([], "no rows"),
    (["AB-A"], "neither a letter"),
    (["|AB"], "starts or ends"),
    (["A||B"], "two breaks"),
    ("ABBA", "list of row strings"),
])
def test_garbled_placement_fails(rows, message):
    with pytest.raises(PlacementError, match=message):
        check(rows, UNITS)


def test_bad_net_map_fails():
    with pytest.raises(PlacementError):
        check(["AB"], {"A": ("d", "g", "s", "b")})
    with pytest.raises(PlacementError):
        Device("d", "g", "s", "b", fingers=0)
    with pytest.raises(PlacementError, match="dummy"):
        Device("d", "g", "s", "b", dummy=True)
    with pytest.raises(PlacementError, match="not in the net map"):
        check(["AB"], UNITS, matched=(("A", "C"),))


def _patched_rows(patch, name):
    added = [line[1:] for line in patch.read_text().splitlines()
             if line.startswith("+") and not line.startswith("+++") and line[1:].startswith(name + " = ")]
    assert len(added) == 1, f"{patch} changes {name} {len(added)} times"
    return ast.literal_eval(added[0].split("=", 1)[1].strip())


def test_planted_load_joint_is_reported():
    from layout import alcentro_stage1 as layout

    rows = _patched_rows(ROOT / "tests" / "faults" / "load_joint.patch", "LOAD_ROWS")
    assert rows != layout.LOAD_ROWS
    assert check(layout.LOAD_ROWS, layout.LOADS) == []
    assert check(rows, layout.LOADS) == ["row 0, x 3: drain of A (mid_p) meets source of B (vss)"]


def test_drawn_placements_are_accepted():
    from layout import alcentro_stage1 as layout

    assert layout.placement_problems() == []


def test_layout_refuses_a_rejected_placement(tmp_path, monkeypatch, capsys):
    from layout import alcentro_stage1 as layout

    rows = _patched_rows(ROOT / "tests" / "faults" / "load_joint.patch", "LOAD_ROWS")
    monkeypatch.setattr(layout, "LOAD_ROWS", rows)
    output = tmp_path / "stage1.gds"
    assert layout.main([str(output)]) == 1
    assert not output.exists()
    assert "loads: row 0, x 3" in capsys.readouterr().err


# resistor rows
def test_interdigitated_resistors_are_accepted():
    rows = ["XABbaX"]
    assert check(rows, ZEROS) == []
    centres = centroids(parse(rows, ZEROS))
    assert centres["A"] == centres["B"] == pytest.approx((3.0, 0.0))
    assert "X" not in centres


def test_lopsided_resistors_are_rejected():
    problems = check(["XAaBbX"], ZEROS)
    assert problems == ["centroids of A (2, 0) and B (4, 0) do not coincide"]


def test_segments_chain_in_string_order():
    segments = parse(["XABbaX"], ZEROS)[0].segments
    nets = [(segment.letter, segment.order, segment.top_net, segment.bottom_net) for segment in segments]
    assert nets == [("X", 0, "vss", "vss"), ("A", 0, "mid_p", "A.1"), ("B", 0, "mid_n", "B.1"),
                    ("B", 1, "zero_n", "B.1"), ("A", 1, "zero_p", "A.1"), ("X", 1, "vss", "vss")]


def test_single_segment_orientation_follows_case():
    devices = {"R": Resistor("in", "out", "vss")}
    assert parse(["R"], devices)[0].segments[0].top_net == "in"
    assert parse(["r"], devices)[0].segments[0].top_net == "out"


@pytest.mark.parametrize("rows, message", [
    (["XABbX"], "A has 1 segments placed for 2 units"),
    (["XABbaaX"], "A has 3 segments placed for 2 units"),
    (["XAaX"], "B has 0 segments placed for 2 units"),
])
def test_wrong_segment_count_is_reported(rows, message):
    assert any(message in problem for problem in check(rows, ZEROS, matched=()))


def test_segments_facing_the_same_way_are_reported():
    problems = check(["XABBaX"], ZEROS)
    assert problems == ["resistor B: segments 1 and 2 face the same way, so the join between them crosses the row"]


def test_resistor_body_joint_is_reported():
    devices = dict(ZEROS, W=Resistor("vdd", "vdd", "vdd", dummy=True))
    problems = check(["WABbaX"], devices)
    assert problems == ["row 0, x 1: body of W (vdd) meets body of A (vss)"]


def test_dummy_resistor_with_two_nets_is_refused():
    with pytest.raises(PlacementError, match="one net"):
        Resistor("vss", "out_p", "vss", dummy=True)
    with pytest.raises(PlacementError, match="dummy"):
        Resistor("vss", "vss", "vss")


@pytest.mark.parametrize("arguments", [("a", "", "vss"), ("a", "b", "vss", 0), ("a", "b", "vss", 1.5),
                                       ("a", "b", "vss", True), (None, "b", "vss")])
def test_bad_resistor_fails(arguments):
    with pytest.raises(PlacementError):
        Resistor(*arguments)


@pytest.mark.parametrize("rows, message", [
    (["XAB|baX"], "takes no break"),
    (["XABbaX", "XABba"], "unequal length"),
    (["XAB-aX"], "neither a letter"),
    (["XABQaX"], "no Q"),
    (["XABbaM"], "mixes MOS devices and resistors"),
    (["XABbaX", "MMMMMM"], "mixes rows"),
    ("XABbaX", "list of row strings"),
])
def test_garbled_resistor_placement_fails(rows, message):
    devices = dict(ZEROS, M=Device("d", "g", "s", "b"))
    with pytest.raises(PlacementError, match=message):
        check(rows, devices)


def test_drawn_miller_placement_is_accepted():
    from layout import alcentro_miller as layout

    assert layout.placement_problems() == []


def test_miller_layout_refuses_a_rejected_placement(tmp_path, monkeypatch, capsys):
    from layout import alcentro_miller as layout

    monkeypatch.setattr(layout, "ZERO_ROW", "XaaX")
    output = tmp_path / "miller.gds"
    assert layout.main([str(output)]) == 1
    assert not output.exists()
    assert "rz: resistor A has 2 segments placed for 1 units" in capsys.readouterr().err


def test_resistor_row_tracks_must_name_the_head_nets():
    from layout.units import ResistorRow

    row = ResistorRow("XABbaX", ZEROS, 2000, 5000, "vss", top_buses=[("mid_p", "mid_n"), "zero_n", "zero_p"])
    assert row.top_levels == [("mid_p", "mid_n"), ("zero_n",), ("zero_p",)]
    assert row.top_buses == ["mid_p", "mid_n", "zero_n", "zero_p"]
    assert row.bottom_buses == ["A.1", "B.1"]
    with pytest.raises(ValueError, match="do not name exactly"):
        ResistorRow("XABbaX", ZEROS, 2000, 5000, "vss", top_buses=["mid_p", "zero_n", "zero_p"])


LEGS = {
    "A": Device("sig_p", "gate0", "ch0_p", "vss", fingers=2),
    "B": Device("sig_p", "gate1", "ch1_p", "vss", fingers=2),
    "J": Device("sig_n", "gate0", "ch0_n", "vss", fingers=2),
    "K": Device("sig_n", "gate1", "ch1_n", "vss", fingers=2),
    "C": Device("sig_n", "gate1", "ch1_p", "vss", fingers=2),
}
LEG_SWAP = {"sig_p": "sig_n", "ch0_p": "ch0_n", "ch1_p": "ch1_n"}


def test_mirrored_legs_are_accepted():
    assert mirror_problems(["ab", "jk"], LEGS, LEG_SWAP) == []
    assert mirror_problems(["jk", "ab"], LEGS, LEG_SWAP) == []


def test_crossed_legs_are_reported():
    assert mirror_problems(["ab", "kj"], LEGS, LEG_SWAP) == [
        "slot 0: gate gate0 of A faces gate gate1 of K",
        "slot 0: source of K is ch1_n, the mirror of A's is ch0_n",
        "slot 2: gate gate1 of B faces gate gate0 of J",
        "slot 2: source of J is ch0_n, the mirror of B's is ch1_n"]


def test_one_net_left_unmirrored_is_reported():
    assert mirror_problems(["ab", "jc"], LEGS, LEG_SWAP) == ["slot 2: source of C is ch1_p, the mirror of B's is ch1_n"]


def test_opposite_orientation_is_reported():
    assert mirror_problems(["ab", "jK"], LEGS, LEG_SWAP) == ["slot 2: B and K face opposite ways"]


def test_mirror_needs_two_rows():
    with pytest.raises(PlacementError, match="two rows, not 3"):
        mirror_problems(["ab", "jk", "ab"], LEGS, LEG_SWAP)
