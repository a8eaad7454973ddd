Design failures
===============

Each entry gives the symptom, its cause and the fix, in the order the failures were met.

Closed loop on transistors
--------------------------

Six hours for one corner
   Symptom: a 3 ns slice of the complete transistor loop took 30 s of CPU at typical (about 850 accepted time points of 35 ms each with some 900 PSP devices), so the 2.2 µs run would take about six hours. With reltol at 1e-4 it was three times slower again. Fix: the two-run form, a settling run with the oscillator and divider fitted at the corner and ten reference cycles on transistors started in lock.

Operating point not found
   Symptom: "Transient op failed, timestep too small" on the complete deck. Causes: the initial conditions named ``xtop.vctrl``, which is the top-level net ``vctrl``, so the filter floated; and with the divider released at time zero its latches had no stable operating point. Fix: initial conditions on ``vctrl`` and ``xtop.vc1``, and the divider and detector held in reset from time zero, with the modulator's own reset line asserted at 0.5 ns.

Loop ran away from lock
   Symptom: in the first transistor run the control voltage fell from 0.65 V to 0.08 V within ten cycles. Cause: the divider's first edge after release comes 4.6 ns after the release, not after 29 oscillator periods, so the detector started 3.2 ns away from lock and pumped down through the whole run. Fix: the bench measures the first edge after release with the real divider and releases so that it lands on a reference edge.

Correction of the wrong sign near zero error
   Symptom: in the transistor run at typical, a divider edge 31 ps early raised the control voltage by 1.2 mV. Cause: the detector and pump reach zero net charge with the divider about 35 ps early (errors of +23 and +33 ps gave +4.0 and +4.7 mV, −36 ps gave −0.2 mV), so errors that small have no defined sign. The offset is larger than the 0.5% pump mismatch accounts for (about 3 ps), and points to a skew between the up and down paths. Fix: the check judges errors of 100 ps or more. Open: the static offset itself, for the spur bench.

Settling run started a whole cycle off
   Symptom: the settling run's first phase error read 8.3 ns at the fast corner. Cause: the divider model's first cycle after release was 29 oscillator periods plus its delay, longer than one reference period, so the detector saw a reference edge first. The transistor divider's first edge comes 4.8 ns after release. Fix: the model's first cycle is fitted to the transistor divider's first edge, measured at the corner.

Oscillator fast in the transistor run
   Symptom: started at the control voltage that the tuning curve gives for 29.65, the oscillator ran 0.3% fast over the ten cycles at typical. Cause: the tuning runs count cycles 20 to 50 after start-up, while the frequency is still rising (see the oscillator's drift after start-up). The run still shows every count and correction sign, since the loop pulls the frequency down through it.

Behavioural loop
----------------

Divider never toggled
   Symptom: in the behavioural loop the control voltage ran up to 9 V, because the detector only ever saw reference edges. Cause: the co-simulated divider's reset started low at time zero, and Icarus misses an input that holds its start value, so its registers stayed unknown. Fix: assert the reset after time zero and release it later.

Co-simulator saw no ports
   Symptom: ngspice warned of mismatched co-simulator input counts (2/0) and the divider stayed silent. Cause: not isolated. The file had been compiled by hand before the run, and ngspice is known to lower the case of a path in ``sim_args``. Fix: the deck compiles the logic into its own run folder just before the transient and names the file without a path, as the modulator bench does, and the warning has not come back.

Modulator
---------

Constant selects in a combinational process
   Symptom: Icarus warned "sorry: constant selects in always_* processes". Cause: part-selects inside ``always_comb``. Fix: the adders became continuous assignments.

Time reversal in the co-simulation shim
   Symptom: "time reversal in Icarus Shim VPI" at the slow corner with a 1 ps timescale. Cause: ngspice steps back a few picoseconds after a rejected step, and the shim tolerates one tick. Fix: 10 ps precision in the modulator's timescale.

Phase detector
--------------

Long bench
   Symptom: the detector bench ran past 10 minutes. Cause: a 1 ps print step forced a 1 ps time step. Fix: 5 ps, which brought it to about 3.5 minutes.

Gain error near zero offset
   Symptom: the width difference of up and dn grew 1.07 ps per ps of offset near zero. Cause: the AND's nand2 loaded Q directly, so the up edge moved by 3.5 to 5 ps with the other flip-flop's state. Fix: separate sense inverters on Q with a nor2 as the AND, which leaves the edge independent of state to under 0.1 ps.

Reset delay too short
   Symptom: ``sg13g2_dlygate4sd1_1`` gave 140 ps at typical. Fix: ``sg13g2_dlygate4sd2_1`` gives 176 ps. It still gives 128 ps at the fast corner, below the 150 ps aimed for, because the cell's delay spreads by 1.94 times from slow to fast. The detector's own reset-to-output time adds about 250 ps, so the overlap seen by the pump stays at 0.4 ns or more at every corner.

Complement skew
   Symptom: up and upb crossed up to 19 ps apart. Cause: the pass-gate path was faster than the inverter path. Fix: a smaller pass gate and pull-down, which leave 5.7 ps or less.

Precharge
---------

Straight ladder too slow
   Symptom: with the 10 µA bias current fed straight into the ladder, the mid tap's 55 kΩ on 37.5 pF settles to 1% in about 10 µs, against 5 µs. Fix: the cell mirrors iladder four times into a ladder of 14 units of 1.25 kΩ. The taps still scale with the bias current, which keeps the calibration's cancellation.

Ladder ratio drift
   Symptom: a plain NMOS mirror gave 4.05 to 4.47 times iladder over corners and supply, even at 6 µm length. Cause: output conductance. Fix: cascoded NMOS devices, within ±1%.

Wide single-finger PMOS
   Symptom: a single-finger 32 µm PMOS gave about half the expected current. Cause: not isolated. Fix: wide devices are split into fingers.

Slow settling at the slow corner
   Symptom: with 1u/2u switches, settling from vdd took 5.16 µs at the slow corner. Fix: switches three times wider, 3.64 µs, with leakage into the filter rising to 1 nA at 125 °C.

Kit resistor outside the sign-off runs
   Symptom: "Unable to find definition of model res_rppd" in scratch runs. Cause: ngspice outside signoff does not load the kit's r3_cmc model. Fix: scratch runs use signoff's start-up file through ``SPICE_USERINIT_DIR``.

Charge pump and bias
--------------------

Output current drifting across the window
   Symptom: the NMOS sink current varied 17% over 0.25 to 0.85 V even at 2 µm length, about 10% up/down mismatch. Fix: a quarter-scale replica of the pump and a second amplifier that sets the down current equal to the up current at the output voltage.

Up reference high
   Symptom: the up current came out about 10% high. Cause: its NMOS mirror ran at another drain voltage. Fix: a cascode driven from the stacked input diode.

Ringing replica buffer
   Symptom: the unity-gain buffer on the replica node rang with a 16 times output mirror into 1 pF. Fix: an 8 times mirror, short mirror devices and 3 pF on the replica node.

Matching loop margin
   Symptom: the matching loop had about 36° of phase margin at mid-window. Fix: 8 kΩ of rppd in series with its 1 pF compensation, which gives about 90° or more at every corner in the AC run.

Extra charge on each down pulse
   Symptom: each down pulse carried 6.8 fC extra. Cause: both down switches were off for a moment at mid-supply and the sink node dipped. Fix: switch drivers that turn on fast and off slowly, so each pair connects before it disconnects.

Slow pump enable
   Symptom: the pump took 250 ns to reach its current after enable, since 10 µA slewed about 4 pF of source gates. Fix: quarter-area source arrays at 1 µm length, a 20 µA up reference, wider pass gates. It now settles to 1% in 42 to 52 ns.

Slow bias enable
   Symptom: the bias outputs took 150 ns to enable, because the switched gate line shared charge through 66 kΩ. Switching the drains instead lost 0.16 to 0.22 V to body effect. Fix: drain switches in wells of their own and 1 µm mirrors, 21 to 31 ns.

Trapezoidal tail on diode loads
   Symptom: after the enable step, the bias bench's diode loads showed a slow error of 8% at 300 ns and 1% at 5 µs with trapezoidal integration, absent with gear and in the DC solution. Fix: the bias bench integrates with gear.

Oscillator
----------

Lossy varactor
   Symptom: with the varactor as one 450 µm device of 180 fingers, the swing collapsed to 0.35 V differential at 0.25 V and the tuning bunched at low control voltage. Cause: in the kit's RF model the loss of one device grows steeply with its number of fingers. Fix: single-finger 2 µm units repeated with the kit device's ``m``, and the same for the band switches.

Low tank common mode
   Symptom: with a 48 µm/0.25 µm PMOS pair, its gate-source voltage was 0.81 V at 1.4 mA, the tank sat near 0.7 V and the varactor's curve centred near 0.25 V. Fix: PMOS 384 µm/0.13 µm, which lifts the common mode to about 0.78 V.

First oscillator too fast
   Symptom: 4.75 GHz in band 8. Fix: a fixed MIM pair across the tank and the bank scaled up 1.1 times.

Weak core clock at the slow corner
   Symptom: ``clk`` reached only 1.04 V of 1.14 V with 46% duty, since the self-biased stage has little gain at 3.7 GHz there. Fix: a second output inverter, ratioed for 49 to 51% duty.

Tuning bench printing one band
   Symptom: every band printed band 0's curve. Cause: ``destroy all`` deleted the supply level used to set the band bits. Fix: the level is kept in a control variable.

Frequency drift after start-up
   Symptom: the frequency keeps rising about 0.27% over 50 ns after start-up, with a time constant near 10 ns (band 7, 0.55 V, typical). Removing the bias mirror, the tail-gate capacitor, the bank resistors, the loop filter, the RF models and the clock path one at a time left it in place. Cause: not found. The tuning figures, counted from 1.5 ns, therefore read about 0.25% low, and the loop bench's preset inherits that offset as an initial frequency error.

Gain collapse at slow and cold
   Symptom: at the slow-cold crossing (ss, wcs, −40 °C, 1.14 V) the gain near mid falls to 60 MHz/V in band 0 and 22 MHz/V in band 15. Cause: the tank common mode is the supply less the PMOS gate-source voltage, so a higher PMOS threshold lowers it while the varactor's threshold rises, and both push the varactor's curve down the control window. A 0.3 µm varactor raised band 0 only to 86 MHz/V. Open: listed under the crossings.

First divider cell
------------------

No headroom under a clocked tail
   Symptom: a CML latch with its clock pair on a current-source tail had no headroom at 1.14 V, since the kit NMOS needs about 0.7 V of gate-source voltage at a useful current. Fix: the clock drives the tail devices directly, AC-coupled through cap_cmim and biased from the icml diode through rppd.

Stuck in a balanced state
   Symptom: after start the divider sat in a balanced state and never toggled, which at the slow corner was stable. Cause: nothing breaks the symmetry in a noiseless run. Fix: small bias-fed devices that hold each latch in a fixed state while en is low, larger hold pairs and a 0.5 V swing.

Failing above 2.5 GHz at the slow corner
   Symptom: the cell stopped dividing above 2.5 GHz at ss. Cause: 0.33 V of swing gave too little gain. Fix: 0.5 V of swing, and a 96 µm footer in place of 24 µm, whose 20 mV drop starved the tails.

Missed modulus window
   Symptom: modin sampled on the rising edge missed its window, because the path back through cml2cmos and the next cell took about 430 ps. Fix: modin is sampled in the second swallow latch, on the falling edge.

Converter duty cycle and reset current
   Symptom: cml2cmos gave 55 to 58% duty and drew 145 µA in reset. Cause: the mirror's output swing was not centred on the inverter's threshold, and a pull-down on the mirror output drew current through both input devices while both CML inputs sat high. Fix: a 1:2 first inverter for 49.6 to 52.6% duty, the mirror output pulled high in reset and a gated output stage holding out low.

CMOS divider cells and divider chain
------------------------------------

Several mod pulses per cycle
   Symptom: the first 2/3 cell gave wrong moduli. Cause: it sampled modin while out was low. Fix: sample it while out is high, found in a Python model of the cell logic.

No swallow
   Symptom: the cell never added its extra period. Cause: the swallow signal had a register of its own and came one edge late. Fix: "modout and p" goes straight into the next-state logic.

Errors at 31 to 32
   Symptom: a step from 31 to 32 came out 16 too long about one time in two. Cause: the fifth cell ran free while bypassed and sat at a random phase when five-cell operation returned. Fix: hold it in reset while n5 is low, and retime n5 with the p bits in one register.

Slow cell
   Symptom: pass-gate latches took 157 ps from clock to modout at typical and 228 ps at slow. Fix: clocked-inverter latches on a single clock phase, with an inverter of their own for the modout slave.

Output divider duty cycle
   Symptom: the TSPC divide-by-two gave 40% duty at typical and 29% at slow, since its output rises one stage later than it falls. Fix: skewed sizes, 45.6 to 47.2%. A retiming flip-flop failed at slow, and a static pass-gate toggle raced through at the falling clock edge.

Divider fails at the slow corner
   Symptom: the ``mmd`` bench counts 5 to 8 wrong periods of ten at ss, some not whole numbers, while a fixed modulus divides correctly and tt and ff pass. Likely cause, not proven: the first cell samples modin 2.5 input periods (665 ps) after its output rises, and the path through cml2cmos and the second cell takes 459 to 509 ps at ss before the first cell's setup time. Open: a stronger cml2cmos output stage, less input load on div23 and a faster falling modout.

Loop model
----------

The figures here come from the model (``python3 -m medra.model tests/cases/parameters_tt.json``) on the typical parameters typed from the schematic runs, not from a model bench at a corner.

Phase step at each integer crossing of the spread
   Symptom: with spread on at 29.05 and 30.08 the profile error was 24.0% and 22.6% of the depth, against 1.5% at 29.6, each from one dip of about 1200 ppm in the 32-cycle mean. Cause: the modulator's output adds the integer part of the present word to carries registered from the previous word's fraction. Where the profile takes the ratio across a whole number (29.000 and 30.000), the fraction jumps by almost one while the integer part falls by one in the same cycle, so that cycle's modulus is one short (one long on the way back up), and the loop sees a step of one oscillator period. Fix: register the integer part together with the carries. With that change the model gives 1.5% at 29.05 and 1.6% at 30.08. Open: the modulator (``rtl/mash.sv`` and its reference ``medra/mash.py``) is unchanged, and the model keeps its bit-exact behaviour.

Lock points on the flat top of a band
   Symptom: the lowest bandwidth over the lock points is 0.16 MHz, with a phase margin of 32.5°, at ratio 29.02 in band 10 with vctrl at 0.84 V, and nine lock points lie outside the 0.25 to 0.85 V window. Cause: the gain of the typed curves falls from 181 MHz/V at the bottom of the window to 17 MHz/V at the top, while the search leaves the spread's top up to half a band step plus a quarter of the depth above the mid tap's frequency. The calibration reads the chord below mid there and cannot see the flat part. Open: the tuning curve must be centred in the window, after which the rows are to be rerun on measured curves.

Relock set by the length of the run
   Symptom: relock from the lock point furthest below mid (ratio 29.04 at the spread's bottom, band 9, vctrl 0.36 V) read 4.74 µs at every restart instant in the 5 µs run, and 9.77 µs when the run was made 10 µs long. Cause: at that fraction the modulator's quantization moves the 8-cycle mean of the oscillator's frequency by up to 128 ppm after 2.5 µs and still 117 ppm after 5 µs, so the 8-cycle mean never stays within 100 ppm. The 32-cycle mean settles at 1.19 µs and stays within 33 ppm. Open: the row's 8-cycle mean is kept, and the model prints the 32-cycle figure beside it.

Divider early at wake
   Symptom: in the relock runs from ratio 29.04 at the spread's bottom the first 8-cycle mean of the oscillator's frequency lies 1.35% below the target, although the oscillator starts 0.7% fast. Cause: the transistor divider's first edge comes 4.6 ns after its release, so the detector sees it 3.5 to 3.8 ns before the next reference edge and pumps down for that long. Open: the wake sequence can release the divider about 3.4 ns after the detector (or preset the divider's count), which belongs to the logic and the divider.

Loop and model benches
----------------------

Control voltage read off its average
   Symptom: with the control voltage stepped within one run, the value read at the last counted zero crossing was up to 9.5 mV off its step (0.4095 V for 0.40 V, band 7, typical). Cause: the varactors draw the oscillator's current through the 10 Ω holding resistor, so vctrl carries a ripple of several millivolts at the oscillator's frequency and its harmonics. Fix: the sweep checks the mean of vctrl over each count, which lies within 15 µV of its step.

Tuning read early in the run
   Symptom: in band 7 at typical, counts taken 11 to 30 ns into a run read 0.06% (0.25 V) to 0.25% (0.85 V) above the loop bench's count from 5.4 to 13.5 ns. Cause: the oscillator's start-up drift, which is still rising in the loop bench's window. Open: the loop bench keeps its window until the oscillator's settled window is adopted, so its fitted oscillator and preset carry this offset.

Count longer than its step
   Symptom: the model bench stopped with no count for band 10 at 0.25 V. Cause: ten periods at 3.57 GHz, plus up to one period before the first counted edge, took 3.08 ns against a 3 ns step. Fix: each count has room for eleven periods down to 2.9 GHz, below the lowest band (3.44 GHz at typical), and the deck fails when a count does not fit its step.
