"""Logic bench: the ctrl RTL in Icarus and Verilator, checked against its port and closed around the model."""

import argparse
import json
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from model.params import ParameterError, load as load_parameters
from thiloq import cocotb_runner
from thiloq.cocotb_runner import RunError

DEFAULT_PARAMS = cocotb_runner.ROOT / "tests" / "cases" / "model_params_tt.json"
CONTROLLER, RESET = "test_rtl_controller", "test_rtl_reset"
BOTH = cocotb_runner.SIMULATORS
# Verilator's signals have two states, so only Icarus can show an unknown output
ICARUS = ("icarus",)
OUTPUTS = {"prdata", "pvt", "acq", "trk", "div_rst_n", "bias_en", "tail_fast", "locked", "no_band"}


@dataclass(frozen=True)
class Case:
    name: str
    module: str
    build: str
    simulators: tuple = BOTH
    test: str = ""

    @property
    def cocotb_test(self):
        return self.test or self.name


CASES = [
    # Set decisions, compared with the port slot by slot
    Case("random_decisions_every_gear", CONTROLLER, "preset"),
    Case("integer_kick_slots", CONTROLLER, "preset"),
    Case("integer_quarter_kick", CONTROLLER, "preset"),
    Case("track_fast_kick_saturates", CONTROLLER, "preset"),
    Case("square_wave_locks", CONTROLLER, "preset"),
    Case("registers_read_back", CONTROLLER, "preset"),

    # Closed around the model's plant, still compared with the port
    Case("register_writes_while_running", CONTROLLER, "preset"),
    Case("gear_shifts_keep_lock", CONTROLLER, "preset"),
    Case("small_step_keeps_divider", CONTROLLER, "preset"),
    Case("tracking_limit_steps_acquisition", CONTROLLER, "preset"),
    Case("loss_of_lock_and_relock", CONTROLLER, "preset"),
    Case("enable_waits_for_tail_fast", CONTROLLER, "preset"),
    Case("cold_start_dither", CONTROLLER, "cold"),
    Case("cold_start_integer", CONTROLLER, "cold"),
    Case("no_band_above_range", CONTROLLER, "cold"),
    Case("no_band_below_range", CONTROLLER, "cold"),
    Case("no_band_beyond_acquisition_reach", CONTROLLER, "cold"),
    Case("acquisition_edge_moves_pvt_once", CONTROLLER, "cold"),

    # Register and timer rules
    Case("forced_codes_hold_while_running", CONTROLLER, "preset"),
    Case("wide_values_taken_whole", CONTROLLER, "preset"),
    Case("tail_fast_time_is_a_register", CONTROLLER, "preset"),
    Case("quiet_timer_holds_at_its_end", CONTROLLER, "preset"),
    Case("tracking_limit_steps_acquisition_down", CONTROLLER, "preset"),
    Case("pvt_retry_at_each_band_edge", CONTROLLER, "preset"),
    Case("recentring_phase_hit", CONTROLLER, "preset"),
    Case("stopped_clk125_counts_nothing", CONTROLLER, "cold"),

    # Reset
    Case("reset_preset", RESET, "preset", ICARUS, "no_unknown_output"),
    Case("reset_cold", RESET, "cold", ICARUS, "no_unknown_output"),
    Case("unknown_is_caught", RESET, "preset", ICARUS),
]


def selected(simulator, module, build):
    return [case for case in CASES if case.module == module and case.build == build and simulator in case.simulators]


def tests(simulator, module, build):
    """cocotb tests that the bench runs in one simulator, module and build."""
    return [case.cocotb_test for case in selected(simulator, module, build)]


def read_unknowns(path):
    """Output names that the reset test saw unknown, from its report."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: the reset test left no report")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise RunError(f"{path}: unreadable reset report ({error})") from None
    samples = report.get("samples") if isinstance(report, dict) else None
    names = report.get("unknown") if isinstance(report, dict) else None
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 1 or not isinstance(names, list):
        raise RunError(f"{path}: the reset report holds no samples and list of unknown outputs")
    strangers = [name for name in names if name not in OUTPUTS]
    if strangers:
        raise RunError(f"{path}: the reset report names outputs that ctrl lacks: {strangers}")
    return set(names)


def figures(outcomes, unknown):
    """failures over every case and simulator, distinct cases, and unknown outputs."""
    return {
        "failures": sum(not passed for passed in outcomes.values()),
        "cases": len({name for name, _ in outcomes}),
        "unknowns": len(unknown),
    }


def run(params, folder, report=print):
    """Every case in both simulators. Returns the outcome of each (case, simulator) and the unknown outputs."""
    outcomes = {}
    unknown = set()
    for simulator in BOTH:
        for build in cocotb_runner.BUILDS:
            build_dir = folder / f"{simulator}_{build}"
            runner = cocotb_runner.build_rtl(simulator, build, build_dir, folder / f"{simulator}_{build}_build.log")
            for module in (CONTROLLER, RESET):
                cases = selected(simulator, module, build)
                if not cases:
                    continue
                environment = {"THILOQ_PARAMS": str(params)}
                unknowns_report = build_dir / "unknowns.json"
                if module == RESET:
                    unknowns_report.unlink(missing_ok=True)
                    environment["THILOQ_UNKNOWNS"] = str(unknowns_report)
                wanted = [case.cocotb_test for case in cases]
                results = cocotb_runner.run_tests(runner, module, build, build_dir, build_dir / f"{module}.xml",
                                                  wanted, environment, folder / f"{simulator}_{build}_{module}.log")
                passed = cocotb_runner.finished(results, wanted)
                for case in cases:
                    outcomes[(case.name, simulator)] = passed[case.cocotb_test]
                    report(f"case {case.name} {simulator} {'pass' if passed[case.cocotb_test] else 'fail'}")
                if module == RESET:
                    unknown |= read_unknowns(unknowns_report)
    return outcomes, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.logic")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS),
                        help="block parameters file of the model's plant (default: the typical corner's test case)")
    parser.add_argument("--out", help="working folder when $SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        parser.error("no working folder: set SIGNOFF_DIR or give --out")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    try:
        corner = load_parameters(params)
        for part in ("dco", "div", "bbpd"):
            if not corner.has(part):
                raise ParameterError(f"{params}: no '{part}' part, which the plant needs")
            getattr(corner, part)
        outcomes, unknown = run(params, folder)
    except (ParameterError, RunError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures(outcomes, unknown).items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulations took {usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
