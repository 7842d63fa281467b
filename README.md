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
 ref_in ─► refbuf ─► bbpd ─► early ──────────────┐   APB ◄─► ┌────────────────────────────┐ ─► locked, no_band
             │        ▲ div                      └──────────►│ ctrl (SystemVerilog)        │
             └── clk_ref ───────────────────────────────────►│ ref domain: sequencer, PVT  │
                      │                                      │ search, loop filter, lock,  │
             div32 ◄──┤ div_rst_n ◄──────────────────────────│ registers                   │
             5 × TSPC │ clk125 ─────────────────────────────►│ clk125 domain: kick, counts,│
             retimed  │                                      │ MASH-2, thermometer         │
                ▲     │                                      └──┬────────┬─────────┬───────┘
                │     └── clk125 ─────────┐            pvt[4:0]  acq[4:0]  trk[15:0]
                │                         ▼                     ▼        ▼         ▼
 bias ─► ib ─► dco_core: cross-coupled pair, tail mirror, PVT, ACQ and TRK banks, TRK flops
                │  tank_p, tank_n ◄─► coil (pi model)
                └──────────────► clkbuf ─► clk_p, clk_n (150 fF sampling switch each)
```

## Results

Every figure below comes from one whole `signoff run signoff/thiloq.toml`, the one
that `.ci/run` made on a clean clone of commit ce8d9c9 with an empty HOME. The DCO
core is simulated from its extracted layout (Magic's capacitance with parallel
fingers merged, `doc/layout.rst`) and every other block from its schematic. That
run ended in SIGNOFF OPEN: every item that failed stands in `signoff/pending`.
Corners are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, slow passives) and ff
(1.26 V, −40 °C, fast passives), and "ss −40 °C" is the slow corner at its cold
end. Model figures come from the edge-by-edge model on block parameters that
the same run measured at that corner. Rows not met stand in `signoff/pending`
and are marked so here.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| Lock on transistors, final phase error | ≤ 10 ps | 5.19 ps | | | loop, extracted core | met |
| Start phase of that run | ≥ 40 ps | 45.02 ps | | | loop, extracted core | met |
| Analog power in that run | reported | 12.11 mW | | | loop, last 16 cycles, extracted core | printed |
| In-lock run, largest phase error over its ten cycles | ≤ 11.6 ps (own row) | 5.24 | 7.31 | 5.20 | inlock, every analog block as transistors, extracted core | met |
| Integrated jitter, 10 kHz to 31.25 MHz, dither | ≤ 1.5 ps (stretch 1.1) | 0.423 | 0.447 | 0.393 | model on the extracted core's parameters, random part estimated | met |
| The same, integer tracking | reported | 1.18 | 1.29 | 1.08 | model on the extracted core's parameters, random part estimated | printed |
| Deterministic jitter, dither | ≤ 2.0 ps | 1.79 | 1.78 | 1.81 | model on the extracted core's parameters, noiseless, worse of the corner's own unit and 137.5 kHz | met |
| Deterministic jitter, integer tracking | ≤ 6.0 ps | 4.82 | 4.84 | 4.81 | model on the extracted core's parameters, noiseless, worse of the corner's own unit and 137.5 kHz | met |
| Cold start to lock, dither / integer | ≤ 30 µs | 20.7 / 20.5 | 20.8 / 20.9 | 20.1 / 19.7 | model on the extracted core's parameters, worst of 16, from reset | met |
| Bandwidth, jitter transfer −3 dB, dither | ≤ 6.25 MHz | 2.79 | 3.01 | 2.58 | model on the extracted core's parameters, every noise source on | met |
| The same, integer tracking | ≤ 6.25 MHz | 5.12 | 5.55 | 4.56 | model on the extracted core's parameters, every noise source on | met |
| Model against the transistor loop, 44 ps start, 34 cycles | ≤ 20 % | 6.94 | 11.09 | 4.26 | agree, extracted core and model | met |
| DCO lowest frequency | ≤ 1.950 GHz | 1.829 | 1.759 | 1.905 | dco, extracted core | met |
| DCO highest frequency | ≥ 2.050 GHz | 2.218 | 2.153 | 2.286 | dco, extracted core | met |
| Acquisition span over largest PVT step | ≥ 1 | 2.82 | 2.83 | 2.80 | dco, extracted core | met |
| Usable tracking span over largest acquisition step | ≥ 1 | 1.38 | 1.34 | 1.39 | dco, extracted core | met |
| Tracking unit | 100 to 137.5 kHz (own row) | 118.3 | 129.5 | 104.7 | dco, extracted core | met (129.5 at ss −40 °C) |
| Tank amplitude, tail at 80 %, every bank in | ≥ 0.5 V (own row) | 0.762 | 0.620 | 0.883 | dco, extracted core | met |
| Supply pushing at 2 GHz | ≤ 25 MHz/V (own row) | 31.4 | 25.2 | 35.6 | dco, extracted core | not met, pending (27.4 at ss −40 °C) |
| Tail pushing at 2 GHz | ≤ 8 MHz/mA (own row) | 5.21 | 4.07 | 5.66 | dco, extracted core | met (6.54 at ss −40 °C) |
| Tail saturation margin while oscillating (mean of the tail node) | ≥ 0.15 V (own row) | 0.133 | 0.050 | 0.199 | dco, extracted core | not met at tt, ss and ss −40 °C (0.091), pending |
| Replica mirror margin beyond saturation | ≥ 0.15 V (own row) | -0.088 | -0.134 | -0.044 | dco, extracted core | not met, pending (-0.090 at ss −40 °C) |
| Small-signal start-up gain, tail at 80 % | ≥ 2.5 (own row) | 2.80 | 2.06 | 3.54 | dco, extracted core | not met at ss, pending (2.53 at ss −40 °C) |
| Tail current at the PVT search's first count | ±0.5 % of settled (own row) | 0.15 to 0.36 | 0.12 to 0.36 | 0.27 to 0.42 | tail, −40 and 125 °C, 1.14 and 1.26 V, extracted core | met |
| Divide ratio at 2.4 GHz | 32 | 32 | 32 | 32 | div, schematic, 0.25 V a side | met |
| First divided edge after reset | 15 to 17 cycles (own row) | 15.41 | 16.72 | 15.18 | div, schematic | met |
| div and clk125 edge order after reset | 1 (own row) | 1 | 1 | 1 | div, schematic | met |
| clk125 falls before / after each div edge | 3.5 to 4.5 ns (own rows) | 3.98 / 4.02 | 3.97 / 4.03 | 3.98 / 4.02 | div, schematic | met |
| Bias settling after the supply ramp | ≤ 1000 ns | 528 | 784 | 387 | bias, schematic | met |
| Bias current at −40 and 125 °C, 1.14 and 1.26 V | 85 to 115 µA (own row) | 98.99 to 101.75 | 94.98 to 98.94 | 102.56 to 107.53 | bias, schematic | met |
| Output duty cycle, worse of clk_p and clk_n | 47 to 53 % | 49.77 | 49.97 | 50.16 | clkbuf, schematic, 0.25 V a side | met |
| Duty cycle, 30 mismatch samples, every sample | 47 to 53 % | 48.16 to 50.95 | 47.73 to 51.68 | 48.91 to 51.20 | clkbuf, schematic, 0.25 V a side | met |
| Detector decision for div 5 ps early / late | 1 / 0 (own rows) | 1 / 0 | 1 / 0 | 1 / 0 | bbpd, div through div32's output cell, schematic | met (1 / 0 at ss −40 °C) |
| Settling run, final phase error in the dither gear | ≤ 10 ps | 1.97 | 3.35 | 0.86 | settle, Verilog-A DCO fitted to the extracted core and XSPICE divider, transistor refbuf and bbpd | met |
| Start phase of the settling run | ≥ 40 ps | 45.8 | 46.1 | 45.5 | settle | met |
| DCO cycles per reference cycle, ten cycles in lock | 32 | 32 | 32 | 32 | inlock, every analog block as transistors, extracted core | met |
| Tracking code moves against a 5 ps error | 1 | 1 | 1 | 1 | inlock, every analog block as transistors, extracted core | met |
| Duty cycle at the sampling switches in lock | 47 to 53 % (own row) | 49.78 to 49.79 | 50.01 to 50.02 | 50.23 to 50.23 | inlock, the extracted DCO's own waveform | met |
| Reference spur at 62.5 MHz | ≤ −40 dBc (stretch −45) | −86.8 | −73.2 | −70.9 | spur, extracted core played the model's locked codes | met |
| Core start-up, extracted core alone, tail at 80 %, every bank in | ≥ 0.5 V | 0.768 | 0.624 | 0.888 | core (signoff/dco_core.toml), extracted core | met |
| Logic bench: failures / cases / unknowns | 0 / ≥ 6 / 0 | 0 / 29 / 0 | | | logic, RTL in Icarus and Verilator | met |
| Flow slack and violations | specification | | | | flow | not built yet, pending |
| Total power | ≤ 90 mW | | | | loop + flow | not built yet, pending (needs the routed logic) |

The loop run is the whole transistor loop at tt: 34 reference cycles after the
divider's release, from preset codes in the track fast gear, with the
controller's RTL in Icarus through d_cosim. Its presets and the reference's
placement come from one probe of its own deck. The phase starts 45.02 ps late and
ends within 5.19 ps over the last eight cycles. The loop deck holds 510 PSP
devices, 237 of them in the DCO core and 97 in the divider; the plot below is
drawn by `tools/plot_loop.py` (what `make plot-loop` runs) from this run's
waveform. The settle run enters
track mid at cycle 130 and the dither gear at cycle 195 at every corner and stays
there; the agree run keeps the model's decisions equal to the loop's on 18 to 22
of its 34 edges, with the model's DCO fitted over 8 cycles of identical codes
(0.07 to 0.11 ps rms). The bandwidth rows hold for a 62.5 MHz reference crystal
with −130 dBc/Hz at 1 kHz, −145 dBc/Hz at 10 kHz and a −150 dBc/Hz floor; the
model prints the peaking beside them (4.1 to 4.9 dB with dither, up to 9.8 dB at
a target fraction of 1/4 in integer mode) and the noiseless linearised figure,
which gates nothing.

`.ci/run` on the clean clone of ce8d9c9 took 47 minutes of the 70 that CI may take:
2.1 minutes of pytest (438 tests in eight processes) after the set-up, 40.3 for the
spec check of `signoff/thiloq.toml` on the machine's eight cores, with
`signoff/dco_core.toml` (DRC, LVS, extraction, the core bench and the layout fault,
about 1.5 minutes) beside it, and 3.6 for the three planted faults. The run of
c809dde, with the same benches, took 70 minutes on the machine of that day. Each
planted fault was caught, the layout fault (every tracking cell's right MIM at half
its area) by LVS. The table gives each bench's minutes in the run of ce8d9c9, summed
over its runs and read from the run folders' file times under the run's load.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| agree | 3 | 99.4 | 35.1 |
| settle | 3 | 45.4 | 15.5 |
| spur | 3 | 32.6 | 11.4 |
| inlock | 3 | 30.5 | 10.4 |
| model | 3 | 26.5 | 9.4 |
| loop | 1 | 23.5 | 23.5 |
| dco | 4 | 21.6 | 6.0 |
| bbpd | 4 | 6.6 | 1.8 |
| div | 3 | 5.9 | 2.1 |
| tail | 12 | 2.9 | 0.4 |
| logic | 1 | 2.8 | 2.8 |
| clkbuf | 93 | 2.2 | under 0.1 |
| bias | 15 | 0.7 | 0.1 |

![Phase error of the transistor loop at tt](doc/loop_lock.png)

The model's random jitter is an estimate. ngspice's devices are silent in
transient, so the characterisation takes the DCO's impulse sensitivity from 20
charge kicks in one transient (its Fourier fit leaves 0.012 to 0.022 rms) and its
noise sources from `.noise` at six bias points of the cycle. Each source's white
noise reaches the phase through the ISF's rms value and its flicker through the
ISF's DC part (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators"), and the tail's current noise, fitted to white and flicker from
1 kHz to 10 MHz, reaches it through the measured tail pushing. The
characterisation's estimate of the DCO's phase noise at 1 MHz is −126.4, −126.2
and −124.6 dBc/Hz at tt, ss and ff, and the model's, from the same parts,
−126.9, −126.7 and −124.8; the pair and the tail's pushing give most of it. The
reference is taken as the crystal stated above, and gives most of the integrated
jitter.

## Layout

![DCO core layout, flattened](doc/dco_core_layout.png)

The DCO core is drawn by `layout/dco_core.py` from the kit's PCells and two kit
standard cells, and passes the kit's KLayout DRC deck with no error and LVS
against `circuits/dco_core.sp` (375 devices and 33 ports in Magic's count)
in `signoff run signoff/dco_core.toml`. Its bounding box is 448.1 × 737.2 µm,
0.330 mm² (`dco_core.area_um2`), most of it the 64 pF tail filter (nine MIMs at the
bottom, 210 µm square) and the PVT bank's capacitors, which reach 218 µm left
of the axis. The coil is not drawn. `doc/layout.rst` describes the floorplan,
and the picture comes from `make layout-png`.

## Running it

Two commands do everything on a fresh machine, from the project's root. The first
runs the main job, the whole transistor loop at the typical corner, and prints its
figures. The second installs what the project needs, builds everything and passes
the tests, including the whole sign-off.

```
make loop
bash .ci/run
```

`make model` is the other main job: it characterises the blocks at tt and runs the
edge-by-edge model in both modes. `make settle`, `make inlock` and `make agree` run
the settling, in-lock and agreement benches at tt, and `make logic` runs the logic
bench. `make model-coldstarts` and `make model-lossoflock` run the model's long
sweeps (100 cold starts, 1000 seeds in each mode), `make trackfast-sweep` writes
the model sweep behind the track fast gear's Ki (`doc/track_fast.rst`), and `make
crossings` runs each block's bench at the crossings of the specification's ranges
(`doc/crossings.rst`), all outside CI.

`make check` is the test command that `.ci/run` calls after installing: it runs the
project's own tests (`pytest`), then `signoff run signoff/dco_core.toml` (the drawn
core: DRC, LVS, extraction and its start-up) beside `signoff run
signoff/thiloq.toml`, both whole, then prints `signoff/pending`. `make layout`
draws the DCO core and extracts it, `make layout-png` redraws
`doc/dco_core_layout.png` from the built GDS, and `make spur` runs the reference
spur bench at tt. `.ci/run` stops with a message when a tool that the
machine provides is missing or at another version: ngspice 45 with d_cosim, Icarus
Verilog 13, Verilator 5, Yosys, xschem 3 and OpenVAF. The Python packages of
`requirements.txt` (cocotb pinned to 2.1.0) go into a virtual environment in
`build/venv`, which every make target builds first and puts first on PATH for the
benches, so a distribution's own Python, which refuses installs into itself,
serves as well as a user's.

The project needs `signoff`, the sign-off command installed on this machine. It runs
every bench at the corners of `signoff/thiloq.limits.toml` and holds each figure to
the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. A
run that ends in `SIGNOFF OPEN` has every miss on the pending list, and
`signoff/pending` says what each one is.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the Verilog-A DCO and XSPICE divider of the settling run |
| `xschem/` | Block symbols and the analog top level, netlisted by `make` into `build/xschem/` |
| `layout/` | The DCO core's layout script, which `make layout` runs into `build/gds/` before the extraction |
| `rtl/` | The controller in SystemVerilog |
| `model/` | The edge-by-edge model and the controller's cycle-accurate port |
| `benches/` | ngspice decks of the block benches, the loop and the settling run, the characterisation's deck templates, and the loop's d_cosim wrapper |
| `thiloq/` | Measurements on simulated waveforms, the block characterisation, and the settle, inlock, agree and logic benches |
| `tests/` | pytest tests, with cocotb for the RTL, and their inputs in `tests/cases/` |
| `signoff/` | The two sign-off configurations (the whole PLL, and the drawn core alone), the locked limits and the pending list |
| `doc/` | Control sequence, the loop benches, the track fast sweep, design review, design failures and the crossings |
| `tools/` | Generator of the xschem symbols and top level, the loop plot (`make plot-loop` after a sign-off run writes `doc/loop_lock.png`), the layout plot (`make layout-png`) and the extraction's finger merge |

## Blocks

| Block | Ports | Design |
|---|---|---|
| `bias` | vdd vss en ib | Weak-inversion beta multiplier on rppd (rising with temperature, about 40 %) summed with an NMOS gate-source voltage over rppd (falling, about 60 %), with a start-up branch, sourcing 100 µA into the DCO's tail reference. |
| `dco_core` | vdd vss tank_p tank_n ib pvt4..0 acq4..0 trk15..0 clk125 tail_fast | Drawn (`doc/layout.rst`), and simulated everywhere from its extraction. Complementary cross-coupled pair (320/160 µm at 0.13 µm, about 0.9 pF of the 6.3 pF tank) with its NMOS gates AC-coupled and biased from a replica, an NMOS tail mirrored 85 times from `ib` through a 250 kΩ rhigh and a gate filter of nine MIMs (64 pF) that `tail_fast` bypasses at start-up, PVT (75 fF unit) and acquisition (7.3 fF unit) banks with their plates biased through rhigh resistors, and 16 tracking cells, each a true-single-phase flop retiming `trk` on the rising edge of clk125 whose output inverter drives a switched MIM bridge (two 1.815 µm MIMs to the tank and a 1.49 µm bridge) with its plates biased through 100 kΩ. 237 transistors. |
| `coil` | tank_p tank_n vss | Pi model of the 1.0 nH coil, Q of 10 at 2 GHz, 60 fF and 400 Ω to vss at each end. It is not drawn. |
| `div32_input` | vdd vss tank_p tank_n sharp | div32's first stage: AC-coupled self-biased inverters on both tank sides with weak cross-coupled keepers and squaring inverters. A cell of its own, so that the tank's load include holds it without the counter. |
| `div32` | vdd vss tank_p tank_n rst_n clk125 div | The input stage `div32_input`, five TSPC toggle stages as an up-counter preset to 2 in reset, and two TSPC flops on the ÷2 stage that retime `div` (fifth stage) and clk125 (inverted fourth stage). |
| `refbuf` | vdd vss ref_in clk_ref clk_ref_b | Two kit inverters. |
| `bbpd` | vdd vss clk_ref clk_ref_b div early | A two-stage front end on each side (two inverters for `div`, a transmission gate and an inverter for its complement), a StrongARM sense amplifier clocked by `clk_ref` whose tail is held between decisions from a replica of its input pair's common source (a copy of the input device as a follower at 0.5 µA), a NOR SR latch behind inverters, and a kit flop on the falling reference edge. `early` = 1 when `div` rose first. |
| `clkbuf` | vdd vss tank_p tank_n clk_p clk_n | AC-coupled self-biased complementary pair, restoring inverters tied by cross-coupled inverters, and a two-stage driver into each 150 fF sampling switch. |
| `wires` | vss tank_p tank_n div clk125 clk_ref clk_ref_b early ib | Wire estimates between blocks as kit cparasitic, each with its length in a comment: 10 fF a tank net to div32 and to clkbuf, 15 fF on `div`, 30 fF on clk125, 25 and 5 fF on the reference pair, 20 fF on `early`, 50 fF on `ib`. |
| `ctrl` | see `doc/control.rst` | Registers with an indexed table, start-up sequencer, PVT search by clk125 edge count, loop filter in four gears with gear shifting, lock, loss-of-lock and band-limit rules, no_band (reference domain); edge counter, proportional kick, MASH-2 and thermometer encoder (clk125 domain). |

## Benches

| Bench | Deck or command | What it runs | Corners |
|---|---|---|---|
| `dco` | `benches/dco.sp` | The bias block feeding the core, the tank loaded by `benches/tank_load.sp` (the wire cell, div32's input stage and clkbuf with its sampling switches, the same include as the characterisation's fixture); one run with every bank out and 13 tracking units switched in and out, read from 16.5 ns, every bank in, the tail at 80 %, a single-frequency .ac of each bank bit and of the start-up gain, supply and tail pushing at the codes nearest 2 GHz, each from its own operating point; the frequency runs start at the tank's common mode in oscillation, found by a 6 ns start run, with a 20 mA kick, the replica mirror's saturation margin, and the tail node's lowest point over the cycle against its Vdsat beside the tail margin | tt, ss, ff, and ss at −40 °C |
| `div` | `benches/div.sp` | Ratio with a 2.4 GHz input and edge order after a reset released at four phases, driven at 0.25 V a side through rppd, with the wire cell and the detector, refbuf and tracking clock buffer as loads | tt, ss, ff |
| `bias` | `benches/bias.sp` | Supply ramp of 100 ns into the DCO's tail reference branch with `tail_fast` high, then the operating point and .noise with `tail_fast` low, and a second bias held off | tt, ss, ff, each at −40 and 125 °C and 1.14 and 1.26 V |
| `clkbuf` | `benches/clkbuf.sp` | Duty cycle of each output into a 150 fF sampling switch at 0.25 V a side through rppd, each edge in its own vector, and 30 mismatch samples | tt, ss, ff |
| `bbpd` | `benches/bbpd.sp` | `div` through div32's output cell (`buf_2`) and the wire cell, the reference through refbuf from the loop's 200 ps source and rppd, with the loop's options; the switching point by bisection, printed, and the decision for div 5 ps early and late | tt, ss, ff, and ss at −40 °C |
| `tail` | `benches/tail.sp` | Bias and core from the enable, with the tank held at its common mode by sources: an operating point with `tail_fast` low for the settled tail, then the transient through the release of `tail_fast` after 127 reference cycles; the tail current against time, and its error when the PVT search's first count begins | tt, ss, ff, each at −40 and 125 °C and 1.14 and 1.26 V |
| `model` | `thiloq.characterise`, then `model.bench` | Bank tables at the fixed 8 ps step with `ib` from the bias cell, pushing, divider delays, the detector's offset with 30 mismatch samples, the ISF and noise sources (the tail's fitted to white and flicker), the tail's settling after `tail_fast` (the tail bench's deck), then the model in both modes: DJ sweeps at the corner's own tracking unit and at 137.5 kHz, jitter runs, the jitter transfer for the bandwidth, and 16 cold starts | tt, ss, ff |
| `settle` | `benches/settle.sp`, `thiloq/settle.py` | The DCO and divider characterised, the Verilog-A phase-domain DCO and the XSPICE divider fitted to them, then transistor refbuf and bbpd with the controller from 45 ps off in the track fast gear through track mid into the dither gear, 310 reference cycles, with the gear trace | tt, ss, ff |
| `inlock` | `benches/loop.sp` as a template, `thiloq/inlock.py` | The DCO characterised without its pushing runs, the bias point settled at the corner, a probe of its own deck for the presets, then the whole transistor loop in the track fast gear with a 5 ps error for ten reference cycles; the largest phase error over them, and the duty cycle at the sampling switches from the transistor DCO's own waveform | tt, ss, ff |
| `agree` | `benches/loop.sp` as a template, `thiloq/agree.py` | The DCO, divider and detector characterised, then the whole transistor loop and the model from the same presets in the track fast gear, 44 ps off, for 34 reference cycles, the model's frequency fitted over up to 8 cycles of identical codes; `error_pct` is the largest gap between the two phase-error sequences as a share of the start error | tt, ss, ff |
| `logic` | `thiloq/logic.py` | The controller's RTL in Icarus and in Verilator under cocotb, closed around the model's DCO, divider and detector: cold starts in both modes, the three no_band cases, loss of lock and relock, a half-unit step, a tracking limit at either end and a re-centring's phase hit, an 18-cycle square wave on `early`, gear shifts, register writes while running, forced codes, wide values, the TAIL_FAST register, the quiet count, a search trial without `clk125`, a retry at each band-edge event, the slot-by-slot comparison with the port and of the active copies, the integer kick's slots, and the reset test in Icarus | none (RTL) |
| `spur` | `thiloq/spur.py` | The DCO and divider characterised without the pushing runs, the model locked in the dither gear, then the transistor core played the model's tracking codes and clk125 edges for 320 ns; the spectrum of the tank voltage over 19 reference periods, Blackman-Harris window, and the larger sideband at 62.5 MHz (`doc/spur.rst`) | tt, ss, ff |
| `core` | `benches/core.sp` | In `signoff/dco_core.toml`: the extracted core with the coil, the bias cell feeding `ib` less a fifth, every bank in, the top level's tank loads, from rest; the peak differential amplitude | tt, ss, ff |
| `loop` | `benches/loop.sp` as a template, `thiloq/loop.py` | The DCO characterised without its pushing runs, the bias point settled, one probe of its own deck for the preset integral and the reference's placement, then the whole transistor loop with the controller through d_cosim from 44 ps off in the track fast gear, 34 reference cycles | tt |

Each command bench characterises in its own folder the parts it uses and runs its
decks there, so every deck and log behind a figure lies beside it; no bench takes
a result from another bench or from an earlier run. `doc/benches.rst` describes
the loop, in-lock, settle and agree benches, how they take their presets from
a probe of their own decks, and how the in-lock phase limit of 11.6 ps follows
from the 5 ps step and the track fast gear's limit cycle. Every deck that holds
the DCO runs with `xtrtol=7` and one fixed 8 ps maximum step, so the trapezoidal
rule's frequency offset is the same in the dco bench, the characterisation and the
loop.

## Known issues

- Supply pushing is over its 25 MHz/V budget at every corner (25.2 to 35.6 MHz/V,
  27.4 at ss and −40 °C, dco bench on the extracted core in the sign-off run of
  ce8d9c9), because the tank is voltage-limited and its swing follows the
  supply. The tail's saturation margin while oscillating is short at tt and ss,
  and the start-up gain at ss is 2.06 against 2.5 (same run). The tail margin row
  reads the tail node's mean; the dco bench prints its lowest point over the
  cycle beside it (`tail_min_margin_osc_v`), which in that run lies 0.037 V below
  the tail's Vdsat at ss, 0.009 V below at ss and −40 °C, and 0.004 and 0.027 V
  above at tt and ff. `doc/failures.rst` records what was tried.
- The NMOS gate replica's PMOS mirror runs in triode at every corner (−0.044 to
  −0.134 V of margin beyond saturation against 0.15 V), because the replica asks
  for a gate bias above the supply at ss. The four attempts that saturate it cost
  the tail margin or the supply pushing (`doc/failures.rst`, "Replica mirror out
  of saturation at every corner").
- Supply pushing, tail margin and start-up gain conflict. Ten sizing variants of
  the core (`doc/failures.rst`, "Headroom rows against pushing rows") met the
  headroom rows only by doubling both pushing figures.
- The detector still makes the complement of `div` from the one `div` net, by a
  transmission gate and an inverter against two inverters, so its threshold
  follows temperature and the edge rate of `div`. With its tail held from a
  replica of the input pair it switches at −1.75, −3.60 and −0.53 ps at tt, ss
  and ff, −0.84 ps at ss and −40 °C and +3.12 ps at ff and 125 °C (hand runs of
  the bbpd bench), and within −3.0 to +3.1 ps at the four crossings (`make
  crossings`); the 6.7 ps left between the hot corners is the complement path's.
  A matched `div` and `div_b` from one retiming latch in div32 is the route not
  yet built, and a wire well off the top level's 15 fF estimate moves the
  threshold.
- The integer mode's jitter transfer peaks by up to 9.8 dB at a target
  fraction of 1/4 (model bench, `bw_int_largest_peaking_db`, at tt, sign-off run
  of ce8d9c9), which no row gates; its −3 dB bandwidth is within the limit.
- From a 44 ps start every decision is late until the crossing near cycle 20, so
  the agree bench cannot see one more cycle of loop latency (10.6 % against the
  unchanged model, `doc/failures.rst`); the latency tests in
  `tests/test_rtl_latency.py` hold it instead. The agree bench fits the model's
  DCO with the settle run's fitted inductance, so its `dco_table_offset_khz`
  reads a few hundred kHz where the loop bench's own table offset is small.
- `make crossings` (`doc/crossings.rst`): the bias gives 120 to 124 µA (ss devices
  with bcs passives) and 82 to 84 µA (ff devices with wcs passives), outside its
  85 to 115 µA window; the replica margin misses at all four crossings, supply
  pushing and the tail margin at three and the tail pushing at `ff_wcs`.
- The zero-phase restart lands the first divided edge anywhere in a window of one
  DCO period (500 ps) after the reference edge, because the divider waits for the
  next DCO edge after its release. The first-edge row holds 15 to 17 cycles; the
  spread over release phases is about ±0.7 cycle at any corner.
- The pair reaches the tank buses through a 3 µm Metal3 band (`tank_p`) and a
  3 µm Metal4 band (`tank_n`) with 0.3 µm risers from each drain, not on the
  thickest metal; they carry the pair's current, not the tank's, but their
  resistance is not in the capacitance-only extraction. The PVT bank's plates
  still reach their switches through about 48 µm of Metal1 and Metal2 each side.
- The tracking unit sits 4.7 % over its 100 kHz floor at ff (104.7 kHz, dco
  bench on the extracted core, sign-off run of ce8d9c9); `doc/failures.rst`
  ("DCO core layout") has the steps of its retrim.
- No step of CI checks the kit's latch-up rule LU.b for every part of the N+
  Activ: `signoff` runs the kit deck's LU.b, which flags only a region wholly
  beyond 20 µm of a substrate tie. A hand run on the drawn core found every part
  within 13.5 µm (`doc/layout.rst`, "Checks").
- The flow bench is not built yet and its rows stand in `signoff/pending`.
