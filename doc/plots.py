"""Draws the datasheet's plots from the tables that a sign-off run leaves (build/signoff/lna/spec); run as `make plots`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeas  # noqa: E402

STEPS = (("hg", "high gain"), ("mg", "medium gain"), ("lg", "low gain"))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SOURCE = "lna_core extracted from its layout, other blocks schematic"


def sparam(spec, output):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for step, label in STEPS:
        frequency, (s11, s21, _, _) = rfmeas.complex_vectors(spec / "sparam/tt" / f"wide_{step}.txt", 4)
        gain_axis.semilogx(frequency / 1e9, rfmeas.db20(s21), label=label)
        match_axis.semilogx(frequency / 1e9, rfmeas.db20(s11), label=label)
    for axis, title in ((gain_axis, "S21 (dB)"), (match_axis, "S11 (dB)")):
        axis.axvspan(2.40, 2.48, color="0.85")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=8)
    figure.suptitle(f"{SOURCE}; tt, sparam bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def band(spec, output):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner in CORNERS:
        for step, label in STEPS:
            frequency, (s11, s21, _, _) = rfmeas.complex_vectors(spec / "sparam" / corner / f"band_{step}.txt", 4)
            style = {"hg": "-", "mg": "--", "lg": ":"}[step]
            color = f"C{CORNERS.index(corner)}"
            axes[0].plot(frequency / 1e9, rfmeas.db20(s21), style, color=color,
                         label=corner if step == "hg" else None)
            axes[1].plot(frequency / 1e9, rfmeas.db20(s11), style, color=color)
        noise = rfmeas.read_table(spec / "noise" / corner / "noise.txt", 2)
        axes[2].plot(noise[:, 0] / 1e9, rfmeas.noise_figure_db(noise[:, 1]), color=f"C{CORNERS.index(corner)}")
    axes[0].axhline(12, color="k", linewidth=0.6)
    axes[1].axhline(-7, color="k", linewidth=0.6)
    axes[2].axhline(4.5, color="k", linewidth=0.6)
    titles = ("S21 (dB), high, medium and low gain", "S11 (dB), every step", "high-gain noise figure (dB)")
    for axis, title in zip(axes, titles):
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    figure.suptitle(f"{SOURCE}; every corner, sparam and noise benches", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def calibration(spec, output, run="tt_sample_1"):
    folder = spec / "calibration" / run
    values = rfmeas.read_values(folder / "run.log")
    t_valid, i_ref, level = rfmeas.needed(values, "t_valid", "i_ref", "vdd_level")
    code = rfmeas.read_table(folder / "code.txt", 12)
    branches = rfmeas.read_table(folder / "branches.txt", 8)
    time = code[:, 0]
    word = sum((code[:, 2 * k + 1] > level / 2) * (16 >> k) for k in range(5))
    done = code[:, 11] > level / 2

    figure, (code_axis, current_axis) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    code_axis.step((time - t_valid) * 1e6, word, where="post", label="code")
    code_axis.plot((time - t_valid) * 1e6, 31 * done, color="0.5", linewidth=0.8, label="done (high = 31)")
    code_axis.set_ylabel("code")
    code_axis.legend(fontsize=8, loc="lower right")
    for k, (name, ratio) in enumerate(rfmeas.BRANCHES):
        error = 100 * (branches[:, 2 * k + 1] / (ratio * i_ref) - 1)
        current_axis.plot((branches[:, 0] - t_valid) * 1e6, error, label=name.upper())
    current_axis.axhspan(-6, 6, color="0.9")
    current_axis.set_ylim(-60, 30)
    current_axis.set_ylabel("bias error (%)")
    current_axis.set_xlabel("time after a valid supply (us)")
    current_axis.legend(fontsize=8, ncol=4)
    for axis in (code_axis, current_axis):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"{SOURCE}; calibration bench, tt, mismatch sample 1", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(spec, out):
    spec, out = Path(spec), Path(out)
    sparam(spec, out / "sparam_tt.png")
    band(spec, out / "band_corners.png")
    calibration(spec, out / "calibration_tt.png")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plots.py SPEC_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except rfmeas.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
