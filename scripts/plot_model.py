#!/usr/bin/env python3
# =============================================================================
# plot_model.py  --  model sweep plots for the datasheet
# =============================================================================

import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "slow", "fast")
VCM     = 0.6
EXC     = 0.3
R_REF   = 800e3
LIMIT   = 4.0


def table(folder, name, corner):
    """Columns of doc/results/model_<name>_<corner>.txt, numbers only."""
    path = os.path.join(folder, f"model_{name}_{corner}.txt")
    with open(path) as file:
        lines = [line.split() for line in file if not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    columns = {}
    for k, key in enumerate(header):
        try:
            columns[key] = np.array([float(row[k]) for row in rows])
        except ValueError:
            continue
    return columns


def sensor_plot(folder, png):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    for corner in CORNERS:
        data = table(folder, "sensor", corner)
        r1 = data["r1_kohm"]
        upper.plot(r1, data["vout_v"], marker=".", linewidth=0.8, label=corner)
        lower.plot(r1, data["pole_khz"], marker=".", linewidth=0.8, label=corner)
    r1 = np.logspace(np.log10(400), np.log10(25600), 200)
    upper.plot(r1, VCM - EXC * R_REF / (r1 * 1e3), color="grey", linestyle="--",
               linewidth=0.6, label="ideal")
    for axis in (upper, lower):
        axis.axvspan(800, 3200, color="grey", alpha=0.1)
        axis.set_xscale("log")
    upper.set_ylim(0, 0.62)
    upper.set_ylabel("vout (V)")
    upper.set_title("sensor sweep, model channel, 300 mV excitation, held code")
    upper.legend(fontsize=7)
    lower.set_ylabel("pole (kHz)")
    lower.set_ylim(0, 25)
    lower.set_xlabel("R1 (kOhm)")
    figure.tight_layout()
    figure.savefig(png)


def code_plot(folder, png):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    for corner in CORNERS:
        data = table(folder, "codes", corner)
        for step, style in ((0, "-"), (1, "--")):
            pick = data["half"] == step
            label = f"{corner}, half {step}"
            upper.plot(data["code"][pick], data["rf_over_r1"][pick], style, linewidth=0.8, label=label)
            lower.plot(data["code"][pick], data["pole_khz"][pick], style, linewidth=0.8, label=label)
    upper.axhline(1.0, color="grey", linestyle=":", linewidth=0.6)
    upper.set_ylabel("|vout - vcm| / vexc")
    upper.set_title("trim-code sweep, model channel, R1 = 800 kOhm")
    upper.legend(fontsize=6, ncol=3)
    lower.set_ylabel("pole (kHz)")
    lower.set_xlabel("trim code")
    figure.tight_layout()
    figure.savefig(png)


def temperature_plot(folder, png):
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        data = table(folder, "temperature", corner)
        axis.plot(data["temp_c"], data["held_error_pct"], marker=".", linewidth=0.8, label=corner)
    for edge in (LIMIT, -LIMIT):
        axis.axhline(edge, color="grey", linestyle="--", linewidth=0.6)
    axis.set_xlabel("die temperature (C)")
    axis.set_ylabel("gain error, held code (%)")
    axis.set_title("held code against temperature, model channel, R1 = 800 kOhm")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(prog="plot_model")
    parser.add_argument("--results", default="doc/results", help="folder of the sweep tables")
    parser.add_argument("--plots", default="doc/plots", help="folder of the pictures")
    args = parser.parse_args()
    sensor_plot(args.results, os.path.join(args.plots, "sensor_transfer.png"))
    code_plot(args.results, os.path.join(args.plots, "pole_code.png"))
    temperature_plot(args.results, os.path.join(args.plots, "held_temperature.png"))


if __name__ == "__main__":
    main()
