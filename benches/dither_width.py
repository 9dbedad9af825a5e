#!/usr/bin/env python3
"""Cancellation and jitter terms of the model against the modulator's dither width, at one corner."""

import argparse
import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, figures, loop  # noqa: E402

WIDTHS = (16, 17, 18, 19, 20)


def width_row(parameters, settings, bits):
    settings = replace(settings, modulator_dither_bits=bits)
    result = figures.cancellation_levels(parameters, settings)
    cold = loop.cold_lock(parameters, settings, figures.CANCELLATION_WORD, 0)
    if not cold.locked:
        raise figures.FigureError(f"no cold lock at N = {figures.CANCELLATION_WORD} with a {bits}-bit dither")
    terms = figures.jitter_terms(parameters, settings, cold)
    return {"bits": bits, "gt_code": cold.gt_code, "cancellation_db": result.db,
            "headroom_db": result.headroom_db, **{f"{name}_ps": 1e12 * value for name, value in terms.items()},
            "sum_ps": 1e12 * figures.total_jitter(terms)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--widths", type=int, nargs="*", default=WIDTHS)
    args = parser.parse_args()

    started = time.process_time()
    parameters = blocks.measure_corner(args.header, args.netlist, args.dir, args.corner)
    print(f"# {args.corner}: TDC step {parameters.tdc_step * 1e12:.2f} ps; the sum leaves out the DCO's own noise")
    names = None
    for bits in args.widths:
        row = width_row(parameters, loop.Settings(), bits)
        if names is None:
            names = list(row)
            print(" ".join(names))
        print(" ".join(f"{row[name]:.3f}" if isinstance(row[name], float) else str(row[name]) for name in names),
              flush=True)
    children = os.times()
    print(f"# cpu_s {time.process_time() - started + children.children_user + children.children_system:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (figures.FigureError, blocks.BlocksError, loop.LoopError) as error:
        print(f"dither_width failed: {error}", file=sys.stderr)
        sys.exit(1)
