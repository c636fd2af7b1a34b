#!/usr/bin/env python3
"""Datasheet plots. Each PNG in doc/ that this script writes is generated; its caption names this script."""
import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
WAVES = ["i(vamm)", "v(xdut.xcore.vx)", "v(xdut.xcore.vh)", "v(xdut.stop)"]


def small_figure(rows=1):
    return plt.subplots(rows, 1, figsize=(6.4, 1.9 + 1.5 * rows), sharex=True, squeeze=False)


# FULL-SCALE PULSE
def pulse(run_folder, png):
    """Reruns a signoff run of pulse_fs_20us with its waveforms written out, and plots them."""
    folder = Path(run_folder)
    deck = (folder / "run.sp").read_text()
    if ".control" not in deck:
        sys.exit(f"{folder}/run.sp has no control block")
    deck = deck.replace(".control\nrun\n", f".save {' '.join(WAVES)}\n.control\nrun\nwrdata waves.txt {' '.join(WAVES)}\n", 1)
    (folder / "waves.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or not (folder / "waves.txt").exists():
        sys.exit(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    columns = [[] for _ in range(5)]
    for line in (folder / "waves.txt").read_text().splitlines():
        values = line.split()
        if len(values) != 2 * len(WAVES):
            sys.exit(f"unexpected line in waves.txt: {line!r}")
        columns[0].append(float(values[0]) * 1e6)
        for index in range(len(WAVES)):
            columns[index + 1].append(float(values[2 * index + 1]))
    # From the preset start, past the operating point
    first = next(index for index, value in enumerate(columns[0]) if value >= 4.0)
    time, current, vx, vh, stop = (column[first:] for column in columns)

    figure, axes = small_figure(3)
    axes[0][0].plot(time, [1e3 * value for value in current], color="black", linewidth=0.8)
    axes[0][0].set_ylabel("ELEC (mA)")
    axes[1][0].plot(time, vx, label="VX", linewidth=0.8)
    axes[1][0].plot(time, vh, label="VH", linewidth=0.8)
    axes[1][0].set_ylabel("V")
    axes[1][0].legend(loc="upper right", fontsize=8)
    axes[2][0].plot(time, stop, color="tab:red", linewidth=0.8)
    axes[2][0].set_ylabel("STOP (V)")
    axes[2][0].set_xlabel("time (us)")
    for row in axes:
        row[0].grid(alpha=0.3)
    figure.suptitle("Full-scale pulse, 20 us a phase, tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    print(f"wrote {png}")


# MODEL SWEEPS
def curve(png, title, xlabel, lines, log_x=False):
    figure, axes = small_figure()
    if log_x:
        axes[0][0].set_xscale("log")
    for label, points in lines.items():
        axes[0][0].plot([x for x, _ in points], [y for _, y in points], label=label, linewidth=0.9)
    axes[0][0].set_xlabel(xlabel)
    axes[0][0].set_ylabel("signed imbalance (%)")
    axes[0][0].legend(fontsize=8)
    axes[0][0].grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def sweeps(sweep_csv, code_png, width_png):
    """Imbalance against code at a few widths, and against width at a few codes, from the model sweep."""
    rows = [row for row in csv.DictReader(line for line in open(sweep_csv) if not line.startswith("#"))]
    if not rows:
        sys.exit(f"{sweep_csv} holds no rows")
    points = {(int(row["code"]), float(row["cw_us"])): float(row["signed_pct"]) for row in rows}

    curve(png=code_png, title="Model imbalance against code, tt", xlabel="CODE",
          lines={f"{width} us": sorted((code, value) for (code, cw), value in points.items() if cw == width)
                 for width in (5, 10, 20, 50)})
    curve(png=width_png, title="Model imbalance against cathodic width, tt", xlabel="cathodic width (us)", log_x=True,
          lines={f"code {code}": sorted((cw, value) for (number, cw), value in points.items() if number == code)
                 for code in (4, 16, 32, 63)})
    print(f"wrote {code_png} and {width_png}")


# MISMATCH SPREAD
def mismatch(run_log, png):
    """Histogram of the signed imbalance of the 20 mismatch samples of pulse_fs_20us."""
    values = []
    for log in sorted(Path(run_log).glob("tt_sample_*/run.log")):
        found = re.findall(r"(?m)^imbalance_signed_pct\s*=\s*(\S+)\s*$", log.read_text())
        if len(found) != 1:
            sys.exit(f"{log}: expected one imbalance_signed_pct, found {len(found)}")
        values.append(float(found[0]))
    if len(values) < 2:
        sys.exit(f"no mismatch samples under {run_log}")
    figure, axes = small_figure()
    axes[0][0].hist(values, bins=10, color="tab:blue", edgecolor="black")
    axes[0][0].set_xlabel("signed imbalance (%)")
    axes[0][0].set_ylabel("samples")
    axes[0][0].grid(alpha=0.3)
    figure.suptitle(f"Full-scale 20 us pulse, {len(values)} mismatch samples, tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("pulse").add_argument("run_folder")
    commands.add_parser("sweep").add_argument("sweep_csv")
    commands.add_parser("mismatch").add_argument("sample_folder")
    arguments = parser.parse_args()
    if arguments.command == "pulse":
        pulse(arguments.run_folder, DOC / "pulse_fs_20us.png")
    elif arguments.command == "sweep":
        sweeps(arguments.sweep_csv, DOC / "imbalance_code.png", DOC / "imbalance_width.png")
    else:
        mismatch(arguments.sample_folder, DOC / "mismatch.png")


if __name__ == "__main__":
    main()
