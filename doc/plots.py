# ---------------------------------------------------------------------------
# plots.py : datasheet figures from the chain bench's waveforms
# ---------------------------------------------------------------------------
"""Draws doc/chain_tt.png from the chain bench's wrdata files.

Usage: python3 doc/plots.py RUN_FOLDER, where RUN_FOLDER holds
chain_sensitive.txt and chain_bright.txt, for example the folder that
'signoff sim signoff/okelo_pulse.toml chain --corner tt' leaves under build/.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from okelo_pulse.waves import read_table  # noqa: E402


def main(folder):
    folder = Path(folder)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for axis, name in zip(axes, ("sensitive", "bright")):
        table = read_table(folder / f"chain_{name}.txt")
        names = list(table)
        time = table[names[0]] * 1e6
        qout, peak, hit = (table[key] for key in names[2:5])
        axis.plot(time, qout, label="QOUT", linewidth=1)
        axis.plot(time, peak, label="PEAK", linewidth=1)
        axis.plot(time, 0.2 * hit, label="HIT / 5", linewidth=0.8)
        axis.set_ylabel(f"{name} range (V)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("Chain at tt: one, two and four cells, 2 ns arrival jitter, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / "chain_tt.png", dpi=90)


if __name__ == "__main__":
    main(sys.argv[1])
