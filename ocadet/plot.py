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


PLOTS = {"burst": plot_burst}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit(f"usage: python3 -m ocadet.plot {{{'|'.join(PLOTS)}}} SOURCE TARGET")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
