"""Draws doc/sparam_tt.png from the tables that the sparam bench writes; run as `make plots` after a sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeas  # noqa: E402

STEPS = (("hg", "high gain"), ("mg", "medium gain"), ("lg", "low gain"))


def main(folder, output):
    folder = Path(folder)
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for step, label in STEPS:
        frequency, (s11, s21, _, _) = rfmeas.complex_vectors(folder / f"wide_{step}.txt", 4)
        gain_axis.semilogx(frequency / 1e9, rfmeas.db20(s21), label=label)
        match_axis.semilogx(frequency / 1e9, rfmeas.db20(s11), label=label)
    for axis, title in ((gain_axis, "S21 (dB)"), (match_axis, "S11 (dB)")):
        axis.axvspan(2.40, 2.48, color="0.85")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=8)
    figure.suptitle("lna_core extracted from its layout, other blocks schematic; tt, sparam bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
