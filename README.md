# Medra

Medra is a spread-spectrum clock generator for a system-on-chip on IHP SG13G2 1.2 V CMOS. It is a type-II fractional-N charge-pump PLL that multiplies a 125 MHz reference to an LC oscillator at 3.60 to 3.76 GHz and divides it by two for a 1.80 to 1.88 GHz core clock into 0.3 pF. The feedback divider is a chain of five 2/3 cells whose modulus is set every reference cycle by a second-order MASH 1-1, and a triangular profile of 4096 reference cycles lowers the ratio by 0.5% for spread spectrum. Every analog block is a hand-written SPICE subcircuit on the kit's devices, the tank (varactor pair, band bank and switches) is drawn, and the logic that starts, calibrates, watches and parks the loop is synthesisable SystemVerilog. The datasheet (`doc/datasheet.rst`) gives the ports, the wake sequence and the register map.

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

The table holds every row of the specification as `signoff/medra.limits.toml` locks it, with the worst figure at each corner. Every figure comes from the clean-clone CI run of commit 8e0ea9c (`signoff run signoff/medra.toml`), in which every bench simulated the schematic blocks with the extracted tank. "Model" is the sampled loop model on the block parameters that the `model` bench measured at that corner, and "transistors" is an ngspice run of the blocks themselves. The jitter is an estimate, because ngspice's transient analysis is noiseless. The logic and flow rows have no corner of their own and are judged in the tt column, and the flow times its own slow and fast Liberty corners.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| `band_low` | ≤ 3.60 GHz | 3.457 GHz | 3.485 GHz | 3.404 GHz | model, `model` bench |
| `band_high` | ≥ 3.76 GHz | 4.000 GHz | 4.097 GHz | 3.889 GHz | model, `model` bench |
| `band_overlap` | ≥ 1/3 of a band | 0.765 | 0.713 | 0.824 | model, `model` bench |
| `relock` | ≤ 3.0 µs | 1.82 µs | 2.16 µs | 1.57 µs | model, `model` bench |
| `bandwidth` | 1.2 to 2.0 MHz | 1.54 to 1.67 MHz | 1.49 to 1.67 MHz | 1.59 to 1.71 MHz | model, `model` bench, every lock point |
| `phase_margin` | ≥ 50° | 56.9° | 55.9° | 57.9° | model, `model` bench, every lock point |
| `spread_depth` | 0.45 to 0.55% | 0.502 to 0.507% | 0.502 to 0.506% | 0.502 to 0.507% | model, `model` bench |
| `profile_error` | ≤ 5% of the depth | 1.58% | 1.49% | 1.61% | model, `model` bench |
| `jitter` | ≤ 2.0 ps at tt | 3.01 ps, missed | | | estimate, `jitter` bench |
| `ref_spur` | ≤ −42 dBc | −70.16 dBc | −68.39 dBc | −71.95 dBc | transistors, `spur` bench |
| `ref_spur_mismatch` | ≤ −42 dBc, 10 samples | −71.69 to −68.51 dBc | | | transistors, `spur` bench |
| `power` | ≤ 50 mW at tt | 8.83 mW | | | transistors, `loop` bench, transistor run |
| `lock_typical` | ≤ 100 ppm at tt | 21.0 ppm | | | transistors, `loop` bench, settling run |
| `lock` | ≤ 100 ppm | 21.0 ppm | 29.5 ppm | 19.8 ppm | transistors, `loop` bench, settling run |
| `core_clock` | 1.99 to 2.01 | 1.99998 | 1.99999 | 1.99998 | transistors, `loop` bench, transistor run |
| `model_agreement` | ≤ 20% of the step | 2.2% | 3.6% | 4.2% | model against the settling run, `loop` bench |
| `logic_bench` | 0 failures | 0 | | | RTL in Icarus, `make logic` |
| `logic_cases` | ≥ 6 cases | 18 | | | RTL in Icarus, `make logic` |
| `logic_reset` | 0 unknown outputs | 0 | | | RTL in Icarus, `make logic` |
| `flow_routing` | 0 violations | 0 | | | OpenROAD, `make flow` |
| `flow_slack_slow` | ≥ 0 ns | 0.258 ns | | | OpenROAD, `make flow`, slow Liberty corner |
| `flow_slack_fast` | ≥ 0 ns | 0.107 ns | | | OpenROAD, `make flow`, fast Liberty corner |
| `jitter_stretch` (stretch) | ≤ 1.5 ps at tt | 3.01 ps, missed | | | estimate, `jitter` bench |
| `standby_power` (stretch) | ≤ 0.3 mW at tt | 0.0210 mW | | | transistors, inside the `model` bench |

The drawn tank is signed off on its own by `signoff run signoff/tank.toml` on Magic's extraction, and that configuration ended SIGNOFF PASS in the same CI run. The varactor's rows are stretch rows without a limit, which record its figures.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| DRC errors, LVS | 0, match | 0, match (107 devices, 12 ports) | | | extracted, `signoff run signoff/tank.toml` |
| `band_overlap` of the tank | ≥ 1/3 of a band | 0.829 | 0.785 | 0.866 | extracted, `tank` bench |
| Varactor Cmax/Cmin, ideal short / virtual ground (stretch) | recorded only | 3.49 / 3.46 | 3.28 / 3.24 | 3.70 / 3.67 | extracted, `varactor` bench |
| Varactor least Q, ideal short / virtual ground (stretch) | recorded only | 14.8 / 14.8 | 14.2 / 14.3 | 14.1 / 14.1 | extracted, `varactor` bench |

The jitter row is missed. Its largest share is the modulator's quantization, 2.23 ps alone from its long-run density, which the next change to the design is meant to cancel in the pump, together with a filter on the oscillator's tail (design review, Review of the complete design). The cancellation's requantiser (`doc/qnc.rst`) and current DAC (`doc/qnc_dac.rst`) are built as leaves and not yet in the loop. The same filter is to settle the oscillator's start-up at slow transistors and −40 °C, where the tail gate now recovers for more than 100 ns through the core's enable switch (`doc/failures.rst`). The crossings of process, supply, temperature and passives, run outside CI by `make crossings`, meet every model row, and so does a chip searched and calibrated at one end of the temperature range and run with its codes held at the other, both at one supply (the `drift` bench's rows) and with the supply moving the other way (`doc/crossings.rst`, `doc/tuning.rst`). The tank's tuning plan, with its coverage and lock points at every corner and crossing, is in `doc/tuning.rst`. Every open item is in `signoff/pending`.

Every figure's run, with the blocks' own figures and the bench times, is in `doc/results.rst`.

## Set-up

Two commands do all the set-up on a fresh machine with the design tools (ngspice, Icarus, signoff, the IHP kit under `$PDK_ROOT`, and OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`):

```
make loop      # closed loop at typical, with its lock transient in doc/figures/lock_tt.png
make test      # unit tests, then signoff run on every configuration in signoff/
```

Both first install the Python packages of `requirements.txt`, cocotb among them. `.ci/run`, which CI runs in a clean clone, installs the same and the `time` package, checks for the tools, `$FLOW_HOME` and the kit, prints `signoff/pending` and runs `make test`. The other make targets are listed in `doc/benches.rst`.

## Sign-off

The project's sign-off is the `signoff` command installed on the design machines, which the project needs but does not contain. `signoff run signoff/medra.toml` runs every check of the configuration, whose locked part `signoff/medra.limits.toml` holds the corners and the specification's rows, and `signoff run signoff/tank.toml` signs off the drawn tank with `signoff/tank.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which states the reason for each open item. In the clean-clone CI run of commit 8e0ea9c, whose figures the table gives, `signoff/medra.toml` ended SIGNOFF OPEN with 21 of its 22 binding rows met and five of its six planted faults caught, the jitter row and one fault being pending, and `signoff/tank.toml` ended SIGNOFF PASS. That run, `.ci/run` on 8 cores with an empty HOME, took 29 min 36 s of wall time and 13,196 s of CPU (user and system), within the 30 minutes and 15,000 s that CI is held to, but a repeat on 5946504, whose changes touch no bench that CI runs, took 32 min 38 s and 14,579 s with the same verdicts, so CI sits at its wall-time limit and the item stands in `signoff/pending` as `ci_time`; each bench's CPU time is in `doc/benches.rst`, CI run.

Six planted faults of `signoff/medra.toml` and one of `signoff/tank.toml` check that the sign-off catches a designer's slip (design review, Planted faults). The bandwidth row no longer catches the pump's half-width down base, since the loop keeps 24% above its lower limit, so that fault is listed in `signoff/pending`, and the same slip is caught by the pump's own up/down match check, `make check-pump`. The benches, the CI run's times and the release check are described in `doc/benches.rst` and `doc/results.rst`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | operating conditions, ports, start-up, standby and wake, register map, every row at each corner |
| `doc/results.rst` | every figure with its run: tank, closed loop, model, standby, jitter, spur, blocks, logic, flow, release check |
| `doc/benches.rst` | how the loop, model, tank, spur, jitter, length-sweep, logic and flow benches work, planted faults, CI and bench time, make targets |
| `doc/design_review.rst` | every review finding with its fix and the test or run that covers it |
| `doc/departures.rst` | where the design departs from the plan, and why |
| `doc/failures.rst` | design failures met on the way, with cause and fix |
| `doc/jitter.rst` | the jitter estimate |
| `doc/qnc.rst` | the requantiser of the modulator's error for quantization cancellation, not yet wired |
| `doc/qnc_dac.rst` | the quantization-cancellation current DAC, a leaf cell with its bench, not yet in the loop |
| `doc/tuning.rst` | the tank's sizes, its coverage and lock points at every corner and crossing, the drift, the amplitude |
| `doc/crossings.rst` | the crossings outside CI, their table and findings |
| `doc/band_shift.rst` | band shift from the schematic tank to the extracted one |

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
| `doc/` | the documents above, the length-sweep table and figures |
| `tests/` | unit tests and the cocotb bench (`tests/logic/`); inputs the project writes are in `tests/cases/`, planted faults in `tests/faults/` |
