# Thiloq

Thiloq is a 2.000 GHz integer-N bang-bang digital PLL that makes the sampling
clock of a 2 GS/s ADC on IHP SG13G2, at 1.2 V ±5 % from −40 to 125 °C. A
62.5 MHz reference is multiplied by 32. The LC DCO has no analog tuning line:
three cap_cmim banks (PVT, acquisition and tracking) set its frequency, and a
second-order MASH modulator dithers the tracking bank so that the loop corrects
in steps of 1/8 of a tracking unit. A sense-amplifier bang-bang detector compares
the divided clock with the reference, and a controller in SystemVerilog closes the
loop.

```
 ref_in ─► refbuf ─► bbpd ─► early ──────────────┐   APB ◄─► ┌────────────────────────────┐
             │        ▲ div                      └──────────►│ ctrl (SystemVerilog)        │
             └── clk_ref ───────────────────────────────────►│ ref domain: registers,      │
                      │                                      │ start, loop filter integral │
             div32 ◄──┤ div_rst_n ◄──────────────────────────│ clk125 domain: kick,        │
             5 × TSPC │ clk125 ─────────────────────────────►│ MASH-2, thermometer         │
                ▲     │                                      └──┬────────┬─────────┬───────┘
                │     └── clk125 ─────────┐            pvt[4:0]  acq[4:0]  trk[15:0]
                │                         ▼                     ▼        ▼         ▼
 bias ─► ib ─► dco_core: cross-coupled pair, tail mirror, PVT, ACQ and TRK banks, TRK flops
                │  tank_p, tank_n ◄─► coil (pi model)
                └──────────────► clkbuf ─► clk_p, clk_n (150 fF sampling switch each)
```

## Results

Every block figure below comes from `signoff run signoff/thiloq.toml` on a clean
clone of this project, from the schematic (nothing is drawn or extracted yet).
The loop figures come from shorter runs of the same deck, as the table says,
because that sign-off run stopped the loop at the bench's old 45-minute time-out. Corners are tt
(1.2 V, 27 °C), ss (1.14 V, 125 °C, slow passives) and ff (1.26 V, −40 °C, fast
passives). Rows not met yet stand in `signoff/pending` and are marked so here.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| Lock on transistors, final phase error | ≤ 10 ps | −35.7 ps at cycle 24, still falling | | | loop deck cut to 560 ns, schematic | not met yet, pending |
| Start phase of that run | ≥ 40 ps | 48.2 ps | | | loop deck cut to 188 ns, schematic | met in that run |
| Analog power in that run | reported | 9.77 mW | | | loop deck cut to 560 ns, last 16 cycles, schematic | printed |
| DCO lowest frequency | ≤ 1.950 GHz | 1.828 | 1.817 | 1.823 | dco, schematic | met |
| DCO highest frequency | ≥ 2.050 GHz | 2.195 | 2.220 | 2.148 | dco, schematic | met |
| Acquisition span over largest PVT step | ≥ 1 | 2.96 | 2.98 | 2.91 | dco, schematic | met |
| Usable tracking span over largest acquisition step | ≥ 1 | 1.57 | 1.41 | 1.46 | dco, schematic | met |
| Tracking step | reported | 125.9 kHz | 125.0 kHz | 105.9 kHz | dco, schematic | printed |
| Tank amplitude, tail at 80 %, every bank in | ≥ 0.5 V (own row) | 0.730 | 0.664 | 0.772 | dco, schematic | met |
| Divide ratio at 2.4 GHz | 32 | 32 | 32 | 32 | div, schematic | met |
| First divided edge after reset | 15 to 17 cycles (own row) | 16.44 | 17.10 | 15.41 | div, schematic | not met at ss, pending |
| clk125 falls before / after each div edge | 3.5 to 4.5 ns (own rows) | 3.92 / 4.09 | 3.88 / 4.14 | 3.95 / 4.07 | div, schematic | met |
| Bias settling after the supply ramp | ≤ 1000 ns | 162 | 213 | 117 | bias, schematic | met |
| Output duty cycle, clk_p and clk_n | 47 to 53 % | 49.80 / 49.80 | 49.99 / 50.00 | 50.21 / 50.21 | clkbuf, schematic | met |
| Duty cycle, 30 mismatch samples, every sample | 47 to 53 % | 48.31 to 50.88 | 48.08 to 51.24 | 49.02 to 51.20 | clkbuf, schematic | met |
| Detector decision for div 5 ps early / late | 1 / 0 (own rows) | 1 / 0 | 1 / 0 | 1 / 0 | bbpd, schematic | met |
| Detector switching point | reported | −1.02 ps | −1.66 ps | −0.43 ps | bbpd, schematic | printed |
| Jitter, DJ, lock time, bandwidth (both modes), model agreement | specification | | | | model, agree | not built yet, pending |
| Reference spur | ≤ −40 dBc | | | | spur | not built yet, pending |
| Settling and in-lock runs at every corner | specification | | | | settle, inlock | not built yet, pending |
| Logic bench, reset test, flow slack and violations | specification | | | | logic, flow | not built yet, pending |
| Total power | ≤ 90 mW | | | | loop + flow | not built yet, pending (needs the routed logic) |

The loop run is the whole transistor loop at tt: 60 reference cycles after the
divider's release, 1136 ns in all, from preset codes in the track fast gear, with
the controller's RTL in Icarus through d_cosim. The deck is deterministic, so a
run cut short follows the full run exactly up to its end. A 50 ns slice, timed
before the full run was planned, took 117 s of CPU with the DCO not yet
oscillating. With the DCO running, a simulated nanosecond takes 3 to 4 s, so the
whole run needs over an hour of CPU on one core.

A 560 ns run of the deck (24 cycles after the release, 36 minutes of CPU) shows
why the lock row is not met yet. The phase starts at 48.2 ps, crosses zero at
cycle 15 and reaches −35.7 ps at cycle 24, still moving by about −3 ps a cycle.
The DCO is still drifting up by about 0.4 MHz (3 tracking units) when the loop
starts, as its tail filter settles, and the track fast integral takes about 50
cycles to absorb that. A cycle model with that drift gives about 60 ps over the
last 8 of the 60 cycles. The fix is in the DCO (a settled tail at the release, or
less pushing) rather than in the loop's gains.

The bring-up loop on the behavioural DCO, divider and detector (`make loop-behav`,
not part of the sign-off run) settled from 49.6 ps to a final error of 6 ps over
60 cycles at tt, in about 11 minutes of CPU. No random jitter or phase noise
figure is given yet: ngspice's devices are silent in transient, and the estimate
from the ISF and `.noise` comes with the model.

`tools/plot_loop.py` plots the phase error of a loop run, cycle by cycle, from its
waveform file. No plot is committed until a complete run exists.

## Running it

Two commands do everything on a fresh machine, from the project's root. The first
runs the main job, the whole transistor loop at the typical corner, and prints its
figures. The second installs what the project needs, builds everything and passes
the tests, including the whole sign-off.

```
make loop
bash .ci/run
```

`make check` is the test command that `.ci/run` calls after installing: it runs the
project's own tests (`pytest`), then `signoff run signoff/thiloq.toml` whole, then
prints `signoff/pending`.

The project needs `signoff`, the sign-off command installed on this machine. It runs
every bench at the corners of `signoff/thiloq.limits.toml` and holds each figure to
the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. A
run that ends in `SIGNOFF OPEN` has every miss on the pending list, and
`signoff/pending` says what each one is. The other tools come with the machine:
ngspice 45 with d_cosim, Icarus Verilog, Yosys, xschem and OpenVAF.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the behavioural DCO, divider and detector |
| `xschem/` | Block symbols and the analog top level, netlisted by `make` into `build/xschem/` |
| `rtl/` | The controller in SystemVerilog |
| `benches/` | ngspice decks of the block benches and of the loop, and the loop's d_cosim wrapper |
| `thiloq/` | Measurements on simulated waveforms |
| `tests/` | pytest tests, with cocotb for the RTL |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Control sequence, design review and design failures |
| `tools/` | Generator of the xschem symbols and top level |

## Blocks

| Block | Ports | Design |
|---|---|---|
| `bias` | vdd vss en ib | Constant-gm beta multiplier on an rppd resistor with a start-up branch, sourcing 100 µA into the DCO's tail reference. |
| `dco_core` | vdd vss tank_p tank_n ib pvt4..0 acq4..0 trk15..0 clk125 | Complementary cross-coupled pair (1600/400 µm at 0.26 µm), NMOS tail mirrored x63 from `ib` through an RC filter, PVT (75 fF unit), acquisition (7.3 fF unit) and 16 tracking cells (0.88 fF), each a cap_cmim pair with a series switch, and 16 true-single-phase flops that retime `trk` on the rising edge of clk125. 312 transistors. |
| `coil` | tank_p tank_n vss | Pi model of the 1.0 nH coil, Q of 10 at 2 GHz, 60 fF and 400 Ω to vss at each end. It is not drawn. |
| `div32` | vdd vss tank_p tank_n rst_n clk125 div | AC-coupled self-biased inverters on both tank sides, then five TSPC toggle stages as an up-counter with reset. clk125 is the inverted fourth stage, `div` the fifth. |
| `refbuf` | vdd vss ref_in clk_ref clk_ref_b | Two kit inverters. |
| `bbpd` | vdd vss clk_ref clk_ref_b div early | StrongARM sense amplifier clocked by `clk_ref`, a NOR SR latch behind inverters, and a kit flop on the falling reference edge. `early` = 1 when `div` rose first. |
| `clkbuf` | vdd vss tank_p tank_n clk_p clk_n | AC-coupled self-biased complementary pair, restoring inverters tied by cross-coupled inverters, and a two-stage driver into each 150 fF sampling switch. |
| `ctrl` | see `doc/control.rst` | Registers, divider release, loop filter integral (reference domain), proportional kick, MASH-2 and thermometer encoder (clk125 domain). |

Each block is one subcircuit in `circuits/`. The behavioural DCO (`dco_va.va`,
OpenVAF), divider and detector (XSPICE) in `circuits/behavioural/` closed the loop
first and will serve the settling run once they are fitted at each corner.

## Benches

| Bench | Deck | What it runs | Corners |
|---|---|---|---|
| `dco` | `benches/dco.sp` | Three transients (every bank out, every bank in, 13 tracking units), one with the tail at 80 %, and a single-frequency .ac of each bank bit | tt, ss, ff |
| `div` | `benches/div.sp` | Ratio with a 2.4 GHz input, and the first edge and clk125 order after a reset released at four phases | tt, ss, ff |
| `bias` | `benches/bias.sp` | Supply ramp of 100 ns into the tail reference and its filter | tt, ss, ff |
| `clkbuf` | `benches/clkbuf.sp` | Duty cycle of each output into a 150 fF sampling switch, and 30 mismatch samples | tt, ss, ff |
| `bbpd` | `benches/bbpd.sp` | Switching point of the detector by bisection, and its decision for div 5 ps early and late | tt, ss, ff |
| `loop` | `benches/loop.sp` | The whole transistor loop with the controller through d_cosim, from preset codes in the track fast gear, 60 reference cycles | tt |
| `loop_behav` | `benches/loop_behav.sp` | The same loop on the behavioural DCO, divider and detector, with the real controller | tt, by `make loop-behav` |

The loop bench starts from PVT 16, acquisition 22 and a tracking integral of 4.25
units, the codes at which the transistor DCO runs at 2.000 GHz at tt in this deck.
The controller holds the divider for seven reference cycles after its reset, so
that the DCO has settled from its start, and then releases it on a falling
reference edge. `ref_delay` places the reference against the free-running DCO so
that the first divided edge lands about 50 ps late. From there the loop has 60
reference cycles to settle. `final_phase_ps` is the largest |div − ref| at the
detector's inputs over the last 8 cycles, and `power_mw` is the mean power of the
five analog supplies over the last 16 cycles. The controller's output inverters
sit on their own supply and are not counted.

## Known issues

- The DCO's frequency moves by about 35 MHz for each mA of tail current, through
  the nonlinear capacitance of its wide pair. After a start, the tail filter
  settles over about 60 ns and takes the frequency with it, which is why the loop
  bench holds the divider for seven reference cycles. The same sensitivity will
  show in the phase noise from the bias and tail.
- The zero-phase restart lands the first divided edge anywhere in a window of one
  DCO period (500 ps) after the reference edge, because the divider waits for the
  next DCO edge after its release and adds its ripple delay. The acquire gear
  pulls that in; the track fast gear alone cannot in 60 cycles.
- The first divided edge comes 17.10 DCO cycles after the release at ss, past the
  planned 16 ± 1.
