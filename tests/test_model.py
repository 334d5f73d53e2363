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


def third_order(icp, r, c1, c2, kvco, n, delay):
    """Unity-gain frequency and margin of Icp K (1 + sRC1) / (N (C1 + C2) s^2 (1 + sRCs)) with a pure delay.

    With x = w^2, |G| = 1 is the cubic Tp^2 x^3 + x^2 - a^2 Tz^2 x - a^2 = 0, which has one positive root."""
    a = icp * kvco / (n * (c1 + c2))
    zero, pole = r * c1, r * c1 * c2 / (c1 + c2)
    roots = numpy.roots([pole ** 2, 1.0, -(a * zero) ** 2, -a ** 2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root))
    omega = math.sqrt(x)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * zero) - math.atan(omega * pole) - omega * delay)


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


def test_third_order_loop_matches_closed_form():
    params = linear_params(c2=6e-12)
    unity, margin = model.loop_figures(params)
    expected_unity, expected_margin = third_order(ICP, R, C1, 6e-12, KVCO, 32, 1 / (2 * 45e6))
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


def lagged(params, ratio=0.853, lag=22.5e-9, cap=0.0, cap_ratio=1.0):
    params.vco_fast_ratio, params.vco_lag_s = ratio, lag
    params.vctrl_cap_f, params.vctrl_cap_fast_ratio = cap, cap_ratio
    return params


def test_loop_gain_carries_the_varactor_pole_and_zero():
    params = lagged(linear_params(c2=1e-18))
    frequency = numpy.array([0.3e6, 1.9e6, 7e6, 30e6])
    s = 2j * numpy.pi * frequency
    plain = ICP * (1 + s * R * C1) / (s * C1) * KVCO / (32 * s) * numpy.exp(-s / (2 * 45e6))
    lag = (1 + s * 0.853 * 22.5e-9) / (1 + s * 22.5e-9)
    assert model.open_loop_gain(params, frequency) == pytest.approx(plain * lag, rel=1e-5)
    assert model.lag_pole_zero_hz(params) == pytest.approx((7.074e6, 8.293e6), rel=1e-3)


def test_varactor_lag_costs_the_phase_of_its_pole_zero_pair():
    _, without = model.loop_figures(linear_params(c2=1e-18))
    unity, with_lag = model.loop_figures(lagged(linear_params(c2=1e-18)))
    omega = 2 * math.pi * unity
    cost = math.degrees(math.atan(omega * 22.5e-9) - math.atan(omega * 0.853 * 22.5e-9))
    expected_unity, expected_margin = type_two(ICP, R, C1, KVCO, 32, 1 / (2 * 45e6))
    assert 1.0 < cost < 2.5
    # The lag lowers the gain a little, so the crossover falls and gives back a little of the type-two phase
    assert unity < expected_unity
    assert with_lag == pytest.approx(without - cost, abs=0.3)
    assert with_lag < without - 0.8 * cost


def test_varactor_charge_lag_lowers_c2_above_its_pole():
    params = lagged(linear_params(c2=3.3e-12), cap=2.9e-12, cap_ratio=0.85)
    settled = lagged(linear_params(c2=3.3e-12), cap=2.9e-12, cap_ratio=1.0)
    high = 300e6
    ratio = abs(model.open_loop_gain(params, high) / model.open_loop_gain(settled, high))
    admittance_ratio = (3.3e-12 - 0.15 * 2.9e-12 * (1 - 1 / (1 + 2j * math.pi * high * 22.5e-9))) / 3.3e-12
    assert ratio == pytest.approx(1 / abs(admittance_ratio), rel=1e-3)
    assert ratio > 1.1


def rk4(pll, current, span, steps=20000):
    """vctrl, C1 voltage and vlag by brute force, as a check on the filter's closed form."""
    params = pll.params
    fixed = params.c2_f - params.vctrl_cap_f
    cap, rc, lag = params.vctrl_cap_f, params.vctrl_cap_fast_ratio, params.vco_lag_s

    def rate(state):
        v, c, w, _ = state
        slow = (v - w) / lag
        dv = (current - (v - c) / params.r_ohm - cap * (1 - rc) * slow) / (fixed + cap * rc)
        return numpy.array([dv, (v - c) / (params.r_ohm * params.c1_f), slow,
                            params.vco_fast_ratio * v + (1 - params.vco_fast_ratio) * w])

    state = numpy.array([pll.vctrl, pll.vc1, pll.vlag, 0.0])
    h = span / steps
    for _ in range(steps):
        k1 = rate(state)
        k2 = rate(state + h / 2 * k1)
        k3 = rate(state + h / 2 * k2)
        k4 = rate(state + h * k3)
        state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state


@pytest.mark.parametrize("current", [0.0, 500e-6, -480e-6])
def test_filter_with_the_varactor_lag_matches_a_brute_force_solution(current):
    params = lagged(linear_params(r=8.5e3, c1=54e-12, c2=3.3e-12), ratio=0.85, lag=26e-9, cap=2.9e-12, cap_ratio=0.86)
    pll = model.Pll(params)
    pll.vctrl, pll.vc1, pll.vlag = 0.93, 0.90, 0.88
    vctrl, vc1, vlag, tune, area = pll._filter(numpy.array([0.0, 40e-9]), current)
    expected = rk4(pll, current, 40e-9)
    assert [vctrl[-1], vc1[-1], vlag[-1]] == pytest.approx(expected[:3], abs=1e-7)
    assert area[-1] == pytest.approx(expected[3], rel=1e-6)
    assert tune[-1] == pytest.approx(0.85 * vctrl[-1] + 0.15 * vlag[-1], abs=1e-9)


def test_vco_follows_a_vctrl_step_with_the_lag():
    params = lagged(linear_params(icp=1e-15, r=1e12, c2=3.3e-12), ratio=0.85, lag=25e-9)
    pll = model.Pll(params)
    pll.band, pll.vco_en, pll.loop_en = 3, True, True
    pll.advance(params.vco_start_s + 0.2e-6)
    pll.vctrl, pll.vc1, pll.vlag = 0.92, 0.92, 0.90
    phase = pll.vco_phase
    pll.advance(pll.time + 50e-9)
    expected = (1.44e9 + KVCO * 0.02) * 50e-9 - KVCO * 0.15 * 0.02 * 25e-9 * (1 - math.exp(-2))
    assert pll.vco_phase - phase == pytest.approx(expected, abs=1e-4)
    assert pll.vlag == pytest.approx(0.92 - 0.02 * math.exp(-2), abs=1e-6)


# LOCK RANGE
def stepped_params(above_hz, below_hz, gains=(80e6, 80e6)):
    """Band 3 at 1.44 GHz at the preset with its neighbours above_hz and below_hz away; band 3's gain below and
    above the preset as given."""
    params = linear_params()
    vctrl = [-10.0, 0.9, 10.0]
    params.bands[3] = [vctrl, [1.44e9 - gains[0] * 10.9, 1.44e9, 1.44e9 + gains[1] * 9.1]]
    params.bands[2] = [[-10.0, 10.0], [1.44e9 + above_hz - 80e6 * 10.9, 1.44e9 + above_hz + 80e6 * 9.1]]
    params.bands[4] = [[-10.0, 10.0], [1.44e9 - below_hz - 80e6 * 10.9, 1.44e9 - below_hz + 80e6 * 9.1]]
    return params


def test_lock_range_spans_half_a_band_step_each_side():
    assert model.lock_range_v(stepped_params(60e6, 60e6)) == pytest.approx((0.9 - 0.375, 0.9 + 0.375), abs=0.01)
    assert model.lock_range_v(stepped_params(70e6, 50e6)) == pytest.approx((0.9 - 25 / 80, 0.9 + 35 / 80), abs=0.01)
    assert model.lock_range_v(stepped_params(50e6, 70e6)) == pytest.approx((0.9 - 35 / 80, 0.9 + 25 / 80), abs=0.01)


def test_lock_range_needs_a_curve_that_spans_it():
    params = stepped_params(60e6, 60e6)
    params.bands[3] = [[0.8, 1.0], [1.44e9 - 8e6, 1.44e9 + 8e6]]
    with pytest.raises(ValueError):
        model.lock_range_v(params)


@pytest.mark.parametrize("gains", [(60e6, 100e6), (100e6, 60e6)])
def test_margin_is_judged_at_the_steepest_gain_in_the_range(gains):
    params = stepped_params(60e6, 60e6, gains)
    params.kvco_hz_per_v = 80e6
    judged = model.judged_loop(params)
    _, steep = model.loop_figures(params, 100e6)
    _, lock = model.loop_figures(params)
    assert judged["margin_gain_hz_per_v"] == pytest.approx(100e6)
    assert judged["phase_margin_deg"] == pytest.approx(steep)
    assert steep < lock
    assert judged["bandwidth_low_hz"] < judged["bandwidth_high_hz"]


def charged(params, below_f, lock_f, above_f, fixed_f=1e-12):
    """Band 3's varactors with below_f and above_f of capacitance either side of the 0.9 V preset, and lock_f read
    by the lock point's own step."""
    params.c2_f, params.vctrl_cap_f = fixed_f + lock_f, lock_f
    params.vctrl_charge = [[-10.0, 0.9, 10.0], [-below_f * 10.9, 0.0, above_f * 9.1]]
    return params


def test_range_ends_take_their_own_varactor_capacitance():
    params = charged(stepped_params(60e6, 60e6, (100e6, 40e6)), below_f=9e-12, lock_f=3e-12, above_f=1.5e-12)
    params.kvco_hz_per_v = 80e6
    params.icp_up_a = params.icp_dn_a = 250e-6
    judged = model.judged_loop(params)
    delay = 1 / (2 * 45e6)

    # The steep end sits below the preset, where the varactors hold three times the lock point's capacitance
    steep_unity, steep_margin = third_order(250e-6, R, C1, 1e-12 + 9e-12, 100e6, 32, delay)
    _, held_margin = third_order(250e-6, R, C1, 1e-12 + 3e-12, 100e6, 32, delay)
    assert judged["phase_margin_deg"] == pytest.approx(steep_margin, abs=0.05)
    assert judged["margin_gain_hz_per_v"] == pytest.approx(100e6)
    assert judged["margin_varactor_f"] == pytest.approx(9e-12)
    assert held_margin - steep_margin > 10

    # The shallow end sits above it, with half the lock point's capacitance, and its bandwidth is the one judged
    shallow_unity, _ = third_order(250e-6, R, C1, 1e-12 + 1.5e-12, 40e6, 32, delay)
    held_unity, _ = third_order(250e-6, R, C1, 1e-12 + 3e-12, 40e6, 32, delay)
    assert shallow_unity < 1.5e6
    assert judged["bandwidth_hz"] == pytest.approx(shallow_unity, rel=1e-3)
    assert judged["bandwidth_varactor_f"] == pytest.approx(1.5e-12)
    assert judged["bandwidth_high_hz"] == pytest.approx(steep_unity, rel=1e-3)
    assert shallow_unity / held_unity - 1 > 0.02

    # The lock point keeps its own step's capacitance
    lock_unity, lock_margin = model.loop_figures(params)
    assert (lock_unity, lock_margin) == pytest.approx(third_order(250e-6, R, C1, 4e-12, 80e6, 32, delay), rel=1e-3)


def test_varactor_capacitance_is_the_rise_of_its_charge_over_the_segment():
    params = charged(stepped_params(60e6, 60e6), below_f=4e-12, lock_f=3e-12, above_f=2e-12)
    params.vctrl_charge = [[0.5, 0.9, 1.0, 1.3], [-1.6e-12, 0.0, 0.3e-12, 0.9e-12]]
    assert model.varactor_cap_f(params, 0.5, 0.9) == pytest.approx(4e-12)
    assert model.varactor_cap_f(params, 0.9, 1.3) == pytest.approx(2.25e-12)
    assert model.varactor_cap_f(params, 0.7, 1.0) == pytest.approx(1.1e-12 / 0.3)
    with pytest.raises(ValueError, match="not over"):
        model.varactor_cap_f(params, 0.4, 0.9)
    with pytest.raises(ValueError, match="not over"):
        model.judged_loop(params)


def test_fitted_varactors_without_their_charge_are_refused():
    params = lagged(stepped_params(60e6, 60e6), cap=1.5e-12)
    with pytest.raises(ValueError, match="lock point alone"):
        model.judged_loop(params)
    params.vctrl_cap_f = 0.0
    assert model.varactor_cap_f(params, 0.5, 0.9) == 0.0


@pytest.mark.parametrize("charge", [[[0.9, 0.5], [0.0, 1e-12]], [[0.5, 0.9, 1.0], [0.0, 1e-12]], [[0.5], [0.0]]])
def test_garbled_varactor_charge_fails(charge):
    params = charged(stepped_params(60e6, 60e6), below_f=4e-12, lock_f=3e-12, above_f=2e-12)
    params.vctrl_charge = charge
    with pytest.raises(ValueError, match="varactor charge"):
        params.check()


def test_varactor_charge_that_falls_fails():
    params = charged(stepped_params(60e6, 60e6), below_f=4e-12, lock_f=3e-12, above_f=2e-12)
    params.vctrl_charge = [[0.5, 0.9, 0.91, 1.3], [-1.6e-12, 0.0, -0.01e-12, 0.9e-12]]
    assert model.varactor_cap_f(params, 0.5, 1.3) == pytest.approx(2.5e-12 / 0.8)
    with pytest.raises(ValueError, match="does not rise from 0.900 to 0.910 V"):
        model.varactor_cap_f(params, 0.9, 0.91)


def test_bandwidth_is_judged_at_the_end_nearer_its_limit():
    params = stepped_params(60e6, 60e6, (40e6, 90e6))
    params.icp_up_a = params.icp_dn_a = 300e-6
    judged = model.judged_loop(params)
    low, _ = model.loop_figures(params, 40e6)
    assert low < 1.5e6 and judged["bandwidth_hz"] == pytest.approx(low)
    params = stepped_params(60e6, 60e6, (70e6, 160e6))
    params.icp_up_a = params.icp_dn_a = 900e-6
    judged = model.judged_loop(params)
    high, _ = model.loop_figures(params, 160e6)
    assert high > 2.5e6 and judged["bandwidth_hz"] == pytest.approx(high)



@pytest.mark.parametrize("offset_hz", [30e3, -30e3])
def test_a_segment_of_a_few_mv_gives_no_gain(offset_hz):
    params = stepped_params(60e6, 60e6)
    vctrl = [-10.0, 0.7, 0.9, 0.901, 1.1, 10.0]
    params.bands[3] = [vctrl, [1.44e9 + 80e6 * (v - 0.9) for v in vctrl]]
    params.bands[3][1][3] += offset_hz
    params.kvco_hz_per_v = 80e6
    gains = [gain for gain, _ in model.range_gains(params, 3)]
    assert gains == pytest.approx([80e6] * len(gains), rel=2e-3)
    params.bands[3][0][3] = 0.92    # the same reading 20 mV on is a segment of its own
    params.bands[3][1][3] = 1.44e9 + 80e6 * 0.02 + 40e6 * 0.02
    assert max(gain for gain, _ in model.range_gains(params, 3)) == pytest.approx(120e6, rel=1e-3)


def test_spread_points_keeps_both_ends():
    vctrl, frequency = model.spread_points(numpy.array([0.4, 0.405, 0.5, 0.6, 0.61]), numpy.arange(5.0))
    assert list(vctrl) == [0.4, 0.5, 0.61] and list(frequency) == [0.0, 2.0, 4.0]
    vctrl, _ = model.spread_points(numpy.array([0.4, 0.41]), numpy.arange(2.0))
    assert list(vctrl) == [0.4, 0.41]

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


def test_held_start_sets_the_first_error():
    params = linear_params(icp=1e-12)
    errors = model.step_response(params, 3, start_v=0.9 + 4.5e6 / KVCO)
    assert errors[0] == pytest.approx(1e-9 + 32 / 1.4445e9 - 1 / 45e6, abs=1e-13)
    assert params.vctrl_preset_v == 0.9
    assert model.step_response(params, 3, start_v=0.9) == pytest.approx(model.step_response(params, 3), abs=1e-15)


def test_held_start_moves_the_loop_as_a_frequency_offset():
    params = linear_params()
    moved = dataclasses.replace(params, bands=[[curve[0], [value + 2e6 for value in curve[1]]] for curve in params.bands])
    held = model.step_response(params, 200, start_v=0.9 + 2e6 / KVCO)
    assert held == pytest.approx(model.step_response(moved, 200), abs=1e-15)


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


def test_cold_start_returns_the_slowest_of_its_starting_phases():
    params = linear_params()
    one = model.cold_start(params)
    several = model.cold_start(params, 8)
    times = several["lock_times_s"]
    assert len(times) == 8 and len(set(times)) > 2
    assert several["lock_time_s"] == max(times)
    assert times[0] == one["lock_time_s"]
    assert several["band"] == one["band"] and several["trim"] == one["trim"]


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
