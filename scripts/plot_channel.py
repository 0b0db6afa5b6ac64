#!/usr/bin/env python3
"""Plot of the channel transient: power-up, trim search and the 4 fC MIP."""
import sys

import numpy as np


def read_wave(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise ValueError(f"{path}: expected 6 time/value pairs, found {data.shape}")
    time = data[:, 0] * 1e6
    out, vin, done, settle, reset, target = (data[:, column] for column in range(1, 12, 2))
    return time, out, vin, done, settle, reset, target


def plot(path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, out, _, done, settle, reset, target = read_wave(path)
    figure, (trim, mip) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)

    window = time > 28
    trim.plot(time[window], out[window] * 1e3, label="out")
    trim.plot(time[window], target[window] * 1e3, "--", label="vbl")
    trim.plot(time[window], 300 + 50 * reset[window] / reset.max(), label="rst_n")
    trim.plot(time[window], 300 + 50 * done[window] / done.max(), label="done")
    trim.set_ylim(280, 480)
    trim.set_xlabel("time (us)")
    trim.set_ylabel("mV")
    trim.set_title("baseline trim, tt, schematic")
    trim.legend(fontsize=7, loc="upper right")

    window = (time > 39.9) & (time < 40.6)
    base = np.interp(39.99, time, out)
    mip.plot((time[window] - 40) * 1e3, (out[window] - base) * 1e3)
    mip.set_xlabel("time after the pulse (ns)")
    mip.set_ylabel("out above baseline (mV)")
    mip.set_title("4 fC MIP at 100 pF")

    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_channel.py channel_wave.txt out.png", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2])
    except (OSError, ValueError) as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
