"""Datasheet plots from the testbenches' wrdata files."""

import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ocadet import measure
from ocadet.measure import read_table


def levels_panel(axis, time_us, data):
    axis.plot(time_us, data["amp"] * 1e3, label="input amplitude (peak)")
    axis.plot(time_us, data["avg"] * 1e3, label="avg - vref")
    axis.plot(time_us, data["tap"] * 1e3, label="tap - vref")
    axis.set_ylabel("mV")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, alpha=0.3)


def plot_burst(source, target):
    data = read_table(source, ["time", "amp", "flag", "avg", "tap"])
    time_us = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    levels_panel(top, time_us, data)
    bottom.plot(time_us, data["flag"], color="black")
    bottom.set_ylabel("flag (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Burst of 100 mV peak at 50 MHz, code 4, tt (extracted rectifier core)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def transfer_curves(vd, x, vref):
    """x - vref, the ideal |vd| and their difference, all in mV."""
    output = (x - vref) * 1e3
    ideal = abs(vd) * 1e3
    return output, ideal, output - ideal


def plot_dc_transfer(source, target):
    data = read_table(source, ["vd", "x", "vref"])
    vd_mv = data["vd"] * 1e3
    output, ideal, error = transfer_curves(data["vd"], data["x"], data["vref"])

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot(vd_mv, output, label="x - vref")
    axis.plot(vd_mv, ideal, linestyle="--", color="gray", label="ideal |vd|")
    axis.set_xlabel("vd (mV)")
    axis.set_ylabel("x - vref (mV)")
    axis.grid(True, alpha=0.3)
    error_axis = axis.twinx()
    error_axis.plot(vd_mv, error, color="tab:red", label="error")
    error_axis.set_ylabel("error (mV)", color="tab:red")
    error_axis.tick_params(axis="y", colors="tab:red")
    lines = axis.get_lines() + error_axis.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], loc="upper center", fontsize=8)
    axis.set_title("DC transfer of the loaded rectifier core, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_wakeup(source, target):
    data = read_table(source, ["time", "en", "flag", "amp", "avg", "tap", "ready"])
    time_us = data["time"] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    levels_panel(top, time_us, data)
    bottom.plot(time_us, data["en"], label="en")
    bottom.plot(time_us, data["ready"], label="ready (vdd domain)")
    bottom.plot(time_us, data["flag"], color="black", label="flag")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Wake-up, code 4 with 100 mV peak, then code 0 with no input\ntt, extracted rectifier core", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def read_model(source):
    """The model bench's model.json; a missing file or key fails."""
    with open(source) as handle:
        data = json.load(handle)
    for key in ("corner", "amplitude", "mean", "transistor", "codes", "window"):
        if key not in data:
            raise KeyError(f"{source}: no {key}")
    return data


def rect_points(folders):
    """(frequency, amplitude, mean) of each rect bench run folder, read from its rect.dat."""
    points = []
    for folder in folders:
        figures = measure.bench_rect(folder)
        data = measure.read_table(os.path.join(folder, "rect.dat"), ["time", "vd", "x", "vref", "fin", "amplitude"])
        amplitude = measure.constant(data["amplitude"], "amplitude")
        points.append((measure.constant(data["fin"], "fin"), amplitude,
                       figures["mean_ratio"] * 2 * amplitude / math.pi))
    return points


def plot_transfer(source, target, *rect_folders):
    """The model's mean against amplitude, with the transistor runs of the model bench and of
    any rect bench folders given."""
    data = read_model(source)
    amplitude_mv = [value * 1e3 for value in data["amplitude"]]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(amplitude_mv, [2 * value / math.pi * 1e3 for value in data["amplitude"]],
              color="grey", linestyle=":", label="ideal 2A/pi")
    colours = {}
    for frequency, means in data["mean"].items():
        line, = axes.plot(amplitude_mv, [value * 1e3 for value in means], label=f"model, {frequency} MHz")
        colours[float(frequency) * 1e6] = line.get_color()
    points = [(point["frequency"], point["amplitude"], point["mean"]) for point in data["transistor"]]
    points += rect_points(rect_folders)
    labelled = set()
    for frequency, amplitude, mean in sorted(points):
        label = None if frequency in labelled else f"transistors, {frequency / 1e6:g} MHz (extracted core)"
        labelled.add(frequency)
        axes.plot(amplitude * 1e3, mean * 1e3, "o", color=colours.get(frequency, "black"),
                  markeredgecolor="black", label=label)
    axes.set_xlabel("input amplitude (mV peak, differential)")
    axes.set_ylabel("mean of x - vref (mV)")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Rectifier mean, model against transistors, {data['corner']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def hyst_points(folders, nominals):
    """(code, assert, deassert) of each hyst bench run folder; the code is found from the run's
    nominal amplitude, and a missing crossing is None."""
    points = []
    for folder in folders:
        data = measure.read_table(os.path.join(folder, "hyst.dat"),
                                  ["time", "amp", "flag", "vddl", "avg", "x", "nominal"])
        nominal = measure.constant(data["nominal"], "nominal")
        matches = [code for code, value in enumerate(nominals) if math.isclose(value, nominal, rel_tol=1e-3)]
        if len(matches) != 1:
            raise measure.MeasureError(f"{folder}: nominal amplitude {nominal} is no code's")
        figures = measure.bench_hyst(folder)
        points.append((matches[0], figures.get("assert_mv"), figures.get("deassert_mv")))
    return points


def plot_codes(source, target, *hyst_folders):
    """The model's assert and deassert of every code in its window, with the hyst bench's
    transistor runs of any folders given."""
    data = read_model(source)
    figure, axes = plt.subplots(figsize=(6, 4))
    labelled = set()

    def label(name):
        if name in labelled:
            return None
        labelled.add(name)
        return name

    for row in data["codes"]:
        code, nominal = row["code"], row["nominal"] * 1e3
        axes.plot([code, code], [nominal * (1 - data["window"]), nominal * (1 + data["window"])],
                  color="lightgrey", linewidth=8, solid_capstyle="butt",
                  label=label("window"))
        axes.plot(code, nominal, "_", color="grey", markersize=14, label=label("nominal"))
        if row["assert"] is not None:
            axes.plot(code, row["assert"] * 1e3, "^", color="tab:red", label=label("assert, model"))
        if row["deassert"] is not None:
            axes.plot(code, row["deassert"] * 1e3, "v", color="tab:blue", label=label("deassert, model"))

    nominals = [row["nominal"] for row in sorted(data["codes"], key=lambda row: row["code"])]
    for code, rise, fall in hyst_points(hyst_folders, nominals):
        if rise is not None:
            axes.plot(code + 0.25, rise, "^", markerfacecolor="none", color="tab:red",
                      label=label("assert, transistors"))
        if fall is not None:
            axes.plot(code + 0.25, fall, "v", markerfacecolor="none", color="tab:blue",
                      label=label("deassert, transistors"))
    axes.set_yscale("log")
    axes.set_xlabel("code")
    axes.set_ylabel("input amplitude (mV peak)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Assert and deassert by code at 50 MHz, {data['corner']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def plot_bandwidth(target, *rect_folders):
    """Mean ratio against frequency for each amplitude, with the handover ratio r fitted to each."""
    curves = {}
    for frequency, amplitude, mean in rect_points(rect_folders):
        curves.setdefault(amplitude, []).append((frequency, mean / (2 * amplitude / math.pi)))
    if not curves:
        raise SystemExit("bandwidth: no rect runs given")
    figure, axes = plt.subplots(figsize=(6, 4))
    for amplitude, points in sorted(curves.items()):
        points.sort()
        frequencies = [point[0] for point in points]
        means = [point[1] for point in points]
        axes.plot([value / 1e6 for value in frequencies], means, "o-", label=f"{amplitude * 1e3:g} mV peak")
        for frequency, mean in points:
            print(f"bandwidth {amplitude * 1e3:g} mV {frequency / 1e6:g} MHz: mean_ratio = {mean:.4g}")
        try:
            slope = measure.fit_handover_slope(frequencies, means)
            print(f"bandwidth {amplitude * 1e3:g} mV: r at 50 MHz = {slope * 50e6:.3g}")
        except measure.MeasureError as error:
            print(f"bandwidth {amplitude * 1e3:g} mV: no fit of r ({error})")
    axes.axhline(1.0, color="grey", linestyle=":")
    axes.axhline(0.8, color="tab:red", linestyle=":", label="aim at 20 mV (0.8)")
    axes.set_xscale("log")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("mean of x - vref over 2A/pi")
    axes.set_title("Rectifier mean against frequency, tt (extracted core)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


PLOTS = {
    "burst": plot_burst,
    "dc_transfer": plot_dc_transfer,
    "wakeup": plot_wakeup,
    "transfer": plot_transfer,
    "codes": plot_codes,
    "bandwidth": plot_bandwidth,
}

if __name__ == "__main__":
    if len(sys.argv) < 4 or sys.argv[1] not in PLOTS or (len(sys.argv) > 4 and sys.argv[1] not in ("transfer", "codes", "bandwidth")):
        sys.exit(f"usage: python3 -m ocadet.plot {{{'|'.join(PLOTS)}}} SOURCE TARGET [RUN_FOLDER...], "
                 "or python3 -m ocadet.plot bandwidth TARGET RUN_FOLDER...")
    PLOTS[sys.argv[1]](*sys.argv[2:])
