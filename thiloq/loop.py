"""The whole transistor loop at the corner, started about 44 ps off in the track fast gear."""

import argparse
import sys

import numpy as np

from thiloq import inlock, measure, settle

REF_PERIOD = measure.REF_PERIOD
CYCLES = 34
SETTLE_CYCLES = 8
POWER_CYCLES = 16
START_PHASE = 44e-12
GEAR = 1
HOLD_CYCLES = 4
# The controller releases the divider on the falling reference edge four cycles after its
# reset, near 107 ns, so the probe ends a few ns after the first compared edge near 115 ns.
PROBE_TIME = 120e-9


def figures(columns, vdd, first_edge):
    """Phase, power and free-running figures of a loop run, from its waveform.

    first_edge is the probe's first compared edge, which the run's release precedes by half
    a reference period.
    """
    for name in ("tank", *inlock.SUPPLIES):
        if name not in columns:
            raise measure.MeasureError(f"waveform has no column {name}")
    result = measure.loop_figures(columns, vdd, list(inlock.SUPPLIES), SETTLE_CYCLES, POWER_CYCLES)
    if result["cycles"] < CYCLES:
        raise measure.MeasureError(f"{result['cycles']} compared edges, fewer than {CYCLES}")
    result["free_running_hz"] = inlock.free_running(columns, first_edge)
    return result


def phase_table(columns, vdd):
    """One line a compared edge: its time in ns and div minus reference in ps."""
    time = columns["time"]
    edge_times, errors = measure.phase_errors(measure.crossings(time, columns["clk_ref"], vdd / 2),
                                              measure.crossings(time, columns["div"], vdd / 2))
    return "".join(f"{moment * 1e9:.3f} {error * 1e12:.2f}\n" for moment, error in zip(edge_times, errors))


def run(args):
    header, netlist, signoff_dir, vdd = settle.environment()
    dco, char_cpu = inlock.dco_tables(signoff_dir)
    folder = settle.run_folder(signoff_dir, "loop")
    common_mode = inlock.tank_common_mode(dco)
    inductance = inlock.table_inductance(dco)

    pbias, nbias, cpu = inlock.bias_point(folder, header, netlist)
    bias = (pbias, nbias)

    start = inlock.preset_start("loop", folder, header, netlist, dco, inductance, bias, common_mode, vdd,
                                HOLD_CYCLES, PROBE_TIME, START_PHASE, either_sign=False)
    cpu += start.cpu

    # 34 reference cycles from the release, which the ref_rise shift leaves where it was
    vvp = folder / "loop_ctrl.vvp"
    settle.compile_ctrl(vvp, start.pvt, start.acq, start.integral, gear=GEAR, hold_cycles=HOLD_CYCLES,
                        log=folder / "iverilog.log")
    run_time = start.first_edge - REF_PERIOD / 2 + CYCLES * REF_PERIOD
    deck = inlock.write_deck(folder, "loop", header, netlist, vvp, (start.pvt, start.acq, start.held),
                             start.ref_rise, inlock.stop_time(run_time), bias, tank_common_mode=common_mode,
                             extra_saves=["early"], supplies=True)
    cpu += settle.ngspice(deck, folder / "loop.log")
    columns = measure.read_wrdata(folder / "loop.txt")
    result = figures(columns, vdd, start.first_edge)
    (folder / "loop_phase.txt").write_text(phase_table(columns, vdd))

    for name in ("start_phase_ps", "final_phase_ps", "power_mw"):
        if not np.isfinite(result[name]):
            raise settle.BenchError(f"{name} is not finite")
    free_hz = result["free_running_hz"]
    return {
        "start_phase_ps": result["start_phase_ps"],
        "final_phase_ps": result["final_phase_ps"],
        "power_mw": result["power_mw"],
        "compared_cycles": result["cycles"],
        "table_ghz": start.table_hz / 1e9,
        "free_running_ghz": free_hz / 1e9,
        "free_running_offset_khz": (free_hz - start.table_hz) / 1e3,
        "preset_error_khz": start.preset_error_hz / 1e3,
        "preset_pvt": start.pvt,
        "preset_acq": start.acq,
        "preset_integral": start.integral,
        "preset_units": start.units,
        "held_units": start.held,
        "dco_ib_ua": dco["ib_a"] * 1e6,
        "char_cpu_s": char_cpu,
        "spice_cpu_s": cpu,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.loop")
    return settle.print_figures("loop", run, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
