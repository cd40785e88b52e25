"""Datasheet plots from the testbenches' wrdata files."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ocadet.measure import read_table


def plot_burst(source, target):
    data = read_table(source, ["time", "amp", "flag", "avg", "tap"])
    time_us = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time_us, data["amp"] * 1e3, label="input amplitude (peak)")
    top.plot(time_us, data["avg"] * 1e3, label="avg - vref")
    top.plot(time_us, data["tap"] * 1e3, label="tap - vref")
    top.set_ylabel("mV")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True, alpha=0.3)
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
    top.plot(time_us, data["amp"] * 1e3, label="input amplitude (peak)")
    top.plot(time_us, data["avg"] * 1e3, label="avg - vref")
    top.plot(time_us, data["tap"] * 1e3, label="tap - vref")
    top.set_ylabel("mV")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True, alpha=0.3)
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


PLOTS = {"burst": plot_burst, "dc_transfer": plot_dc_transfer, "wakeup": plot_wakeup}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit(f"usage: python3 -m ocadet.plot {{{'|'.join(PLOTS)}}} SOURCE TARGET")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
