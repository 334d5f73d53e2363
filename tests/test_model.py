import dataclasses
import json
import math

import numpy
import pytest

from sampling_clock import model

KVCO = 80e6
ICP = 500e-6
R = 10e3
C1 = 45e-12


def linear_params(icp=ICP, r=R, c1=C1, c2=1.8e-12, overlap=0.0, divider_delay=0.0, kvco=KVCO):
    """Straight tuning curves with band 3 at exactly 1.44 GHz at the 0.9 V preset, and no pump limits."""
    vctrl = [-10.0, 10.0]
    bands = [[vctrl, [1.44e9 + 60e6 * (3 - band) + kvco * (v - 0.9) for v in vctrl]] for band in range(8)]
    return model.Params(icp_up_a=icp, icp_dn_a=icp, r_ohm=r, c1_f=c1, c2_f=c2, bands=bands,
                        reset_overlap_s=overlap, divider_delay_s=divider_delay, vctrl_min_v=-10.0, vctrl_max_v=10.0)


def type_two(icp, r, c1, kvco, n, delay):
    """Unity-gain frequency and margin of Icp K (1 + sRC1) / (N C1 s^2) with a pure delay."""
    a = icp * kvco / (n * c1)
    x = (a ** 2 * r ** 2 * c1 ** 2 + math.sqrt(a ** 4 * r ** 4 * c1 ** 4 + 4 * a ** 2)) / 2
    omega = math.sqrt(x)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r * c1) - omega * delay)


# SMALL-SIGNAL LOOP
def test_type_two_loop_matches_closed_form():
    params = linear_params(c2=1e-18)
    unity, margin = model.loop_figures(params)
    expected_unity, expected_margin = type_two(ICP, R, C1, KVCO, 32, 1 / (2 * 45e6))
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_plan_values_give_the_planned_loop():
    unity, margin = model.loop_figures(linear_params())
    assert unity == pytest.approx(1.9e6, rel=0.05)
    assert margin == pytest.approx(60, abs=1)


def test_pump_current_scales_the_bandwidth():
    single, _ = model.loop_figures(linear_params())
    double, _ = model.loop_figures(linear_params(icp=2 * ICP))
    assert 1.6 < double / single < 2.1


def test_short_resistor_loses_the_margin():
    _, margin = model.loop_figures(linear_params(r=R / 10))
    assert margin < 30


def test_divider_delay_costs_margin():
    _, without = model.loop_figures(linear_params())
    _, with_delay = model.loop_figures(linear_params(divider_delay=2e-9))
    assert without - with_delay == pytest.approx(360 * 1.86e6 * 2e-9, abs=0.3)


# PHASE STEP
def test_phase_step_settles_as_the_second_order_loop():
    r = 4e3
    params = linear_params(r=r, c2=4.5e-15)
    errors = model.step_response(params, 300)
    period = 1 / params.ref_hz
    omega_n = math.sqrt(ICP * KVCO / (32 * (C1 + params.c2_f)))
    zeta = r * C1 * omega_n / 2
    damped = omega_n * math.sqrt(1 - zeta ** 2) if zeta < 1 else None
    assert zeta < 1
    time = period * numpy.arange(len(errors))
    expected = 1e-9 * numpy.exp(-zeta * omega_n * time) * (numpy.cos(damped * time) - zeta / math.sqrt(1 - zeta ** 2) * numpy.sin(damped * time))

    # The first UP pulse already moves the VCO through R, so the first error ends short of the step
    assert errors[0] == pytest.approx(1e-9 / (1 + KVCO * ICP * r / 1.44e9), rel=0.01)
    assert numpy.max(numpy.abs(errors - expected)) < 0.15e-9
    assert abs(errors[-1]) < 1e-12


def test_frequency_offset_shows_in_the_first_error():
    params = linear_params(icp=1e-12)
    params.bands[3][1] = [value + 4.5e6 for value in params.bands[3][1]]
    errors = model.step_response(params, 3)
    expected = 1e-9 + 32 / 1.4445e9 - 1 / 45e6
    assert errors[0] == pytest.approx(expected, abs=1e-13)


class SwappedPump(model.Pll):
    def pump_current(self, vctrl):
        return -super().pump_current(vctrl)


def test_swapped_pump_does_not_lock():
    params = linear_params()
    good = model.step_response(params, 300)
    swapped = model.step_response(params, 300, pll_class=SwappedPump)
    assert numpy.max(numpy.abs(good[-20:])) < 5e-12
    assert numpy.max(numpy.abs(swapped[-20:])) > 100e-12


def test_pump_mismatch_leaves_a_static_offset_of_the_right_sign():
    params = dataclasses.replace(linear_params(overlap=400e-12), icp_dn_a=0.9 * ICP)
    errors = model.step_response(params, 400)
    # the overlap leaves net UP charge, so fb must lead and a DN pulse of its own must cancel it
    assert errors[-1] == pytest.approx(-400e-12 * 0.1 * ICP / (0.9 * ICP), rel=0.05)


# RING AND DIVIDER
def test_ring_free_runs_at_its_trim_with_the_vco_off():
    params = linear_params()
    pll = model.Pll(params)
    pll.trim = 5
    edges = pll.advance(2e-6)
    spacing = numpy.diff(edges)
    assert numpy.mean(spacing) == pytest.approx(16 / params.ring_hz[5], rel=1e-9)


def test_ring_follows_the_vco_inside_the_lock_range_and_slips_outside():
    params = linear_params()
    pll = model.Pll(params)
    assert pll.ring_hz(1.44e9) == pytest.approx(0.72e9)
    low, high = pll.lock_range_hz()
    above = float(pll.ring_hz(high + 200e6))
    assert params.ring_hz[pll.trim] < above < (high + 200e6) / 2
    below = float(pll.ring_hz(low - 200e6))
    assert (low - 200e6) / 2 < below < params.ring_hz[pll.trim]


def test_vco_starts_after_its_start_time():
    params = linear_params()
    pll = model.Pll(params)
    pll.band, pll.trim, pll.vco_en = 7, 2, True
    free = 16 / params.ring_hz[2]
    early = numpy.diff(pll.advance(0.8 * params.vco_start_s))
    pll.advance(params.vco_start_s + 0.1e-6)
    late = numpy.diff(pll.advance(params.vco_start_s + 1e-6))
    assert numpy.mean(early) == pytest.approx(free, rel=1e-9)
    assert numpy.mean(late) == pytest.approx(32 / float(params.vco_hz(0.9, 7)), rel=1e-9)


def test_vco_start_drift_decays_from_its_start_time():
    params = linear_params()
    params.vco_settle_hz, params.vco_settle_s = 14.4e6, 1e-6
    pll = model.Pll(params)
    pll.band, pll.vco_en = 3, True
    pll.advance(params.vco_start_s)
    early = numpy.diff(pll.advance(params.vco_start_s + 0.2e-6))
    pll.advance(params.vco_start_s + 10e-6)
    late = numpy.diff(pll.advance(params.vco_start_s + 10.2e-6))
    assert 32 / numpy.mean(early) == pytest.approx(1.44e9 + 14.4e6 * math.exp(-0.1), rel=2e-4)
    assert 32 / numpy.mean(late) == pytest.approx(1.44e9, rel=1e-6)


def test_advance_rejects_edges_outside_its_interval():
    pll = model.Pll(linear_params())
    pll.advance(1e-6)
    with pytest.raises(ValueError):
        pll.advance(2e-6, [0.5e-6])
    with pytest.raises(ValueError):
        pll.advance(0.5e-6)


# PARAMETER FILES
def test_params_round_trip(tmp_path):
    params = linear_params()
    params.supply = {"vco_hz_per_v": -12.6e6}
    params.to_json(tmp_path / "params.json")
    assert model.Params.from_json(tmp_path / "params.json") == params


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{\"corner\": \"tt\", \"r_ohm\": ")
    with pytest.raises(json.JSONDecodeError):
        model.Params.from_json(path)
    with pytest.raises(FileNotFoundError):
        model.Params.from_json(tmp_path / "missing.json")


def test_short_or_unknown_params_fail(tmp_path):
    data = dataclasses.asdict(linear_params())
    data["bands"] = data["bands"][:7]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.Params.from_json(tmp_path / "short.json")
    data = dataclasses.asdict(linear_params())
    data["kvco"] = 80e6
    (tmp_path / "unknown.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.Params.from_json(tmp_path / "unknown.json")


# COLD START
def test_cold_start_calibrates_and_locks_within_the_sequence():
    start = model.cold_start(linear_params())
    assert start["trim"] in (7, 8)
    assert start["band"] == 3
    sequence = (180 + 4 * 140 + 64 + 4 * 140 + 140) / 45e6
    assert sequence < start["lock_time_s"] < sequence + 4e-6
    assert start["locked_s"] is not None and start["locked_s"] >= start["lock_time_s"]


def test_cold_start_fails_when_no_band_reaches_the_target():
    params = linear_params()
    params.bands = [[vctrl, [value + 0.5e9 for value in frequency]] for vctrl, frequency in params.bands]
    params.vctrl_min_v, params.vctrl_max_v = 0.4, 1.4
    with pytest.raises(ValueError):
        model.cold_start(params)


# SUPPLY RIPPLE
def ripple_params(worst_edge, worst_ps):
    params = linear_params()
    edges = {name: 1.0 for name in model.OUTPUT_EDGES}
    edges[worst_edge] = worst_ps
    params.supply = {"vco_pushing_mhz_per_v": 10.0, "edge_pp_ps": edges}
    return params


def test_supply_dj_adds_the_vco_term_to_the_worst_edge():
    params = ripple_params("clk90_fall", 2.0)
    response = abs(1 / (1 + model.open_loop_gain(params, 10e6)))
    vco_ps = 2 * 10e6 * 9e-3 / (2 * math.pi * 10e6 * 1.44e9) * response * 1e12
    total, vco_part, edge_part = model.supply_dj_ps(params)
    assert vco_part == pytest.approx(vco_ps, rel=1e-6)
    assert edge_part == 2.0
    assert total == pytest.approx(vco_ps + 2.0, rel=1e-6)
    assert model.supply_dj_ps(ripple_params("clk0_rise", 3.0))[2] == 3.0


def test_supply_dj_needs_every_edge():
    params = ripple_params("clk0_rise", 2.0)
    del params.supply["edge_pp_ps"]["clk270_fall"]
    with pytest.raises(ValueError):
        model.supply_dj_ps(params)
    params.supply = {}
    with pytest.raises(ValueError):
        model.supply_dj_ps(params)
