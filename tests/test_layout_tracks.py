import pytest

from safnir.layout import tech as t
from safnir.layout.primitives import LayoutError
from safnir.layout.tracks import Column, pack, pieces_of, place_straps, route

SUPPLIES = ("vdd", "vss")
WIDE = {"n": 10, "p": 10}


# PIECES
def test_pieces_at_the_split_gap_stay_one():
    pieces = pieces_of({("a", "n"): [9000, 0]}, split_gap=9000)
    assert list(pieces) == [("a", "n", 0)]


def test_pieces_split_just_past_the_gap():
    pieces = pieces_of({("a", "n"): [9005, 0, 20000]}, split_gap=9000)
    assert pieces == {("a", "n", 0): [0], ("a", "n", 1): [9005], ("a", "n", 2): [20000]}


# PACKING
def test_spans_that_keep_the_gap_share_a_level():
    end = 1000 + t.TRACK_END + t.TRACK_GAP + t.TRACK_END
    spans = {"a": (0, 1000), "b": (end, end + 500)}
    assert pack(spans, spans, {"a": [], "b": []}) == {"a": 0, "b": 0}


def test_spans_one_step_closer_take_two_levels():
    end = 1000 + t.TRACK_END + t.TRACK_GAP + t.TRACK_END - t.GRID
    for first, second in (("a", "b"), ("b", "a")):
        spans = {first: (0, 1000), second: (end, end + 500)}
        assert pack(spans, spans, {first: [], second: []}) == {first: 0, second: 1}


def test_vias_on_neighbouring_levels_keep_the_stagger():
    spans = {"a": (0, 2000), "b": (0, 2000), "c": (0, 2000)}
    vias = {"a": [1000], "b": [1000 + t.VIA_STAGGER], "c": [1000 + t.VIA_STAGGER - t.GRID]}
    levels = pack(spans, spans, vias)
    assert levels["a"] == 0
    assert levels["b"] == 1
    # c is too near b's via on level 1 and a's on level 0, so it waits a level past b
    assert levels["c"] == 3


# STRAPS
def test_straps_keep_their_pitch_and_the_cell_edge():
    wanted = [(f"n{k}", (), 0, 3000, False, False) for k in range(8)]
    straps = place_straps(wanted, 3000)
    xs = sorted(strap.x for strap in straps)
    assert xs[0] >= t.STRAP_EDGE
    assert all(b - a >= t.STRAP_PITCH for a, b in zip(xs, xs[1:]))


def test_strap_goes_to_the_middle_of_the_overlap():
    straps = place_straps([("a", (), 2000, 4000, False, False)], 10000)
    assert [strap.x for strap in straps] == [3000]


# ROUTES
def columns(*items):
    return [Column(x, net, row, kind, 420 if kind == "sd" else 0) for x, net, row, kind in items]


def test_net_in_both_rows_gets_one_strap():
    routing = route(columns((1000, "y", "n", "sd"), (1000, "y", "p", "sd"), (2000, "y", "n", "gate")),
                    ["y"], SUPPLIES, 5000, WIDE)
    assert [(strap.net, strap.pieces) for strap in routing.straps] == [("y", (("y", "n", 0), ("y", "p", 0)))]
    assert routing.lines == {}


def test_net_of_three_pieces_gets_a_met4_line():
    far = 1000 + 2 * 9005
    routing = route(columns((1000, "y", "n", "sd"), (far, "y", "n", "sd"), (1000, "y", "p", "sd")),
                    ["y"], SUPPLIES, far + 2000, WIDE)
    assert len(routing.straps) == 3
    assert all(strap.line for strap in routing.straps)
    assert set(routing.lines) == {"y"}


def test_lone_inner_column_is_local():
    items = columns((1000, "m", "n", "sd"), (2000, "y", "n", "sd"), (2000, "y", "p", "sd"))
    routing = route(items, ["y"], SUPPLIES, 5000, WIDE)
    assert items[0].kind == "local"
    assert ("m", "n", 0) not in routing.tracks


def test_through_net_without_a_device_refused():
    with pytest.raises(LayoutError, match="clk runs through"):
        route(columns((1000, "y", "n", "sd"), (1000, "y", "p", "sd")), ["y"], SUPPLIES, 5000, WIDE,
              through=("clk",))
