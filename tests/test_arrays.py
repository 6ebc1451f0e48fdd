import pytest

from odelta.layout.arrays import PatternError, centroids, check_centroids, parse_pattern, slots_with_dummy_ring

MEMBERS = ["A", "B"]


@pytest.mark.parametrize("pattern", ["ABBA/BAAB", "BAAB/ABBA", "AB/BA", "ABBA"])
def test_matched_pattern_and_mirror_pass(pattern):
    rows = parse_pattern(pattern, MEMBERS)
    points = check_centroids(rows)
    assert points["A"] == pytest.approx(points["B"])


@pytest.mark.parametrize("pattern", ["AABB", "BBAA", "AABB/AABB", "BBAA/BBAA"])
def test_unmatched_pattern_refused_in_both_orders(pattern):
    rows = parse_pattern(pattern, MEMBERS)
    with pytest.raises(PatternError, match="member A .*B"):
        check_centroids(rows)


def test_offset_of_one_row_is_refused():
    rows = parse_pattern("AB/AB/BA", MEMBERS)
    with pytest.raises(PatternError):
        check_centroids(rows, pitch_x=9.0, pitch_y=9.0)


# AB/AB/BA puts each member a sixth of the column pitch off the centre
@pytest.mark.parametrize("offset_um", [0.0049, 0.0045])
def test_offset_just_inside_grid_step_passes(offset_um):
    rows = parse_pattern("AB/AB/BA", MEMBERS)
    check_centroids(rows, pitch_x=6 * offset_um, pitch_y=9.0)


@pytest.mark.parametrize("offset_um", [0.0051, 0.0060])
def test_offset_just_past_grid_step_fails(offset_um):
    rows = parse_pattern("AB/AB/BA", MEMBERS)
    with pytest.raises(PatternError, match="member A"):
        check_centroids(rows, pitch_x=6 * offset_um, pitch_y=9.0)


def test_offset_is_a_sixth_of_the_pitch():
    points = centroids(parse_pattern("AB/AB/BA", MEMBERS), pitch_x=9.0)
    assert points["A"][0] == pytest.approx(0.5 * 9.0 - 9.0 / 6, abs=1e-12)
    assert points["B"][0] == pytest.approx(0.5 * 9.0 + 9.0 / 6, abs=1e-12)


@pytest.mark.parametrize("pattern, message", [
    ("ABCA/BAAB", "unknown member 'C'"),
    ("ABBA/BAA", "ragged"),
    ("", "empty"),
    ("/", "empty"),
    ([], "empty"),
    (None, "no pattern"),
    ("AAAA", "member B has no unit"),
])
def test_garbled_pattern_fails(pattern, message):
    with pytest.raises(PatternError, match=message):
        parse_pattern(pattern, MEMBERS)


def test_dummy_ring_is_complete():
    rows = parse_pattern("ABBA/BAAB", MEMBERS)
    slots = slots_with_dummy_ring(rows)
    assert len(slots) == 4 * 6
    dummies = [slot for slot in slots if slot.dummy]
    assert len(dummies) == 4 * 6 - 8
    for slot in slots:
        edge = slot.row in (0, 3) or slot.column in (0, 5)
        assert slot.dummy == edge
