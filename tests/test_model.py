import json
import math

import numpy as np
import pytest
from scipy import integrate, optimize, stats

from ocadet import model
from tables import write_table


def ideal(**changes):
    values = dict(
        offset_a=0.0, offset_b=0.0, gain=1.0, rest=0.0,
        response_frequency=[1e6, 1e9], response_real=[1.0, 1.0], response_imag=[0.0, 0.0],
        handover_charge=0.0, fall_rate=model.NO_LIMIT, tau=70e-9,
        taps=[0.01] * 8, trip_rise=[0.012] * 8, trip_fall=[0.008] * 8,
        noise_x=1e-9, noise_comparator=1e-9,
    )
    values.update(changes)

    # DC transfer on the straight lines unless given
    vd = np.linspace(-0.2, 0.2, 201)
    lines = np.maximum(values["offset_a"] + values["gain"] * vd, values["offset_b"] - values["gain"] * vd)
    values.setdefault("dc_vd", vd.tolist())
    values.setdefault("dc_x", lines.tolist())
    return model.Parameters(**values)


# rectifier

@pytest.mark.parametrize("amplitude", [0.02, 0.1])
def test_ideal_rectifier_gives_two_a_over_pi(amplitude):
    mean = model.mean_x(ideal(), amplitude, 50e6)
    assert mean == pytest.approx(2 * amplitude / math.pi, rel=1e-4)


def test_offsets_and_gain_add_as_a_follower():
    parameters = ideal(offset_a=2e-3, offset_b=2e-3, gain=0.9)
    assert model.mean_x(parameters, 0.1, 50e6) == pytest.approx(2e-3 + 0.9 * 0.2 / math.pi, rel=1e-4)


@pytest.mark.parametrize("cost", [0.05, 0.2])
def test_handover_charge_costs_its_share_of_the_mean(cost):
    frequency, amplitude = 50e6, 0.02
    charge = cost * amplitude / (2 * math.pi * frequency)
    ratio = model.mean_x(ideal(handover_charge=charge), amplitude, frequency) / (2 * amplitude / math.pi)
    assert ratio == pytest.approx(1 - cost, abs=2e-3)


def test_handover_charge_costs_less_at_a_larger_amplitude():
    charge = 0.1 * 0.02 / (2 * math.pi * 50e6)
    small = model.mean_x(ideal(handover_charge=charge), 0.02, 50e6) / (2 * 0.02 / math.pi)
    large = model.mean_x(ideal(handover_charge=charge), 0.04, 50e6) / (2 * 0.04 / math.pi)
    assert 1 - large == pytest.approx((1 - small) / 2, rel=0.02)


def test_handover_follows_the_leader_in_both_orders():
    step = 1e-11
    lead = np.concatenate([np.full(50, 0.01), np.full(50, -0.01)])
    for sign, first in ((1, 0), (-1, 1)):
        holder = model.handover(sign * lead, -sign * lead, 0.01 / 2 * 10 * step, step)
        assert holder[5] == first and holder[55] == 1 - first
        assert holder[52] == first


def test_fall_rate_limits_the_fall_and_not_the_rise():
    step = 1e-9 / 100
    ramp = np.concatenate([np.linspace(0, 0.1, 100), np.linspace(0.1, 0, 100)])
    limited = model.limit_fall(ramp, 20e6, step)
    falls = np.diff(limited) / step
    assert np.max(limited) == pytest.approx(0.1)
    assert np.min(falls) == pytest.approx(-20e6, rel=1e-6)
    assert np.max(falls) == pytest.approx(0.1 / (99 * step), rel=1e-6)


def test_slow_fall_lifts_the_mean():
    # at A omega / 2, x leaves |vd| at 2 pi / 3 and falls on a line until it meets |vd| again
    frequency, amplitude = 50e6, 0.1
    slow = ideal(fall_rate=amplitude * 2 * math.pi * frequency / 2)
    start = 2 * math.pi / 3

    def line(phase):
        return math.sin(start) - (phase - start) / 2

    end = optimize.brentq(lambda phase: line(phase) - abs(math.sin(phase)), math.pi + 1e-6, 1.5 * math.pi)
    excess = integrate.quad(lambda phase: line(phase) - abs(math.sin(phase)), start, end)[0]
    ratio = model.mean_x(slow, amplitude, frequency) / (2 * amplitude / math.pi)
    assert ratio == pytest.approx(1 + excess / 2, rel=1e-3)
    assert ratio > 1.05


def test_dc_transfer_sets_the_mean_near_vref():
    vd = [-0.2, -0.01, 0.0, 0.01, 0.2]
    raised = ideal(dc_vd=vd, dc_x=[0.2, 0.012, 0.003, 0.012, 0.2])
    assert model.mean_x(raised, 0.005, 50e6) > model.mean_x(ideal(), 0.005, 50e6) + 2e-3


def test_follower_response_delays_but_keeps_the_mean():
    frequency = np.geomspace(1e6, 1e9, 200)
    closed = 1 / (1 + 1j * frequency / 100e6)
    slow = ideal(response_frequency=frequency.tolist(), response_real=closed.real.tolist(),
                 response_imag=closed.imag.tolist())
    wave = model.x_waveform(slow, 0.1, 50e6)
    assert np.mean(wave) == pytest.approx(0.2 / math.pi, rel=1e-3)
    assert np.max(wave) < 0.095


def test_fit_finds_the_charge_in_both_directions():
    run = dict(model.HANDOVER_RUN)
    charge = 0.1 * run["amplitude"] / (2 * math.pi * run["frequency"])
    target = model.mean_x(ideal(handover_charge=charge), run["amplitude"], run["frequency"]) / (2 * run["amplitude"] / math.pi)
    parameters = ideal()
    assert model.fit_handover(parameters, target, run) == pytest.approx(charge, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_handover(ideal(), 1.2, run)


def test_fit_finds_the_fall_rate():
    run = dict(model.FALL_RUN)
    rate = 15e6
    target = model.mean_x(ideal(fall_rate=rate), run["amplitude"], run["frequency"]) / (2 * run["amplitude"] / math.pi)
    assert target > 1.02
    assert model.fit_fall(ideal(), target, run) == pytest.approx(rate, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_fall(ideal(), 0.9, run)


def test_response_outside_the_measured_band_fails():
    with pytest.raises(model.ModelError):
        ideal().response(2e9)


# averager

@pytest.mark.parametrize("tau", [20e-9, 70e-9])
def test_single_pole_gives_its_known_ripple(tau):
    frequency = 50e6
    phase = 2 * math.pi * np.arange(4096) / 4096
    tone = 0.03 + 0.01 * np.cos(2 * phase)
    expected = 0.01 / math.sqrt(1 + (2 * math.pi * 2 * frequency * tau) ** 2)
    assert model.ripple(tone, frequency, tau) == pytest.approx(expected, rel=1e-3)


def test_full_wave_ripple_is_mostly_its_second_harmonic():
    frequency, tau, amplitude = 50e6, 70e-9, 0.05
    phase = 2 * math.pi * np.arange(4096) / 4096
    wave = amplitude * np.abs(np.sin(phase))
    second = 4 * amplitude / (3 * math.pi) / math.sqrt(1 + (4 * math.pi * frequency * tau) ** 2)
    assert model.ripple(wave, frequency, tau) == pytest.approx(second, rel=0.05)


# comparator and codes

def test_assert_and_deassert_come_from_their_own_trips():
    parameters = ideal(tau=1.0, trip_rise=[0.03] * 8, trip_fall=[0.02] * 8)
    rows = model.code_levels(parameters)
    assert rows[4]["assert"] == pytest.approx(0.03 * math.pi / 2, rel=1e-3)
    assert rows[4]["deassert"] == pytest.approx(0.02 * math.pi / 2, rel=1e-3)


def test_a_trip_out_of_reach_gives_no_amplitude():
    parameters = ideal(tau=1.0, trip_rise=[0.5] * 8)
    assert model.code_levels(parameters)[0]["assert"] is None


def test_transfer_error_of_a_gain_error():
    assert model.transfer_error_db(ideal()) == pytest.approx(0, abs=0.01)
    assert model.transfer_error_db(ideal(gain=0.9)) == pytest.approx(-20 * math.log10(0.9), abs=0.01)
    assert model.transfer_error_db(ideal(gain=1.1)) == pytest.approx(20 * math.log10(1.1), abs=0.01)


def test_transfer_error_with_no_output_is_the_floor():
    parameters = ideal(offset_a=-1e-3, offset_b=-1e-3, handover_charge=1.0)
    assert model.transfer_error_db(parameters) == pytest.approx(60)


# no-input odds

def test_false_detect_odds_of_the_larger_offset(monkeypatch):
    monkeypatch.setattr(model, "SIGMA_COMPARATOR", 1e-9)
    sigma = model.SIGMA_CONVEYOR
    near = model.false_detect_odds(ideal(trip_rise=[2 * sigma] * 8), 0)
    far = model.false_detect_odds(ideal(trip_rise=[3 * sigma] * 8), 0)
    assert near == pytest.approx(1 - stats.norm.cdf(2) ** 2, rel=0.01)
    assert far == pytest.approx(1 - stats.norm.cdf(3) ** 2, rel=0.01)


def test_false_detect_odds_grow_with_the_rest_level():
    low = model.false_detect_odds(ideal(rest=0.0, trip_rise=[0.01] * 8), 0)
    high = model.false_detect_odds(ideal(rest=0.002, trip_rise=[0.01] * 8), 0)
    assert high > low


# block runs

@pytest.mark.parametrize("offsets", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_dc_parameters_find_each_conveyor_offset(tmp_path, offsets):
    vd = np.arange(-0.2, 0.2001, 0.002)
    x = np.maximum(offsets[0] + 1.01 * vd, offsets[1] - 1.01 * vd)
    write_table(tmp_path / "core_dc.dat", {"vd": vd, "x": x})
    found = model.dc_parameters(tmp_path)
    assert found["offset_a"] == pytest.approx(offsets[0], abs=1e-6)
    assert found["offset_b"] == pytest.approx(offsets[1], abs=1e-6)
    assert found["gain"] == pytest.approx(1.01, abs=1e-6)
    assert found["rest"] == pytest.approx(max(offsets), abs=1e-6)
    assert found["dc_x"] == pytest.approx(x.tolist())


@pytest.mark.parametrize("where", [0, -1])
def test_dc_parameters_refuse_a_failed_point(tmp_path, where):
    vd = np.arange(-0.2, 0.2001, 0.002)
    x = np.abs(vd) + 1e-3
    x[where] = -1.38
    write_table(tmp_path / "core_dc.dat", {"vd": vd, "x": x})
    with pytest.raises(model.ModelError, match="operating point failed"):
        model.dc_parameters(tmp_path)


def test_missing_dc_run_fails(tmp_path):
    with pytest.raises(model.MeasureError):
        model.dc_parameters(tmp_path)


def ramp_tables(tmp_path, rise_at, fall_at):
    """Every code's avg ramps 10 mV past its tap and back; out is high from rise_at until fall_at."""
    time = np.linspace(0, model.RAMP_LEAD + 2 * model.RAMP_TIME, 4201)
    up = np.clip((time - model.RAMP_LEAD) / model.RAMP_TIME, 0, 1)
    down = np.clip((time - model.RAMP_LEAD - model.RAMP_TIME) / model.RAMP_TIME, 0, 1)
    offset = -0.01 + 0.02 * (up - down)
    rising = time < model.RAMP_LEAD + model.RAMP_TIME
    high = rising & (offset > rise_at) & (time > model.RAMP_LEAD)
    high = high | (~rising & (offset > fall_at) & high.any())
    taps = [0.01 * (code + 1) for code in model.CODES]
    for code in model.CODES:
        write_table(tmp_path / f"ramp_{code}.dat",
                    {"time": time, "out": np.where(high, 3.3, 0.0), "avg": taps[code] + offset})
    return taps


def test_trip_points_are_the_rising_and_falling_flips(tmp_path):
    taps = ramp_tables(tmp_path, rise_at=0.004, fall_at=-0.002)
    rise, fall = model.trip_points(tmp_path, taps)
    assert rise[3] == pytest.approx(0.044, abs=0.05e-3)
    assert fall[3] == pytest.approx(0.038, abs=0.05e-3)


def test_trip_outside_the_ramp_fails(tmp_path):
    taps = ramp_tables(tmp_path, rise_at=0.03, fall_at=-0.002)
    with pytest.raises(model.ModelError):
        model.trip_points(tmp_path, taps)


def test_missing_ramp_fails(tmp_path):
    with pytest.raises(model.MeasureError):
        model.trip_points(tmp_path, [0.01] * 8)


@pytest.mark.parametrize("taps", [[0.01, 0.012, 0.013, 0.017, 0.024, 0.04, 0.06, 0.09],
                                  [0.01, 0.013, 0.012, 0.017, 0.024, 0.04, 0.06, 0.09]])
def test_string_taps_must_rise_with_the_code(tmp_path, taps):
    write_table(tmp_path / "string_op.dat", {f"tap{code}": [taps[code]] for code in model.CODES})
    if taps[1] < taps[2]:
        assert model.string_taps(tmp_path) == pytest.approx(taps)
    else:
        with pytest.raises(model.ModelError):
            model.string_taps(tmp_path)


# parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(ideal(offset_a=1e-3), path)
    assert model.load(path).offset_a == 1e-3


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"offset_a": 0.001, "gain": ')
    with pytest.raises(model.ModelError):
        model.load(path)


@pytest.mark.parametrize("change", [
    {"gain": None},
    {"tau": "70n"},
    {"taps": [0.01] * 7},
    {"dc_x": [0.0] * 3},
    {"fall_rate": 0.0},
    {"tau": float("nan")},
    {"unknown": 1.0},
])
def test_bad_parameter_fails(tmp_path, change):
    path = tmp_path / "parameters.json"
    model.save(ideal(), path)
    raw = json.loads(path.read_text())
    for name, value in change.items():
        if value is None:
            raw.pop(name)
        else:
            raw[name] = value
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.load(path)


# plots

def test_plots_read_the_model_file_and_refuse_a_short_one(tmp_path):
    from ocadet import plot

    figures, curves = model.results(ideal(tau=70e-9), 0.98)
    assert figures["mean_err_pct"] == pytest.approx(abs(1 / 0.98 - 1) * 100, rel=1e-3)
    source = tmp_path / "model.json"
    source.write_text(json.dumps(curves))
    plot.plot_codes(source, tmp_path / "codes.png")
    assert (tmp_path / "codes.png").stat().st_size > 0
    del curves["codes"]
    source.write_text(json.dumps(curves))
    with pytest.raises(KeyError):
        plot.plot_codes(source, tmp_path / "codes.png")
