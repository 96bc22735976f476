# ---------------------------------------------------------------------------
# plot_ripple.py  model PSRR against frequency, from make ripple
# ---------------------------------------------------------------------------
"""Usage: python plot_ripple.py RIPPLE_FOLDER PNG"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOADS = (("0ma", "0 mA"), ("1ma", "1 mA"), ("10ma", "10 mA"))


def rows(path, count):
    """Numeric rows of a whitespace table, each holding exactly count values."""
    result = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise ValueError(f"{path}: line {line.strip()!r} holds {len(words)} values, not {count}")
            result.append(words)
    if not result:
        raise ValueError(f"{path}: no data")
    return result


def main(folder, png):
    curves = [[float(word) for word in row] for row in rows(os.path.join(folder, "ac", "psrr.txt"), 4)]
    sines = rows(os.path.join(folder, "sine.txt"), 4)[1:]
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    frequency = [row[0] for row in curves]
    for column, (key, label) in enumerate(LOADS, start=1):
        line, = axes.semilogx(frequency, [row[column] for row in curves], label=f"{label}, AC")
        points = [(float(row[1]), float(row[2])) for row in sines if row[0] == key]
        axes.semilogx([p[0] for p in points], [p[1] for p in points], "o",
                      color=line.get_color(), markerfacecolor="none", label=f"{label}, 10 mV sine")
    axes.axhline(20, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Model PSRR, tt, 200 pF")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
