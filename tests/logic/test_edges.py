import pytest

from tests.logic import corners, edges

PERIOD = 22222


def test_offsets_known_answer_and_sign():
    ref = [PERIOD * k for k in range(1, 6)]
    late = [edge + 300 for edge in ref]
    early = [edge - 700 for edge in ref]
    assert edges.nearest_offsets(ref, late, 0, 10 * PERIOD) == [300] * 5
    assert edges.nearest_offsets(ref, early, 0, 10 * PERIOD) == [-700] * 5


def test_offsets_take_the_nearest_fb_edge_on_either_side():
    ref = [10_000]
    assert edges.nearest_offsets(ref, [9_000, 10_400], 0, 20_000) == [400]
    assert edges.nearest_offsets(ref, [9_700, 10_400], 0, 20_000) == [-300]


def test_offsets_keep_only_the_window_and_mark_missing_fb():
    ref = [PERIOD * k for k in range(1, 6)]
    assert len(edges.nearest_offsets(ref, ref, 2 * PERIOD, 4 * PERIOD)) == 3
    assert edges.nearest_offsets(ref, [], 0, 10 * PERIOD) == [None] * 5


def test_worst_offset_in_both_orders_keeps_its_sign():
    assert edges.worst_offset([100, -900, 500]) == -900
    assert edges.worst_offset([500, -900, 100]) == -900
    assert edges.worst_offset([-100, 900, -500]) == 900


def test_worst_offset_rejects_missing_input():
    with pytest.raises(ValueError):
        edges.worst_offset([])
    with pytest.raises(ValueError):
        edges.worst_offset([100, None])


def test_count_between_is_half_open():
    assert edges.count_between([0, 10, 20, 30], 10, 30) == 2


def test_band_step_case_places_the_target():
    params = corners.corner_params("tt")[0]
    for fraction in (0.1, 0.9):
        moved, band = corners.band_step_case(params, fraction, 1.2)
        upper, lower = corners.preset_hz(moved, band), corners.preset_hz(moved, band + 1)
        assert (upper - corners.TARGET_HZ) / (upper - lower) == pytest.approx(fraction, abs=1e-6)
        nearer = band if fraction < 0.5 else band + 1
        assert corners.expected_bands(moved) == {nearer}


def test_band_step_case_scales_the_gain_about_the_preset():
    params = corners.corner_params("tt")[0]
    steep, band = corners.band_step_case(params, 0.5, 1.2)
    shallow, _ = corners.band_step_case(params, 0.5, 0.8)
    span = [model.bands[band][1][-1] - model.bands[band][1][0] for model in (steep, shallow)]
    assert span[0] / span[1] == pytest.approx(1.5, rel=1e-6)


def test_lowest_band_floor():
    moved = corners.lowest_band_floor(corners.corner_params("tt")[0], 130.6, 1.445e9)
    assert min(moved.bands[7][1]) == pytest.approx(1.445e9)
    # The floor can clip a tuning point next to the preset, which moves the preset count a little
    assert corners.preset_hz(moved, 7) / (corners.TARGET_HZ / 128) == pytest.approx(130.6, abs=0.1)
