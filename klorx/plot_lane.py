import argparse
import json
from pathlib import Path

import matplotlib
import numpy as np

from klorx import measure
from klorx.lane import LANE_COLUMNS, UI

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

def eye_traces(t, v, instants, span=UI):
    """Pieces of v from one UI before to one UI after each sampling instant."""
    grid = np.linspace(-span, span, 201)
    traces = [np.interp(instant + grid, t, v) for instant in instants
              if t[0] <= instant - span and instant + span <= t[-1]]
    return grid, np.array(traces)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws the eye at the slicer inputs from a finished lane run folder")
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="CTLE output at the slicers, typical corner")
    args = parser.parse_args(argv)

    summary = json.loads((args.run_dir / "lane.json").read_text())
    t, waves = measure.read_wrdata(args.run_dir / "lane.dat", LANE_COLUMNS)
    aperture = summary["aperture_ps"] * 1e-12
    settled = summary["settled_ps"] * 1e-12
    edges = measure.crossing_times(t, waves["clock"], 0.0, rising=True) + aperture
    edges = edges[edges > settled]
    grid, traces = eye_traces(t, waves["ctle"], edges)

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    for trace in traces:
        axes.plot(grid * 1e12, trace * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(args.title, fontsize=9)
    label = f"smallest eye {summary['eye_mv']:.0f} mV, {len(traces)} symbols"
    if "model_eye_mv" in summary:
        label += f", model {summary['model_eye_mv']:.0f} mV"
    axes.text(0.02, 0.02, label, transform=axes.transAxes, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
