import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from borlag import sparams


def plot_sparams(folder, target):
    states = [sparams.read_state(folder, code) for code in range(sparams.STATES)]
    frequency = states[0][0] / 1e9
    reference = sparams.group_delay(states[0][0], states[0][1]["s21"])
    figure, (delay_axis, loss_axis, match_axis) = plt.subplots(3, 1, figsize=(6.4, 8.0), sharex=True)

    for code, (hertz, parameters) in enumerate(states):
        relative = (sparams.group_delay(hertz, parameters["s21"]) - reference) * 1e12
        delay_axis.plot(frequency, relative, linewidth=0.8)
        loss_axis.plot(frequency, -sparams.loss_db(parameters["s21"]), linewidth=0.8)
        match_axis.plot(frequency, -sparams.loss_db(parameters["s11"]), color="tab:blue", linewidth=0.6)
        match_axis.plot(frequency, -sparams.loss_db(parameters["s22"]), color="tab:orange", linewidth=0.6)

    delay_axis.set_ylabel("relative delay (ps)")
    loss_axis.set_ylabel("S21 (dB)")
    match_axis.set_ylabel("S11, S22 (dB)")
    match_axis.axhline(-10, color="black", linestyle="--", linewidth=0.8)
    match_axis.set_xlabel("frequency (GHz)")
    for axis in (delay_axis, loss_axis, match_axis):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"All 16 states, extracted DPDT and SPDT ({Path(folder).name})")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m borlag.plot RUN_FOLDER TARGET.png")
    plot_sparams(sys.argv[1], sys.argv[2])
