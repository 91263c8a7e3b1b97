import numpy as np
import pytest

from measurement import measure


def clock(frequency, duration, points_per_cycle=400):
    t = np.linspace(0, duration, int(duration * frequency * points_per_cycle) + 1)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)


def test_crossings_rise_and_fall_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25])


def test_crossings_refuse_garbled_waveforms():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 0.5], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_mean_frequency_of_a_900mhz_clock():
    t, v = clock(900e6, 50e-9)
    edges = measure.crossings(t, v, 0.9)
    assert measure.mean_frequency(edges) == pytest.approx(900e6, rel=1e-4)
    assert measure.periods(edges) == pytest.approx(np.full(edges.size - 1, 1 / 900e6), rel=1e-3)


def test_frequency_and_periods_refuse_bad_edges():
    for function in (measure.mean_frequency, measure.periods):
        with pytest.raises(ValueError):
            function([1e-9])
        with pytest.raises(ValueError):
            function([])
        with pytest.raises(ValueError):
            function([2e-9, 1e-9])
        with pytest.raises(ValueError):
            function([1e-9, 3e-9, 2e-9, 4e-9])
        with pytest.raises(ValueError):
            function([1e-9, 2e-9, 2e-9])
        with pytest.raises(ValueError):
            function([1e-9, np.nan, 3e-9])
        with pytest.raises(ValueError):
            function([[1e-9, 2e-9], [3e-9, 4e-9]])


def test_ppm_sign():
    assert measure.ppm_error(900.9e6, 900e6) == pytest.approx(1000)
    assert measure.ppm_error(899.1e6, 900e6) == pytest.approx(-1000)


def test_phase_offsets_late_feedback_is_positive():
    reference = np.arange(10) * 20e-9
    assert measure.phase_offsets(reference, reference + 150e-12) == pytest.approx(150e-12)
    assert measure.phase_offsets(reference, reference - 80e-12) == pytest.approx(-80e-12)


def test_phase_offsets_pick_the_nearest_edge():
    reference = np.array([0.0, 20e-9, 40e-9])
    feedback = np.array([-19e-9, 1e-9, 19.5e-9, 41e-9])
    assert measure.phase_offsets(reference, feedback) == pytest.approx([1e-9, -0.5e-9, 1e-9])


def test_phase_offsets_refuse_unsorted_or_missing_edges():
    reference = np.arange(5) * 20e-9
    feedback = reference + 150e-12
    # the third feedback edge moved to the front: searchsorted would pair wrongly
    shuffled = feedback[[2, 0, 1, 3, 4]]
    with pytest.raises(ValueError):
        measure.phase_offsets(reference, shuffled)
    with pytest.raises(ValueError):
        measure.phase_offsets(reference[::-1], feedback)
    with pytest.raises(ValueError):
        measure.phase_offsets([], feedback)
    with pytest.raises(ValueError):
        measure.phase_offsets(reference, [])
    with pytest.raises(ValueError):
        measure.phase_offsets(reference, np.where(feedback > 50e-9, np.inf, feedback))
    with pytest.raises(ValueError):
        measure.phase_offsets(np.where(reference > 50e-9, np.nan, reference), feedback)


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude([30e-12, -90e-12]) == pytest.approx(90e-12)
    assert measure.largest_magnitude([-90e-12, 30e-12]) == pytest.approx(90e-12)
    assert measure.largest_magnitude([90e-12, -30e-12]) == pytest.approx(90e-12)
    with pytest.raises(ValueError):
        measure.largest_magnitude([])


def test_mean_power_of_a_half_duty_current():
    t = np.array([0, 1, 1, 2, 2, 3, 3, 4], dtype=float) * 1e-9
    current = np.array([2, 2, 0, 0, 2, 2, 0, 0], dtype=float) * 1e-3
    assert measure.mean_power(t, current, 1.8, 0, 4e-9) == pytest.approx(1.8e-3)
    assert measure.mean_power(t, current, 1.8, 0, 0.9e-9) == pytest.approx(3.6e-3)
    with pytest.raises(ValueError):
        measure.mean_power(t, current, 1.8, 0, 5e-9)


def carrier_edges(carrier, cycles, peak=0.0, phase=0.0, spur=50e6):
    """Rising edges of a carrier with a sinusoidal timing error of the given peak."""
    ideal = np.arange(cycles) / carrier
    return ideal + peak * np.sin(2 * np.pi * spur * ideal + phase)


def sweep_edges(start, stop, duration, shape):
    """Rising edges of a carrier pulling in from start to stop over duration."""
    edges, time = [], 0.0
    for _ in range(100000):
        x = time / duration
        frequency = start + (stop - start) * (x if shape == "linear" else 1 - np.exp(-5 * x))
        time += 1 / min(frequency, stop)
        if time > duration:
            break
        edges.append(time)
    return np.array(edges)


@pytest.mark.parametrize("cycles", [360, 4000])
@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_spur_of_a_known_sinusoidal_timing_error(cycles, phase):
    carrier = 900e6
    beta = 2 * np.pi * carrier * 1e-12
    expected = -20 * np.log10(beta / 2)
    assert expected == pytest.approx(50.97, abs=0.01)
    edges = carrier_edges(carrier, cycles, 1e-12, phase)
    assert measure.spur_below_carrier_db(edges, 50e6) == pytest.approx(expected, abs=0.05)
    bigger = carrier_edges(carrier, cycles, 2e-12, phase)
    assert measure.spur_below_carrier_db(bigger, 50e6) == pytest.approx(expected - 6.02, abs=0.05)


def test_spur_of_a_large_modulation():
    # 10 ps peak at 900 MHz: beta 0.0565, 31.0 dB below the carrier
    edges = carrier_edges(900e6, 360, 10e-12)
    assert measure.spur_below_carrier_db(edges, 50e6) == pytest.approx(30.98, abs=0.05)


def test_spur_of_an_unmodulated_carrier_is_far_down():
    assert measure.spur_below_carrier_db(carrier_edges(900e6, 360), 50e6) > 150


def test_spur_ignores_other_frequencies():
    carrier = 900e6
    ideal = np.arange(4000) / carrier
    edges = ideal + 5e-12 * np.sin(2 * np.pi * 7e6 * ideal)
    assert measure.spur_below_carrier_db(edges, 50e6) > 80


def test_spur_detrends_a_slow_drift():
    # the period shortens by 50 ppm over the run, within the settled bound
    count = np.arange(360)
    period = (1 - 50e-6 * count / 359) / 900e6
    edges = np.cumsum(period)
    assert measure.spur_below_carrier_db(edges, 50e6) > 80
    modulated = edges + 1e-12 * np.sin(2 * np.pi * 50e6 * edges)
    assert measure.spur_below_carrier_db(modulated, 50e6) == pytest.approx(50.97, abs=0.1)


@pytest.mark.parametrize("shape", ["linear", "exponential"])
@pytest.mark.parametrize("duration", [200e-9, 400e-9])
def test_spur_refuses_a_carrier_still_pulling_in(shape, duration):
    # 780 to 900 MHz with no modulation read as a 20 dB spur before the drift check
    edges = sweep_edges(780e6, 900e6, duration, shape)
    with pytest.raises(ValueError, match="not settled"):
        measure.spur_below_carrier_db(edges, 50e6)


def test_spur_refuses_short_or_garbled_input():
    edges = carrier_edges(900e6, 360, 1e-12)
    with pytest.raises(ValueError):
        measure.spur_below_carrier_db([0, 1e-9, 2e-9], 50e6)
    with pytest.raises(ValueError):
        measure.spur_below_carrier_db(edges[::-1], 50e6)
    with pytest.raises(ValueError):
        measure.spur_below_carrier_db(edges[np.r_[1, 0, 2:edges.size]], 50e6)
    with pytest.raises(ValueError):
        measure.spur_below_carrier_db(np.where(np.arange(edges.size) == 9, np.nan, edges), 50e6)
    with pytest.raises(ValueError):
        measure.spur_below_carrier_db(edges[:30], 50e6)
    with pytest.raises(ValueError):
        measure.spur_below_carrier_db(edges, 0.0)
    with pytest.raises(ValueError):
        measure.spur_below_carrier_db([], 50e6)


def test_spur_refuses_a_dropped_or_doubled_edge():
    edges = carrier_edges(900e6, 360, 1e-12)
    with pytest.raises(ValueError, match="missing or doubled"):
        measure.spur_below_carrier_db(np.delete(edges, 200), 50e6)
    with pytest.raises(ValueError, match="missing or doubled"):
        measure.spur_below_carrier_db(np.sort(np.append(edges, edges[200] + 0.3e-9)), 50e6)


# steady window

def locked_edges(period_drift, peak=0.0, cycles=20, n=18, carrier=900e6):
    """Output edges and reference marks of a carrier whose period follows period_drift.

    period_drift(k) is the relative change of the period that starts the k-th
    edge of the marked cycles; each mark falls 200 ps before every n-th edge.
    """
    count = np.arange(-1, cycles * n + 1)
    period = (1 + period_drift(count)) / carrier
    ideal = np.concatenate(([0.0], np.cumsum(period)))
    edges = ideal + peak * np.sin(2 * np.pi * carrier / n * ideal)
    marks = ideal[1::n][:cycles + 1] - 200e-12
    return edges, marks


def ramp(start, stop, total):
    """Period change of total (relative) spread evenly over cycles start to stop."""
    def drift(count):
        cycle = count / 18
        return total * np.clip((cycle - start) / (stop - start), 0, 1)
    return drift


def no_drift(count):
    return np.zeros(count.shape)


@pytest.mark.parametrize("peak", [1e-12, 3e-12])
def test_steady_spur_of_a_known_timing_error(peak):
    # sidebands of a peak timing error A at f0 lie 20 log10(pi f0 A) below the carrier
    expected = -20 * np.log10(np.pi * 900e6 * peak)
    edges, marks = locked_edges(no_drift, peak)
    spur, first, last, drift = measure.steady_spur(edges, marks, 50e6, 10.0)
    assert spur == pytest.approx(expected, abs=0.05)
    assert (first, last) == (0, 20)
    assert drift < 1e-6
    double, *_ = measure.steady_spur(*locked_edges(no_drift, 2 * peak), 50e6, 10)
    assert double == pytest.approx(expected - 6.02, abs=0.05)


def test_steady_spur_finds_the_tail_of_a_settling_carrier():
    # the period falls by 1000 ppm over cycles 0 to 8 and then holds
    edges, marks = locked_edges(ramp(0, 8, -1e-3), 2e-12)
    with pytest.raises(ValueError, match="not settled"):
        measure.spur_below_carrier_db(edges[(edges >= marks[0]) & (edges <= marks[-1])], 50e6)
    spur, first, last, drift = measure.steady_spur(edges, marks, 50e6, 10)
    assert (first, last) == (7, 20)
    assert drift == pytest.approx(66e-6, abs=2e-6)

    # cycle 7 still ramps, which alone reads 81 dB down and moves a 45 dB spur by 0.13 dB
    assert spur == pytest.approx(-20 * np.log10(np.pi * 900e6 * 2e-12), abs=0.15)
    bare, *_ = measure.steady_spur(*locked_edges(ramp(0, 8, -1e-3)), 50e6, 10)
    assert bare > 80


def halves(first, second):
    """Relative period change, linear within each ten-cycle half: (start, end) of each."""
    def drift(count):
        return np.interp(count / 18, [0, 9.999, 10, 20], [*first, *second])
    return drift


@pytest.mark.parametrize("steady_first", [True, False])
def test_steady_spur_picks_the_settled_half_in_either_order(steady_first):
    # one half drifts by 40 ppm, the other falls from +1000 to +400 ppm
    steady, drifting = (0, 40e-6), (1e-3, 400e-6)
    order = (steady, drifting) if steady_first else (drifting, steady)
    edges, marks = locked_edges(halves(*order), 1e-12)
    spur, first, last, found = measure.steady_spur(edges, marks, 50e6, 10)
    assert (first, last) == ((0, 10) if steady_first else (10, 20))
    assert found == pytest.approx(40e-6, abs=1e-6)
    assert spur == pytest.approx(50.97, abs=0.1)


@pytest.mark.parametrize("later", [20e-6, 60e-6])
def test_steady_spur_takes_the_later_of_two_settled_halves(later):
    # the halves drift by 20 and 60 ppm, either first, 1000 ppm apart
    earlier = 80e-6 - later
    edges, marks = locked_edges(halves((1e-3, 1e-3 + earlier), (0, later)), 1e-12)
    spur, first, last, found = measure.steady_spur(edges, marks, 50e6, 10)
    assert (first, last) == (10, 20)
    assert found == pytest.approx(later, abs=1e-6)


def test_steady_spur_without_a_settled_window_says_so():
    edges, marks = locked_edges(ramp(0, 20, 600e-6), 1e-12)
    with pytest.raises(ValueError, match=r"no window of 10 cycles or more drifts 100 ppm or less; "
                                         r"the least is 300 ppm, over marks 10 to 20"):
        measure.steady_spur(edges, marks, 50e6, 10)


def test_cycle_periods_cancel_a_timing_error_at_the_mark_rate():
    edges, marks = locked_edges(halves((0, 0), (180e-6, 180e-6)), 5e-12)
    periods = measure.cycle_periods(edges, marks) * 900e6 - 1
    assert np.abs(periods[:10]).max() < 1e-6
    assert periods[10:] == pytest.approx(180e-6, abs=1e-6)
    with pytest.raises(ValueError):
        measure.cycle_periods(edges[edges < marks[-1]], marks)


def test_steady_spur_refuses_missing_or_garbled_edges():
    edges, marks = locked_edges(no_drift, 1e-12)
    for garbled in ([], edges[::-1], np.delete(edges, 150), np.where(np.arange(edges.size) == 9, np.nan, edges),
                    edges[edges < marks[-1] - 1e-9], edges[edges > marks[0] + 1e-9]):
        with pytest.raises(ValueError):
            measure.steady_spur(garbled, marks, 50e6, 10)
    for bad_marks in ([], marks[:1], marks[::-1], marks[:10]):
        with pytest.raises(ValueError):
            measure.steady_spur(edges, bad_marks, 50e6, 10)
    for least in (0, 1, 2.5):
        with pytest.raises(ValueError):
            measure.steady_spur(edges, marks, 50e6, least)
    with pytest.raises(ValueError):
        measure.steady_spur(edges, marks, 0.0, 10)


def test_settle_time_is_the_edge_after_the_last_excursion():
    reference = np.arange(6) * 20e-9
    offsets = np.array([2e-9, -300e-12, 150e-12, -40e-12, 20e-12, 5e-12])
    assert measure.settle_time(reference, offsets, 100e-12) == pytest.approx(60e-9)
    assert measure.settle_time(reference, -offsets, 100e-12) == pytest.approx(60e-9)
    assert measure.settle_time(reference, offsets, 1e-6) == pytest.approx(0)


def test_settle_time_refuses_an_unsettled_run():
    reference = np.arange(3) * 20e-9
    with pytest.raises(ValueError):
        measure.settle_time(reference, np.array([0, 0, 200e-12]), 100e-12)
    with pytest.raises(ValueError):
        measure.settle_time(reference, np.array([0, 0]), 100e-12)
    with pytest.raises(ValueError):
        measure.settle_time(reference[::-1], np.zeros(3), 100e-12)
    with pytest.raises(ValueError):
        measure.settle_time([], [], 100e-12)
    with pytest.raises(ValueError):
        measure.settle_time(reference, np.array([0, np.nan, 0]), 100e-12)
    with pytest.raises(ValueError):
        measure.settle_time(reference, np.zeros(3), 0)


def test_edges_between_counts_eighteen_a_period():
    output = np.arange(0, 100) / 900e6
    marks = np.array([0, 18, 36, 54]) / 900e6
    assert list(measure.edges_between(output, marks)) == [18, 18, 18]
    assert list(measure.edges_between(output[::2], marks)) == [9, 9, 9]
    with pytest.raises(ValueError):
        measure.edges_between(output, [1e-9, 0.5e-9])
    with pytest.raises(ValueError):
        measure.edges_between(output[::-1], marks)
    with pytest.raises(ValueError):
        measure.edges_between(output[[0, 2, 1] + list(range(3, 100))], marks)
    with pytest.raises(ValueError):
        measure.edges_between([], marks)
    with pytest.raises(ValueError):
        measure.edges_between(np.where(output > 30e-9, np.nan, output), marks)
    with pytest.raises(ValueError):
        measure.edges_between(output, [0.0])


def test_frequency_from_phase_sign_and_scale():
    t = np.linspace(0, 1e-6, 101)
    fast = 0.9 * t * 1e6
    assert measure.frequency_from_phase(t, fast, 0, 1e-6, 900e6) == pytest.approx(900.9e6)
    assert measure.frequency_from_phase(t, -fast, 0, 1e-6, 900e6) == pytest.approx(899.1e6)
    with pytest.raises(ValueError):
        measure.frequency_from_phase(t, fast, 0, 2e-6, 900e6)


def test_correction_signs_late_feedback_needs_positive_charge():
    offsets = np.array([300e-12, -250e-12, 5e-12, 400e-12])
    assert measure.correction_signs(offsets, np.array([1e-15, -1e-15, -1e-15, 2e-15]), 20e-12) == (3, 3)
    assert measure.correction_signs(offsets, np.array([-1e-15, 1e-15, 1e-15, 2e-15]), 20e-12) == (1, 3)
    with pytest.raises(ValueError):
        measure.correction_signs(offsets, np.zeros(3), 20e-12)


def test_integral_of_a_pulse_and_its_sign():
    t = np.array([0, 1, 1, 3, 3, 5], dtype=float) * 1e-9
    up = np.array([0, 0, 5, 5, 0, 0], dtype=float) * 1e-6
    assert measure.integral(t, up, 0, 5e-9) == pytest.approx(10e-15)
    assert measure.integral(t, -up, 0, 5e-9) == pytest.approx(-10e-15)
    assert measure.integral(t, up, 0, 2e-9) == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        measure.integral(t, up, 0, 6e-9)
