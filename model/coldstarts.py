"""Cold starts across the PVT search window, both modes: python3 -m model.coldstarts PARAMS.json --starts 100"""

import argparse
import sys
import time

from model import bench, params, runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.coldstarts", description=__doc__)
    parser.add_argument("parameters", help="block parameters file of one corner (JSON)")
    parser.add_argument("--starts", type=int, default=100, help="cold starts in each mode")
    parser.add_argument("--cycles", type=int, default=bench.COLD_START_CYCLES,
                        help="reference cycles before a start counts as failed to lock")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        corner = runs.load_corner(args.parameters)
    except (params.ParameterError, runs.RunError) as error:
        print(f"cold starts: {error}", file=sys.stderr)
        return 2

    print(f"Model cold starts at corner {corner.corner} ({corner.origin} block parameters), {args.starts} targets "
          f"across one PVT step in each mode, seeds from {args.seed}")
    for dither, suffix in bench.MODES:
        started = time.process_time()
        starts = bench.cold_starts(corner, dither, args.starts, cycles=args.cycles, seed_base=args.seed)
        summary = bench.summarise_cold_starts(starts, cycles=args.cycles)
        bench.figure(f"lock{suffix}_us", summary["lock_s"] * 1e6)
        bench.figure(f"lock{suffix}_worst_position", summary["worst_position"])
        bench.figure(f"lock{suffix}_failed", summary["failed"])
        bench.figure(f"startup{suffix}_us", summary["startup_s"] * 1e6)
        for name in bench.GEAR_NAMES:
            bench.figure(f"gear_{name}{suffix}_us", summary["gear_s"][name] * 1e6)
        bench.figure(f"handover{suffix}_ps", summary["handover_s"] * 1e12)
        bench.figure(f"reentries{suffix}", summary["reentries"])
        bench.figure(f"cpu_per_start{suffix}_s", (time.process_time() - started) / len(starts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
