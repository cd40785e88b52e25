import math

import numpy as np
import pytest

from ocadet import measure
from tables import write_table


# crossings

def test_crossing_time_interpolates_and_tells_edges_apart():
    t = np.linspace(0, 10, 11)
    y = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert measure.crossing_time(t, y, 2.5, +1) == pytest.approx(2.5)
    assert measure.crossing_time(t, y, 2.5, -1) == pytest.approx(7.5)
    assert measure.crossing_time(t, y, 6.0, +1) is None


def test_count_rises_counts_only_inside_the_window():
    t = np.arange(0, 10, 0.5)
    y = (np.floor(t) % 2).astype(float)
    assert measure.count_rises(t, y, 0.5, 0, 10) == 5
    assert measure.count_rises(t, y, 0.5, 4.2, 10) == 3


def ramp_case(fall_at):
    t = np.linspace(0, 12e-6, 12001)
    amplitude = np.where(t < 6e-6, 20e-3 + 10e-3 * t / 1e-6, 80e-3 - 10e-3 * (t - 6e-6) / 1e-6)
    flag = np.where((t > 3e-6) & (t < fall_at), 1.2, 0.0)
    return t, amplitude, flag


def test_hysteresis_needs_both_crossings():
    assert measure.hysteresis_db(50e-3, None) is None
    assert measure.hysteresis_db(None, 36.5e-3) is None


def test_hysteresis_sign_follows_the_order():
    assert measure.hysteresis_db(50e-3, 36.5e-3) == pytest.approx(2.734, abs=0.001)
    assert measure.hysteresis_db(36.5e-3, 50e-3) == pytest.approx(-2.734, abs=0.001)


def averaged(t, amplitude, tau, fin=50e6, step=0.02e-9):
    """x as a full-wave rectified sine of the amplitude, and avg as x through a first-order lag from zero."""
    fine = np.arange(t[0], t[-1] + step, step)
    x_fine = np.abs(np.interp(fine, t, amplitude) * np.sin(2 * np.pi * fin * fine))
    avg_fine = np.empty_like(fine)
    avg_fine[0] = 0.0
    weight = 1 - math.exp(-step / tau)
    for index in range(1, len(fine)):
        avg_fine[index] = avg_fine[index - 1] + weight * (x_fine[index - 1] - avg_fine[index - 1])
    return np.interp(t, fine, x_fine), np.interp(t, fine, avg_fine)


def ramp_table(path, t, amplitude, flag, nominal, tau=70e-9):
    x, avg = averaged(t, amplitude, tau)
    write_table(path, {"time": t, "amp": amplitude, "flag": flag, "vddl": np.full_like(t, 1.2),
                       "avg": avg, "x": x, "nominal": np.full_like(t, nominal)})


def test_hyst_bench_missing_deassert_fails_only_its_own_figures(tmp_path):
    t, amplitude, flag = ramp_case(fall_at=1.0)
    # a ramp at the reference rate, so only the averager's lag is taken off
    ramp_table(tmp_path / "hyst.dat", t, amplitude, flag, nominal=10e-3 / 1e-6 / measure.REFERENCE_RATE["hyst"])
    figures = measure.bench_hyst(str(tmp_path))
    assert set(figures) == {"assert_mv"}
    assert figures["assert_mv"] == pytest.approx(49.3, abs=0.05)


def test_thresh_bench_without_assert_prints_nothing(tmp_path):
    t, amplitude, _ = ramp_case(fall_at=1.0)
    ramp_table(tmp_path / "thresh.dat", t, amplitude, np.zeros_like(t), nominal=50e-3)
    assert measure.bench_thresh(str(tmp_path)) == {}



def comparator_case(rate, trip, nominal=50e-3, tau=60e-9, falling=False, lead=0.3e-6):
    """A ramp of `rate` nominal amplitudes a second through a static trip, with the flag edge one
    averager lag and one decision lag (107 ns at 20 mV/us of avg, as slope**(-1/3)) after it."""
    if falling:
        start = trip + nominal * rate * (lead + 0.1e-6)
        stop = lead + 1.4 * (start - trip) / (nominal * rate)
        t = np.arange(0, stop, 0.2e-9)
        amplitude = start - nominal * rate * t
    else:
        start = trip - nominal * rate * (lead + 0.1e-6)
        stop = lead + 1.4 * (trip - start) / (nominal * rate)
        t = np.arange(0, stop, 0.2e-9)
        amplitude = start + nominal * rate * t
    crossing = abs(trip - start) / (nominal * rate)
    avg_slope = 2 / math.pi * nominal * rate
    edge = crossing + tau + 107e-9 * (20e3 / avg_slope) ** (1 / 3)
    flag = np.where((t > edge) != falling, 1.2, 0.0)
    x, avg = averaged(t, amplitude, tau)
    return t, amplitude, flag, x, avg, edge


def test_averager_lag_is_fitted_from_the_settling():
    for tau in (45e-9, 90e-9):
        t, amplitude, _, x, avg, edge = comparator_case(rate=1e6, trip=50e-3, tau=tau)
        mean_time, (avg_mean, x_mean) = measure.period_means(t, [avg, x], 20e-9)
        assert measure.averager_lag(mean_time, avg_mean, x_mean, edge - 300e-9) == pytest.approx(tau, rel=0.02)


def test_decision_lag_grows_as_the_ramp_slows():
    assert measure.decision_lag(20e3) == pytest.approx(107e-9)
    assert measure.decision_lag(-160e3) == pytest.approx(53.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.decision_lag(0.0)


def test_ramp_amplitude_does_not_depend_on_the_bench_rate():
    # reference 0.15 nominal/us: avg ramps at 4.77 mV/us, decision lag 172.4 ns, 1.29 mV of amplitude
    readings = []
    for rate in (0.15e6, 1e6, 2e6):
        t, amplitude, flag, x, avg, edge = comparator_case(rate=rate, trip=50e-3)
        mean_time, (avg_mean, _) = measure.period_means(t, [avg, x], 20e-9)
        readings.append(measure.ramp_amplitude(t, amplitude, mean_time, avg_mean, edge, 60e-9, 7.5e3))
    assert readings == pytest.approx([51.29e-3] * 3, abs=0.05e-3)


def test_ramp_amplitude_of_a_falling_edge_reads_low_by_the_reference_lag():
    # reference 0.3 nominal/us: decision lag 136.9 ns, 2.05 mV of amplitude below the static 40 mV
    t, amplitude, flag, x, avg, edge = comparator_case(rate=1e6, trip=40e-3, falling=True)
    mean_time, (avg_mean, _) = measure.period_means(t, [avg, x], 20e-9)
    reading = measure.ramp_amplitude(t, amplitude, mean_time, avg_mean, edge, 60e-9, 15e3)
    assert reading == pytest.approx(37.95e-3, abs=0.05e-3)


def test_thresh_bench_reads_a_fast_ramp_as_the_reference_ramp(tmp_path):
    t, amplitude, flag, x, avg, _ = comparator_case(rate=1e6, trip=50e-3, tau=65e-9)
    write_table(tmp_path / "thresh.dat", {"time": t, "amp": amplitude, "flag": flag, "vddl": np.full_like(t, 1.2),
                                          "avg": avg, "x": x, "nominal": np.full_like(t, 50e-3)})
    assert measure.bench_thresh(str(tmp_path))["assert_mv"] == pytest.approx(51.29, abs=0.05)


def test_ramp_bench_refuses_an_avg_that_does_not_follow(tmp_path):
    t, amplitude, flag, x, avg, _ = comparator_case(rate=1e6, trip=50e-3)
    columns = {"time": t, "amp": amplitude, "flag": flag, "vddl": np.full_like(t, 1.2),
               "avg": np.zeros_like(t), "x": x, "nominal": np.full_like(t, 50e-3)}
    write_table(tmp_path / "thresh.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.bench_thresh(str(tmp_path))
    del columns["avg"]
    write_table(tmp_path / "thresh.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.bench_thresh(str(tmp_path))
    assert measure.main(["measure", "thresh", str(tmp_path)]) == 1


# rectifier

def test_dc_max_error_finds_the_worst_point():
    vd = np.linspace(-0.2, 0.2, 401)
    vref = np.full_like(vd, 1.65)
    x = vref + np.abs(vd) + 1e-3
    x[50] += 2e-3
    assert measure.dc_max_error(vd, x, vref) == pytest.approx(3e-3)
    x_wrong_sign = vref + vd
    assert measure.dc_max_error(vd, x_wrong_sign, vref) == pytest.approx(0.4)


def sine_case(fin=50e6, amplitude=0.1, points=40001, stop=400e-9):
    t = np.linspace(0, stop, points)
    vd = amplitude * np.sin(2 * np.pi * fin * t)
    return t, vd, np.full_like(t, 1.65)


def test_mean_ratio_of_full_and_half_wave():
    t, vd, vref = sine_case()
    full = measure.mean_ratio(t, vref + np.abs(vd), vref, 0.1, 200e-9, 400e-9)
    half = measure.mean_ratio(t, vref + np.maximum(vd, 0), vref, 0.1, 200e-9, 400e-9)
    assert full == pytest.approx(1.0, abs=1e-3)
    assert half == pytest.approx(0.5, abs=1e-3)


def test_handover_time_measures_the_notch_not_the_delay():
    fin = 50e6
    t, vd, vref = sine_case(fin=fin)
    delay = 0.2e-9
    delayed = np.abs(np.interp(t - delay, t, vd))
    phase = ((t - delay) * 2 * fin) % 1.0
    notch = phase * 0.5 / fin < 0.4e-9
    x = vref + np.where(notch, 0.0, delayed)
    handover, fitted = measure.handover_time(t, vd, x, vref, 200e-9, 400e-9)
    assert handover == pytest.approx(0.4e-9, abs=0.06e-9)
    assert fitted == pytest.approx(delay, abs=0.05e-9)
    clean, _ = measure.handover_time(t, vd, vref + delayed, vref, 200e-9, 400e-9)
    assert clean < 0.02e-9



def notch_case(notch, offset=0.0, amplitude=0.1, delay=0.2e-9, fin=50e6):
    """x follows |vd| late by `delay`, sits at vref for `notch` after each crossing, plus an offset."""
    t, vd, vref = sine_case(fin=fin, amplitude=amplitude)
    delayed = np.abs(np.interp(t - delay, t, vd))
    phase = ((t - delay) * 2 * fin) % 1.0
    x = vref + offset + np.where(phase * 0.5 / fin < notch, 0.0, delayed)
    return t, vd, x, vref


def test_handover_time_takes_out_a_static_offset_of_either_sign():
    for offset in (3e-3, -3e-3):
        t, vd, x, vref = notch_case(notch=0.3e-9, offset=offset)
        handover, fitted = measure.handover_time(t, vd, x, vref, 200e-9, 400e-9)
        assert handover == pytest.approx(0.3e-9, abs=0.05e-9)
        assert fitted == pytest.approx(0.2e-9, abs=0.02e-9)


def test_handover_time_reads_a_long_notch_in_full():
    t, vd, x, vref = notch_case(notch=3e-9, offset=3e-3)
    handover, fitted = measure.handover_time(t, vd, x, vref, 200e-9, 400e-9)
    assert handover == pytest.approx(3e-9, abs=0.1e-9)
    assert fitted == pytest.approx(0.2e-9, abs=0.02e-9)


def test_handover_tolerance_scales_with_the_peak():
    # the same 1 mV step for 1 ns after each crossing is 1% of a 100 mV peak and 5% of 20 mV
    for amplitude, expected in ((0.1, 0.0), (0.02, 1e-9)):
        t, vd, vref = sine_case(amplitude=amplitude)
        phase = (t * 2 * 50e6) % 1.0
        x = vref + np.abs(vd) + np.where(phase * 0.5 / 50e6 < 1e-9, 1e-3, 0.0)
        handover, _ = measure.handover_time(t, vd, x, vref, 200e-9, 400e-9)
        assert handover == pytest.approx(expected, abs=0.05e-9)


def write_rect(path, t, vd, x, vref, fin=50e6, amplitude=0.1):
    write_table(path, {"time": t, "vd": vd, "x": x, "vref": vref,
                       "fin": np.full_like(t, fin), "amplitude": np.full_like(t, amplitude)})


def test_rect_bench_reads_the_notch_through_an_offset(tmp_path):
    t, vd, x, vref = notch_case(notch=0.3e-9, offset=3e-3)
    write_rect(tmp_path / "rect.dat", t, vd, x, vref)
    figures = measure.bench_rect(str(tmp_path))
    assert figures["handover_ns"] == pytest.approx(0.3, abs=0.05)
    assert figures["delay_ns"] == pytest.approx(0.2, abs=0.02)


def test_handover_time_refuses_bad_waveforms():
    t, vd, x, vref = notch_case(notch=0.3e-9)
    broken = x.copy()
    broken[30000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.handover_time(t, vd, broken, vref, 200e-9, 400e-9)
    with pytest.raises(measure.MeasureError):
        measure.handover_time(t, np.zeros_like(vd), x, vref, 200e-9, 400e-9)
    with pytest.raises(measure.MeasureError):
        measure.handover_time(t, vd, x[:-1], vref, 200e-9, 400e-9)
    with pytest.raises(measure.MeasureError):
        measure.handover_time(t, vd, x, vref, 500e-9, 600e-9)


def test_rect_bench_fails_on_a_missing_or_garbled_file(tmp_path):
    assert measure.main(["measure", "rect", str(tmp_path)]) == 1
    t, vd, x, vref = notch_case(notch=0.3e-9)
    write_rect(tmp_path / "rect.dat", t, vd, x, vref)
    lines = (tmp_path / "rect.dat").read_text().splitlines()
    lines[20000] = lines[20000].rsplit(" ", 1)[0]
    (tmp_path / "rect.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_rect(str(tmp_path))
    assert measure.main(["measure", "rect", str(tmp_path)]) == 1


def test_peak_ratio_of_a_clean_and_an_overshooting_rectifier():
    t, vd, vref = sine_case()
    clean = vref + np.abs(vd)
    assert measure.peak_ratio(t, vd, clean, vref, 200e-9, 400e-9) == pytest.approx(1.0, abs=1e-3)
    # x runs 48% high on the rising half of each half period and meets |vd| on the way down
    phase = (t * 2 * 50e6) % 1.0
    overshoot = vref + np.abs(vd) * np.where(phase < 0.5, 1.48, 1.0)
    assert measure.peak_ratio(t, vd, overshoot, vref, 200e-9, 400e-9) == pytest.approx(1.48, abs=0.01)


def test_peak_ratio_is_taken_over_the_input_seen_in_the_window():
    t, vd, vref = sine_case(amplitude=0.02)
    assert measure.peak_ratio(t, vd, vref + 2 * np.abs(vd), vref, 200e-9, 400e-9) == pytest.approx(2.0, abs=2e-3)


def test_peak_ratio_refuses_a_swapped_sign_and_no_input():
    t, vd, vref = sine_case()
    with pytest.raises(measure.MeasureError):
        measure.peak_ratio(t, vd, vref - np.abs(vd), vref, 200e-9, 400e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_ratio(t, np.zeros_like(vd), vref + 1e-3, vref, 200e-9, 400e-9)


def test_rect_bench_prints_the_peak(tmp_path):
    t, vd, vref = sine_case()
    write_rect(tmp_path / "rect.dat", t, vd, vref + 1.15 * np.abs(vd), vref)
    figures = measure.bench_rect(str(tmp_path))
    assert figures["peak_ratio"] == pytest.approx(1.15, abs=2e-3)
    assert figures["mean_ratio"] == pytest.approx(1.15, abs=2e-3)


def test_rect_bench_at_a_low_frequency_averages_two_whole_periods(tmp_path):
    # 5 MHz in a 480 ns run: the window is the last 400 ns, so a half-wave output reads 0.5
    t, vd, vref = sine_case(fin=5e6, points=48001, stop=480e-9)
    write_rect(tmp_path / "rect.dat", t, vd, vref + np.maximum(vd, 0), vref, fin=5e6)
    assert measure.bench_rect(str(tmp_path))["mean_ratio"] == pytest.approx(0.5, abs=2e-3)


def test_rect_bench_without_two_periods_fails(tmp_path):
    t, vd, vref = sine_case(fin=5e6, points=20001, stop=200e-9)
    write_rect(tmp_path / "rect.dat", t, vd, vref + np.abs(vd), vref, fin=5e6)
    with pytest.raises(measure.MeasureError):
        measure.bench_rect(str(tmp_path))


def test_rect_bench_without_the_x_column_fails(tmp_path):
    t, vd, vref = sine_case()
    write_table(tmp_path / "rect.dat", {"time": t, "vd": vd, "vref": vref,
                                        "fin": np.full_like(t, 50e6), "amplitude": np.full_like(t, 0.1)})
    assert measure.main(["measure", "rect", str(tmp_path)]) == 1


# keep-alive share

def write_share(path, ia, ib, vd=(-0.1, 0.1)):
    write_table(path, {"vd": np.array(vd), "ia": np.array(ia), "ib": np.array(ib)})


def test_share_of_each_loser_in_either_order(tmp_path):
    # A loses at -100 mV with 200 of 600 uA, B loses at +100 mV with 240 of 600 uA
    write_share(tmp_path / "share.dat", [200e-6, 360e-6], [400e-6, 240e-6])
    figures = measure.bench_share(str(tmp_path))
    assert figures["share_a"] == pytest.approx(1 / 3)
    assert figures["share_b"] == pytest.approx(0.4)
    assert figures["share_min"] == pytest.approx(1 / 3) and figures["share_max"] == pytest.approx(0.4)
    assert figures["shares_sum"] == pytest.approx(1 / 3 + 0.4)
    assert figures["sink_ua"] == pytest.approx(600)
    write_share(tmp_path / "share.dat", [240e-6, 400e-6], [360e-6, 200e-6])
    swapped = measure.bench_share(str(tmp_path))
    assert swapped["share_a"] == pytest.approx(0.4) and swapped["share_b"] == pytest.approx(1 / 3)
    assert swapped["share_min"] == pytest.approx(1 / 3)


def test_share_refuses_points_that_disagree_on_the_sink(tmp_path):
    # the operating point that fell back to a transient op: 2.2 mA against 0.6 mA
    write_share(tmp_path / "share.dat", [330e-6, 382e-6], [1876e-6, 222e-6])
    assert measure.main(["measure", "share", str(tmp_path)]) == 1


def test_share_reads_the_ends_of_a_sweep(tmp_path):
    write_share(tmp_path / "share.dat", [200e-6, 300e-6, 360e-6], [400e-6, 300e-6, 240e-6], vd=(-0.1, 0.0, 0.1))
    assert measure.bench_share(str(tmp_path))["share_b"] == pytest.approx(0.4)


def test_share_refuses_swapped_points_or_a_dead_stage(tmp_path):
    write_share(tmp_path / "share.dat", [200e-6, 360e-6], [400e-6, 240e-6], vd=(0.1, -0.1))
    assert measure.main(["measure", "share", str(tmp_path)]) == 1
    write_share(tmp_path / "share.dat", [0.0, 600e-6], [600e-6, 0.0])
    assert measure.main(["measure", "share", str(tmp_path)]) == 1
    assert measure.main(["measure", "share", str(tmp_path / "missing")]) == 1


# tap

def write_tap(path, tap_mv, code):
    write_table(path, {"tap_mv": np.array([tap_mv]), "code": np.array([code])})


def test_tap_error_is_relative_to_its_own_code(tmp_path):
    designed = [5.0, 6.0, 7.0, 8.0, 20.0, 30.0, 40.0, 50.0]
    write_tap(tmp_path / "tap.dat", 21.0, 4)
    assert measure.bench_tap(str(tmp_path), designed)["tap_err_pct"] == pytest.approx(5.0)
    write_tap(tmp_path / "tap.dat", 10.0, 4)
    assert measure.bench_tap(str(tmp_path), designed)["tap_err_pct"] == pytest.approx(-50.0)
    write_tap(tmp_path / "tap.dat", 21.0, 5)
    assert measure.bench_tap(str(tmp_path), designed)["tap_err_pct"] == pytest.approx(-30.0)


def test_tap_bench_reads_the_ladder_script(tmp_path):
    designed = measure.designed_taps_mv()
    assert len(designed) == 8 and all(b > a > 0 for a, b in zip(designed, designed[1:]))
    write_tap(tmp_path / "tap.dat", designed[4], 4)
    assert measure.bench_tap(str(tmp_path))["tap_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_tap_bench_refuses_an_unknown_code_or_a_missing_file(tmp_path):
    assert measure.main(["measure", "tap", str(tmp_path)]) == 1
    write_tap(tmp_path / "tap.dat", 21.0, 8)
    assert measure.main(["measure", "tap", str(tmp_path)]) == 1
    write_tap(tmp_path / "tap.dat", 21.0, 2.5)
    assert measure.main(["measure", "tap", str(tmp_path)]) == 1
    (tmp_path / "tap.dat").write_text(" tap_mv code\n 21.0\n")
    assert measure.main(["measure", "tap", str(tmp_path)]) == 1


# handover charge

def test_handover_ratio_from_the_mean():
    # the architecture's sweep at 20 mV: 0.918, 0.821 and 0.635 give r of 0.16, 0.36 and 0.73
    assert [round(measure.handover_ratio(mean), 2) for mean in (0.918, 0.821, 0.635)] == [0.16, 0.36, 0.73]
    assert measure.handover_ratio(1.0) == 0.0


def test_handover_slope_fits_through_the_origin_and_skips_the_cliff():
    slope = 1.8 / 50e6
    frequencies = [5e6, 10e6, 20e6, 50e6]
    means = [1 - slope * f / 2 for f in frequencies[:3]] + [0.03]
    assert measure.fit_handover_slope(frequencies, means) == pytest.approx(slope, rel=1e-9)
    assert measure.fit_handover_slope(frequencies[::-1], means[::-1]) == pytest.approx(slope, rel=1e-9)
    # twice the slope is read as twice
    doubled = [1 - slope * f for f in frequencies[:3]] + [0.03]
    assert measure.fit_handover_slope(frequencies, doubled) == pytest.approx(2 * slope, rel=1e-9)


def test_handover_slope_refuses_too_few_points_or_bad_frequencies():
    with pytest.raises(measure.MeasureError):
        measure.fit_handover_slope([5e6, 50e6], [0.9, 0.1])
    with pytest.raises(measure.MeasureError):
        measure.fit_handover_slope([0, 5e6], [0.9, 0.9])
    with pytest.raises(measure.MeasureError):
        measure.fit_handover_slope([5e6, 10e6], [0.9])


# loop gain

def two_pole(frequency, gain=1000, first=1e5, second=1e8):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 701)
    loop = two_pole(frequency)
    margin, unity = measure.phase_margin(frequency, loop.real, loop.imag)
    exact_unity = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    exact = 180 + np.degrees(np.angle(two_pole(unity)))
    assert unity == pytest.approx(exact_unity, rel=0.02)
    assert margin == pytest.approx(exact, abs=0.5)
    assert 45 < margin < 60


def loaded_break(frequency, loop, driver, load):
    """Middlebrook's two ratios at a break between a driver of output impedance driver and a
    load of input impedance load, for an amplifier of gain loop: T = loop load / (driver + load)."""
    tv = loop + driver / load
    ti = (1 + loop) * load / driver
    return tv, ti, loop * load / (driver + load)


def sense_gate(frequency, capacitance=0.5e-12):
    return 1 / (2j * np.pi * frequency * capacitance)


def test_middlebrook_takes_the_loading_out_where_voltage_injection_reads_high():
    frequency = np.logspace(3, 10, 701)
    loop = two_pole(frequency, second=2e8)
    tv, ti, exact = loaded_break(frequency, loop, 400.0, sense_gate(frequency))
    assert np.allclose(measure.middlebrook(tv, ti), exact, rtol=1e-9)
    true_margin, _ = measure.phase_margin(frequency, exact.real, exact.imag)
    voltage_margin, _ = measure.phase_margin(frequency, tv.real, tv.imag)
    assert voltage_margin > true_margin + 5
    # a swapped pair of ratios gives the same loop, a lost current ratio does not
    assert np.allclose(measure.middlebrook(ti, tv), exact, rtol=1e-9)
    assert not np.allclose(measure.middlebrook(tv, -ti), exact, rtol=1e-2)


def write_breaks(folder, frequency, loops, vdpk):
    for name, loop in loops.items():
        tv, ti, _ = loaded_break(frequency, loop, 400.0, sense_gate(frequency))
        write_table(folder / f"pm_{name}.dat", {"frequency": frequency, "tv_re": tv.real, "tv_im": tv.imag,
                                                "ti_re": ti.real, "ti_im": ti.imag,
                                                "vd_pk": np.full(len(frequency), vdpk)})


def test_pm_bench_takes_the_worst_break_in_either_order(tmp_path):
    frequency = np.logspace(3, 10, 701)
    wide = two_pole(frequency, second=3e8)
    narrow = two_pole(frequency, second=0.5e8)
    for joint, holder in ((wide, narrow), (narrow, wide)):
        write_breaks(tmp_path, frequency, {"jpos": joint, "jneg": joint, "hpos": holder, "hneg": holder}, 0.1)
        figures = measure.bench_pm(str(tmp_path))
        assert figures["pm_deg"] == pytest.approx(min(figures["pm_jpos_deg"], figures["pm_hpos_deg"]))
        assert figures["pm_deg"] < 40
    for pos, neg in ((wide, narrow), (narrow, wide)):
        write_breaks(tmp_path, frequency, {"jpos": pos, "jneg": neg, "hpos": wide, "hneg": wide}, 0.1)
        figures = measure.bench_pm(str(tmp_path))
        assert figures["pm_deg"] == pytest.approx(min(figures["pm_jpos_deg"], figures["pm_jneg_deg"]))
        assert figures["pm_deg"] < 40


def test_pm_bench_reads_the_joint_breaks_alone_at_rest(tmp_path):
    frequency = np.logspace(3, 10, 701)
    joint = two_pole(frequency, second=3e8)
    # at rest the other conveyor holds x, and the holder break's loop stays near one
    near_one = 0.99 / (1 + 1j * frequency / 1e7)
    write_breaks(tmp_path, frequency, {"jpos": joint, "jneg": joint, "hpos": near_one, "hneg": near_one}, 0.0)
    figures = measure.bench_pm(str(tmp_path))
    assert set(figures) == {"pm_jpos_deg", "ugf_jpos_mhz", "pm_jneg_deg", "ugf_jneg_mhz", "pm_deg"}
    # away from rest the same holder loop is an error, not a skipped break
    write_breaks(tmp_path, frequency, {"jpos": joint, "jneg": joint, "hpos": near_one, "hneg": near_one}, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.bench_pm(str(tmp_path))


def test_pm_bench_refuses_a_missing_break_or_mixed_levels(tmp_path):
    frequency = np.logspace(3, 10, 701)
    loop = two_pole(frequency, second=3e8)
    write_breaks(tmp_path, frequency, {"jpos": loop, "jneg": loop, "hpos": loop}, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.bench_pm(str(tmp_path))
    write_breaks(tmp_path, frequency, {"hneg": loop}, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.bench_pm(str(tmp_path))
    (tmp_path / "pm_hneg.dat").write_text("frequency tv_re\n1e3 2.0\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_pm(str(tmp_path))


def test_phase_margin_refuses_a_loop_below_one():
    frequency = np.logspace(3, 10, 71)
    loop = two_pole(frequency, gain=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop.real, loop.imag)


# wake and burst

def test_wake_bench_times_the_flag_and_counts_false_asserts(tmp_path):
    t = np.linspace(0, 6e-6, 6001)
    enable = np.where((t > 0.2e-6) & (t < 1.5e-6) | (t > 2e-6), 1.2, 0.0)
    flag = np.where((t > 0.65e-6) & (t < 1.5e-6), 1.2, 0.0)
    flag = np.where((t > 3.0e-6) & (t < 3.1e-6), 1.2, flag)
    write_table(tmp_path / "wake.dat", {"time": t, "en": enable, "flag": flag, "vddl": np.full_like(t, 1.2)})
    figures = measure.bench_wake(str(tmp_path))
    assert figures["t_valid_ns"] == pytest.approx(450, abs=2)
    assert figures["false_asserts"] == 1


def powerup_case(amplitude, pulses, stop=7.1e-6, vddl_end=2e-6):
    """Supplies ramp to 1.2 V by vddl_end, en rises at 4 us, the flag is high in each pulse."""
    t = np.linspace(0, stop, int(stop / 1e-9) + 1)
    vddl = 1.2 * np.clip(t / vddl_end, 0, 1)
    enable = np.where(t > 4e-6, vddl, 0.0)
    flag = np.zeros_like(t)
    for start, end in pulses:
        flag = np.where((t > start) & (t < end), vddl, flag)
    return {"time": t, "en": enable, "flag": flag, "vddl": vddl, "amp": np.where(t > 3.8e-6, amplitude, 0.0)}


def test_powerup_bench_times_the_flag_from_enable(tmp_path):
    write_table(tmp_path / "powerup.dat", powerup_case(0.1, [(4.43e-6, 7e-6)]))
    assert measure.bench_powerup(str(tmp_path)) == {"t_valid_ns": pytest.approx(430, abs=2)}
    write_table(tmp_path / "powerup.dat", powerup_case(0.1, [(4.86e-6, 7e-6)]))
    assert measure.bench_powerup(str(tmp_path)) == {"t_valid_ns": pytest.approx(860, abs=2)}


def test_powerup_bench_gives_no_valid_time_for_a_flag_already_high(tmp_path):
    write_table(tmp_path / "powerup.dat", powerup_case(0.1, [(3.5e-6, 7e-6)]))
    assert measure.bench_powerup(str(tmp_path)) == {}


def test_powerup_bench_counts_asserts_from_the_ramp_on(tmp_path):
    write_table(tmp_path / "powerup.dat", powerup_case(0.0, []))
    assert measure.bench_powerup(str(tmp_path)) == {"false_asserts": 0}
    write_table(tmp_path / "powerup.dat", powerup_case(0.0, [(4.43e-6, 4.93e-6)]))
    assert measure.bench_powerup(str(tmp_path)) == {"false_asserts": 1}
    write_table(tmp_path / "powerup.dat", powerup_case(0.0, [(1.5e-6, 1.6e-6), (6.5e-6, 6.6e-6)]))
    assert measure.bench_powerup(str(tmp_path)) == {"false_asserts": 2}
    write_table(tmp_path / "powerup.dat", powerup_case(0.0, [(7.05e-6, 7.08e-6)]))
    assert measure.bench_powerup(str(tmp_path)) == {"false_asserts": 0}


def test_powerup_bench_rejects_short_or_unsettled_runs(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_powerup(str(tmp_path))
    write_table(tmp_path / "powerup.dat", powerup_case(0.0, [], stop=6.5e-6))
    with pytest.raises(measure.MeasureError):
        measure.bench_powerup(str(tmp_path))
    write_table(tmp_path / "powerup.dat", powerup_case(0.1, [], stop=4.8e-6))
    with pytest.raises(measure.MeasureError):
        measure.bench_powerup(str(tmp_path))
    write_table(tmp_path / "powerup.dat", powerup_case(0.0, [], vddl_end=5e-6))
    with pytest.raises(measure.MeasureError):
        measure.bench_powerup(str(tmp_path))
    (tmp_path / "powerup.dat").write_text("time en flag vddl amp\n0 0 0 0 x\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_powerup(str(tmp_path))


def test_burst_bench_times_both_edges(tmp_path):
    t = np.linspace(0, 5e-6, 5001)
    amplitude = np.where((t > 1e-6) & (t < 3e-6), 0.1, 0.0)
    flag = np.where((t > 1.06e-6) & (t < 3.2e-6), 1.2, 0.0)
    write_table(tmp_path / "burst.dat", {"time": t, "amp": amplitude, "flag": flag, "vddl": np.full_like(t, 1.2)})
    figures = measure.bench_burst(str(tmp_path))
    assert figures["t_assert_ns"] == pytest.approx(60, abs=2)
    assert figures["t_deassert_ns"] == pytest.approx(200, abs=2)


# bad input

def write_dc_sweep(path, offset):
    """A sweep from -200 to +200 mV: x = vref + |vd| + offset, with one worse point at +100 mV."""
    vd = np.linspace(-0.2, 0.2, 401)
    x = 1.65 + np.abs(vd) + offset
    x[300] += 3 * offset
    rows = ["v-sweep vd x vref"]
    rows += [f"{v:.6e} {v:.6e} {y:.9e} 1.65" for v, y in zip(vd, x)]
    path.write_text("\n".join(rows) + "\n")


def test_dc_bench_finds_the_worst_point_and_the_offset(tmp_path):
    write_dc_sweep(tmp_path / "dc.dat", offset=0.5e-3)
    figures = measure.bench_dc(str(tmp_path))
    assert figures["max_err_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=1e-3)


def test_dc_bench_keeps_the_sign_of_the_offset(tmp_path):
    write_dc_sweep(tmp_path / "dc.dat", offset=-0.75e-3)
    figures = measure.bench_dc(str(tmp_path))
    assert figures["max_err_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(-0.75, abs=1e-3)


def test_dc_bench_with_too_few_points_fails(tmp_path):
    (tmp_path / "dc.dat").write_text("v-sweep vd x vref\n0 0 1.65 1.65\n0.1 0.1 1.75 1.65\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_burst(str(tmp_path))
    assert measure.main(["measure", "burst", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    (tmp_path / "dc.dat").write_text("v-sweep vd x vref\n0 0 1.65 1.65\n0.1 0.1 1.75 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(str(tmp_path))
    assert measure.main(["measure", "dc", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    (tmp_path / "dc.dat").write_text("v-sweep vd x\n0 0 1.65\n0.1 0.1 1.75\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(str(tmp_path))


def test_unknown_bench_is_a_usage_error(tmp_path):
    assert measure.main(["measure", "nosuch", str(tmp_path)]) == 2


# release margin

def write_release(path, rest, fall_at=150e-9, stop=400e-9, start=9e-3, settled=True):
    """avg decays from `start` towards `rest` with a 60 ns time constant; the flag falls at fall_at."""
    t = np.linspace(0, stop, 4001)
    avg = rest + (start - rest) * np.exp(-t / 60e-9)
    avg = np.where(t < fall_at, avg, np.interp(fall_at, t, avg) + (rest - np.interp(fall_at, t, avg)) * (1 - np.exp(-(t - fall_at) / 20e-9)))
    if not settled:
        avg = avg + 2e-3 * t / stop
    flag = np.where(t < fall_at, 1.2, 0.0)
    write_table(path, {"time": t, "flag": flag, "vddl": np.full_like(t, 1.2), "avg": avg})
    return float(np.interp(fall_at, t, avg))


def test_release_margin_is_avg_at_the_fall_less_the_rest(tmp_path):
    at_fall = write_release(tmp_path / "release.dat", rest=3e-3)
    figures = measure.bench_release(str(tmp_path))
    assert figures["rest_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["trip_mv"] == pytest.approx(at_fall * 1e3, abs=0.02)
    assert figures["margin_mv"] == pytest.approx(at_fall * 1e3 - 3.0, abs=0.03)


def test_release_margin_goes_negative_when_the_rest_sits_above_the_trip(tmp_path):
    at_fall = write_release(tmp_path / "release.dat", rest=6e-3, start=5e-3)
    figures = measure.bench_release(str(tmp_path))
    assert figures["margin_mv"] == pytest.approx(at_fall * 1e3 - 6.0, abs=0.03)
    assert figures["margin_mv"] < 0


def test_release_without_a_fall_gives_no_figure(tmp_path):
    write_release(tmp_path / "release.dat", rest=3e-3, fall_at=1.0)
    assert measure.bench_release(str(tmp_path)) == {}


def test_release_that_has_not_settled_fails(tmp_path):
    write_release(tmp_path / "release.dat", rest=3e-3, settled=False)
    with pytest.raises(measure.MeasureError):
        measure.bench_release(str(tmp_path))


def test_release_with_the_flag_low_at_the_start_fails(tmp_path):
    t = np.linspace(0, 400e-9, 401)
    write_table(tmp_path / "release.dat", {"time": t, "flag": np.zeros_like(t), "vddl": np.full_like(t, 1.2), "avg": np.full_like(t, 3e-3)})
    with pytest.raises(measure.MeasureError):
        measure.bench_release(str(tmp_path))


def test_release_with_a_missing_column_fails(tmp_path):
    (tmp_path / "release.dat").write_text("time flag vddl\n0 1.2 1.2\n1e-9 1.2 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_release(str(tmp_path))


# steady staircases

def staircase(base, step, trip, edge, high=None, tstep=250e-9, levels=24, thigh=500e-9):
    """A staircase as the steady bench drives it, with a flag that flips once a level passes trip.

    Rising (edge +1) starts at base from t = 0; falling (edge -1) holds `high` first, with the
    flag high, and then steps down from base. The first level lasts two steps.
    """
    t = np.arange(0, thigh + (levels + 2) * tstep, 1e-9) if edge < 0 else np.arange(0, (levels + 2) * tstep, 1e-9)
    begin = thigh if edge < 0 else 0.0
    index = np.maximum(0, np.floor((t - begin) / tstep) - 1)
    amplitude = base * (1 + edge * step * index)
    if edge < 0:
        amplitude = np.where(t < thigh, high, amplitude)
    passed = (amplitude - trip) * edge >= 0
    flip = t[np.argmax(passed & (t >= begin))] + 40e-9 if np.any(passed & (t >= begin)) else np.inf
    if edge > 0:
        flag = np.where(t > flip, 1.2, 0.0)
    else:
        flag = np.where((t > 100e-9) & (t < flip), 1.2, 0.0)
    return {"time": t, "amp": amplitude, "flag": flag, "vddl": np.full_like(t, 1.2), "nominal": np.full_like(t, 0.02)}


def write_steady(folder, rise, fall):
    write_table(folder / "steady_rise.dat", rise)
    write_table(folder / "steady_fall.dat", fall)


def test_steady_bench_brackets_both_trips(tmp_path):
    write_steady(tmp_path, staircase(0.019, 0.005, 0.0208, +1), staircase(0.0195, 0.005, 0.0177, -1, high=0.03))
    figures = measure.bench_steady(str(tmp_path))
    assert 20.8 <= figures["assert_mv"] < 20.8 + 0.1 and 20.8 - 0.1 < figures["assert_low_mv"] < 20.8
    assert 17.7 - 0.1 < figures["deassert_mv"] <= 17.7 and 17.7 < figures["deassert_high_mv"] < 17.7 + 0.1
    assert figures["hyst_low_db"] < 20 * math.log10(20.8 / 17.7) < figures["hyst_high_db"]
    assert figures["hyst_high_db"] - figures["hyst_low_db"] == pytest.approx(2 * 20 * math.log10(1.005), rel=0.05)


def test_steady_bench_keeps_the_order_of_the_trips(tmp_path):
    write_steady(tmp_path, staircase(0.045, 0.005, 0.0464, +1), staircase(0.042, 0.005, 0.038, -1, high=0.07))
    high = measure.bench_steady(str(tmp_path))
    write_steady(tmp_path, staircase(0.040, 0.005, 0.0413, +1), staircase(0.042, 0.005, 0.038, -1, high=0.07))
    low = measure.bench_steady(str(tmp_path))
    assert high["assert_mv"] > 46.4 > high["assert_low_mv"] and low["assert_mv"] > 41.3 > low["assert_low_mv"]
    assert high["hyst_low_db"] > low["hyst_high_db"]


def test_steady_bench_refuses_a_staircase_that_starts_at_or_past_the_trip(tmp_path):
    write_steady(tmp_path, staircase(0.021, 0.005, 0.0208, +1), staircase(0.0195, 0.005, 0.0177, -1, high=0.03))
    with pytest.raises(measure.MeasureError, match="too near"):
        measure.bench_steady(str(tmp_path))
    write_steady(tmp_path, staircase(0.0207, 0.005, 0.0208, +1), staircase(0.0195, 0.005, 0.0177, -1, high=0.03))
    with pytest.raises(measure.MeasureError, match="too near"):
        measure.bench_steady(str(tmp_path))
    write_steady(tmp_path, staircase(0.019, 0.005, 0.0208, +1), staircase(0.0175, 0.005, 0.0177, -1, high=0.03))
    with pytest.raises(measure.MeasureError, match="too near"):
        measure.bench_steady(str(tmp_path))


def test_steady_bench_without_a_flip_prints_only_the_other_edge(tmp_path):
    write_steady(tmp_path, staircase(0.019, 0.005, 0.05, +1), staircase(0.0195, 0.005, 0.0177, -1, high=0.03))
    figures = measure.bench_steady(str(tmp_path))
    assert "assert_mv" not in figures and "hyst_low_db" not in figures
    assert 17.6 < figures["deassert_mv"] <= 17.7


def test_steady_bench_refuses_a_flag_low_before_the_falling_staircase(tmp_path):
    fall = staircase(0.0195, 0.005, 0.0177, -1, high=0.03)
    fall["flag"] = np.zeros_like(fall["flag"])
    write_steady(tmp_path, staircase(0.019, 0.005, 0.0208, +1), fall)
    with pytest.raises(measure.MeasureError, match="not high"):
        measure.bench_steady(str(tmp_path))


def test_steady_bench_refuses_swapped_or_missing_files(tmp_path):
    rise, fall = staircase(0.019, 0.005, 0.0208, +1), staircase(0.0195, 0.005, 0.0177, -1, high=0.03)
    write_steady(tmp_path, fall, rise)
    with pytest.raises(measure.MeasureError):
        measure.bench_steady(str(tmp_path))
    (tmp_path / "steady_fall.dat").unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.bench_steady(str(tmp_path))
