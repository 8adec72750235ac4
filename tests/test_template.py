import pytest

from wolmark import template as tp


def test_row_height_is_whole_tracks():
    assert tp.check_height(tp.ROW_HEIGHT) == tp.ROW_TRACKS
    assert tp.ROWS.height == 10.50


@pytest.mark.parametrize("height", [10.505, 10.495, 10.29, 0.0, -0.42])
def test_height_off_the_track_grid_is_rejected(height):
    with pytest.raises(ValueError):
        tp.check_height(height)
    with pytest.raises(ValueError):
        tp.Rows(height)


def test_other_whole_track_heights_are_accepted():
    assert tp.check_height(10.92) == 26
    assert tp.Rows(10.92).height == 10.92


@pytest.mark.parametrize("width, sites", [(0.48, 1), (3.84, 8)])
def test_width_in_sites(width, sites):
    assert tp.check_width(width) == sites


@pytest.mark.parametrize("width", [3.845, 3.835, 0.0])
def test_width_off_the_site_grid_is_rejected(width):
    with pytest.raises(ValueError):
        tp.check_width(width)


def test_row_stack_adds_up():
    rows = tp.ROWS
    half = tp.RING_WIDTH / 2
    assert rows.n_active_bottom == pytest.approx(half + tp.RING_GATE_END_GAP)
    assert rows.ptap_inner_bottom - rows.n_active_top == pytest.approx(tp.RING_GATE_END_GAP)
    assert rows.ntap_inner_bottom - rows.ptap_inner_top == pytest.approx(tp.RING_TO_RING)
    assert rows.p_active_bottom - rows.ntap_inner_top == pytest.approx(tp.RING_GATE_END_GAP)
    assert rows.height - half - rows.p_active_top == pytest.approx(tp.RING_GATE_END_GAP)
    assert rows.p_active_top - rows.p_active_bottom == pytest.approx(rows.n_active_top - rows.n_active_bottom)


def test_nwell_edge_meets_both_tap_rules():
    rows = tp.ROWS
    assert rows.ntap_inner_bottom - rows.nwell_bottom >= tp.NWELL_OVER_TAP
    assert rows.nwell_bottom - rows.ptap_inner_top >= tp.NWELL_OVER_TAP


def test_numbers_sit_on_the_grid():
    rows = tp.ROWS
    for name in ("n_active_top", "ptap_inner_bottom", "ntap_inner_top", "p_active_bottom", "nwell_bottom"):
        value = getattr(rows, name)
        assert tp.on_grid(value) == pytest.approx(value), name
