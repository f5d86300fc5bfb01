#!/usr/bin/env python3
# =============================================================================
# plot_trim.py  --  trim run waveform plot for the datasheet
# =============================================================================

import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sourwood.measure import read_wrdata


def main():
    parser = argparse.ArgumentParser(prog="plot_trim")
    parser.add_argument("wave", help="trim_wave.txt written by benches/trim.sp")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--title", default="trim run, tt, extracted core")
    args = parser.parse_args()

    time, (vout, done, enable, *bits) = read_wrdata(args.wave, 8)
    level = np.max(done) / 2
    code = sum((bit > level) * 2 ** (4 - k) for k, bit in enumerate(bits))

    # vout and code against time
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(time * 1e3, vout, linewidth=0.8)
    upper.axhline(0.3, color="grey", linestyle="--", linewidth=0.6)
    upper.set_ylabel("vout (V)")
    upper.set_title(args.title)
    lower.step(time * 1e3, code, where="post", linewidth=0.8)
    lower.plot(time * 1e3, 31 * (enable > level), linewidth=0.5, color="grey")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
