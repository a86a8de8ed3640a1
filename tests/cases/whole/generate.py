"""Writes the whole-bench cases: python3 tests/cases/whole/generate.py"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.2
EDGE = 50e-12
CLOCK = 5e-9
DIVIDED = (2.667e-9, 2.867e-9, 3.067e-9, 3.467e-9, 4.267e-9)  # reference, then bits 0 to 3
CAL_RISE = 30e-9
STATE_PERIODS = 20  # divided periods from a state's start to its strobe
IDLE_COUNT = 77  # what the count shows away from a strobe
WATCHDOG = 2048 * CLOCK
LOGIC_MA = 1.25
ROUTED_MA = 2.5


class Wave:
    """A piecewise-linear signal given by its corner points."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, at, level):
        self.points += [(at, self.points[-1][1]), (at + EDGE, level)]

    def __call__(self, time):
        corners = np.array(self.points)
        return np.interp(time, corners[:, 0], corners[:, 1])


def run(count_offsets=None, cal_twice=False, completed=len(DIVIDED)):
    count_offsets = count_offsets or {}
    divided, cal, strobe, state, count, idd = (Wave(0.0) for _ in range(6))
    idd.points = [(0.0, 20e-3)]
    count.points = [(0.0, IDLE_COUNT)]
    cal.step(CAL_RISE, VDD)
    idd.step(CAL_RISE, 10e-3)

    # One state after another, the divided clock running on through each
    start, edge, high = CAL_RISE, CAL_RISE + 1e-9, False
    for index, period in enumerate(DIVIDED[:completed]):
        store = start + STATE_PERIODS * period
        while edge < store:
            high = not high
            divided.step(edge, VDD if high else 0.0)
            edge += period / 2
        counted = int(round(8 * period / CLOCK)) + count_offsets.get(index, 0)
        count.step(store - 1e-9, counted)
        strobe.step(store, VDD)
        strobe.step(store + CLOCK, 0.0)
        count.step(store + CLOCK + 1e-9, IDLE_COUNT)
        state.step(store + CLOCK, index + 1 if index + 1 < len(DIVIDED) else index)
        start = store

    # The supply steps down halfway, so only the right interval gives the mean.
    # A loop that stops leaves cal high until the watchdog ends the state.
    cal_fall = start + (10e-9 if completed == len(DIVIDED) else WATCHDOG)
    idd.step((CAL_RISE + EDGE + cal_fall) / 2, 6e-3)
    cal.step(cal_fall, 0.0)
    idd.step(cal_fall, 20e-3)
    if high:
        divided.step(cal_fall, 0.0)
    if cal_twice:
        cal.step(cal_fall + 3e-9, VDD)
        cal.step(cal_fall + 4e-9, 0.0)

    end = cal_fall + 8e-9
    waves = (divided, cal, strobe, state, count, idd)
    time = np.unique(np.concatenate([[end]] + [np.array(wave.points)[:, 0] for wave in waves]))
    time = time[time <= end]
    return time, [wave(time) for wave in waves]


def write(name, time, vectors):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(folder / "whole.dat", np.column_stack(columns), fmt="%.9g")


def main():
    write("known", *run())
    write("off_by_one", *run({2: -1}))
    write("off_by_two", *run({0: 2}))
    write("short_by_two", *run({4: -2}))
    write("cal_twice", *run(cal_twice=True))
    write("dead_loop", *run(completed=0))
    write("stops_in_b2", *run(completed=3))

    time, vectors = run()
    vectors[4] = vectors[4] + 0.4  # count bits read between levels
    write("half_bits", time, vectors)

    write("garbled", *run())
    lines = (HERE / "garbled" / "whole.dat").read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    (HERE / "garbled" / "whole.dat").write_text("\n".join(lines) + "\n")

    (HERE / "power.txt").write_text(f"idd_logic_est_ma = {LOGIC_MA}\n")
    (HERE / "power_missing_line.txt").write_text("total_power_w = 1.5e-3\n")
    (HERE / "routed_power.txt").write_text(f"idd_logic_routed_ma = {ROUTED_MA}\n")
    (HERE / "routed_power_garbled.txt").write_text("idd_logic_routed_ma = 2.5 mA\n")


if __name__ == "__main__":
    main()
