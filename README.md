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

Every figure below comes from `signoff run signoff/thiloq.toml` on a clean clone
of this project, from the schematic (nothing is drawn or extracted yet). Corners
are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, slow passives) and ff (1.26 V,
−40 °C, fast passives). Rows not met yet stand in `signoff/pending` and are marked
so here.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| Lock on transistors, final phase error | ≤ 10 ps | 5.16 ps | | | loop, schematic | met |
| Start phase of that run | ≥ 40 ps | 41.5 ps | | | loop, schematic | met |
| Analog power in that run | reported | 11.76 mW | | | loop, last 16 cycles, schematic | printed |
| DCO lowest frequency | ≤ 1.950 GHz | 1.823 | 1.755 | 1.897 | dco, schematic | met |
| DCO highest frequency | ≥ 2.050 GHz | 2.229 | 2.163 | 2.299 | dco, schematic | met |
| Acquisition span over largest PVT step | ≥ 1 | 3.02 | 3.01 | 3.02 | dco, schematic | met |
| Usable tracking span over largest acquisition step | ≥ 1 | 1.20 | 1.16 | 1.19 | dco, schematic | met |
| Tracking step | reported | 119.6 kHz | 128.1 kHz | 110.2 kHz | dco, schematic | printed |
| Tank amplitude, tail at 80 %, every bank in | ≥ 0.5 V (own row) | 0.775 | 0.658 | 0.870 | dco, schematic | met |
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

The loop run is the whole transistor loop at tt: 50 reference cycles after the
divider's release, 910 ns in all, from preset codes in the track fast gear, with
the controller's RTL in Icarus through d_cosim. The phase starts 41.5 ps late,
crosses zero at cycle 20, overshoots to −8.9 ps and stays within 10 ps from
cycle 18 on. A 300 ns slice with the loop open, timed before the full run was
planned, took 415 s of CPU on a quiet core (1.4 s a simulated nanosecond, 126
time points a nanosecond at the fixed 8 ps step). In the sign-off run the loop
bench took 30 minutes on one core, and the whole sign-off 31 minutes on the
machine's eight cores, with every other bench finished inside the loop's time.
The loop deck holds 482 PSP devices, 238 of them in the DCO core. The plot below
is made by `make plot-loop` from that run's waveform.

![Phase error of the transistor loop at tt](doc/loop_lock.png)

The bring-up loop on the behavioural DCO, divider and detector (`make loop-behav`,
not part of the sign-off run) settled from 49.6 ps to a final error of 6 ps over
60 cycles at tt, in about 11 minutes of CPU. No random jitter or phase noise
figure is given yet: ngspice's devices are silent in transient, and the estimate
from the ISF and `.noise` comes with the model.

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
| `tools/` | Generator of the xschem symbols and top level, and the loop plot (`make plot-loop` after a sign-off run writes `doc/loop_lock.png`) |

## Blocks

| Block | Ports | Design |
|---|---|---|
| `bias` | vdd vss en ib | Constant-gm beta multiplier on an rppd resistor with a start-up branch, sourcing 100 µA into the DCO's tail reference. |
| `dco_core` | vdd vss tank_p tank_n ib pvt4..0 acq4..0 trk15..0 clk125 tail_fast | Complementary cross-coupled pair (320/160 µm at 0.13 µm, about 0.9 pF of the 6.3 pF tank) with its NMOS gates AC-coupled and biased from a replica, an NMOS tail mirrored 85 times from `ib` through a 200 kΩ, 80 pF gate filter that `tail_fast` bypasses at start-up, PVT (75 fF unit) and acquisition (7.3 fF unit) banks with their plates biased through rhigh resistors, and 16 tracking cells, each a true-single-phase flop retiming `trk` on the rising edge of clk125 whose output inverter drives a switched MIM bridge (4 fF, 4 fF and 3 fF). 238 transistors. |
| `coil` | tank_p tank_n vss | Pi model of the 1.0 nH coil, Q of 10 at 2 GHz, 60 fF and 400 Ω to vss at each end. It is not drawn. |
| `div32` | vdd vss tank_p tank_n rst_n clk125 div | AC-coupled self-biased inverters on both tank sides, then five TSPC toggle stages as an up-counter with reset. clk125 is the inverted fourth stage, `div` the fifth. |
| `refbuf` | vdd vss ref_in clk_ref clk_ref_b | Two kit inverters. |
| `bbpd` | vdd vss clk_ref clk_ref_b div early | StrongARM sense amplifier clocked by `clk_ref`, a NOR SR latch behind inverters, and a kit flop on the falling reference edge. `early` = 1 when `div` rose first. |
| `clkbuf` | vdd vss tank_p tank_n clk_p clk_n | AC-coupled self-biased complementary pair, restoring inverters tied by cross-coupled inverters, and a two-stage driver into each 150 fF sampling switch. |
| `ctrl` | see `doc/control.rst` | Registers, tail filter bypass after reset (`tail_fast`), divider release, loop filter integral (reference domain), proportional kick, MASH-2 and thermometer encoder (clk125 domain). |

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
| `loop` | `benches/loop.sp` | The whole transistor loop with the controller through d_cosim, from preset codes in the track fast gear, 50 reference cycles | tt |
| `loop_behav` | `benches/loop_behav.sp` | The same loop on the behavioural DCO, divider and detector, with the real controller | tt, by `make loop-behav` |

The loop bench starts from PVT 16, acquisition 7 and a tracking integral of 10.0
units, the codes at which the transistor DCO runs within half a unit of 2.000 GHz
at tt in this deck. The bias, the tail filter and every flop node start from
their settled values, and the tank from a 10 mV kick. The controller holds the
divider for four reference cycles after its reset and then releases it on a
falling reference edge. `ref_delay` places the reference against the
free-running DCO so that the first divided edge lands about 41 ps late. From
there the loop has 50 reference cycles to settle. `final_phase_ps` is the
largest |div − ref| at the detector's inputs over the last 8 cycles, and
`power_mw` is the mean power of the five analog supplies over the last 16
cycles. The controller's output inverters sit on their own supply and are not
counted. Every deck that holds the DCO runs with `xtrtol=7` and one fixed 8 ps
maximum step, so the trapezoidal rule's frequency offset is the same in the
dco bench and in the loop.

## Known issues

- Supply pushing of the DCO reached −25 MHz/V at ff and −29 MHz/V at ss, −40 °C
  and 1.14 V in hand runs at 2 GHz, at or over the 25 MHz/V budget (tt −12 and ss
  −12 MHz/V). The tail pushing is 4 to 7 MHz/mA at the same points. Neither is a
  row of the dco bench yet.
- The zero-phase restart lands the first divided edge anywhere in a window of one
  DCO period (500 ps) after the reference edge, because the divider waits for the
  next DCO edge after its release and adds its ripple delay. The acquire gear
  pulls that in; the track fast gear alone cannot in 50 cycles.
- The first divided edge comes 17.10 DCO cycles after the release at ss, past the
  planned 16 ± 1.
- The bias block gives 64 to 163 µA over the crossings of temperature and
  supply, and the dco bench still feeds the core an ideal 100 µA.
