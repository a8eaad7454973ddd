# Medra

Medra is a spread-spectrum clock generator for a system-on-chip on IHP SG13G2 1.2 V CMOS. It is a type-II fractional-N charge-pump PLL that multiplies a 125 MHz reference to an LC oscillator at 3.60 to 3.76 GHz and divides it by two for a 1.80 to 1.88 GHz core clock into 0.3 pF. The feedback divider is a chain of five 2/3 cells whose modulus is set every reference cycle by a second-order MASH 1-1 written in SystemVerilog. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
 ref 125 MHz ──► pfd ──up/dn──► cp ──► lf ──vctrl──► vco (core, tank, coil, vco_buf) ──┬──► div2_out ──► clk_out
                  ▲              ▲ icp[3:0]  ▲ pre[1:0]          ▲ b[3:0]               │
                  └──── div ◄── mmd ÷16..63 (div23_cml, cml2cmos, 4 × div23) ◄─────────┘
                                   ▲ n[5:0]
                     mash (rtl/mash.sv), clocked by div
 bias (rppd reference, PMOS mirrors) ──► cp, precharge ladder, vco tail, divider, buffers
```

## Results

Figures at the typical corner (tt, 1.20 V, 27 °C) unless a corner is named. Each names the run that made it. Every figure here comes from the schematic netlists (no layout is drawn yet), and the phase-noise figures are estimates, because ngspice's transient analysis is noiseless.

| Figure | Value | Run | Source |
|---|---|---|---|
| Closed-loop frequency error after settling (`loop.lock_ppm`), tt / ss / ff | see the sign-off report; 34 ppm at ss, 11 ppm at ff | `loop` bench, settling run | schematic detector, pump, filter and bias; oscillator and divider fitted at the corner |
| Division counts and correction signs, ten reference cycles, ss | 3 of 9 cycles miscounted, 11 corrections of the right sign | `loop` bench, transistor run | schematic |
| Core clock period over oscillator period (`loop.out_ratio`), ss | 2.00006 | `loop` bench, transistor run | schematic |
| Supply power in lock (`loop.power_mw`), ss | 6.63 mW | `loop` bench, transistor run | schematic |
| Band coverage, 16 bands over 0.25 to 0.85 V | 3.442 to 3.927 GHz | `make tuning` (`vco_tuning` bench) | schematic |
| Kvco near mid, per band | 104 to 128 MHz/V | `vco_tuning` bench | schematic |
| Overlap of adjacent bands | 0.52 to 0.57 of a band | `vco_tuning` bench | schematic |
| Pump up/down mismatch over 0.25 to 0.85 V, every code | 0.63% (0.71% at ss) | `cp` bench | schematic |
| Core length at the phase-noise optimum | 0.13 µm | `make lopt` | schematic, estimate |
| Phase noise at 1 MHz, chosen core | −119.7 dBc/Hz | `make lopt` | schematic, estimate |

The specification's rows, and which of them are still open, are printed by `signoff run` and listed in `signoff/pending`.

## Sign-off

The project's sign-off is the `signoff` command installed on the design machines, which the project needs but does not contain. `signoff run signoff/medra.toml` runs every check of the configuration, whose locked part `signoff/medra.limits.toml` holds the corners and the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which states the reason for each open item.

## Set-up

Two commands do all the set-up on a fresh machine with the design tools (ngspice, Icarus, signoff and the IHP kit under `$PDK_ROOT`):

```
make loop      # closed loop at typical, with its lock transient in doc/figures/lock_tt.png
make test      # unit tests, then signoff run on every configuration in signoff/
```

Both first install the Python packages of `requirements.txt`. `.ci/run` installs the same and runs `make test`.

## Closed-loop bench

The `loop` bench (`medra/loop.py`) is a command bench with every leaf cell. At each corner it first characterises what the loop is preset from: a binary search of the band code against 29.6 × 125 MHz at mid-window followed by the nearer neighbour, the lock band's tuning curve at seven control voltages with the oscillator loaded by the divider's first cell and `div2_out`, the precharge taps, and the pump current at the code given by the calibration rule (`medra/design.py`).

A whole 2.2 µs run with every block on transistors was timed first and is far beyond the 20 minutes allowed for one corner: a 3 ns slice of the complete transistor deck took 30 s of CPU at typical with the kit's PSP models, about 3.5 ps per accepted time point and 35 ms per point, so 2.2 µs would need about six hours. The bench therefore takes the two-run form:

- **Transistor run.** The complete loop on transistors (`spice/medra.sp` with the modulator in d_cosim) is started in lock at 29.65, with the control voltage preset from the tuning curve, and run for ten reference cycles. It checks that each division cycle counts the modulus that the modulator set, and that each phase error moves the control voltage with the right sign. It gives `out_ratio` and `power_mw`.
- **Settling run.** The detector, pump, filter, precharge and bias on transistors close the loop around an oscillator fitted to the lock band's tuning curve at that corner (XSPICE `d_osc`) and a divider model (`benches/behavioural/divider.sv`) that counts with the same modulator, applies each modulus one cycle later as the transistor divider does, and adds the divider's 0.65 ns input-to-output delay from the `mmd` bench at typical. It starts at 29.6's control voltage with a 0.3 ns phase error, runs 2.2 µs at 29.65, and gives `lock_ppm`, the larger error of the oscillator's mean frequency over the last two windows of 32 reference cycles. It integrates with gear, because with trap the detector's flip-flops stalled the time step at 1.6 µs when both edges met.

The two runs go side by side in one bench. At typical on the 8-core design machine, with other benches running, the transistor run took about 29 minutes of CPU (1739 s, 100 ns of simulated time), the settling run about 13 minutes (782 s) and the characterisation about 6 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the hierarchy files `vco.sp`, `mmd.sp`, `medra.sp` |
| `benches/` | plain ngspice decks, one for each leaf, the modulator's co-simulation deck, and the behavioural loop |
| `rtl/` | the MASH 1-1 modulator |
| `medra/` | measurement code, the loop bench, the length sweep, the calibration rule |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design failures, length-sweep table and figures |
| `tests/` | unit tests; inputs the project writes are in `tests/cases/` |

The other make targets are `make benches` (every leaf bench at one corner, `CORNER=tt` by default), `make bench-NAME`, `make tuning`, `make lopt` (about 35 minutes) and `make behavioural` (the loop with behavioural blocks at the plan's values, a design aid outside the sign-off).
