"""Writes rtl_preset_start.txt by running loop_ctrl on the RTL in the given directory."""

import argparse
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from test_rtl_preset_start import run_record  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=HERE.parents[1] / "rtl")
    parser.add_argument("--build", type=Path, default=HERE.parents[1] / "build" / "rtl" / "preset_start_gen")
    args = parser.parse_args()
    trace = args.build / "trace.txt"
    run_record(args.rtl.resolve(), trace.resolve(), args.build.resolve())
    shutil.copy(trace, HERE / "rtl_preset_start.txt")


if __name__ == "__main__":
    main()
