#!/usr/bin/env python3
"""Copy a settling run's REF records into tests/cases/loop_lost_edge, with its waveform cut to v(ref) near each edge."""

import shutil
import sys
from pathlib import Path

import numpy as np

CASE = Path(__file__).resolve().parent / "loop_lost_edge"
# samples kept either side of each crossing of the logic's threshold
KEEP_S = 6e-12


def main(run, vdd=0.7):
    run = Path(run)
    CASE.mkdir(exist_ok=True)
    for name in ("reference.log", "ref_edges.log", "ref_events.txt"):
        shutil.copy(run / name, CASE / name)
    table = np.loadtxt(run / "settle.txt", skiprows=1, usecols=(0, 1))
    time, ref = table[:, 0], table[:, 1]
    above = ref >= vdd / 2
    crossings = time[1:][above[1:] != above[:-1]]
    keep = np.zeros(time.size, dtype=bool)
    for moment in crossings:
        keep |= np.abs(time - moment) <= KEEP_S
    keep[[0, -1]] = True
    with open(CASE / "settle.txt", "w") as out:
        out.write(" time v(ref)\n")
        for moment, level in zip(time[keep], ref[keep]):
            out.write(f" {moment:.10e} {level:.10e}\n")


if __name__ == "__main__":
    main(*sys.argv[1:2])
