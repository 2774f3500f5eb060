#!/usr/bin/env python3
from pathlib import Path

import matplotlib
import numpy as np

import sim_channel

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUTPUT = Path(__file__).resolve().parent.parent / "doc/img/channel_loss.png"


def main():
    freqs, sdd21, sdd11, _ = sim_channel.differential_ac(10e6, 20e9)
    index = np.argmin(abs(freqs - 5e9))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    axis.semilogx(freqs / 1e9, 20 * np.log10(abs(sdd21)), label="SDD21")
    axis.semilogx(freqs / 1e9, 20 * np.log10(abs(sdd11)), label="SDD11")
    axis.plot(5, 20 * np.log10(abs(sdd21[index])), "k.")
    axis.annotate(f"{20 * np.log10(abs(sdd21[index])):.1f} dB at 5 GHz", (5, 20 * np.log10(abs(sdd21[index]))),
                  textcoords="offset points", xytext=(-110, -16))
    axis.set_xlim(0.01, 20)
    axis.set_ylim(-40, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("klorx channel model, 100 ohm differential ports")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
