#!/usr/bin/env python3
"""Plot the jitter bench's phase noise by source from one run folder.

Usage: python3 benches/plot_phase_noise.py RUN_FOLDER [OUTPUT [NETLIST]]

RUN_FOLDER is the jitter bench's folder of one corner (it holds phase_noise.csv and
lock_point.json). NETLIST says what the run simulated ("schematic" unless given, for example
"extracted ring_stage"). The figure names the folder, so the PNG in doc/ says which run made it.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import jitter  # noqa: E402

LABELS = {
    "total": "total",
    "ring": "ring devices (output nodes)",
    "feed": "varactor feeds and gates",
    "vreg": "VREG and VREF",
    "pump": "pump and its bias",
    "filter": "filter resistor",
    "reference": "reference (-150 dBc/Hz assumed)",
}


def main(folder, output, netlist="schematic"):
    folder = Path(folder)
    table = np.genfromtxt(folder / "phase_noise.csv", delimiter=",", names=True)
    lock = json.loads((folder / "lock_point.json").read_text())
    offsets = table["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name in table.dtype.names[1:]:
        if name not in LABELS:
            raise ValueError(f"{folder}: unknown source column {name}")
        rj = jitter.rms_jitter(offsets, table[name], lock["carrier"]) * 1e12
        axes.semilogx(offsets, jitter.density_to_ssb(table[name]), linewidth=2.0 if name == "total" else 1.0,
                      color="black" if name == "total" else None, label=f"{LABELS[name]}, {rj:.2f} ps")
    axes.axvspan(jitter.BAND[0], jitter.BAND[1], color="0.92", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Estimated phase noise at {lock['corner']}, {netlist}, PVT {lock['pvt']}, band {lock['band']}\n"
                   f"run {folder}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/phase_noise.png", *sys.argv[3:])
