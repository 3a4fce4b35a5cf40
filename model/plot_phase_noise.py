#!/usr/bin/env python3
"""Plot the estimated phase noise of each source and the total (phase_noise.json of the model bench's jitter run)."""
import argparse
import json
import math
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# sources drawn on their own; the rest are summed by budget row
SHOWN = {"ring_pairs": "ring pairs", "ring_loads": "ring loads", "ring_tails": "ring tails and cascodes",
         "ring_cascode_bias": "ring cascode bias", "lf_int": "lf_int", "lf_prop": "lf_prop", "idac": "idac",
         "bgr": "bgr", "ldo": "LDO"}
ROWS = {"ring_bias_": "ring_bias, all sections", "pump": "pumps and their bias lines"}
FLOOR_DB = 50


def load(path):
    data = json.loads(pathlib.Path(path).read_text())
    offset = data["offset_hz"]
    curves = {}
    for name, values in data["sources_dbc_hz"].items():
        if len(values) != len(offset):
            raise ValueError(f"{path}: {name} has {len(values)} points for {len(offset)} offsets")
        label = SHOWN.get(name) or next((row for prefix, row in ROWS.items() if name.startswith(prefix)), "other")
        power = [10 ** (value / 10) for value in values]
        curves[label] = [a + b for a, b in zip(curves[label], power)] if label in curves else power
    return data, offset, curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", nargs="?", default=str(ROOT / "build/model/tt/jitter/phase_noise.json"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc/phase_noise.png"))
    parser.add_argument("--title", default="Estimated phase noise at 3.125 GHz, tt, model loop (schematic noise)")
    args = parser.parse_args()

    data, offset, curves = load(args.json)
    top = max(data["total_dbc_hz"])
    levels = {label: [10 * math.log10(max(p, 1e-30)) for p in power] for label, power in curves.items()}
    # sources more than FLOOR_DB under the total's peak everywhere are left out
    shown = sorted((label for label in levels if max(levels[label]) > top - FLOOR_DB), key=lambda k: -max(levels[k]))
    colours = plt.get_cmap("tab10")
    figure, axis = plt.subplots(figsize=(7.2, 4.0), dpi=80)
    for k, label in enumerate(shown):
        axis.semilogx(offset, levels[label], color=colours(k % 10), linestyle="-" if k < 10 else "--", linewidth=1.0,
                      label=label)
    axis.semilogx(offset, data["total_dbc_hz"], "k", linewidth=1.8, label=f"total, {data['rj_ps']:.2f} ps rms")
    axis.axvspan(offset[0], 1e4, color="0.92", zorder=0)
    axis.axvspan(78e6, offset[-1], color="0.92", zorder=0)
    axis.set_xlim(offset[0], offset[-1])
    axis.set_ylim(top - FLOOR_DB, top + 5)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7)
    figure.tight_layout()
    figure.savefig(pathlib.Path(args.png))


if __name__ == "__main__":
    main()
