import math

import numpy as np
import pytest

from echtap import measure


def uneven_time(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_level_of_a_known_sine():
    time = uneven_time(50e-9, 20e-12)
    for peak, expected in ((0.1 * math.sqrt(2), -10.0), (0.2 * math.sqrt(2), -10.0 + 20 * math.log10(2))):
        _, level = measure.level_dbm(time, peak * np.sin(2 * np.pi * 0.9e9 * time), 0.9e9)
        assert np.all(np.abs(level - expected) < 0.05)


def test_level_follows_a_step_in_amplitude():
    time = uneven_time(60e-9, 20e-12)
    amplitude = np.where(time < 30e-9, 0.01, 0.1) * math.sqrt(2)
    centres, level = measure.level_dbm(time, amplitude * np.sin(2 * np.pi * 1.9e9 * time), 1.9e9)
    assert abs(np.mean(level[centres < 25e-9]) + 30) < 0.1
    assert abs(np.mean(level[centres > 35e-9]) + 10) < 0.1


def test_level_refuses_short_or_broken_records():
    with pytest.raises(measure.MeasureError):
        measure.level_dbm([0, 1e-10], [0, 1], 1e9)
    with pytest.raises(measure.MeasureError):
        measure.level_dbm([0, 2e-9, 1e-9, 3e-9], [0, 1, 0, 1], 1e9)
    with pytest.raises(measure.MeasureError):
        measure.level_dbm([0, 1e-9, 2e-9, 3e-9], [0, np.nan, 0, 1], 1e9)


def decaying(time, step, start, final, tau, ring=0.0):
    """A level that jumps to `start` at `step` and settles to `final` with an optional undershoot."""
    t = np.clip(time - step, 0, None)
    level = final + (start - final) * np.exp(-t / tau) * np.cos(ring * t)
    return np.where(time < step, final, level)


def test_settling_time_and_overshoot_of_a_falling_level():
    time = np.linspace(0, 2e-6, 20001)
    level = decaying(time, 0.8e-6, 6.0, -10.0, 0.1e-6)
    settle, overshoot, final = measure.settling(time, level, 0.8e-6)
    assert settle == pytest.approx(0.1e-6 * math.log(16.0), rel=0.01)
    assert overshoot == pytest.approx(0.0, abs=1e-3)
    assert final == pytest.approx(-10.0, abs=0.01)


def test_settling_against_a_given_final_level():
    # still 0.29 dB out at the end: the given final gives tau * ln 16, the last mean a shorter time
    time = np.linspace(0, 2.8e-6, 28001)
    level = decaying(time, 0.8e-6, 6.0, -10.0, 0.5e-6)
    settle, _, final = measure.settling(time, level, 0.8e-6, final=-10.0)
    assert settle == pytest.approx(0.5e-6 * math.log(16.0), rel=0.01) and final == -10.0
    assert measure.settling(time, level, 0.8e-6)[0] < 0.95 * settle


def test_overshoot_is_measured_past_the_final_value_in_both_directions():
    time = np.linspace(0, 2e-6, 40001)
    for start, final in ((6.0, -10.0), (-26.0, -10.0)):
        level = decaying(time, 0.8e-6, start, final, 0.15e-6, ring=2 * np.pi / 0.4e-6)
        _, overshoot, _ = measure.settling(time, level, 0.8e-6)
        t = time[time >= 0.8e-6] - 0.8e-6
        swing = np.sign(start - final) * (final - decaying(t + 0.8e-6, 0.8e-6, start, final, 0.15e-6, 2 * np.pi / 0.4e-6))
        assert overshoot == pytest.approx(np.max(swing), rel=1e-3)
        assert overshoot > 1.0


def test_settling_fails_when_the_level_never_settles():
    time = np.linspace(0, 2e-6, 2001)
    level = 3 * np.sin(2 * np.pi * time / 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, level, 0.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, level, 1.95e-6)


def test_overshoot_share_of_a_ringing_step():
    time = np.linspace(0, 1.8e-6, 18001)
    t = np.clip(time - 0.8e-6, 0, None)
    # a 2 dB rise that swings 10 % past its final change
    level = np.where(time < 0.8e-6, -10.0, -8.0 - 2.0 * np.exp(-t / 0.05e-6) * np.cos(2 * np.pi * t / 0.2e-6))
    share = measure.overshoot_share(time, level, 0.8e-6)
    expected = 100 * np.max(2.0 * -np.exp(-t / 0.05e-6) * np.cos(2 * np.pi * t / 0.2e-6)) / 2.0
    assert share == pytest.approx(expected, rel=0.02)
    assert 5 < share < 50


def test_overshoot_share_of_a_levelling_loop_in_both_directions():
    time = np.linspace(0, 1.8e-6, 18001)
    t = np.clip(time - 0.8e-6, 0, None)
    ring = np.exp(-t / 0.1e-6) * np.cos(2 * np.pi * t / 0.6e-6)
    for jump in (2.0, -2.0):
        # the input steps, the output jumps by `jump` and the loop brings it back to the setpoint
        level = np.where(time < 0.8e-6, -10.0, -10.0 + jump * ring)
        share = measure.overshoot_share(time, level, 0.8e-6)
        expected = 100 * np.max(-np.sign(jump) * jump * ring) / abs(jump)
        assert share == pytest.approx(expected, rel=0.02)
        assert 5 < share < 10


def test_overshoot_share_refuses_a_level_that_never_moves():
    time = np.linspace(0, 1.8e-6, 1801)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_share(time, np.full_like(time, -10.0), 0.8e-6)


def test_law_error_of_a_line_with_known_ripple():
    vctrl = np.linspace(0.2, 1.2, 51)
    line = 14.0 - 34.0 * (vctrl - 0.2)
    for ripple in (0.3, 0.7):
        gain = line + ripple * np.sin(2 * np.pi * vctrl / 0.175)
        error, slope = measure.law_error(vctrl, gain)
        assert error == pytest.approx(ripple, abs=0.08)
        assert slope == pytest.approx(-34.0, abs=1.0)


def bench_sweep(skipped=()):
    """The gain bench's vctrl points, less any skipped ranges."""
    vctrl = np.round(np.arange(0.2, 1.2001, 0.02), 6)
    taken = (vctrl < 0.2201) | ((vctrl > 0.3599) & (vctrl < 1.1401)) | (vctrl > 1.1999)
    for low, high in skipped:
        taken &= (vctrl < low) | (vctrl > high)
    return vctrl[taken]


def test_law_error_of_the_bench_sweep_matches_the_whole_sweep():
    # -30 dB/V from 0.2 V puts the central 18 dB between 0.4 and 1.0 V
    whole = np.linspace(0.2, 1.2, 51)
    for ripple in (0.3, 0.7):
        law = lambda v: 14.0 - 30.0 * (v - 0.2) + ripple * np.sin(2 * np.pi * v / 0.25)
        sparse = bench_sweep()
        expected, _ = measure.law_error(whole, law(whole), step=0.02)
        found, _ = measure.law_error(sparse, law(sparse), step=0.02)
        assert found == pytest.approx(expected, abs=1e-12)
        assert found == pytest.approx(ripple, abs=0.1)


def test_law_error_refuses_a_gap_at_either_end_of_the_span_or_inside_it():
    # at -25 dB/V the span runs from 0.34 V, into the bench's gap below 0.36 V
    vctrl = bench_sweep()
    with pytest.raises(measure.MeasureError):
        measure.law_error(vctrl, 14.0 - 25.0 * (vctrl - 0.2), step=0.02)
    for gap in ((1.01, 1.05), (0.59, 0.63)):
        vctrl = bench_sweep([gap])
        with pytest.raises(measure.MeasureError):
            measure.law_error(vctrl, 14.0 - 30.0 * (vctrl - 0.2), step=0.02)
        assert measure.law_error(vctrl, 14.0 - 30.0 * (vctrl - 0.2))[0] < 1e-9


def test_law_error_uses_only_the_central_span():
    vctrl = np.linspace(0.2, 1.2, 51)
    gain = 14.0 - 34.0 * (vctrl - 0.2)
    gain[0] += 5.0
    error, _ = measure.law_error(vctrl, gain)
    assert error < 0.05


def test_crossings_up_and_down():
    x = np.linspace(0, 2 * np.pi, 2001)
    assert measure.crossings(x, np.sin(x), 0.5) == pytest.approx([np.pi / 6, 5 * np.pi / 6], abs=1e-5)
    assert measure.crossings(x, np.sin(x), 0.5, rising=True) == pytest.approx([np.pi / 6], abs=1e-5)
    assert measure.crossings(x, -np.sin(x), 0.5, rising=True) == pytest.approx([7 * np.pi / 6], abs=1e-5)


def test_law_error_refuses_a_short_range():
    vctrl = np.linspace(0.2, 1.2, 51)
    with pytest.raises(measure.MeasureError):
        measure.law_error(vctrl, 5 - 10 * vctrl)


def gaussian_tails(vctrl, centres_v, width_v=0.1):
    return [np.exp(-((vctrl - centre) / width_v) ** 2) for centre in centres_v]


def test_handovers_of_known_tails():
    vctrl = np.linspace(0.1, 1.3, 241)
    centres = [0.35, 0.525, 0.7, 0.875, 1.05]
    points = measure.handovers(vctrl, gaussian_tails(vctrl, centres))
    midpoints = [(a + b) / 2 for a, b in zip(centres, centres[1:])]
    assert points == pytest.approx(midpoints, abs=2e-3)


def test_end_margin_takes_the_smaller_side_in_both_orders():
    assert measure.end_margin([0.3, 0.5, 0.7, 1.15]) == pytest.approx(0.05)
    assert measure.end_margin([0.25, 0.5, 0.7, 1.0]) == pytest.approx(0.05)
    assert measure.end_margin([0.15, 0.5, 0.7, 1.0]) == pytest.approx(-0.05)


def test_handovers_pass_over_crossings_in_the_leakage():
    vctrl = np.linspace(0.1, 1.3, 241)
    tails = gaussian_tails(vctrl, [0.35, 0.525, 0.7, 0.875, 1.05])
    tails[0] = tails[0] + 1.2e-9 * (vctrl > 1.0)
    tails[1] = tails[1] + 1e-9
    points = measure.handovers(vctrl, tails)
    assert points[0] == pytest.approx(0.4375, abs=2e-3)


def test_handovers_of_current_moving_the_wrong_way_sit_at_the_sweep_start():
    vctrl = np.linspace(0.1, 1.3, 241)
    tails = gaussian_tails(vctrl, [1.05, 0.875, 0.7, 0.525, 0.35])
    points = measure.handovers(vctrl, tails)
    assert points == pytest.approx([0.1] * 4)
    assert measure.end_margin(points) == pytest.approx(-0.1)


def test_a_tail_that_never_conducts_bounds_its_hand_overs_by_the_sweep():
    vctrl = np.linspace(0.1, 1.3, 121)
    tails = gaussian_tails(vctrl, [0.35, 0.525, 0.7, 0.875, 1.05])
    tails[1] = tails[1] * 0
    points = measure.handovers(vctrl, tails)
    assert points[:2] == pytest.approx([1.3, 0.1])


def test_handovers_fail_on_tails_that_trade_places_twice():
    vctrl = np.linspace(0.1, 1.3, 241)
    tails = gaussian_tails(vctrl, [0.35, 0.525, 0.7, 0.875, 1.05])
    tails[1] = tails[1] + 1.5 * np.exp(-((vctrl - 0.28) / 0.02) ** 2)
    with pytest.raises(measure.MeasureError):
        measure.handovers(vctrl, tails)


def test_settle_to_band_of_an_exponential():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 0.2e-6))
    assert measure.settle_to_band(time, value, 1e-6, 0.05, 0.2e-6) == pytest.approx(0.2e-6 * math.log(20), rel=0.01)


def test_settle_to_band_fails_when_never_settled():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(measure.MeasureError):
        measure.settle_to_band(time, np.sin(2 * np.pi * time / 0.1e-6) + 1, 1e-6, 0.05, 0.2e-6)


def test_noise_figure_of_known_densities():
    k, r = measure.BOLTZMANN, 100.0
    source = 4 * k * measure.T0 * r
    assert measure.noise_figure(math.sqrt(2 * source), r, measure.T0 - 273.15) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert measure.noise_figure(math.sqrt(10 * source), r, measure.T0 - 273.15) == pytest.approx(10.0, abs=1e-6)
    # a hot source adds its own excess noise, which is not the amplifier's
    hot = 4 * k * (85 + 273.15) * r
    assert measure.noise_figure(math.sqrt(hot + source), r, 85) == pytest.approx(10 * math.log10(2), abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure(0.0, r, 27)


def test_iip3_of_a_cubic_amplifier():
    f1, f2, record = 2.70e9, 2.71e9, 100e-9
    time = np.linspace(0, 140e-9, 140001)
    amplitude, cubic = 0.05, 4.0
    x = amplitude * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    y = x - cubic * x ** 3
    fundamental, third = measure.tone_amplitudes(time, y, (f1, 2 * f1 - f2), record)
    assert third == pytest.approx(0.75 * cubic * amplitude ** 3, rel=0.01)
    # intercept amplitude sqrt(4 / (3 a)) into 100 ohm, with the tone's own power as reference
    pin = 10 * math.log10(amplitude ** 2 / 2 / 100 / 1e-3)
    expected = 10 * math.log10((4 / (3 * cubic)) / 2 / 100 / 1e-3)
    assert measure.iip3_dbm(pin, fundamental, third) == pytest.approx(expected, abs=0.2)


def test_tone_amplitudes_refuse_a_tone_that_is_not_whole():
    time = np.linspace(0, 140e-9, 14001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, np.sin(time), (2.705e9 + 1e6,), 100e-9)


def test_fitted_level_finds_the_final_value_of_an_exponential_from_either_side():
    time = np.linspace(0, 3e-6, 3001)
    for start, final in ((-10.4, -10.1), (-9.7, -10.2)):
        level = final + (start - final) * np.exp(-time / 1.2e-6)
        assert measure.fitted_level(time, level, 1e-6) == pytest.approx(final, abs=0.005)
        # the mean of the last 200 ns is off by more than the fit
        assert abs(np.mean(level[time >= 2.8e-6]) - final) > 0.02


def test_fitted_level_of_a_settled_level_is_its_mean():
    time = np.linspace(0, 2e-6, 2001)
    level = -10.3 + 0.002 * np.sin(2 * np.pi * time / 37e-9)
    assert measure.fitted_level(time, level, 1e-6) == pytest.approx(-10.3, abs=0.003)


def test_fitted_level_refuses_a_ramp_or_a_short_record():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.fitted_level(time, -10.5 + 0.3e6 * time, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.fitted_level(time[:500], -10.0 + 0 * time[:500], 1e-6)


def test_excursion_outside_the_span_in_both_orders_and_both_directions():
    time = np.linspace(0, 1e-6, 1001)
    level = np.full_like(time, -10.0)
    level[200:220] = -11.5
    level[600:620] = -9.3
    # span from -10.2 to -9.8: the dip is 1.3 dB under it and the bump 0.5 dB over it
    assert measure.excursion(time, level, 0, 1e-6, -10.2, -9.8) == pytest.approx(1.3)
    assert measure.excursion(time, level, 0, 1e-6, -9.8, -10.2) == pytest.approx(1.3)
    assert measure.excursion(time, level[::-1], 0, 1e-6, -9.8, -10.2) == pytest.approx(1.3)
    # outside the window the dip does not count
    assert measure.excursion(time, level, 0.4e-6, 1e-6, -10.2, -9.8) == pytest.approx(0.5)
    assert measure.excursion(time, np.full_like(time, -10.0), 0, 1e-6, -10.2, -9.8) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, level, 2e-6, 3e-6, -10.2, -9.8)
