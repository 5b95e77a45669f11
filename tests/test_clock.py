# ----------------------------------------------------------------------------
# tests/test_clock.py  runt, duty and edge measurements on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kobrel import clock

VDD = 1.8
T = 62.5e-9
EDGE = 0.5e-9


def square(n=10, high=0.5 * T, period=T, low_first=True, edge=EDGE, vdd=VDD):
    """Breakpoints of a trapezoidal clock; edges are centred on the nominal times."""
    t, v = [0.0], [0.0 if low_first else vdd]
    for k in range(n):
        t0 = k * period + 0.25 * period
        a, b = (0.0, vdd) if low_first else (vdd, 0.0)
        t += [t0 - edge / 2, t0 + edge / 2, t0 + high - edge / 2, t0 + high + edge / 2]
        v += [a, b, b, a]
    t.append(n * period)
    v.append(v[-1])
    return np.array(t), np.array(v)


def with_pulse(t, v, start, width, peak, base=0.0, edge=EDGE):
    """Adds a trapezoid from base to peak; start and width at the half-way points."""
    extra_t = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    extra_v = [base, peak, peak, base]
    keep = (t < extra_t[0]) | (t > extra_t[-1])
    tt = np.concatenate((t[keep], extra_t))
    vv = np.concatenate((v[keep], extra_v))
    order = np.argsort(tt, kind="stable")
    return tt[order], vv[order]


# ---- clean signals

def test_clean_square_has_no_runt():
    t, v = square()
    assert clock.runts(t, v, VDD, T) == 0


def test_edges_split_rising_and_falling_at_mid_rail():
    t, v = square(n=3, high=0.3 * T)
    rises, falls = clock.edges(t, v, VDD / 2)
    assert rises == pytest.approx([0.25 * T, 1.25 * T, 2.25 * T], abs=1e-15)
    assert falls == pytest.approx([0.55 * T, 1.55 * T, 2.55 * T], abs=1e-15)


def test_duty_known_value():
    t, v = square(high=0.4 * T)
    assert clock.duty(t, v, VDD, 0, 10 * T) == pytest.approx(40.0, abs=0.01)


def test_duty_swapped_edges():
    t, v = square(high=0.4 * T)
    assert clock.duty(t, VDD - v, VDD, 0, 10 * T) == pytest.approx(60.0, abs=0.01)


def test_duty_window_uses_whole_periods():
    t, v = square(high=0.3 * T)
    assert clock.duty(t, v, VDD, 2.1 * T, 7.9 * T) == pytest.approx(30.0, abs=0.01)


def test_edge_times_known_and_worst_in_both_orders():
    t, v = square(n=4, edge=1e-9)
    rise, fall = clock.edge_times(t, v, VDD)
    assert len(rise) == 4 and len(fall) == 4
    assert rise == pytest.approx(0.8e-9, rel=1e-6)
    assert fall == pytest.approx(0.8e-9, rel=1e-6)
    # one slow rising edge, first or last
    for slow_at in (0, 3):
        tt, vv = t.copy(), v.copy()
        k = 1 + 4 * slow_at
        tt[k] -= 1e-9
        tt[k + 1] += 1e-9
        worst_rise, worst_fall = clock.worst_edges(tt, vv, VDD)
        assert worst_rise == pytest.approx(2.4e-9, rel=1e-6)
        assert worst_fall == pytest.approx(0.8e-9, rel=1e-6)


# ---- runts

def test_narrow_high_pulse_is_a_runt():
    t, v = square(n=4)
    t, v = with_pulse(t, v, 4 * T + 10e-9, 10e-9, VDD)
    t = np.append(t, 5 * T)
    v = np.append(v, 0.0)
    assert clock.runts(t, v, VDD, T) == 1


def test_narrow_low_pulse_is_a_runt():
    t, v = square(n=3, high=0.5 * T)
    # a 10 ns dip to ground in the middle of the second high pulse
    t, v = with_pulse(t, v, 1.25 * T + 10e-9, 10e-9, 0.0, base=VDD)
    # the two halves of the high pulse are narrow too: three runts
    assert clock.runts(t, v, VDD, T) == 3
    # a 10 ns dip in a record that is high otherwise: the dip alone
    t = np.array([0.0, 200e-9])
    v = np.array([VDD, VDD])
    t, v = with_pulse(t, v, 100e-9, 10e-9, 0.0, base=VDD)
    assert clock.runts(t, v, VDD, T) == 1


def test_factor_of_two_in_period():
    t, v = square(n=4)
    t, v = with_pulse(t, v, 4 * T + 10e-9, 20e-9, VDD)
    t = np.append(t, 5 * T)
    v = np.append(v, 0.0)
    assert clock.runts(t, v, VDD, T) == 1  # 20 ns < 25 ns
    assert clock.runts(t, v, VDD, T / 2) == 0  # 20 ns > 12.5 ns


def test_factor_of_two_in_vdd():
    t, v = square(n=4)
    assert clock.runts(t, v, VDD, T) == 0
    # every complete pulse now stays under its rail
    assert clock.runts(t, v, 2 * VDD, T) > 0


def test_half_height_pulse_crossing_mid_rail():
    t, v = square(n=2)
    t, v = with_pulse(t, v, 2.5 * T, 0.5 * T, 0.6 * VDD)
    t = np.append(t, 4 * T)
    v = np.append(v, 0.0)
    assert clock.runts(t, v, VDD, T) == 1


def test_glitch_under_mid_rail_counts():
    t, v = square(n=2)
    t, v = with_pulse(t, v, 2.1 * T, 5e-9, 0.4 * VDD)
    t = np.append(t, 3.5 * T)
    v = np.append(v, 0.0)
    assert clock.runts(t, v, VDD, T) == 1


def test_bump_inside_the_rail_band_is_not_a_runt():
    t, v = square(n=2)
    t, v = with_pulse(t, v, 2.1 * T, 5e-9, 0.05 * VDD)
    t = np.append(t, 3.5 * T)
    v = np.append(v, 0.0)
    assert clock.runts(t, v, VDD, T) == 0


def test_dip_in_a_high_pulse_counts():
    t, v = square(n=3, high=0.5 * T)
    t, v = with_pulse(t, v, 1.25 * T + 10e-9, 3e-9, 0.7 * VDD, base=VDD)
    assert clock.runts(t, v, VDD, T) == 1


def test_unequal_runts_in_both_orders():
    base_t, base_v = square(n=1)
    end = 6 * T
    base_t = np.append(base_t, end)
    base_v = np.append(base_v, 0.0)
    narrow, glitch = (2 * T, 10e-9, VDD), (4 * T, 5e-9, 0.4 * VDD)
    for first, second in ((narrow, glitch), (glitch, narrow)):
        t, v = with_pulse(base_t, base_v, first[0], first[1], first[2])
        t, v = with_pulse(t, v, second[0] + 0.3 * T, second[1], second[2])
        assert clock.runts(t, v, VDD, T) == 2


def test_partial_pulses_at_the_ends_are_not_judged_for_width():
    t, v = square(n=3, high=0.5 * T)
    # start the record 3 ns before the first falling edge and stop 3 ns after the last rise
    first_fall = 0.75 * T
    last_rise = 2.25 * T
    keep = (t > first_fall - 3e-9) & (t < last_rise + 3e-9)
    tt = np.concatenate(([first_fall - 3e-9], t[keep], [last_rise + 3e-9]))
    vv = np.interp(tt, t, v)
    assert clock.runts(tt, vv, VDD, T) == 0


def test_glitch_in_a_partial_pulse_counts():
    t = np.array([0, 10e-9, 10.5e-9, 12e-9, 12.5e-9, 40e-9])
    v = np.array([0, 0, 0.3 * VDD, 0.3 * VDD, 0, 0])
    assert clock.runts(t, v, VDD, T) == 1


def test_record_starting_between_rails_gives_no_glitch():
    t = np.array([0, 0.2e-9, 40e-9])
    v = np.array([0.3 * VDD, 0, 0])
    assert clock.runts(t, v, VDD, T) == 0


# ---- garbled input

@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, np.nan, 2e-9], [0.0, 1.0, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([[0.0, 1e-9]], [[0.0, 1.0]]),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        clock.runts(t, v, VDD, T)
    with pytest.raises(ValueError):
        clock.duty(t, v, VDD, 0, 1e-6)
    with pytest.raises(ValueError):
        clock.edge_times(t, v, VDD)


@pytest.mark.parametrize("vdd, period", [(0, T), (-1.8, T), (VDD, 0), (np.nan, T), (VDD, np.nan)])
def test_bad_scale_raises(vdd, period):
    t, v = square(n=2)
    with pytest.raises(ValueError):
        clock.runts(t, v, vdd, period)


def test_duty_needs_a_whole_period():
    t, v = square(n=2)
    with pytest.raises(ValueError):
        clock.duty(t, v, VDD, 0, 0.5 * T)
    with pytest.raises(ValueError):
        clock.duty(t, v, VDD, 1e-6, 0)


def test_worst_edges_needs_edges():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 0.0])
    with pytest.raises(ValueError):
        clock.worst_edges(t, v, VDD)
