# ---------------------------------------------------------------------------
# plot_curves.py  datasheet curves from signoff sim runs
# ---------------------------------------------------------------------------
"""Usage: python plot_curves.py BUILD_SIGNOFF DOC

Reads the curve_*.txt files that the benches write with curves=1, and the
trim bench's logs, under BUILD_SIGNOFF (build/signoff), and writes
curve_*.png into DOC.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 90


def columns(path, count):
    """Rows of a wrdata file as lists of floats, each row holding count columns."""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) < count:
                raise ValueError(f"{path}: short line {line.strip()!r}")
            rows.append([float(word) for word in words[:count]])
    if not rows:
        raise ValueError(f"{path}: no data")
    return list(zip(*rows))


def run_folder(build, bench, condition):
    """The nominal run folder of a bench at one condition, no mismatch sample."""
    pattern = os.path.join(build, f"cahoot_rail.sim.{bench}", "spec", bench, condition)
    folders = [f for f in glob.glob(pattern) if "_sample_" not in f]
    if len(folders) != 1:
        raise FileNotFoundError(f"{pattern}: {len(folders)} run folders, not one")
    return folders[0]


def save(figure, doc, name):
    figure.tight_layout()
    path = os.path.join(doc, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def loop(build, doc):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.8))
    for load, label in (("0.0", "0 mA"), ("10m", "10 mA")):
        folder = run_folder(build, "loop", f"tt_cload_200p_curves_1.0_iload_{load}")
        frequency, loop_db, _, loop_deg = columns(os.path.join(folder, "curve_loop.txt"), 4)
        gain.semilogx(frequency, loop_db, label=label)
        phase.semilogx(frequency, loop_deg, label=label)
    gain.axhline(0, color="grey", linewidth=0.6)
    gain.set_ylabel("Loop gain (dB)")
    gain.legend()
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.set_title("Loop gain, tt, 200 pF")
    gain.set_xlim(10, 1e8)
    save(figure, doc, "curve_loop.png")


def psrr(build, doc):
    figure, axes = plt.subplots(figsize=SIZE)
    for load, label in (("0.0", "0 mA"), ("1m", "1 mA"), ("10m", "10 mA")):
        folder = run_folder(build, "psrr", f"tt_cload_200p_curves_1.0_iload_{load}")
        frequency, psrr_db = columns(os.path.join(folder, "curve_psrr.txt"), 2)
        axes.semilogx(frequency, psrr_db, label=label)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection, tt, 200 pF")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, doc, "curve_psrr.png")


def loadstep(build, doc):
    figure, (vout, load) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.4),
                                        gridspec_kw={"height_ratios": [3, 1]})
    for cload in ("50p", "200p"):
        folder = run_folder(build, "loadstep", f"tt_cload_{cload}_curves_1.0")
        time, volts, _, amperes = columns(os.path.join(folder, "curve_loadstep.txt"), 4)
        microseconds = [t * 1e6 for t in time]
        vout.plot(microseconds, volts, label=f"{cload[:-1]} pF")
        if cload == "200p":
            load.plot(microseconds, [a * 1e3 for a in amperes], color="black")
    vout.set_ylabel("VOUT (V)")
    vout.set_title("0.1 mA to 10 mA load step, 1 us edges, tt")
    vout.legend()
    load.set_ylabel("Load (mA)")
    load.set_xlabel("Time (us)")
    for axes in (vout, load):
        axes.grid(True, linewidth=0.3)
    save(figure, doc, "curve_loadstep.png")


def startup(build, doc):
    figure, axes = plt.subplots(figsize=SIZE)
    for load, label in (("0.0", "0 mA"), ("10m", "10 mA")):
        folder = run_folder(build, "startup", f"tt_cload_200p_curves_1.0_iload_{load}")
        data = columns(os.path.join(folder, "curve_startup.txt"), 6)
        microseconds = [t * 1e6 for t in data[0]]
        if load == "0.0":
            axes.plot(microseconds, data[1], color="grey", label="VIN")
            axes.plot(microseconds, data[5], color="grey", linestyle=":", label="HOLD")
        axes.plot(microseconds, data[3], label=f"VOUT, {label}")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Start-up from a 10 us VIN ramp, tt, 200 pF")
    axes.set_xlim(0, 30)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(figure, doc, "curve_startup.png")


def trim(build, doc):
    pattern = os.path.join(build, "cahoot_rail.sim.trim", "spec", "trim", "tt_sample_*", "trim.log")
    logs = sorted(glob.glob(pattern))
    if not logs:
        raise FileNotFoundError(f"{pattern}: no trim logs")
    figure, axes = plt.subplots(figsize=SIZE)
    row = re.compile(r"^\d+\s+(\S+)\s+(\S+)\s*$")
    for log in logs:
        points = []
        with open(log) as handle:
            for line in handle:
                match = row.match(line)
                if match:
                    points.append((float(match.group(1)), float(match.group(2))))
        if not points:
            raise ValueError(f"{log}: no temperature sweep")
        points.sort()
        axes.plot([p[0] for p in points], [(p[1] - 1.2) * 1e3 for p in points],
                  linewidth=0.7, color="tab:blue")
    for limit in (-15, 15):
        axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VOUT - 1.20 V (mV)")
    axes.set_title(f"Output error after trim at 27 C, {len(logs)} mismatch samples, tt")
    axes.grid(True, linewidth=0.3)
    save(figure, doc, "curve_trim.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    build, doc = argv[1], argv[2]
    for plot in (loop, psrr, loadstep, startup, trim):
        plot(build, doc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
