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
| Frequency error after settling (`loop.lock_ppm`), tt / ss / ff | 24.0 / 28.1 / 10.3 ppm | `loop` bench, settling run | schematic detector, pump, filter and bias; oscillator and divider fitted at the corner |
| Division counts right, ten reference cycles on transistors, tt / ss / ff | 9 of 9 / 6 of 9 / 9 of 9 | `loop` bench, transistor run | schematic |
| Corrections of the right sign (errors of 100 ps or more), tt / ss / ff | 7 of 7 / 11 of 11 / 9 of 9 | `loop` bench, transistor run | schematic |
| Core clock period over oscillator period (`loop.out_ratio`), tt / ss / ff | 2.00002 / 2.00006 / 2.00000 | `loop` bench, transistor run | schematic |
| Supply power in lock (`loop.power_mw`), tt / ss / ff | 8.66 / 6.63 / 11.32 mW | `loop` bench, transistor run | schematic |
| Lock band, Kvco at the preset, pump code, tt | band 7, 131 MHz/V, code 7 (113 µA) | `loop` bench, characterisation | schematic |
| Band coverage, 16 bands over 0.25 to 0.85 V | 3.442 to 3.927 GHz | `make tuning` (`vco_tuning` bench) | schematic |
| Kvco near mid, per band | 104 to 128 MHz/V | `vco_tuning` bench | schematic |
| Overlap of adjacent bands | 0.52 to 0.57 of a band | `vco_tuning` bench | schematic |
| Pump up/down mismatch over 0.25 to 0.85 V, every code | 0.63% (0.71% at ss) | `cp` bench | schematic |
| Core length at the phase-noise optimum | 0.13 µm | `make lopt` | schematic, estimate |
| Phase noise at 1 MHz, chosen core | −119.7 dBc/Hz | `make lopt` | schematic, estimate |

The loop figures come from one `signoff run signoff/medra.toml` of the committed tree on the 8-core design machine, which ended in SIGNOFF OPEN with `lock_typical` (24.0 ppm against 100) and `power` (8.66 mW against 50) met. At ss the divider miscounts when its modulus changes, so the bench fails there and gives no ss figure to the sign-off; the ss values above were printed by that failing run before it stopped, except the ss settling error, which was computed afterwards from its settling waveform with the bench's own functions in `medra/measure.py`. The lock transient at typical is `doc/figures/lock_tt.png`. The specification's rows, and which of them are still open, are printed by `signoff run` and listed in `signoff/pending`.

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

The two runs go side by side in one bench, after the divider's first edge after release has been measured with the real divider. In the sign-off run above, the bench took 1560 s of CPU and 18 minutes of wall time at typical, and 1723 s and 20 minutes at ff; the three corners run at once. Timed alone at typical earlier, with other simulations on the machine, the transistor run took 1739 s of CPU for 100 ns of simulated time and the settling run 782 s.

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
