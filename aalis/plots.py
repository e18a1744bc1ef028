import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from aalis.spice import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def lock_transient(run, output, corner):
    """Phase error at each fb edge and vtune over the settling run of a loop bench folder."""
    errors = np.loadtxt(run / "settling_errors.csv", delimiter=",", skiprows=1, ndmin=2)
    t, (_ref, _fb, vtune, _vctrl) = read_wrdata(run / "settling.dat")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".", markersize=2)
    upper.axhline(0, color="gray", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    lower.plot(t * 1e6, vtune, linewidth=0.6)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"Lock transient: loop bench settling run, corner {corner}, schematic\n"
                    "transistor pfd, pump, filter and bias; behavioural oscillator and divider", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Plots for the datasheet from the runs in build/signoff.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=Path, default=RUNS)
    arguments = parser.parse_args()
    candidates = sorted(arguments.runs.glob(f"*/spec/loop/{arguments.corner}"))
    if not candidates:
        raise SystemExit(f"no loop bench run at {arguments.corner} under {arguments.runs}")
    output = ROOT / "doc" / "plots" / f"lock_{arguments.corner}.png"
    lock_transient(candidates[-1], output, arguments.corner)
    print(f"wrote {output.relative_to(ROOT)} from {candidates[-1]}")


if __name__ == "__main__":
    main()
