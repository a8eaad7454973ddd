# Medra

Medra is a spread-spectrum clock generator for a system-on-chip on IHP SG13G2 1.2 V CMOS. It is a type-II fractional-N charge-pump PLL that multiplies a 125 MHz reference to an LC oscillator at 3.60 to 3.76 GHz and divides it by two for a 1.80 to 1.88 GHz core clock into 0.3 pF. The feedback divider is a chain of five 2/3 cells whose modulus is set every reference cycle by a second-order MASH 1-1. A triangular profile of 4096 reference cycles lowers the ratio by 0.5% for spread spectrum. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the logic that starts, calibrates, watches and parks the loop is synthesisable SystemVerilog.

```
 ref 125 MHz ──► pfd ──up/dn──► cp ──► lf ──vctrl──► vco (core, tank, coil, vco_buf) ──┬──► div2_out ──► clk_out
                  ▲              ▲ icp[3:0]  ▲ pre[1:0]          ▲ b[3:0]               │
                  └──── div ◄── mmd ÷16..63 (div23_cml, cml2cmos, 4 × div23) ◄─────────┘
                          │        ▲ n[5:0]
                          ▼        │
 rtl/medra_logic.sv: registers, sequencer, band search, gain calibration, lock detection (ref domain);
                     edge counter, spread profile, MASH 1-1 (div domain) ──► en, rst, b, icp, pre, n
 bias (rppd reference, PMOS mirrors) ──► cp, precharge ladder, vco tail, divider, buffers
```

## Results

The tank is the one drawn cell. Every bench of `signoff/medra.toml` simulates its extracted netlist with the other blocks as schematics, so the loop, model and spur figures below come from that mix unless a row says schematic. Each figure names the run that made it. The loop figures come from the `signoff run` that CI makes, and the model and block figures from `signoff sim signoff/medra.toml BENCH --corner C` runs on the 8-core design machine, one bench a corner. The phase-noise figures are estimates, because ngspice's transient analysis is noiseless.

### Drawn tank

`layout/tank.py` draws the varactor pair, the 4-bit band bank with its switches and the rppd bias resistors from the kit's PCells, mirrored about the differential axis (`doc/figures/tank_layout.png`, drawn by `make layout-png`). `signoff run signoff/tank.toml` signs it off as an analog block on Magic's extraction.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Area | 4545 µm² (52 × 87 µm) | | | `signoff run signoff/tank.toml`, extracted |
| DRC errors, LVS | 0, match (22 devices, 8 ports) | | | same |
| Wiring on p and on n | 17.8 fF each (15 fF had been estimated) | | | `signoff extract`, extracted |
| Least band overlap from the tank's capacitance at 3.7 GHz (`tank.band_overlap`) | 0.645 | 0.554 | 0.721 | `tank` bench, extracted |
| Tank common mode set by the core | 0.817 V | 0.788 V | 0.850 V | `tank` bench, oscillator transient |
| Varactor Cmax/Cmin, ideal short / virtual ground 30 dB down | 3.47 / 3.43 | 3.25 / 3.22 | 3.69 / 3.65 | `varactor` bench, extracted |
| Varactor least Q, ideal short / virtual ground | 15.0 / 15.0 | 14.3 / 14.4 | 14.6 / 14.6 | `varactor` bench, extracted |

The varactor bench measures one varactor of the pair as a two-port at 3.7 GHz, gate at the tank's common mode, as in "Performance evaluation of CMOS varactors for wireless RF applications", sections 2 and 6 (`doc/figures/varactor.png`). Its least Q lies in the C–V transition near 0.45 V. The layout fault of `signoff/tank.toml` (`tests/faults/tank_gate_on_wrong_bit.patch`, bit 1's gate line drawn on bit 2's track) is caught by lvs.

Extraction moves every band up by 0.11 to 0.42% at 0.55 V (`doc/band_shift.rst`, `doc/figures/band_shift.png`, `make band-shift`, model bench with and without `--schematic` at tt, ss and ff), against the slower oscillator that the plan expected. The schematic's transistors carry the model's own layout estimates of junction and overlap capacitance, and the extracted ones carry the drawn geometry (`pre_layout=0`), which is smaller. The shift moved the lock points at ss up the window to 0.77 V, where the oscillator gains 25 MHz/V, and the narrowest bandwidth there fell from 0.86 to 0.40 MHz. The loop was redesigned from the extracted curves (see "Departures from the plan").

### Closed loop on transistors

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Frequency error after settling (`loop.lock_ppm`) | 21.4 ppm | 36.0 ppm | 17.0 ppm | `loop`, settling run |
| Model against the settling run (`loop.model_error_pct`) | 3.9% | 6.0% | 6.0% | `loop`, settling run and model |
| Division counts right, transistor run | 9 of 9 | 9 of 9 | 9 of 9 | `loop`, transistor run |
| Corrections of the right sign (errors of 60 ps or more) | 11 of 11 | 11 of 11 | 7 of 7 | `loop`, transistor run |
| Core clock period over oscillator period (`loop.out_ratio`) | 2.00001 | 2.00000 | 2.00000 | `loop`, transistor run |
| Supply power in lock (`loop.power_mw`) | 8.82 mW | 7.33 mW | 10.24 mW | `loop`, transistor run |
| Lock band, pump code | 9, 7 | 11, 9 | 5, 8 | `loop`, characterisation |
| Bench CPU time, wall time | 2664 s, 28 min | 2410 s, 24 min | 2847 s, 32 min | `loop` |

These figures come from the `signoff run` of the clean-clone CI run of commit 6ce3fe2, with the extracted tank, which ended SIGNOFF OPEN for `signoff/medra.toml` with 21 of its 22 spec items met (the jitter row is missed and pending) and SIGNOFF PASS for `signoff/tank.toml`. The three corners ran side by side with the other benches, so the wall times include waiting for the cores. The settling run holds the detector, pump, filter, precharge and bias on transistors around an oscillator fitted to the lock band at that corner and a divider model. The transistor run holds every block on transistors for ten reference cycles. The lock transient at typical from that run is `doc/figures/lock_tt.png`.

The loop bench reads the taps' frequencies off its seven-point curve of the lock band, which is held flat below 0.25 V, so its pump code differs from the one that the logic's counts at the taps give (7 against 8 at tt, 9 against 8 at ss, 8 against 5 at ff). The figures above are for the bench's codes. This stands in `signoff/pending` (`loop_pump_code`).

### Loop model

The `model` bench measures the blocks at its corner, with the extracted tank, and runs the sampled loop model on them (`medra/model.py`). Bandwidth and phase margin are taken at the local gain of every lock point from 28.8 to 30.08 in steps of 0.01, at the top and the bottom of the spread, with the band and pump code that the logic's rules give there. The figures below come from the same CI run. The bench's rows were the same in the `signoff sim signoff/medra.toml model --corner C` runs made while designing.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest and highest frequency over the bank (GHz) | 3.509, 4.015 | 3.538, 4.116 | 3.458, 3.903 | ≤ 3.60, ≥ 3.76 |
| Least overlap of adjacent bands (of a band) | 0.503 | 0.397 | 0.629 | ≥ 0.333 |
| Bandwidth over every lock point (MHz) | 1.36 to 1.81 | 1.22 to 1.88 | 1.51 to 1.72 | 1.2 to 2.0 |
| Least phase margin (°) | 59.5 | 55.9 | 62.1 | ≥ 50 |
| Relock from the oscillator's enable to 100 ppm, 32-cycle mean (µs) | 1.99 | 2.24 | 1.70 | ≤ 3.0 |
| Spread depth at 29.6, 28.8, 29.05, 30.08 (%) | 0.502 to 0.507 | 0.501 to 0.507 | 0.502 to 0.508 | 0.45 to 0.55 |
| Profile error, worst of the same four (% of the depth) | 1.60 | 1.61 | 1.70 | ≤ 5 |
| Taps (V) | 0.250, 0.401, 0.551 | 0.266, 0.426, 0.586 | 0.235, 0.376, 0.517 | |
| Lock points below 0.25 V, of 258 | 6 | 0 | 16 | |
| Bench CPU time, wall time | 1582 s, 20.1 min (with the jitter estimate and standby power) | 934 s, 9.6 min | 1180 s, 11.2 min | |

The lowest lock points lie at 0.23 V, just below the window over which the tank is specified. The pump holds its current there: at ss, code 12, the down current is 131.2 µA at 0.23 V and 130.8 µA at 0.40 V, and 131.8 µA at 0.20 V (`benches/loop/pump.sp` run by hand in the ss model run's folder).

### Standby

At tt the `model` bench ends with the whole loop on transistors in standby (`benches/loop/standby.sp`, measured by `medra/standby.py`). The deck holds the top cell `medra` at the levels that the sequencer drives in standby: en low, rst high and pre at 0. Band and pump code are those that the search and calibration rules give at 29.6 on the measured curves, the filter starts at that lock point, and n holds 29, since the modulator stops with div. The reference runs through its kit inverter, clk_out carries its 0.3 pF and div a kit buffer. The bench's drivers and loads have their own supply, so the figure is the IP's alone. The power is the mean over 16 whole reference cycles after 8 cycles of settling, and a run whose two half-windows differ by more than 2% is refused. So is a run with less than 0.3 V across the bias's resistor (0.466 V at tt), because a bias resting in its zero-current state would read as a low figure.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Supply power in standby (`model.standby_mw`, stretch row, ≤ 0.3 mW) | 0.0210 mW (17.46 µA) | | | `model` bench with one worker, extracted tank |
| The same at the reset band and code (8, 8), control at 0.40 V | 0.0210 mW (17.46 µA) | 0.0199 mW (17.43 µA) | 0.0230 mW (18.30 µA) | `standby` bench of the local configuration below, extracted tank |
| Bias (reference and its copy, on through standby) | 15.34 µA | | | `standby_blocks` deck by hand in the tt model run's folder |
| Detector flip-flops, held in reset and clocked by the reference | 2.04 µA | | | same |
| Every other block together | 0.08 µA | | | same |
| CPU time of the standby deck | 101 s | 136 s | 117 s | as the first two rows |

The tt figures come from the model bench's own command with `--workers 1`, run through `signoff sim` from a local copy of `signoff/medra.toml` that adds only that bench and a `standby` bench of `python3 -m medra.standby`. In that run the model bench took 994 s of CPU in all, band 9 and code 7 were kept, and the filter started at 0.431 V. A `signoff run` of a second local configuration, whose limits hold the locked corners and this row alone, ran the same model bench again (938 s of CPU, 104 s of it standby) and judged the stretch row met at 0.02095 mW. The figure is a transistor simulation of the schematic blocks with the extracted tank, made inside the model bench. The full sign-off of `signoff/medra.toml` has not run it yet. The bias keeps its 10 µA reference and 5 µA copy running so that the gate line is ready at wake, and the pump, oscillator, divider and buffer branches are cut at their drains. With the filter released the precharge ladder draws 3.7 nA. `make standby-blocks` runs the per-block deck (`benches/loop/standby_blocks.sp`, 110 s of CPU) in the standby folder of `make bench-model` at tt. Its total, 17.458 µA, equals that of the standby deck.

### Jitter estimate

After its rows at tt, the `model` bench estimates the core clock's integrated random jitter from 10 kHz to 62.5 MHz, spread off, from the oscillator's impulse sensitivity and frozen `.noise`, the pump's, bias's and divider's `.noise` at their lock bias points, the filter resistor and the modulator's quantization, each through the loop model's transfer at the lock point of 29.6 (`medra/jitter.py`, `benches/noise/`, `doc/jitter.rst`, `doc/figures/phase_noise.png`, `make phase-noise`). It is an estimate, since ngspice's transient runs are noiseless.

| Figure | tt | Limit | Run |
|---|---|---|---|
| Integrated jitter of the core clock (`model.jitter_ps`) | 2.81 ps | ≤ 2.0 (stretch 1.5) | `model` bench, extracted tank |
| Largest shares of the variance | quantization 49.9%, bias 20.9%, oscillator 1/f³ 17.9%, pump 11.0% | | same |
| CPU time of the estimate | 445 s | | same |

The row is missed and stands in `signoff/pending`. The quantization alone gives 1.99 ps at the lock point's 1.55 MHz crossover.

### Reference spur

| Figure | tt | ss | ff | 10 mismatch samples at tt |
|---|---|---|---|---|
| Reference spur at the oscillator, spread off, untrimmed (`spur.ref_spur_dbc`) | −75.95 dBc | −77.28 dBc | −77.03 dBc | −79.41 to −73.73 dBc |
| Zero-charge offset at the detector's pins, divider late positive | +0.07 ps | +3.23 ps | −5.23 ps | −22.5 to +27.1 ps |
| Control ripple at 125 MHz, peak | 305 µV | 326 µV | 212 µV | 181 to 355 µV |
| Oscillator gain at the lock point | 131 MHz/V | 105 MHz/V | 166 MHz/V | 119 to 165 MHz/V |
| Band, pump code | 9, 8 | 11, 8 | 5, 5 | band 8 or 9, codes 3 to 8 |
| Bench CPU time | 377 s | 333 s | 426 s | 312 to 443 s a sample |

These come from the `spur` bench in the same CI run (tt, ss, ff and the ten fixed-seed mismatch samples at tt). The bench searches the band at the measured mid tap, counts at the spread's centre as the logic does, and holds the tank at the running oscillator's common mode (0.821 V at tt), taken with the tank bench's own function. The first design review's 35 ps offset (F6) was the reading of single corrections in the loop bench, which the pump's own dip while both halves are on swamps. Measured as net charge over whole modulator cycles, the offset is a few ps at every corner, and no skew was found in the detector or the pump.

### Blocks

The leaf benches were run on the schematics while each block was designed, before the tank was drawn, except where a row names a later run.

| Figure | Value | Run |
|---|---|---|
| Band coverage over 0.25 to 0.85 V, tt, extracted tank | 3.509–4.008 GHz (`doc/figures/tuning.png`) | `vco_tuning` bench (`make tuning` at tt, 973 s of CPU) |
| Gain of band 9 per 0.1 V segment from 0.25 V, tt, extracted tank | 156, 142, 124, 101, 64, 21 MHz/V | `vco_tuning` |
| Gain at slow and cold (ss, 1.14 V, −40 °C), extracted tank, low tap to mid tap and mid tap to high tap | 125 to 161 and 92 to 123 MHz/V over the bands (68 to 93 near mid on the schematic tank with the older taps) | `model_crossing` at `ss_cold`, outside CI (`doc/crossings.rst`) |
| Tank common mode, tt, extracted tank | 0.817 V | `vco_tuning` |
| Divider stepping 27 to 32 every cycle at 3.76 GHz, 31↔32 included | no error at tt, ss and ff | `mmd` |
| Divider delay, input edge to div, tt / ss / ff | 705 / 964 / 526 ps | `mmd` |
| First divider cell current with en low, tt | 0.09 µA | `div23_cml` |
| Precharge taps, tt | 0.250 / 0.401 / 0.551 V | `model` (taps deck) |
| Precharge from the ladder off to 1% of a tap, worst at ss | 3.25 µs | `precharge` |
| Precharge supply with the filter released, tt | 3.7 nA | `precharge` |
| Pump branch current, worst pair of 1.14/1.26 V and −40/125 °C | 3.6% apart | `bias` with `--at` |
| Pump up/down mismatch over 0.25 to 0.85 V, every code | 0.63% (0.71% at ss) | `cp` |
| Cross-coupled length from the length sweep at 3.70 GHz and 2.67 mA, tt, extracted tank | 0.13 µm kept (no interior optimum, `doc/figures/lopt.png`) | `make lopt`, 4304 s of CPU |

### Logic

The `logic` bench runs the reset test and 13 cocotb cases of `tests/logic/cases.py` against the loop model at the typical parameters that the `model` bench measured (`tests/cases/parameters_tt.json`). Every case passes and no output is unknown after reset (122 s of CPU). The register map, the wake sequence and every row at each corner are in the datasheet, `doc/datasheet.rst`.

### Logic through OpenROAD

The logic was placed and routed by the stock OpenROAD-flow-scripts for ihp-sg13g2 and timed on the flow's own RC extraction of the routed layout, with both Liberty corners and a 5% derate. The figures below come from `signoff sim signoff/medra.toml flow`, which ran the whole flow on 2 cores of the shared 8-core design machine. A direct run of `flow/run.sh` before it and `make flow` on the committed flow after it gave exactly the same routing and slack.

| Figure | slow (1.08 V, 125 °C) | fast (1.32 V, −40 °C) |
|---|---|---|
| Violations after detailed routing (`flow.route_violations`) | 0 | |
| Worst setup slack | 0.436 ns | 1.095 ns |
| Worst hold slack | 0.268 ns | 0.107 ns |
| Worst of setup and hold (`flow.slack_slow_ns`, `flow.slack_fast_ns`) | 0.268 ns | 0.107 ns |

Synthesis gave 4517 cells (68,400 µm²), placed at 39% of the core. The routed layout has no slew, capacitance or fanout violation at either corner. The `signoff sim` run took 1517 s of wall time and 1811 s of CPU time, 943 s of the wall time in detailed routing, and `make flow` took 1123 s and 1775 s on a less loaded machine. Neither DRC by the kit's KLayout deck nor LVS was run on the flow's GDS.

The specification's rows, and which of them are still open, are printed by `signoff run` and listed with their reasons in `signoff/pending`.

## Sign-off

The project's sign-off is the `signoff` command installed on the design machines, which the project needs but does not contain. `signoff run signoff/medra.toml` runs every check of the configuration, whose locked part `signoff/medra.limits.toml` holds the corners and the specification's rows, and `signoff run signoff/tank.toml` signs off the drawn tank with `signoff/tank.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which states the reason for each open item.

Three planted faults of `signoff/medra.toml` check that the sign-off catches a designer's slip. A pump whose down base segment has half its fingers (`tests/faults/cp_down_base_half_width.patch`) misses the bandwidth row at tt and ss (1.149 and 1.010 MHz, 1.218 MHz at ff). A pump whose replica has bit 3 of its down copy drained from out (`tests/faults/cp_replica_bit3_on_out.patch`) leaks from vctrl and misses the spur row at tt (−40.15 dBc, −42.44 at ss, −76.60 at ff where bit 3 is off). A lock detector that judges a locked loop against ±1 (`tests/faults/lock_detector_ignores_slip.patch`) fails the logic bench's `single_slip` case. These figures come from `signoff sim signoff/medra.toml BENCH --corner C` on patched copies of the tree (schematic blocks with the extracted tank). In the CI run of 6ce3fe2 the logic fault was caught, and the two circuit faults' reruns passed the benches' time-outs at one corner each (see Set-up). The faults add to CI the model bench at three corners (874, 717 and 967 s of CPU at tt, ss and ff), the spur bench at three corners (492, 496 and 328 s) and one logic run (115 s).

## Release check

`signoff run --release signoff/tank.toml` ended SIGNOFF PASS (drc, lvs, pex, the band-overlap row at tt, ss and ff, and the layout fault caught), on the tree as it stood before the last merges, whose tank files are those of the head.

`signoff run --release signoff/medra.toml` was started on commit 6ce3fe2 and stopped after 40 minutes without a verdict, because it shared the machine with the CI run. A release of this configuration cannot pass while `signoff/pending` holds an item, since a release fails every open item, and the jitter row is missed:

| Row | Best figure | Attempts recorded (`doc/jitter.rst`) | What would close it |
|---|---|---|---|
| `jitter` (≤ 2.0 ps at tt) | 2.81 ps, estimate, `model` bench of the CI run of 6ce3fe2 | A third filter pole at 8, 12 or 20 MHz (2.96, 2.89, 2.85 ps), the pump current at 0.8 or 0.7 of its code (2.85, 2.94 ps, with the worst lock points under 1.2 MHz), and a detector reset of 300 or 150 ps (2.74, 2.70 ps), each evaluated with the estimate's own functions on the run's parameters | The modulator's quantization alone gives 1.99 ps at the 1.55 MHz crossover. A pump DAC that cancels it by 10 dB, with a 150 ps reset, gives 1.94 ps, and a filter on the tail mirror's gate would take most of the bias's 1.29 ps out |

The other open items are findings of the crossings and of the review (`crossing_slow_cold`, `crossing_ss_bcs`, `drift_after_search`) and the loop bench's pump code (`loop_pump_code`), listed with their figures in `signoff/pending`. None of them is yet out of reach by three recorded attempts.

## Set-up

Two commands do all the set-up on a fresh machine with the design tools (ngspice, Icarus, signoff, the IHP kit under `$PDK_ROOT`, and OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`):

```
make loop      # closed loop at typical, with its lock transient in doc/figures/lock_tt.png
make test      # unit tests, then signoff run on every configuration in signoff/
```

Both first install the Python packages of `requirements.txt`, cocotb among them. `.ci/run` installs the same and the `time` package, checks for the tools, `$FLOW_HOME` and the kit, and runs `make test`.

The last clean-clone CI run (commit 6ce3fe2, 8 cores, empty HOME) took 88 minutes of wall time, against the 30 minutes aimed at, and failed. Its spec group ran 49 minutes and met 21 of the 22 spec items, the jitter row being missed and pending. Its faults group then ran the three planted faults side by side for 30 minutes, while a second sign-off run on the same machine loaded it further, and two of the faults' reruns passed their benches' time-outs (the spur bench at ss after 20 minutes, the model bench at tt after 30), which counts as no catch. The time-outs are now 40 and 60 minutes. With them, `signoff run signoff/medra.toml --only faults` in the same clone, alone on the machine, finished every fault rerun: the pump base fault read 1.149 MHz at tt and 1.010 MHz at ss against the bandwidth row's 1.2, the replica fault −40.31 dBc at tt against −42, and the logic fault failed one case. A whole CI run has not been repeated on the head. The same commit's tank configuration ended SIGNOFF PASS. Most of CI's time is the `loop` bench at three corners, 2400 to 2850 s of CPU each, the spur bench's 13 runs and the faults' six reruns of the model and spur benches.

### Bench time

Every ngspice run's log ends with its own CPU time (`ngspice CPU time`), and the command benches print `cpu_total_s` and `wall_s`. The table compares the benches at tt before and after the changes that cut their time: independent runs side by side, the settling run's oscillator digital only, the first-edge run ended at the edge, and the spur bench's mid tap taken from its search. Both columns come from `signoff sim signoff/medra.toml BENCH --corner tt` (the spur with `--samples 0`), the first on the tree as it stood before the changes, on the 8-core design machine while other jobs shared it at a load of about ten, so the CPU time of one deck scatters by up to a quarter between runs and the wall times include waiting for the cores. The CI run of 6ce3fe2 gave 2664, 2410 and 2847 s for the loop at tt, ss and ff, 333 to 443 s for a spur run and 934 to 1582 s for the model bench (the last at tt, with the jitter estimate and the standby power).

| Bench at tt | CPU before | CPU after | Wall before | Wall after |
|---|---|---|---|---|
| `loop`, whole | 3079 s | 2687 s | 53.0 min | 33.3 min |
| `loop`, characterisation | 414 s | 343 s | 9.1 min | 3.7 min |
| `loop`, first-edge run | 135 s | 81 s | | |
| `loop`, settling run | 1209 s | 888 s | 39.0 min | 20.1 min |
| `loop`, transistor run | 1456 s | 1465 s | 44.0 min | 29.6 min |
| `spur`, whole | 273 s | 295 s | 4.6 min | 5.0 min |
| `spur`, lock band at the taps | 54 s (three points) | 43 s (two points) | | |
| `model`, whole | 990 s | 869 s | 6.8 min | 5.3 min |
| `model`, first-edge run | 140 s | 104 s | | |

The loop's figures at tt were unchanged apart from the settling run's (see "Closed loop on transistors"), the spur's are given under "Reference spur", and the model bench printed the same parameters and rows. The transistor run sets the loop's floor: its ten reference cycles on the complete deck take about 1460 s of CPU at tt, and it can start only after the band search, the lock band's curve and the first-edge run.

## Closed-loop bench

The `loop` bench (`medra/loop.py`) is a command bench with every leaf cell. At each corner it first characterises what the loop is preset from: a binary search of the band code against the spread's centre, 29.6 × (1 − 0.0025) × 125 MHz, at the mid tap followed by the nearer neighbour, the lock band's tuning curve at seven control voltages with the oscillator loaded by the divider's first cell and `div2_out`, the precharge taps, the pump at every code, the filter, the detector's reset width and the divider's first edge after release and its delay. The pump code comes from the calibration rule (`medra/design.py`) on the taps' chord that holds the lock count.

A whole 2.2 µs run with every block on transistors was timed first: a 3 ns slice of the complete transistor deck took 30 s of CPU at typical, so 2.2 µs would need about six hours. The bench therefore takes the two-run form:

- **Transistor run.** The complete loop on transistors (`spice/medra.sp` with the modulator in d_cosim) is started at 29.65's control voltage with the divider's first edge 0.3 ns late and run for ten reference cycles. It checks that each division cycle counts the modulus that the modulator set, and that each phase error of 60 ps or more moves vctrl, averaged over four oscillator periods, with the right sign. It gives `out_ratio` and `power_mw`.
- **Settling run.** The detector, pump, filter, precharge and bias on transistors close the loop around an oscillator fitted to the lock band's tuning curve (XSPICE `d_osc`) and a divider model (`benches/behavioural/divider.sv`) that counts with the same modulator, applies each modulus one cycle later as the transistor divider does, and adds the divider delay measured at the corner. It starts at 29.6's control voltage with a 0.3 ns phase error, runs 2.2 µs at 29.65, and gives `lock_ppm`, the larger error of the oscillator's mean frequency over the last two windows of 32 reference cycles.

The bench then runs the loop model on the parameters it measured, on the same step from the same start, and prints `model_error_pct`, the largest difference of the two frequency trajectories in 8-cycle means as a percentage of the step.

Runs that do not depend on each other go side by side, never more than three ngspice processes at once: the filter and the detector's reset width beside the band search, the lock band's curve in three runs, the pump beside the first-edge run, and the settling run beside the transistor run. The settling run keeps the fitted oscillator digital and takes its edges from the event file that ngspice writes (`settling.vcd`), because an analog copy of the 3.7 GHz clock cost a quarter of the run's CPU. The first-edge run ends once `div` has risen. Each run's log ends with its own CPU time (`ngspice CPU time`).

Every deck is a plain file under `benches/loop/`. Each includes a `corner.sp` (the corner's models, the cell netlists and the hierarchy files) and a `params.sp` (its `.param` lines), which the script writes into the deck's run folder. Any run folder of the `loop` or `model` bench therefore holds both, and the deck can be run there by hand:

```
signoff sim signoff/medra.toml model --corner tt --out build/runs/model.tt
cd build/runs/model.tt/spec/model/tt/taps
SPICE_USERINIT_DIR=$OLDPWD/build/runs/model.tt/spice ngspice -b $OLDPWD/benches/loop/taps.sp
```

`spice/.spiceinit` of the run's folder loads the kit's compiled models and sets one thread.

The settling deck also needs `divider.vvp` and the transistor deck `mash.vvp` in the folder, which the bench compiles there with Icarus.

## Model bench

The `model` bench (`medra/model_bench.py`) measures the sixteen tuning curves at five control voltages each (one run a band, the voltage stepped inside it, ten periods counted from 6.5 ns after the oscillator starts), the pump at every code, the taps, the filter, the divider's delay and first edge, and the detector's reset width, in up to three ngspice processes. It then runs the model (`python3 -m medra.model FILE` runs it on a saved parameter set). At tt it ends with the standby deck described under Standby. The model steps the tri-state detector, pump and filter exactly between detector events, integrates the oscillator's phase through the band's measured curve, and runs the MASH and the profile bit for bit as the RTL does. The relock case follows the logic's wake sequence over 16 restart instants from the largest start error above and below the target.

## Tank and varactor benches

`signoff/tank.toml` holds the tank alone, with its layout and the locked `signoff/tank.limits.toml`. The `tank` bench (`medra/tank_bench.py`) first runs the oscillator (core, extracted tank, coil and buffer) for 16 ns and averages the tank's common mode over whole periods. It then sweeps the tank's differential capacitance at 3.7 GHz over 0.25 to 0.85 V in 13 points for every band code, with p and n at that common mode and the bits driven by kit inverters, and prints the least overlap of adjacent bands as a fraction of the wider band. The `varactor` bench (`medra/varactor.py`) takes the varactor units on p from the extracted netlist and measures them as a two-port, once with an ideal short at drain and source and once with a virtual ground 30 dB down, and prints Cmax/Cmin and the least Q of each. Four stretch rows of `signoff/tank.toml` carry its figures into the run.

## Spur bench

The `spur` bench (`medra/spur.py`, `benches/loop/spur.sp`) holds the bias, detector, pump, filter and precharge on transistors at the lock point of 29.6, with the band, taps and pump code that the logic's rules give at the corner and the extracted tank loading vctrl. As in the logic, the band is searched at the measured mid tap and the taps are counted at the spread's centre. The tank's sides are held at the common mode of the running oscillator, averaged over whole periods of the two gain runs with the tank bench's function (0.821 V at tt). The divider edges reach the detector through a kit `buf_4` and carry the modulator's phase error of each cycle plus one static offset. A short secant search finds the offset at which the pump's net charge over 16 cycles is zero, which is where the loop sits in lock, so the spur is untrimmed. The 125 MHz component of vctrl over those 16 cycles and the oscillator's gain measured 50 mV either side of the lock point give the narrowband-FM sideband, 20 log10(Kvco·A / 2fref).

## Length sweep

The `lopt` bench (`medra/lopt.py`, `make lopt`) estimates the oscillator's phase noise at 1 MHz against the gate length of both cross-coupled pairs at typical. Each length keeps the pairs' gate area and finger width. Short runs of the core, extracted tank and coil at band 8 and 0.55 V, with the buffer's input load on each tank node, first trim a kit MIM capacitor from each tank node to ground until the oscillator runs within 0.03% of 3.70 GHz, and the bias reference until the tail current is within 0.2% of the 2.67 mA that the drawn core draws from 50 µA. Two such oscillators then run side by side, and 24 charge kicks of 10 fC into one of them at spread phases give the impulse sensitivity function. `.noise` on a copy frozen at 32 points of the cycle gives the device noise at the oscillation frequency that it weights, so flicker noise is not counted. The results are in `doc/lopt.csv` and `doc/figures/lopt.png`.

| Length (µm) | 0.13 | 0.14 | 0.15 | 0.16 | 0.17 | 0.18 | 0.19 | 0.20 | 0.25 | 0.30 |
|---|---|---|---|---|---|---|---|---|---|---|
| L(1 MHz) estimate (dBc/Hz) | −117.47 | −117.16 | −116.92 | −116.71 | −116.56 | −116.46 | −116.40 | −116.40 | −116.83 | −117.57 |
| ISF rms | 0.478 | 0.506 | 0.527 | 0.544 | 0.556 | 0.564 | 0.569 | 0.571 | 0.559 | 0.518 |
| Bias reference for 2.67 mA (µA) | 50.0 | 50.3 | 50.5 | 50.8 | 51.1 | 51.4 | 51.8 | 52.2 | 55.5 | 62.6 |
| Trim capacitor side (µm) | 6.7 | 9.8 | 11.9 | 13.4 | 14.6 | 15.6 | 16.4 | 17.1 | 19.4 | 20.6 |

The figures come from `signoff sim signoff/medra.toml lopt --corner tt` on the committed core. The estimate worsens with length up to 0.20 µm. Its recovery at 0.25 and 0.30 µm follows the tail's drain into triode, which the rise of the bias reference shows, so 0.13 µm is kept. The last trim decks of 0.13 and 0.30 µm, rerun outside the bench with the tail node saved, put the tail's drain at 0.32 and 0.15 V and the tank's common mode at 0.82 and 0.74 V.

## Logic

`rtl/medra_logic.sv` holds the register block, the sequencer, the band search, the gain calibration and the lock detector in the reference domain, and the edge counter, the spread profile and the MASH 1-1 in the divider domain. The calibration counts divider edges over 32768 reference cycles at each tap, and the search over 1024 cycles a band. The `logic` bench (`medra/logic_bench.py`, `make logic`) compiles it in Icarus, runs the reset test and the cocotb cases against the loop model (`tests/logic/plant.py`), and prints `unknown_outputs`, `failures` and `cases`.

## Flow

`make flow` runs `flow/run.sh`, which takes `rtl/` through the stock OpenROAD-flow-scripts for ihp-sg13g2 under `$FLOW_HOME` (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`) with work folders under `build/flow`, and then reads the flow's reports (`medra/flow_bench.py`). Nothing is written under `$FLOW_HOME`. `NUM_CORES` sets the flow's threads (2 by default, `FLOW_CORES` in make), and `OR_SEED` is fixed, so a run repeats. The `flow` command bench of `signoff/medra.toml` runs the same script once, at no corner of its own, because the flow times its own Liberty corners.

`flow/config.mk` reads the RTL with the slang front end and loads the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) standard-cell Liberty in every step, so that repair sees setup at slow and hold at fast, with 0.1 ns of setup and hold margin. The clock tree uses clusters of at most 8 sinks, within the Liberty fanout limit, and a buffer distance of 100 µm. Routing tracks are laid on the cells' 0.48 µm by 0.42 µm grid (`flow/make_tracks.tcl`), and the fill cells exclude the decaps.

`flow/medra_logic.sdc` holds the timing constraints:

| Ports or paths | Clock | Constraint |
|---|---|---|
| `ref_clk` | | 8.0 ns (125 MHz) |
| `div_clk` | | 7.18 ns, the least modulus (27) at the top of the band (3.76 GHz), below every divider cycle in lock (the shortest is near 7.45 ns) |
| `write`, `address`, `write_data` | `ref_clk` | input delay 2.4 ns, driven by `sg13g2_buf_2` |
| `read_data`, `en`, `rst`, `b`, `icp`, `pre` | `ref_clk` | output delay 2.4 ns, 10 fF load |
| `n` | `div_clk` | output delay 3.59 ns, 10 fF load |
| `rst_n` | | false path: it asserts asynchronously and is released through `reset_release`, while the divider clock is stopped |
| every path between the two clocks | | at most 7.18 ns without clock latency, no hold check |
| everything | | derate 0.95 early, 1.05 late |

Every crossing ends on the first flop of a synchroniser (window, busy, load, loaded, spread, centre and the Gray count into the lock detector) or on a word held still while its flag crosses (ratio and step behind load, the edge count behind busy). One divider period, the shorter of the two, keeps each held word ahead of its flag and the Gray bits within one count of each other.

`flow/corner_reports.tcl` runs at the end of the flow's final step, after its RC extraction, and writes the worst setup and hold path of each path group at each corner (`6_finish_slow.rpt`, `6_finish_fast.rpt`). The bench prints `route_violations`, the count in the detailed router's DRC report, which must equal the router's last logged count, and `slack_slow_ns` and `slack_fast_ns`, the worst of setup and hold at each corner. A missing report, a missing section or a line that it cannot read fails the bench.

The flow's own `make lvs` fails as installed, so it is not run as a check.

## Departures from the plan

| Plan | Built | Reason |
|---|---|---|
| Taps near 0.40, 0.55 and 0.70 V | 5, 8 and 11 units of the 12-unit ladder (0.25, 0.40 and 0.55 V at tt), the search at the mid tap | The varactor's transition cannot be centred by the complementary core (a common mode near 1.0 V would be needed), and above 0.6 V the extracted tank tunes by only a few MHz. With the taps at 0.30, 0.45 and 0.60 V the top of the spread reached 0.77 V at ss on the extracted tank, at 25 MHz/V. |
| C2 of C1/14 (2.5 pF) | 1.7 pF | The wider crossover that the lower taps give at ss needs the filter's pole near 5 MHz to keep 50° (55.9° at ss). |
| Gain measured between the outer taps | On the chord of the three taps that holds the lock count | The gain falls across the window, so the outer chord misjudges the lock point's gain by up to 2:1. |
| G0 at the nominal ratio | One G0 of 180 for every ratio | The count difference falls as 1/N like the loop gain, so a fixed G0 holds the bandwidth across the range. 180 centres it in the model at tt. |
| Bias current (VDD − VGS)/R | An NMOS gate-source voltage forced across the rppd, with a start-up | The pump code is frozen after calibration, and the old current moved 14 to 16% between 1.14 and 1.26 V. |
| Lock difference never restarted | Restarted at acquisition, at wake and after each loss | Otherwise one slip leaves it at +1 unseen, and after a second slip lock is never reported again. |
| Ladder on in standby, holding the filter at mid | Ladder off whenever the filter is released; the wake precharges first | 50 µA saved in lock and in standby. The precharge settles within 3.3 µs before the oscillator restarts. |
| Divider and detector released on a rising reference edge | On a falling edge, 7.5 cycles after en | The divider's first output follows its release by about 4.6 ns. |
| Detector reset by rst | By rst or either pre bit | The pump would otherwise fight the ladder during search and calibration. |
| A fixed MIM pair across the tank | None | The core's 768 µm PMOS pair lifts the common mode for the varactor, and its capacitance takes the fixed pair's place. |
| Benches simulate Magic's extraction of the tank | Magic's extraction with its parallel units merged into m (`make extracted`) | Magic writes 136 RF transistors where the schematic has 14 instances, which made every oscillator run three times slower. The merged netlist gave the same tuning curve within 20 ppm. The tank's own sign-off keeps Magic's netlist. |
| Relock judged on the frequency | On its 32-cycle mean, as the lock row | The modulator's quantization moves an 8-cycle mean by more than 100 ppm at some fractions. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the hierarchy files `vco.sp`, `mmd.sp`, `medra.sp` |
| `benches/` | plain ngspice decks, one for each leaf, the decks of the loop and model benches (`benches/loop/`), the jitter estimate's decks (`benches/noise/`), the modulator's co-simulation deck, and the behavioural loop |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's OpenROAD flow: script, configuration, constraints and hooks |
| `medra/` | measurement code, the loop, model and logic benches, the loop model, the length sweep, the calibration rule |
| `layout/` | the tank's layout script |
| `signoff/` | sign-off configurations (`medra.toml`, `tank.toml`), locked limits, the pending list, and the crossings' configurations outside CI (`crossings/`) |
| `doc/` | design review, design failures, register map, length-sweep table and figures |
| `tests/` | unit tests and the cocotb bench (`tests/logic/`); inputs the project writes are in `tests/cases/`, planted faults in `tests/faults/` |

The crossings of process, supply, temperature and passives are run by `make crossings` outside CI, and their table and findings are in `doc/crossings.rst`. The other make targets are `make layout` (the tank's GDS in `build/gds/`), `make extracted` (its merged extraction), `make layout-png`, `make varactor`, `make band-shift` (about 40 minutes), `make benches` (every leaf bench at one corner, `CORNER=tt` by default), `make bench-NAME`, `make logic`, `make tuning`, `make lopt` (about 75 minutes), `make flow` (about 25 minutes on 2 cores), `make phase-noise` and `make behavioural` (the loop with behavioural blocks at the plan's values, a design aid outside the sign-off).
