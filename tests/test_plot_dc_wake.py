import math

import numpy as np
import pytest

from ocadet import measure, plot
from ocadet.measure import MeasureError
from tables import write_table

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def dc_columns(points=401):
    vd = np.linspace(-0.2, 0.2, points)
    vref = np.full_like(vd, 1.65)
    return {"v-sweep": vd, "vd": vd, "x": vref + np.abs(vd) + 1e-3, "vref": vref}


def wake_columns():
    time = np.arange(0, 5.1e-6, 2e-9)
    en = np.where((time > 0.2e-6) & (time < 1.5e-6) | (time > 2e-6), 1.2, 0.0)
    return {
        "time": time,
        "en": en,
        "flag": np.where((time > 0.75e-6) & (time < 1.5e-6), 1.2, 0.0),
        "vddl": np.full_like(time, 1.2),
        "amp": np.where(time < 1.6e-6, 0.1, 0.0),
        "avg": np.where((time > 0.6e-6) & (time < 1.5e-6), 0.06, 0.001),
        "tap": np.where(time < 1.7e-6, 0.024, 0.012),
        "ready": np.where((time > 0.55e-6) & (time < 1.5e-6) | (time > 2.35e-6), 3.3, 0.0),
    }


def test_transfer_error_is_output_less_ideal_in_millivolts():
    columns = dc_columns()
    output, ideal, error = plot.transfer_curves(columns["vd"], columns["x"], columns["vref"])
    assert ideal[0] == pytest.approx(200.0)
    assert ideal[200] == pytest.approx(0.0)
    assert output[0] == pytest.approx(201.0)
    assert error == pytest.approx(np.full(401, 1.0))


def test_transfer_error_of_a_half_wave_output_has_the_right_sign():
    columns = dc_columns()
    x = columns["vref"] + np.maximum(columns["vd"], 0)
    _, _, error = plot.transfer_curves(columns["vd"], x, columns["vref"])
    assert error[0] == pytest.approx(-200.0)
    assert error[-1] == pytest.approx(0.0)


@pytest.mark.parametrize("name, columns", [("dc_transfer", dc_columns), ("wakeup", wake_columns)])
def test_plot_writes_a_small_png(tmp_path, name, columns):
    source, target = tmp_path / "bench.dat", tmp_path / "plot.png"
    write_table(source, columns())
    plot.PLOTS[name](str(source), str(target))
    content = target.read_bytes()
    assert content.startswith(PNG_MAGIC)
    assert len(content) < 100_000


@pytest.mark.parametrize("name", ["dc_transfer", "wakeup"])
def test_plot_fails_on_a_missing_file(tmp_path, name):
    with pytest.raises(MeasureError):
        plot.PLOTS[name](str(tmp_path / "absent.dat"), str(tmp_path / "plot.png"))
    assert not (tmp_path / "plot.png").exists()


@pytest.mark.parametrize("name, columns", [("dc_transfer", dc_columns), ("wakeup", wake_columns)])
def test_plot_fails_on_a_garbled_file(tmp_path, name, columns):
    source = tmp_path / "bench.dat"
    write_table(source, columns())
    lines = source.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    source.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        plot.PLOTS[name](str(source), str(tmp_path / "plot.png"))

    lines = source.read_text().splitlines()
    source.write_text("\n".join(lines[:3] + [lines[3].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(MeasureError):
        plot.PLOTS[name](str(source), str(tmp_path / "plot.png"))
    assert not (tmp_path / "plot.png").exists()


@pytest.mark.parametrize("name, columns, missing", [("dc_transfer", dc_columns, "vref"), ("wakeup", wake_columns, "ready")])
def test_plot_fails_without_a_column_it_draws(tmp_path, name, columns, missing):
    table = columns()
    del table[missing]
    source = tmp_path / "bench.dat"
    write_table(source, table)
    with pytest.raises(MeasureError):
        plot.PLOTS[name](str(source), str(tmp_path / "plot.png"))


def write_rect_folder(folder, fin, amplitude, scale):
    """A rect run folder whose x is `scale` times the full-wave rectified input."""
    folder.mkdir()
    t = np.linspace(0, 200e-9, 40001)
    vd = amplitude * np.sin(2 * np.pi * fin * t)
    vref = np.full_like(t, 1.65)
    with open(folder / "rect.dat", "w") as handle:
        handle.write("time vd x vref fin amplitude\n")
        for row in zip(t, vd, vref + scale * np.abs(vd), vref):
            handle.write(" ".join(f"{value:.12e}" for value in row) + f" {fin:.6e} {amplitude:.6e}\n")
    return folder


def test_transfer_points_come_from_the_rect_folders(tmp_path):
    fast = write_rect_folder(tmp_path / "fast", 100e6, 0.1, 0.5)
    slow = write_rect_folder(tmp_path / "slow", 50e6, 0.02, 1.0)
    points = plot.rect_points([fast, slow])
    assert points[0][:2] == pytest.approx((100e6, 0.1))
    assert points[0][2] == pytest.approx(0.5 * 2 * 0.1 / math.pi, rel=0.01)
    assert points[1][:2] == pytest.approx((50e6, 0.02))
    assert points[1][2] == pytest.approx(2 * 0.02 / math.pi, rel=0.01)


def test_transfer_points_refuse_a_missing_folder(tmp_path):
    with pytest.raises((OSError, MeasureError)):
        plot.rect_points([tmp_path / "none"])


def test_code_points_come_from_the_hyst_folders(tmp_path):
    from test_measure import ramp_case, ramp_table

    nominal = 10e-3 / 1e-6 / measure.REFERENCE_RATE["hyst"]
    t, amplitude, flag = ramp_case(fall_at=1.0)
    (tmp_path / "run").mkdir()
    ramp_table(tmp_path / "run" / "hyst.dat", t, amplitude, flag, nominal=nominal)
    [(code, rise, fall)] = plot.hyst_points([tmp_path / "run"], [20e-3, nominal, 50e-3])
    assert code == 1
    assert rise == pytest.approx(49.3, abs=0.05)
    assert fall is None
    with pytest.raises(MeasureError):
        plot.hyst_points([tmp_path / "run"], [20e-3, 50e-3])
    with pytest.raises((OSError, MeasureError)):
        plot.hyst_points([tmp_path / "none"], [20e-3, nominal])
