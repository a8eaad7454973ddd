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
| Frequency error after settling (`loop.lock_ppm`) | 17.1 ppm | 34.9 ppm | 15.6 ppm | `loop`, settling run |
| Model against the settling run (`loop.model_error_pct`) | 4.1% | 5.8% | 6.4% | `loop`, settling run and model |
| Division counts right, transistor run | 9 of 9 | 9 of 9 | 9 of 9 | `loop`, transistor run |
| Corrections of the right sign (errors of 60 ps or more) | 11 of 11 | 11 of 11 | 7 of 7 | `loop`, transistor run |
| Core clock period over oscillator period (`loop.out_ratio`) | 2.00001 | 2.00000 | 2.00000 | `loop`, transistor run |
| Supply power in lock (`loop.power_mw`) | 8.82 mW | 7.33 mW | 10.24 mW | `loop`, transistor run |
| Lock band, pump code | 9, 7 | 11, 9 | 5, 8 | `loop`, characterisation |
| Bench CPU time, wall time | 3381 s, 37 min | 2925 s, 30 min | 3846 s, 44 min | `loop` |

These figures come from the `signoff run` of a clean-clone CI run of the committed tree, with the extracted tank, which ended SIGNOFF OPEN for `signoff/medra.toml` with 18 of its 22 items met (the jitter row and the three flow rows are still to be built) and SIGNOFF PASS for `signoff/tank.toml`. The three corners ran side by side with the `model` and `logic` benches, so the wall times include waiting for the cores. The settling run holds the detector, pump, filter, precharge and bias on transistors around an oscillator fitted to the lock band at that corner and a divider model. The transistor run holds every block on transistors for ten reference cycles. The lock transient at typical is `doc/figures/lock_tt.png`.

### Loop model

The `model` bench measures the blocks at its corner, with the extracted tank, and runs the sampled loop model on them (`medra/model.py`). Bandwidth and phase margin are taken at the local gain of every lock point from 28.8 to 30.08 in steps of 0.01, at the top and the bottom of the spread, with the band and pump code that the logic's rules give there. The figures below come from `signoff sim signoff/medra.toml model --corner C` on the committed design.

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
| Bench CPU time, wall time | 1228 s, 10.4 min | 1160 s, 10.3 min | 1366 s, 11.4 min | |

The lowest lock points lie at 0.23 V, just below the window over which the tank is specified. The pump holds its current there: at ss, code 12, the down current is 131.2 µA at 0.23 V and 130.8 µA at 0.40 V, and 131.8 µA at 0.20 V (`benches/loop/pump.sp` run by hand in the ss model run's folder).

### Reference spur

| Figure | tt | ss | ff | 10 mismatch samples at tt |
|---|---|---|---|---|
| Reference spur at the oscillator, spread off, untrimmed (`spur.ref_spur_dbc`) | −75.8 dBc | −77.2 dBc | −76.6 dBc | −78.0 to −72.2 dBc |
| Zero-charge offset at the detector's pins, divider late positive | +0.4 ps | +4.0 ps | −0.3 ps | −22.9 to +20.4 ps |
| Control ripple at 125 MHz, peak | 309 µV | 328 µV | 260 µV | 214 to 389 µV |
| Oscillator gain at the lock point | 131 MHz/V | 105 MHz/V | 143 MHz/V | 119 to 159 MHz/V |
| Bench CPU time | 365 s | 316 s | 394 s | 285 to 482 s a sample |

These come from the `spur` bench in the same CI run (tt, ss, ff and the ten fixed-seed mismatch samples at tt). The first design review's 35 ps offset (F6) was the reading of single corrections in the loop bench, which the pump's own dip while both halves are on swamps. Measured as net charge over whole modulator cycles, the offset is a few ps at every corner, and no skew was found in the detector or the pump.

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
| Core length at the phase-noise optimum | 0.13 µm, before the core's last change | `make lopt` |

### Logic

The `logic` bench runs the reset test and 13 cocotb cases of `tests/logic/cases.py` against the loop model at the typical parameters that the `model` bench measured (`tests/cases/parameters_tt.json`). Every case passes and no output is unknown after reset (122 s of CPU). The register map and the wake sequence are in `doc/registers.rst`.

The specification's rows, and which of them are still open, are printed by `signoff run` and listed with their reasons in `signoff/pending`.

## Sign-off

The project's sign-off is the `signoff` command installed on the design machines, which the project needs but does not contain. `signoff run signoff/medra.toml` runs every check of the configuration, whose locked part `signoff/medra.limits.toml` holds the corners and the specification's rows, and `signoff run signoff/tank.toml` signs off the drawn tank with `signoff/tank.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which states the reason for each open item.

## Set-up

Two commands do all the set-up on a fresh machine with the design tools (ngspice, Icarus, signoff and the IHP kit under `$PDK_ROOT`):

```
make loop      # closed loop at typical, with its lock transient in doc/figures/lock_tt.png
make test      # unit tests, then signoff run on every configuration in signoff/
```

Both first install the Python packages of `requirements.txt`, cocotb among them. `.ci/run` installs the same and runs `make test`, which took 64 minutes of wall time on 8 cores in the last clean-clone run (the medra configuration's benches 59 minutes, the tank's 4), against the 30 minutes aimed at. Most of it is the `loop` bench at three corners side by side, about 3.0 to 3.8 thousand seconds of CPU each, and the spur bench's 13 runs.

## Closed-loop bench

The `loop` bench (`medra/loop.py`) is a command bench with every leaf cell. At each corner it first characterises what the loop is preset from: a binary search of the band code against the spread's centre, 29.6 × (1 − 0.0025) × 125 MHz, at the mid tap followed by the nearer neighbour, the lock band's tuning curve at seven control voltages with the oscillator loaded by the divider's first cell and `div2_out`, the precharge taps, the pump at every code, the filter, the detector's reset width and the divider's first edge after release and its delay. The pump code comes from the calibration rule (`medra/design.py`) on the taps' chord that holds the lock count.

A whole 2.2 µs run with every block on transistors was timed first: a 3 ns slice of the complete transistor deck took 30 s of CPU at typical, so 2.2 µs would need about six hours. The bench therefore takes the two-run form:

- **Transistor run.** The complete loop on transistors (`spice/medra.sp` with the modulator in d_cosim) is started at 29.65's control voltage with the divider's first edge 0.3 ns late and run for ten reference cycles. It checks that each division cycle counts the modulus that the modulator set, and that each phase error of 60 ps or more moves vctrl, averaged over four oscillator periods, with the right sign. It gives `out_ratio` and `power_mw`.
- **Settling run.** The detector, pump, filter, precharge and bias on transistors close the loop around an oscillator fitted to the lock band's tuning curve (XSPICE `d_osc`) and a divider model (`benches/behavioural/divider.sv`) that counts with the same modulator, applies each modulus one cycle later as the transistor divider does, and adds the divider delay measured at the corner. It starts at 29.6's control voltage with a 0.3 ns phase error, runs 2.2 µs at 29.65, and gives `lock_ppm`, the larger error of the oscillator's mean frequency over the last two windows of 32 reference cycles.

The bench then runs the loop model on the parameters it measured, on the same step from the same start, and prints `model_error_pct`, the largest difference of the two frequency trajectories in 8-cycle means as a percentage of the step.

Every deck is a plain file under `benches/loop/`. Each includes a `corner.sp` (the corner's models, the cell netlists and the hierarchy files) and a `params.sp` (its `.param` lines), which the script writes into the deck's run folder. Any run folder of the `loop` or `model` bench therefore holds both, and the deck can be run there by hand:

```
signoff sim signoff/medra.toml model --corner tt --out build/runs/model.tt
cd build/runs/model.tt/spec/model/tt/taps
SPICE_USERINIT_DIR=$OLDPWD/build/runs/model.tt/spice ngspice -b $OLDPWD/benches/loop/taps.sp
```

`spice/.spiceinit` of the run's folder loads the kit's compiled models and sets one thread.

The settling deck also needs `divider.vvp` and the transistor deck `mash.vvp` in the folder, which the bench compiles there with Icarus.

## Model bench

The `model` bench (`medra/model_bench.py`) measures the sixteen tuning curves at five control voltages each (one run a band, the voltage stepped inside it, ten periods counted from 6.5 ns after the oscillator starts), the pump at every code, the taps, the filter, the divider's delay and first edge, and the detector's reset width, in up to three ngspice processes. It then runs the model (`python3 -m medra.model FILE` runs it on a saved parameter set). The model steps the tri-state detector, pump and filter exactly between detector events, integrates the oscillator's phase through the band's measured curve, and runs the MASH and the profile bit for bit as the RTL does. The relock case follows the logic's wake sequence over 16 restart instants from the largest start error above and below the target.

## Tank and varactor benches

`signoff/tank.toml` holds the tank alone, with its layout and the locked `signoff/tank.limits.toml`. The `tank` bench (`medra/tank_bench.py`) first runs the oscillator (core, extracted tank, coil and buffer) for 16 ns and averages the tank's common mode over whole periods. It then sweeps the tank's differential capacitance at 3.7 GHz over 0.25 to 0.85 V in 13 points for every band code, with p and n at that common mode and the bits driven by kit inverters, and prints the least overlap of adjacent bands as a fraction of the wider band. The `varactor` bench (`medra/varactor.py`) takes the varactor units on p from the extracted netlist and measures them as a two-port, once with an ideal short at drain and source and once with a virtual ground 30 dB down, and prints Cmax/Cmin and the least Q of each. Four stretch rows of `signoff/tank.toml` carry its figures into the run.

## Spur bench

The `spur` bench (`medra/spur.py`, `benches/loop/spur.sp`) holds the bias, detector, pump, filter and precharge on transistors at the lock point of 29.6, with the band, taps and pump code that the logic's rules give at the corner and the extracted tank loading vctrl. The divider edges reach the detector through a kit `buf_4` and carry the modulator's phase error of each cycle plus one static offset. A short secant search finds the offset at which the pump's net charge over 16 cycles is zero, which is where the loop sits in lock, so the spur is untrimmed. The 125 MHz component of vctrl over those 16 cycles and the oscillator's gain measured 50 mV either side of the lock point give the narrowband-FM sideband, 20 log10(Kvco·A / 2fref).

## Logic

`rtl/medra_logic.sv` holds the register block, the sequencer, the band search, the gain calibration and the lock detector in the reference domain, and the edge counter, the spread profile and the MASH 1-1 in the divider domain. The calibration counts divider edges over 32768 reference cycles at each tap, and the search over 1024 cycles a band. The `logic` bench (`medra/logic_bench.py`, `make logic`) compiles it in Icarus, runs the reset test and the cocotb cases against the loop model (`tests/logic/plant.py`), and prints `unknown_outputs`, `failures` and `cases`.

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
| `benches/` | plain ngspice decks, one for each leaf, the decks of the loop and model benches (`benches/loop/`), the modulator's co-simulation deck, and the behavioural loop |
| `rtl/` | the logic, one module a file |
| `medra/` | measurement code, the loop, model and logic benches, the loop model, the length sweep, the calibration rule |
| `layout/` | the tank's layout script |
| `signoff/` | sign-off configurations (`medra.toml`, `tank.toml`), locked limits, the pending list, and the crossings' configurations outside CI (`crossings/`) |
| `doc/` | design review, design failures, register map, length-sweep table and figures |
| `tests/` | unit tests and the cocotb bench (`tests/logic/`); inputs the project writes are in `tests/cases/` |

The crossings of process, supply, temperature and passives are run by `make crossings` outside CI, and their table and findings are in `doc/crossings.rst`. The other make targets are `make layout` (the tank's GDS in `build/gds/`), `make extracted` (its merged extraction), `make layout-png`, `make varactor`, `make band-shift` (about 40 minutes), `make benches` (every leaf bench at one corner, `CORNER=tt` by default), `make bench-NAME`, `make logic`, `make tuning`, `make lopt` (about 35 minutes) and `make behavioural` (the loop with behavioural blocks at the plan's values, a design aid outside the sign-off).
