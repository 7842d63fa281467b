"""Loss of lock over many seeded cold starts, both modes: python3 -m model.lossoflock PARAMS.json --seeds 1000"""

import argparse
import sys

import numpy as np

from model import bench, params, runs

# 30 us to lock, then 30 us held
CYCLES = 3750


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.lossoflock", description=__doc__)
    parser.add_argument("parameters", help="block parameters file of one corner (JSON)")
    parser.add_argument("--seeds", type=int, default=1000, help="cold starts in each mode, one seed each")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=1001)
    args = parser.parse_args(argv)
    try:
        corner = runs.load_corner(args.parameters)
    except (params.ParameterError, runs.RunError) as error:
        print(f"loss of lock: {error}", file=sys.stderr)
        return 2

    print(f"Model cold starts at corner {corner.corner} ({corner.origin} block parameters), {args.seeds} seeds "
          f"in each mode, {args.cycles} reference cycles each, target placed at random across one PVT step")
    rng = np.random.default_rng(args.seed)
    positions = rng.uniform(0.0, 1.0, args.seeds)
    for dither, suffix in bench.MODES:
        losses = failed = reentries = 0
        worst_lock = 0.0
        for index, position in enumerate(positions):
            start = runs.cold_start(corner, dither, position, args.seed + index, args.cycles)
            losses += start["losses"]
            reentries += start["reentries"]
            if start["lock_s"] is None:
                failed += 1
            else:
                worst_lock = max(worst_lock, start["lock_s"])
        bench.figure(f"loss_of_lock{suffix}", losses)
        bench.figure(f"never_locked{suffix}", failed)
        bench.figure(f"reentries{suffix}", reentries)
        bench.figure(f"lock{suffix}_us", worst_lock * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
