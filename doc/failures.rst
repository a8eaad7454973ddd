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
   Symptom: in the transistor run at typical, a divider edge 31 ps early raised the control voltage by 1.2 mV. Cause: the detector and pump reach zero net charge with the divider about 35 ps early (errors of +23 and +33 ps gave +4.0 and +4.7 mV, −36 ps gave −0.2 mV), so errors that small have no defined sign. Fix: the check judges errors of 100 ps or more. The spur bench later found the true zero-charge offset to be a few ps ("Static offset not found in the detector and pump" below), so the 35 ps was the reading of single corrections, not an offset.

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
   Symptom: the frequency keeps rising about 0.27% over 50 ns after start-up, with a time constant near 10 ns (band 7, 0.55 V, typical). Removing the bias mirror, the tail-gate capacitor, the bank resistors, the loop filter, the RF models and the clock path one at a time left it in place. The tuning figures, counted from 1.5 ns, therefore read about 0.25% low, and the loop bench's preset inherited that offset as an initial frequency error. Cause, found later: the tail gate's recovery after start-up (see Start-up drift of the frequency, under Oscillator tuning).

Gain collapse at slow and cold
   Symptom: at the slow-cold crossing (ss, wcs, −40 °C, 1.14 V) the gain near mid falls to 60 MHz/V in band 0 and 22 MHz/V in band 15. Cause: the tank common mode is the supply less the PMOS gate-source voltage, so a higher PMOS threshold lowers it while the varactor's threshold rises, and both push the varactor's curve down the control window. A 0.3 µm varactor raised band 0 only to 86 MHz/V. After the tank change under Oscillator tuning the gain near mid reads 68 to 93 MHz/V there, still below the 100 MHz/V planned. Open: listed under the crossings.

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
   Symptom: the ``mmd`` bench counts 5 to 8 wrong periods of ten at ss, some not whole numbers, while a fixed modulus divides correctly and tt and ff pass. The first cell's modin window was suspected first. Cause, found later in the waveforms: the second cell's master, not the modulus path (see Second cell's master too slow, under Divider at the slow corner).

Standby currents
----------------

Operating point lost with the ladder released
   Symptom: once the precharge cell loaded the bias bench's iladder output, the standby operating point failed at 1.26 V and −40 °C (typical transistors). Cause: the first gating opened both NMOS mirror branches at their sources, which left the stacked diode nodes and the tap select node held only by leakage. Fix: a transmission gate at the iladder input, pull-downs on the NMOS mirror gates and the copy node, a pull-up on the PMOS mirror gate, and sel kept on the mid tap while released.

Release leakage at typical
   Symptom: with the ladder off, the open filter switches leak 133 pA at typical against 6.7 pA before. Cause: the released mid tap now sits at 0 V, so the whole window falls across the open NMOS switch. Accepted: at ss (125 °C), which sets the worst case, the leakage fell from 1.02 nA to 0.67 nA. Leaving sel floating gave 25 pA at typical and 1.02 nA at ss, but it made the operating point fail.

Supply current read low during precharge
   Symptom: the precharge bench read 41.5 µA of supply current at mid, against 50 µA in the operating point, and the figure moved from one time point to the next. Cause: trapezoidal integration rings point to point in a voltage source's current. Fix: the bench averages supply currents over its last 2 µs.

Slow enable after the load change
   Symptom: the bias bench's enable time rose from 25 ns to 59 ns after the precharge cell replaced the iladder resistor. Cause: the precharge supply kept the power-up ramp into the enable run. Fix: every supply is set back to a constant before that run.

Bias current following the supply
   Symptom: at typical transistors the pump branch gave 8.89 µA at 1.14 V and 10.60 µA at 1.26 V (−40 °C), and 11.08 µA at 1.26 V and 125 °C, 1.25 times apart, so a pump code chosen at one supply drifts with it. Cause: the reference current is (VDD − VSG)/R. Fix: a self-biased loop forces the VGS of an NMOS across the same single rppd, with a start-up, 1.04 times apart over the same four points.

Reference out of headroom
   Symptom: with the sensing NMOS at W/L 0.5 for 10 µA, the current moved 7.6% from 1.14 V to 1.26 V at −40 °C. Cause: its drain sat near 1.02 V and left the copy PMOS about 0.12 V at 1.14 V. Fix: W/L 1 for 10 µA (later 0.5 for 5 µA), which puts 0.46 V across the resistor, and a wide follower.

Loop model
----------

The figures here come from the model (``python3 -m medra.model tests/cases/parameters_tt.json``) on the typical parameters typed from the schematic runs, not from a model bench at a corner.

Phase step at each integer crossing of the spread
   Symptom: with spread on at 29.05 and 30.08 the profile error was 24.0% and 22.6% of the depth, against 1.5% at 29.6, each from one dip of about 1200 ppm in the 32-cycle mean. Cause: the modulator's output adds the integer part of the present word to carries registered from the previous word's fraction. Where the profile takes the ratio across a whole number (29.000 and 30.000), the fraction jumps by almost one while the integer part falls by one in the same cycle, so that cycle's modulus is one short (one long on the way back up), and the loop sees a step of one oscillator period. Fix: the integer part is registered with the carries in ``rtl/mash.sv``, and the reference model follows it, reading the profile through its output register as the logic does. An Icarus test compares every modulus of the profile and modulator against the reference over a whole profile period at 29.05 and 30.08. The model now gives 1.42% at 29.05 and 1.53% at 30.08.

Lock points on the flat top of a band
   Symptom: the lowest bandwidth over the lock points is 0.16 MHz, with a phase margin of 32.5°, at ratio 29.02 in band 10 with vctrl at 0.84 V, and nine lock points lie outside the 0.25 to 0.85 V window. Cause: the gain of the typed curves falls from 181 MHz/V at the bottom of the window to 17 MHz/V at the top, while the search leaves the spread's top up to half a band step plus a quarter of the depth above the mid tap's frequency. The calibration reads the chord below mid there and cannot see the flat part. Open: the tuning curve must be centred in the window, after which the rows are to be rerun on measured curves.

Relock set by the length of the run
   Symptom: relock from the lock point furthest below mid (ratio 29.04 at the spread's bottom, band 9, vctrl 0.36 V) read 4.74 µs at every restart instant in the 5 µs run, and 9.77 µs when the run was made 10 µs long. Cause: at that fraction the modulator's quantization moves the 8-cycle mean of the oscillator's frequency by up to 128 ppm after 2.5 µs and still 117 ppm after 5 µs, so the 8-cycle mean never stays within 100 ppm and the figure measures the modulator rather than the settling. Fix: the row is judged on the mean over 32 reference cycles, as the lock row is. The model prints it as ``relock_us``, and the 8-cycle figure beside it as ``relock_8_cycle_mean_us``, which the limits do not judge.

Divider early at wake
   Symptom: in the relock runs from ratio 29.04 at the spread's bottom the first 8-cycle mean of the oscillator's frequency lay 1.35% below the target, although the oscillator started 0.7% fast. Cause: the transistor divider's first edge comes 4.6 ns after its release, so the detector saw it 3.5 to 3.8 ns before the next reference edge and pumped down for that long. Fix: the logic releases the divider and the detector on the falling edge of the reference, 7.5 cycles after en, and the model's wake does the same, so the first divider edge lands about 0.6 ns after a reference edge. The relock is counted from en, so the oscillator's start-up is inside it.

Rows withheld by one failing row
   Symptom: with nine lock points outside the control window the model printed its rows and then exited non-zero, so the sign-off took none of its figures, and a calibration that failed at one ratio stopped the model before any row. Cause: the model treated a failing row as a reason to withhold every other one. Fix: every row that can be computed is printed, with the count of lock points outside the window (``lock_points_outside_window``) and of ratios whose calibration fails (``calibration_failures``) as figures of their own. Where calibration fails the model goes on at the end of the code range that the rule asks past, and a spread run whose loop slips keeps its command at the last word, so the limits judge the rows. Only a missing or garbled input, a row that cannot be computed (printed with its reason) or a value that is not finite gives a non-zero exit.

Relock slow at the flat top of a band
   Symptom: relock from the largest start error below the target (ratio 29.72 at the spread's top, band 7, code 13, mid tap 0.54% slow) takes 4.05 µs on the 32-cycle mean, worst over 16 restart instants, against 2.14 µs from the largest start error above it (29.49 at the spread's bottom, 0.74% fast). The frequency overshoots by 660 ppm at 1.3 µs and undershoots by 109 ppm at 3.7 µs. Cause: the lock point lies at 0.935 V, beyond the control window, where the typed curve's gain is 17 MHz/V, so the bandwidth there is 0.30 MHz with 47.5° of margin. Open: as for the lock points on the flat top, the tuning curve must be centred in the window.

Bandwidth and margin short at the slow corner
   Symptom: with the taps at 0.30, 0.45 and 0.60 V and G0 of 180, the model bench meets every loop row at tt (1.29 to 1.70 MHz, 52.9°) and ff (1.44 to 1.65 MHz, 56.3°), but at ss the bandwidth falls to 0.86 MHz at ratio 29.83 in band 10, where the lock point lies at 0.67 V with 68 MHz/V, and the margin to 47.4°. Cause: at ss the tuning curve flattens faster above 0.55 V and the lock point lies above the high tap, so the chord reads a gain 1.6 times the local one. Attempt: a sweep in the model over whole-unit tap sets from 5/8/11 to 7/9/12, G0 from 150 to 280 and C2 from 0.6 to 1.0 times its value, on the parameters that the model bench measured at tt, ss and ff. Taps at 5, 8 and 11 units with C2 at 1.7 pF meet both rows at every corner (1.28 to 1.85 MHz, 56.1° at ss), but leave three lock points below 0.25 V at ff. No set meets both rows with every lock point inside the window. The rows stayed pending until the extracted tank forced the question ("Bandwidth at the slow corner halved by the extracted tank" below), where taps at 5, 8 and 11 units and C2 at 1.7 pF were taken, with lock points allowed down to 0.23 V.

Logic
-----

Divider domain unknown after reset
   Symptom: the reset test found n unknown with reset held. Cause: the testbench started with reset already low, so the asynchronous reset of the divider domain, whose clock is stopped at power-up, never saw an edge. Fix: the testbench drives reset from unknown to asserted, as at power-up.

New ratio lost while the divider was stopped
   Symptom: every case that set a ratio before enable ran at the reset ratio of 29.6 (the spread cases locked 1.6 to 2.8% off, and the nearest-band case kept the wrong band). Cause: the ratio and the step each toggled the load line to the divider domain, and that domain's clock is stopped while the divider is in reset, so the two toggles cancelled before it saw them. Fix: a setting crosses through its own registers, one toggle at a time, and the next waits for the divider domain's acknowledgement.

Slow bench
   Symptom: the cold-start case took 38 s in the simulator for 0.9 ms of loop time. Cause: the reference clock driven from cocotb woke Python on every edge, the divider pulse cost a second wake-up, and the model integrated the oscillator every 2 ns while the filter was held at a tap. Fix: the clock and the divider pulse are made in the testbench wrapper, and while the filter sits settled on a tap the loop model steps the oscillator at its one frequency, giving 15 s.

Calibration fails at 28.8
   Symptom: with spread on at 28.8 and the typical parameters, the gain calibration fails and the loop never locks. Cause: the search keeps band 11, whose count at the spread's centre is nearest the target, and there the lock count lies between the mid and high taps, where the band gains about 89 MHz/V. The rule then asks for code 16 (24 · 163 / 122 rounds to 32). Cause of the code: the bench wrote G0 for the ratio's own search point (163), where one G0 serves every ratio, since the count difference and the loop gain both fall as 1/N. Fix: GAIN_TARGET holds the one G0 of the calibration rule at every ratio, and the case passes.

Detector running into the ladder
   Found by reading, not in a run. The divider and the detector share rst, so during the band search and the gain calibration the detector and pump run while a precharge tap holds the filter. The pump then pushes up to Icp into the tap's source resistance (14 kΩ in the model, 1.6 V at 113 µA), which would move the counted frequency. Fix: ``medra.sp`` resets the detector from rst or either pre bit, through a kit or3, and the bench's plant holds the detector while a tap is on.

Modulus one short at an integer crossing
   Symptom: in the loop model with spread on at 29.05 and 30.08, the profile error was 24.0% and 22.6% of the depth, each from a dip of about 1200 ppm where the profile crosses 29.000 or 30.000. Cause: the modulator's output added the integer part of the word already in its input to the carries of the previous word's fraction. Fix: the integer part is registered with the carries, so each modulus is built from one word. A constant word gives the same moduli as before, and the reference model follows the RTL over the profile.

Divider early at wake
   Symptom: in the loop model's relock runs, the first divider edge after wake reached the detector 3.5 to 3.8 ns before the next reference edge, and the first 8-cycle mean of the frequency was 1.35% low. Cause: the transistor divider's first output comes 4.6 ns after its release, and the release fell on a rising edge of the reference. Fix: rst and pre change on the falling edge, so in the cocotb bench the first divider edge lands 0.60 ns after the reference edge at every restart phase tried.

Band check at 29.05
   Symptom: the spread case at 29.05 kept band 10 where the loop model's search picks band 9. Cause: the two are within a count of each other at the spread's centre (1028.4 and 1020.6 against 1024), and the model truncates its counts, which ties them, while the logic's own counts (1028 and 1021) favour band 10, the nearer by frequency. Fix: the bench checks the band against the rule applied to the logic's own counts, and against the nearest band by the model's frequencies to within one count.

Search case no longer beyond the bank
   Symptom: with the parameters measured by the model bench at tt after the tank change, ``search_beyond_top_band`` was a miss: the search found a band and went on to the gain calibration. Cause: the case lowered the bank by a fixed 5%, which left 30.08 beyond band 0 on the first tuning curves but not on the new ones, whose band 0 reaches 3.96 GHz at the mid tap. The logic did what the rule asks. Fix: both failed-search cases scale the bank from the parameters, so the search point lies 3% beyond the end band at the mid tap, more than three band steps.

Search and calibration running on after their state
   Symptom: in the logic bench (``python3 -m medra.logic_bench``, typical parameters), a ``calibrate`` write or a 1 µs clear of ``enable`` 20 µs into the band search left the old search running, so the next search counted four windows instead of six, the first with no edges (band 8, count 0). After a ``calibrate`` write 40 µs into the gain step the sequencer was still in search 200 µs later, its count waiting on the gain's open window. After a clear of ``enable`` 760 µs into the gain step, the old window still closed and reported a count (31 098) once the loop had been released with both manual bits. Cause: nothing stopped the search, the calibration or the count window when the sequencer left their states, both blocks took every ``count_done``, and BAND and ICP were loaded from their results whatever the manual bits. Fix: leaving the search or gain state clears all three, a new search or calibration starts only once they are idle, a finished count goes only to the block that opened the window, and BAND and ICP are loaded only in their own state and without the manual bits. The four cases pass.

Ratio run with a step it was not checked against
   Symptom: in the logic bench at 30.08 with spread on and a step of 16 000, a step of 1180 and a ratio of 28.8 written at phase 1000 gave 262 moduli of 26 between phases 1046 and 3007 (26 to 32 over 9145 divider cycles). Cause: the register block checks each new ratio and step as a pair, but the profile took the new ratio at once and kept its running step until phase 0. Fix: the profile takes ratio and step together at phase 0, and with spread off takes them at once and starts the triangle again from phase 0. The case then gives moduli of 27 to 31.

Standby case blind to a lost phase
   Symptom: with the profile reset together with the divider (the planted ``tests/faults/profile_reset_with_divider.patch`` on a copy), ``standby_and_wake`` still passed, reading phase 0 twice within standby. Cause: the case compared the phase only within standby, ran with both manual bits so that the codes could not change, and its restart delays of 0 to 6 ns all fell within the 60 ns before release, so its four wakes were one. Fix: the case wakes after a real calibration, checks that the phase after wake is the phase before standby moved on by the divider edges between, and sweeps the oscillator restart over 50 to 70 ns. On the planted copy it fails with "phase 3476 went to 0 over 3 divider edges into standby".

Decoded profile controls crossing
   Found by reading, not in a run. ``spread && !centre`` was decoded from the sequencer's state without a register and fed the divider domain's synchronisers, which could sample a glitch of the decode. Fix: both lines are registered in the reference domain before they cross.

Flow
----

Routing violations refused by the bench
   Symptom: a scratch routing run stopped after its second iteration left 676 violations in ``5_route_drc.rpt``, and the flow bench failed on the report's first line instead of counting them. Cause: the installed OpenROAD writes each violation flush left, with its sources and box indented by a tab and no spaces inside the box's brackets, while the bench expected the space-indented layout of its first test case. A routing miss would therefore have failed the bench without its count. Fix: the bench reads both layouts, and ``tests/cases/flow_drc_four.rpt`` holds four violations taken from that run.

Detailed routing spent on Metal2 pin access
   Symptom: detailed routing took 399 s of the flow's 539 s of wall time and 652 s of its 816 s of CPU on two threads. Its first iteration left 1550 violations, and the next two, each nearly as long, left 676 and 594. After the second, 667 of the 676 lay on Metal2, and all but five were shorts or spacing violations. Pin access took 57 s of CPU in global routing and 52 s in detailed routing (scratch runs on one thread, two at a time), and a diode added after routing made the router repeat its pin access and two iterations. Cause: Via1 landings on Metal2 need 0.144 µm² of metal, so the landings of abutting cells' pins on neighbouring 0.48 µm tracks clash, while global routing was allowed 70% of Metal2's tracks. Fix: one free site on each side of every cell in global and detailed placement, a capacity adjustment of 0.8 on Metal2 in global routing, and a placement density of 0.45 in place of 0.60 in the same core, which spreads the cells more evenly. In the same kind of scratch run the first iteration then left 801 violations and the next three 51, 31 and 0, pin access took 12 and 13 s, and detailed routing took 185 s of CPU against 756 s, with 0 violations and 0.2483 and 0.1021 ns of slack at slow and fast. The padding and the Metal2 adjustment alone gave 813, 64, 46 and 0 and 226 s, and a density of 0.50 or 0.55 with them 193 and 213 s. A Metal2 adjustment of 0.6 alone left 968 and 261, and a denser core (50% utilisation, density 0.65) left 1646 and 599 and took 820 s of CPU for the whole flow against 916 s.

Divider at the slow corner
--------------------------

Second cell's master too slow
   Symptom: at ss the ``mmd`` bench counted 8 of 10 periods wrong, by 0.2 to 1.6 input periods, and clock3 stalled at 0.42 V until the next clock2 edge. Cause: the modulus path into the first cell was not at fault, since mod2 rose 166 to 201 ps before the first cell's sampling edge and fell 357 ps after it. The second cell's master pulls qm up through a four-high PMOS stack only while clock2 is low and its own out has fallen, about 270 ps at 3.76 GHz, and at ss qm reached only 59% of vdd by the next clock2 edge. The slave then passed a mid level, and a change of p1 coupled into qm tipped it over. Fix: the stack at 3 µm (the static enb device at 6 µm) and the pull-down doubled, so qm reaches 80% of vdd by the edge at ss and crosses half 94 ps before it.

Pull-down left behind
   Symptom: with only the master's pull-up widened, qm still sat at 48% of vdd at the clock2 edge at ss, now on its falling side. Cause: the wider PMOS drains loaded qm while the pull-down kept its old size. Fix: the pull-down was doubled with the stack.

Divider delay one input period short
   Symptom: ``delay_ps`` read 759 ps at ss, while the hops along the clock path added up to 1024 ps. Cause: the bench took the last input edge before clock2, but at ss the first cell and the converter together take longer than an input period. Fix: the first cell's output is a hop of its own.

First cell drew current in reset
   Symptom: ``div23_cml`` drew 85 µA at tt with en low and icml on. Cause: the four presets pulled 20 µA each through the load resistors for as long as en was low. Fix: the presets run only for a pulse after en rises, made by a kit delay cell and a NOR, which spans the footer's turn-on.

Output edge moves with the modulus
   Symptom: with every count right, the ``mmd`` periods differ from whole input periods by up to 0.067 at ss (18 ps), 0.03 at tt and 0.016 at ff. Cause, as far as found: the second cell's clock-to-out delay takes 171 to 194 ps at ss depending on the cell's history, while every other hop holds within 3 ps. Open: out is retimed on clock3, so this delay reaches the detector.

Oscillator tuning
-----------------

Start-up drift of the frequency
   Symptom: in a 60 ns run (band 7, 0.55 V, typical) the frequency rose 0.38% after start-up with a time constant near 9 ns, so tuning figures counted from 1.5 ns read low. Cause: start-up couples about 13 mV into the tail gate (0.494 V against 0.481 V at the operating point), which recovered through the 1 µm pass switch and the mirror diode into 600 fF and the tail's own gate. The frequency followed the tail gate at about 1.4 MHz/mV, and with the tail gate held by a source in a diagnostic run it stayed within 0.02% from 3 ns to 30 ns. The off bits of the bank were not the cause: their nodes start less than 50 mV above vss and their swing reaches −0.35 V at typical and −0.43 V at fast, short of conduction. They keep their bias to vss, because a bias from vtune would leave an on switch with 0.35 V of gate drive at 0.85 V, and one from the bit line would turn an on bit off. Fix: an 8 µm pass switch and no filter capacitor, which brought the time constant to about 3 ns, then a tail mirror at 0.25 µm (see the next entry), about 1.5 ns, and counts of ten periods that start at 6.5 ns. What remains after 6.5 ns (0.01 to 0.02%) comes from vtune, which start-up lifts by about 8 mV and which relaxes through the bench's 10 kΩ and the filter.

Tuning bench over its time limit
   Symptom: with counts from 11 ns (15 ns a point) the tuning bench had finished 88 of its 112 points at typical when signoff stopped it at 20 minutes. Cause: every point restarts the oscillator, so the run time follows the start of the count, which the tail gate's recovery set. Fix: the tail mirror at 0.25 µm (121 µm tail, 2 µm diode), whose tail gate has about a quarter of the area at 0.5 µm, so the count can start at 6.5 ns and stop at 10.5 ns. The shorter tail gave 2.50 mA at 55 times the reference, because its drain sits lower than the diode's, and 121 µm restores 2.72 mA. Open: on this machine, with a load near 8 on its 8 cores, the bench took 991 s of CPU at typical, 694 s at slow and more than 20 minutes at fast, where signoff stopped it in the settling run after all 112 points. The fast corner costs about 10 s a point against 6 at slow and 9 at typical.

Tuning curve low in the control window
   Symptom: the local gain of band 7 at typical fell from 173 MHz/V at 0.25 to 0.35 V to 98 at 0.55 to 0.65 V and 15 at 0.75 to 0.85 V, and at the slow-cold crossing the gain near mid was 22 to 61 MHz/V (schematic, scratch decks with the counts from 1.5 ns). Cause: the varactor's C–V transition sits where the tank common mode less the varactor's threshold, body effect included, equals vtune. An AC run of one 2u/0.2u unit at 3.7 GHz puts the half-way point of its capacitance at vtune = 0.335 V for a gate at 0.78 V, and the point moves 0.85 V per volt of gate voltage, so centring it at 0.55 V needs a common mode near 1.0 V at typical. The complementary core holds the tank at the supply less the PMOS pair's source-gate voltage, 0.79 V at 384 µm and 0.85 V at 768 µm, so the transition cannot be centred. A shorter varactor moves the transition down (0.275 V at 0.13 µm, reverse short-channel effect) and a narrower one does not move it, while longer ones move it up by 40 mV at 0.3 µm and 60 mV at 0.4 µm at the price of Q (113, 63 and 34 at mid for 0.2, 0.3 and 0.4 µm). The oscillation's 0.43 V swing on each side smears the curve over about ±0.4 V but cannot move its centre. Fix: the PMOS pair at 768 µm in place of the fixed MIM pair, and 30 varactor units at 0.3 µm, which lift the tank to 0.82 V at typical and raise the gain at 0.65 to 0.75 V from 48 to 72 MHz/V in band 7. Open: the gain still falls across the window, from 154 to 70 MHz/V over 0.40 to 0.70 V in band 9 at typical against ±25% asked. It varies least between 0.25 and 0.65 V (168 to 110 MHz/V in band 9 at typical), so a band-search target near 0.45 V keeps the lock points there. At the slow-cold crossing the gain near mid (0.45 to 0.65 V) rose from 22 to 61 MHz/V over the bands to 68 to 93 MHz/V, still under 100.

   Band 7 at typical, twenty periods counted from 10 ns, tail-gate fix in place (scratch decks, schematic). The tank common mode (mean of the tank nodes at 0.55 V, settled) was 0.79 V with the 384 µm PMOS pair and 0.85 V with 768 µm:

   ===================================  =========================================
   Attempt                              Gain per segment, 0.25 to 0.85 V (MHz/V)
   ===================================  =========================================
   53 units, 0.2 µm, PMOS 384 µm        185, 166, 143, 104, 51, 15
   53 units, 0.3 µm                     304, 273, 240, 192, 117, no count at 0.85 V
   53 units, 0.4 µm                     428, 380, 327, 265, 177, 70
   PMOS 768 µm, no fixed pair           185, 167, 147, 114, 60, 18
   PMOS 768 µm, 53 units, 0.3 µm        299, 274, 240, 197, 129, 46
   768 µm, 30 × 0.3 µm, 35 fF pair      164, 154, 137, 113, 73, 25
   PMOS 768 µm, 25 units, 0.4 µm        187, 174, 153, 126, 87, 36
   Kept, no fixed pair, 0.25 µm tail    171, 156, 137, 112, 72, 25 (vco_tuning bench)
   ===================================  =========================================

Band lost between temperature extremes
   Symptom: band 9, the band nearest 3.70 GHz at mid at typical, holds 3.70 GHz at 0.645 V at 1.2 V and 27 °C and at 0.67 V at 1.14 V and 125 °C, but reaches only 3.687 GHz at 0.85 V at 1.26 V and −40 °C (typical transistors and passives, scratch decks). Cause: at a given control voltage the frequency is about 0.9%, one band step, lower at high supply and cold than at low supply and hot, because the varactor's threshold and the tank common mode both move its C–V curve. Open: a band chosen hot leaves the control window when the chip cools to the other extreme, so the loop needs a new band search or a band wider than the window allows today.

Loop and model benches
----------------------

Control voltage read off its average
   Symptom: with the control voltage stepped within one run, the value read at the last counted zero crossing was up to 9.5 mV off its step (0.4095 V for 0.40 V, band 7, typical). Cause: the varactors draw the oscillator's current through the 10 Ω holding resistor, so vctrl carries a ripple of several millivolts at the oscillator's frequency and its harmonics. Fix: the sweep checks the mean of vctrl over each count, which lies within 15 µV of its step.

Tuning read early in the run
   Symptom: in band 7 at typical, counts taken 11 to 30 ns into a run read 0.06% (0.25 V) to 0.25% (0.85 V) above the loop bench's count from 5.4 to 13.5 ns. Cause: the oscillator's start-up drift, which is still rising in the loop bench's window. Fix: with the tail gate's recovery shortened, the loop bench counts twenty periods from 6.5 ns, as the tuning bench does.

Count longer than its step
   Symptom: the model bench stopped with no count for band 10 at 0.25 V. Cause: ten periods at 3.57 GHz, plus up to one period before the first counted edge, took 3.08 ns against a 3 ns step. Fix: each count has room for eleven periods down to 2.9 GHz, below the lowest band (3.44 GHz at typical), and the deck fails when a count does not fit its step.

Model rows at ss resting on one count
   Symptom: while the model bench's sweep was being shortened, raising every curve measured at ss by 5 ppm moved ``relock_us`` from 1.888 to 2.048 µs and the narrowest bandwidth from 1.505 to 1.489 MHz, while shifts of 20 ppm left tt unchanged. Cause: at ss the search's count for ratio 30.01 in band 7 is 1019.998 at the mid tap, 2 ppm below the next whole count, and one count more makes band 7 as near the target as band 6, so the search keeps band 7 and its lock points move. Fix: none in the design, since either band holds the ratio. The shorter counts were chosen among those whose curves, taken from full waveforms of all sixteen bands at tt, ss and ff, moved no row by more than 0.25% and the phase margin by no more than 0.13°, and their run at ss reads 1019.964, on the same side as before. A later change of the oscillator or of the bench can move that row by this step again. The shorter counts of c1334dd read 1019.938 there, but band 8's count for ratio 29.49 fell from 1029.026 to 1028.997 at the mid tap, one whole count less, so that ratio now locks in band 8 with code 6 in place of band 9 with code 9. The relock case furthest below its target then moves from 29.49 to 30.00 (band 7, code 9) and reads 1.808 in place of 1.888 µs, while the row's worst case, 2.160 µs, is unchanged.

Sweep counts read on a step's overshoot
   Symptom: with the sweep's steps brought closer together (1.5 to 2.55 ns apart at tt), the later points read up to 270 ppm above the earlier counts where they were counted 0.6 to 1.0 ns after their step, most at 0.55 and 0.70 V. Moving the first step from 9.45 to 8.6 ns also read 0.40 V about 44 ppm low at ss. Cause: the frequency overshoots each step of the control voltage and settles over about 2 ns. In band 7 at tt, with the voltage held 8 ns at each point, a count of four periods from the step read 454, 292 and 438 ppm above the settled value for the steps to 0.40, 0.55 and 0.70 V, and one from 1.25 ns after the step still 18, 93 and 141 ppm, while the earlier counts started 1.3 ns after the step. At ss the start-up drift lasts longer, so an earlier first step leaves the next point on it. Fix: the later counts start 1.5 ns after their step and the first step stays at 8.8 ns, which keeps every curve within 75 ppm of the earlier counts at tt, ss and ff (``doc/benches.rst``, Bench time). The runs were scratch copies of ``tuning_sweep.sp`` that kept their waveforms, on the bench's corner files.

Divider's first edge read too soon after the kick
   Symptom: with the model bench's first-edge run releasing the divider at 3 ns in place of 6 ns (c1334dd), the first edge after release read 4.7353 in place of 5.1992 ns at ``ss_bcs`` and 5.3320 in place of 4.7573 ns at ``ss_cold``, more than an oscillator period either way, and the relock case at ``ff_hot`` that starts from it moved from 1.656 to 1.784 µs. Cause: the edge moves by up to a period with the phase at which the release meets the oscillator's cycle (at tt a release at 4 ns read 4.4875 ns against 4.3958 ns at 6 ns), and at ``ss_cold`` the oscillator reaches 90% of its swing only at 2.87 ns. The larger move at ``ss_bcs`` was not isolated. Fix: the release stays at 6 ns, as in the loop and jitter benches, at about 15 s of CPU a corner.

Lock band's curve stepped in one run
   Symptom: the lock band's five tuning points at tt (band 6, 0.25 to 0.65 V) taken in one run of ``benches/loop/tuning_sweep.sp``, the first counted as the tuning deck counts it (20 periods from 6.5 ns, held to 12.5 ns) and each later one over ten periods from 0.8 ns after its 4.6 ns step, gave the first point equal to its restarted count and the other four 152 to 223 ppm above theirs. Cause: the restarted counts lie on the oscillator's start-up drift, which the later points of a sweep have left behind (Tuning read early in the run). Fix: none. The loop bench keeps one restart a point, since its points must stay within about 100 ppm of the restarted ones. This was a scratch run in the tt run folder of ``signoff sim signoff/medra.toml loop --corner tt`` on 6513012.

Correction read off the oscillator's ripple
   Symptom: the transistor run at ss counted every division right but judged one correction of five as the wrong sign: a divider edge 179 ps early read +0.45 mV on vctrl 1.5 ns after the later edge, and −0.97 mV at 3 ns. Cause: the varactors carry the oscillator's current into vctrl, which rings by about ±7 mV at the oscillator's frequency, more than one correction moves it, and the check took single samples. Fix: vctrl is averaged over four whole oscillator periods before and after each correction. The same run then gives five corrections of the right sign, and a test with a 5 mV ripple at four phases, which single samples fail at two of them, checks the averaged reading.

Too few corrections to judge at typical
   Symptom: after the oscillator's start-up fix the transistor run at tt started so close to lock that only 3 of its divider edges lay 100 ps or more from the reference, against the 5 that the bench asks for, so the bench failed with every count and every judged sign right. Cause: the bench released the divider to land exactly on a reference edge, and with the preset now accurate the modulator's own phase steps were mostly below the 100 ps under which the detector's static offset leaves the sign undefined. Fix: the transistor run starts with the divider's first edge 0.3 ns late, as the settling run does, so each cycle carries a correction large enough to judge.

Four corrections at the fast corner
   Symptom: with the 0.3 ns start the transistor run at ff counted every division right and judged every sign right, but only 4 of its divider edges lay 100 ps or more from the reference, against the 5 that the bench asks for. Cause: the modulator's phase steps (up to one oscillator period, 260 ps at ff) swamp the start error within two cycles, and the 100 ps threshold had been set well above the detector's static offset measured at tt alone. The runs at the three corners put the offset at 35 ps at tt, about 46 ps early at ss and 25 ps late at ff. Fix: the sign is judged on every error of 60 ps or more, which stays above the offset at every corner and judges more corrections, not fewer: 11 at tt, 11 at ss and 6 at ff in the same runs, every one of the right sign, recomputed from their waveforms with the bench's own functions.


Tank layout
-----------

Bias resistors four times too long
   Symptom: the first rppd drawn with ``l=60u`` and three bends was labelled 124.6 kΩ by its generator. Cause: the generator's ``l`` is the length of one stripe, not of the whole body, and the kit's model reads it the same way (``leff = (b+1)·l`` plus the bends). Fix: five stripes of 12 µm (``l=12u b=4 ps=0.18u``) in both the layout and the schematic, 32.5 kΩ by the generator's label against 31 kΩ before.

Gate bars drawn far above their switches
   Symptom: DRC found contacts on gate poly over active and poly corners over active, and LVS shorted vtune to b2 and b3 to n. Cause: the script placed each switch's gate bar at the device's total width (up to 80 µm) above its origin instead of at the 5 µm finger height. Fix: the bar is placed at the finger height.

Via pairs too close
   Symptom: 127 Via1 spacing errors on the source and drain strips. Cause: the two vias on each strip were 0.03 µm apart instead of 0.22 µm. Fix: vias at 0.22 µm spacing within the 0.7 µm strap.

Via stacks off grid
   Symptom: every via and metal layer of the stacks failed the 5 nm grid check. Cause: stacks were spread evenly along the varactor gate bar at fractional positions. Fix: every placed instance and drawn box is snapped to 5 nm.

Bottom plates too close
   Symptom: M5.f between bits 1 and 2. Cause: with 1.6 µm between the MIM layers, the bottom plates (0.6 µm beyond each MIM) were 0.4 µm apart, under the 0.6 µm that applies to plates over 5 µm wide running side by side for more than 10 µm. Fix: 2.0 µm between MIMs.

Resistor salicide blocks too close
   Symptom: Sal.b between neighbouring resistors. Cause: at a 4.0 µm pitch the blocks were 0.38 µm apart, under 0.42 µm. Fix: 4.2 µm pitch.

Contacts past the ends of a thin gate bar
   Symptom: Cnt.g on the outermost contacts of each switch's gate bar. Cause: the 0.16 µm contact is wider than a 0.13 µm finger, and the bar stopped at the outer fingers' edges. Fix: the poly bar runs 0.1 µm past the outer fingers, and its Metal1 likewise.

Notches where substrate ties meet
   Symptom: M1.b at every joint between two ties. Cause: each tie's Metal1 stops short of its active edge, leaving 0.06 µm notches. Fix: a Metal1 patch over each joint, aligned to the ties' own Metal1.

Capacitor plates reversed on the n side
   Symptom: LVS reported that port n had the four bank capacitors' top plates instead of their bottom plates. Cause: the schematic put the n-side capacitors' top plates on the bank nodes, while the layout mirrors the p side, top plates on the tank node. Fix: the schematic now puts the top plates on p and n, which keeps the bottom plate's capacitance to the substrate off the tank nodes.

Lower varactor row floating
   Symptom: after the varactor was folded into two rows, LVS found 30 extra devices on an unnamed net. Cause: only the upper row's Metal2 strap reached the vtune stack. Fix: a Metal2 link between both rows' straps on the axis.

Tank nodes heavier than the estimate
   Symptom: the first clean extraction put 24.9 fF of wiring on each of p and n, against the 15 fF that the schematic had estimated. Cause: a 60 µm TopMetal1 bus beside the capacitors, eight via stacks and a poly gate bar along a single 30-finger varactor row, 14 fF of it to the substrate. Fix: the top plates are bridged directly, each varactor side is folded into two rows that share one contact per finger line and one via stack, and a short TopMetal1 strip drops onto the bit 3 plate. The extracted figure fell to 17.8 fF a side. About 5 fF of it is the capacitors' own edge coupling and 3.7 fF the varactor gates' coupling to their source and drain strips.

Gate stacks of the unit bank against the switch strips
   Symptom: the first DRC of the bank of equal unit bits found 15 M2.d (Metal2 area) and 30 M1.b errors, one set at each bank cell's gate. Cause: the two-via Metal1-to-Metal3 stack on the gate bar was 0.7 µm tall, so its Metal1 reached 0.16 µm from the ends of the switch's source and drain strips, and its 0.2 × 0.7 µm Metal2 pad held 0.14 µm² against 0.144. Fix: a one-via stack inside the bar's Metal1 and a 0.3 × 0.5 µm Metal2 patch over it.

Plate stacks left behind when the caps moved
   Symptom: with the caps drawn 1 µm further from the axis, LVS left all 30 bank nodes unmatched and the fixed caps off vss. Cause: the Metal2-to-Metal5 stacks stayed at a fixed distance from the axis and no longer landed on the bottom plates. The fixed caps' vss stack had the same fault. Fix: the generator derives the caps' position from the plate stacks, which keep clear of the switch and the gate tracks, and the fixed caps reach their stack on the inner tie column through a Metal5 tab.

Notches between the fixed caps' top plates
   Symptom: two 4 µm fixed caps a side gave TM1.b and MIM.e errors. Cause: a 2 µm TopMetal1 strip joined the top plates, leaving notches against the plates' own TopMetal1. Fix: the joining TopMetal1 spans the plates' full height.

Gate bar against the inner tie column
   Symptom: with a two-finger switch M1.b fired between each gate bar and the inner tie column. Cause: the column was placed from the switch's width alone, while the gate bar's Metal1 reaches out to the outer gate tracks. Fix: the column keeps 0.2 µm beyond whichever reaches further.

Contacts too close where tie columns meet the rows
   Symptom: Cnt.b at the joint of each tie column and the row under the varactors, once the cell height had changed. Cause: ptap1 spreads its contacts over its length, so two abutting ties could bring their contact grids 0.16 µm apart. Fix: the columns stop 0.3 µm short of the rows and are joined by bare diffusion, implant and Metal1.

Varactor and tank benches
-------------------------

Varactor figures missing from the sign-off run
   Symptom: ``signoff run signoff/tank.toml --only spec,goals`` gave "this run measured no figure" for every goal on the varactor bench's figures, and noted that the varactor bench was not run. Cause: signoff runs only the benches that a row of the specification uses, and a goal can name only the run's own figures, which are the rows' results. Fix: four stretch rows with no bound name the varactor bench's figures (``varactor.cmax_cmin_short`` and so on), so the run measures the varactor at every corner, and the goals name those rows (``spec.varactor_*``).

Band of zero width accepted by the overlap rule
   Symptom: a test with a band of zero width between two wide bands got an overlap back instead of an error. Cause: only the wider band of each adjacent pair was checked for width. Fix: every band's width is checked before the pairs are compared.

Extracted tank in the loop
--------------------------

Extracted tank three times slower
   Symptom: the ``model`` bench at tt took 3597 s of CPU on the extracted tank against 1194 s on the schematic. Cause: Magic writes each of the 136 varactor and switch units as its own RF transistor, where the schematic has 14 instances with m. Fix: ``make extracted`` merges parallel units of equal size and equal nodes into one instance with m, summing their junction areas and perimeters (``medra/merge_parallel.py``), and ``signoff/medra.toml`` simulates that netlist. One band of the tuning sweep at tt gave the same five frequencies within 20 ppm in 58 s against 187 s. The tank's own sign-off (``signoff/tank.toml``) keeps Magic's netlist.

Bandwidth at the slow corner halved by the extracted tank
   Symptom: on the extracted tank the model bench at ss gave 0.40 MHz at ratio 29.95, band 10, with the lock point at 0.77 V and 25 MHz/V, against 0.86 MHz on the schematic, and relock grew from 2.16 to 2.86 µs at the same point. Cause: extraction moved every band up by 0.1 to 0.4%, and above 0.6 V the extracted tank tunes by only about 3 MHz per 0.15 V, so the top of the spread was pushed onto the varactor's flat end. Attempt: a model sweep on the extracted parameters at tt, ss and ff over taps at 6/9/12, 5.5/8.5/11.5 and 5/8/11 units, G0 from 165 to 210 and C2 at 1.0, 0.8 and 0.68 of 2.5 pF. Taps at 5, 8 and 11 units bring the highest lock point at ss to 0.61 V, and C2 at 1.7 pF moves the filter's pole to about 5 MHz, which holds the margin at the widest crossover. Fix: both, with G0 kept at 180. The model bench then meets every row at every corner (1.36 to 1.81, 1.22 to 1.88 and 1.51 to 1.72 MHz, 59.5, 55.9 and 62.1°, tt, ss and ff, extracted tank). Up to 16 of the 258 lock points lie at 0.23 V, below the tank's 0.25 V window, where the pump's current is within 0.4% of its value at 0.40 V.

Filter's C2 measured without its loads
   Symptom: the model took C2 from the filter alone (1.71 pF at tt), while the varactors, the pump's amplifier inputs and the precharge switches hang on vctrl too. The admittance at vctrl with all of them attached, the tank's sides at the running oscillator's common mode, gave 1.98 to 2.48 pF at tt and 2.17 to 2.64 pF at ss from 0.85 V down to 0.05 V, most at low control voltage, where the varactor is inverted and the crossover widest. The model on the parameters of the ``model`` bench's runs at tt and ss (extracted tank), with those values for C2, gave a least phase margin of 54.5° and a narrowest bandwidth of 1.340 MHz at tt and 51.6° and 1.202 MHz at ss, against 59.5° and 1.365 MHz and 55.9° and 1.224 MHz with the filter alone. The settling run's fitted oscillator loaded vctrl with nothing, so the loop bench's model agreement could not show it. Cause: the filter bench measures ``lf`` alone. Fix: the model and loop benches measure the filter with its loads (``benches/loop/filter_loads.sp``, C2 read at 10 MHz), the model takes C2 at each lock point's control voltage, the settling run carries the tank on vctrl, and the filter's own C2 went from 1.7 to 1.2 pF. The band hardly matters, since the tank's sides are held (bands 0, 9 and 15 gave the same C2 to 0.1 fF at tt), nor does the pump code (0.4 fF from code 0 to 15), but the common mode does: 30 mV moved C2 by 0.05 pF at 0.40 V.

Spur bench
----------

Static offset not found in the detector and pump
   Symptom: the loop bench put the zero-charge offset of the detector and pump at about 35 ps with the divider early at tt (46 ps early at ss, 25 ps late at ff), far above the 3 ps that the pump's 0.5% current mismatch over a 555 ps reset accounts for. Cause: the loop bench inferred the offset from the sign of the control voltage's change after single corrections. That change is swamped by the pump's own transient while both halves are on (a dip of about 1.1 mV lasting 1 ns at tt) and by the oscillator's ripple on vctrl, so the inferred offset was not the detector's. Measured as net charge over whole modulator cycles, the offset is 4.3 ps with the divider late at tt, 1.0 ps early at ss and 0.7 ps early at ff, and from 19.6 ps early to 24.1 ps late over the ten mismatch samples at typical (spur bench, schematic). With both inputs from one edge through equal kit inverters, up rises 5.3 ps before dn and falls 0.5 ps after it (``pfd_reset`` deck at tt, scratch run), and the pump's switching and mismatch take back the rest. Fix: none in the detector or the pump, since the residue is of the size that the mismatch explains. The spur is measured untrimmed at the zero-charge offset.

Bench over its CPU budget
   Symptom: the first version of the bench took 920 s of CPU at tt. Cause: a reference cycle of the detector, pump, filter, bias, precharge and tank costs about 3 s of CPU whatever the largest step, because the edges set the step, and an oscillator tuning point costs about 20 s. Three search runs of 36 cycles and the whole tuning curve made up most of the time. Fix: 16 cycles after 2 lead cycles, a search that starts 20 ps early at the source, the taps counted directly, and the gain read at two points across the lock point. A corner now takes 355 s at tt, 435 s at ss and 468 s at ff, and a mismatch sample 344 to 493 s, still above the 300 s aimed for. The longer runs are those that needed a third search run (ss and three of the ten samples).

Taps not evenly spaced
   Symptom: the bench stopped at ss with "points must be evenly spaced: [0.319726, 0.479581, 0.639426]". Cause: the ladder's taps differ from even spacing by 10 µV, more than the tuning deck's tolerance. Fix: the counts are taken at evenly spaced points between the outer taps, which the bench checks to lie within 1 mV of each tap.

Gain read beside the lock point
   Symptom: at tt the oscillator's gain read 99.3 MHz/V, against 110.2 MHz/V from two points 50 mV either side of the lock point in the first version of the bench. Cause: the lock frequency lay above the high tap's, and the first guess of the lock point was held 50 mV beyond that tap, so the two points straddled 0.65 V rather than 0.62 V. Fix: the guess extends the end chord, and the lock point is then read between the two points, which gives 112.0 MHz/V at tt.

Spur run at ff past its time-out
   Symptom: in a clean-clone CI run of 6a0ea88 the spur bench at ff stopped with "spur.sp had not finished after 20 minutes" after 805 s of CPU in its first spur run, against 54 to 61 s for each spur run at tt and ss (band 3, code 12, 0.502 V, tank bank of equal unit bits). Cause: the band switches' non-quasi-static states in the tank that loads vctrl, as in "Settling run stalled at slow and cold". The first 5 ns of the same deck, files and parameters took 9.1 s of CPU with the band switches quasi-static, and had not finished after two minutes with the tank as extracted (scratch copies of the CI run's folder). Fix: the spur deck loads vctrl with ``tank_load_quasi_static``, whose complements come from kit inverters. ``signoff sim signoff/medra.toml spur --corner ff --samples 0`` then gave −72.68 dBc in 336 s of CPU (``build/runs/spur_ff``).

Band stepped in the running oscillator
   Symptom: with the oscillator kept running and the band bits stepped between the search's bands at the mid tap (band 8, 4, 6 and 7 at tt, 6 ns each), band 4 still read 1727 ppm above its restarted count 4.1 ns after its step, band 6 594 ppm and band 7 315 ppm, and the later control steps in band 6 read 100 to 250 ppm high. Cause: the bank settles slowly after a bit changes. Its switch nodes are biased through 64 kΩ resistors, which was not isolated further. Fix: every band is counted in a run of its own, since a band near the target must be counted to well under a band step. These were scratch runs on the bench's tt corner file.

Gain from points stepped after a tap's count
   Symptom: with the control stepped to 50 mV either side of the lock guess after the high tap's count (band 6 at tt, 0.8 ns after each step, ten periods), the two points read 3.69039 and 3.71016 GHz, a gain of 197.7 MHz/V against 193.0 MHz/V from two restarts (3.69029 and 3.70959 GHz). A third point back at the lower level read 3.69060 GHz, and the gain with that drift taken out was still 196.6 MHz/V. Cause: the restarted oscillator is still drifting up during its count from 6.5 ns, by more at the upper point, so stepped points read 27 and 154 ppm above the restarts there, as in "Stepped tuning moved the spur bench's pump code" under CI time. Fix: the gain keeps restarts. This was a scratch run on the bench's tt corner file.

Gain from the three taps alone
   Symptom: the slope at the lock guess of the parabola through the three tap counts lay between −1.6% and +4.4% of the gain from the two restarts, over the 13 runs of the spur bench at 4a65510 (``signoff sim`` at tt with ten samples, at ss and at ff, read from their logs). The worst were samples 5 and 8, whose lock points lay beyond the high tap. Cause: the tuning curve bends more than a parabola over the taps' 0.2 V, and beyond the high tap the parabola is extrapolated. Fix: one of the two points is restarted, the one farther from the mid tap, and the other is read on the cubic through it and the three taps. On the same logs that gives −0.27% to +0.36%, and the bench's own runs after the change gave the same range.

Resumed count moved the mid tap's count
   Symptom: a band's full count that resumed the early count's run, or that ran in a deck whose sources were given the band and control in the netlist, read 3.69605 GHz at band 6 and the mid tap at tt, against 3.69604 GHz from ``benches/loop/tuning.sp``. Cause: the time grid differs (3214 against 3217 points to 13 ns in the second case), which moves the count by 1 to 3 ppm, and one count of 32768 is 30 ppm, so a pump code on the edge of its rounding could follow. Fix: the early count is a run of its own that sets its sources with ``alter``, as the tuning deck does, and every full count is a run of the tuning deck itself. These were scratch runs of the decks on the bench's tt corner file.

Settled counts moved the gain
   Symptom: the two gain points of band 6 at tt (0.3736 and 0.4736 V) counted over 6 periods in one run of ``benches/loop/tuning_sweep.sp``, the first from 15 ns and the second 1.3 ns after its step at 17 ns, read 110 and 162 ppm above the restarts' counts and gave 194.9 MHz/V, against 192.96 MHz/V from the restart and the taps. Cause: a restarted oscillator is still drifting up during its count from 6.5 ns, by more at the higher control voltage. The 52 ppm between two points 0.1 V apart would move a chord's count difference by 1.7 counts. Fix: the gain and the taps keep restarts, counted over the same window. This was a scratch run on the bench's tt corner file.

Shorter counts moved a sample's pump code
   Symptom: with every full count over 6 periods from 6.5 ns in a run that stopped at 8.6 ns, in place of the loop bench's 20 periods in 13 ns, sample 10 at tt took code 13 against 14 (commit 048342b, ``signoff sim signoff/medra.toml spur --corner tt --samples 10``). Its mid and high taps counted 32710 and 32863 against 32714 and 32866, so the chord's difference went from 152 to 153 counts and 24 G0 over it from 13.68 to 13.49 of a unit. The other 12 runs kept their codes, and the shorter counts read about 100 ppm low. Cause: a count truncates to whole edges, so a code within about a count of its rounding edge follows any change of the window, as in "Resumed count moved the mid tap's count". Fix: the full counts stay those of the loop bench.

Gain point read beyond the chord
   Symptom: with the chord's two taps in place of three, the point nearer the mid tap read on the parabola through them and the restarted point put the gain of samples 1 and 2 at tt 1.1% above that of the cubic through three taps (206.75 and 203.58 MHz/V). Cause: both lock points lie above the mid tap while the chord runs below it, so the point was read beyond the counted points. Fix: the restart is at the point farther from the middle of the chord, so that the other lies between the chord and the restart. On the counts of the 13 runs of 6513012 (tt, ss, ff and ten samples) the parabola then gives the gain within −0.52% to +0.58% of the cubic's. These figures were computed from the runs' logs.

Check parameter read as a function
   Symptom: the spur deck stopped on its parameter lines with "Expression err: limit}". Cause: ngspice reads ``limit`` as its built-in function in an expression, so no parameter can take that name. Fix: the check's parameters are ``check_time`` and ``charge_limit``.

Resumed run paused again at once
   Symptom: a spur run paused at its check by ``stop when time > ...`` advanced by one step after ``resume`` and paused again. Cause: the condition still held, and ngspice tests it at every step. Fix: the deck deletes it (``delete all``) before it resumes. A run paused and resumed this way at 20 ns gave the waves of one run straight through to 6 nV on vctrl over 30 ns (scratch runs at tt).

Longer spur steps moved the ripple at ss
   Symptom: with the spur deck's largest step at 100 ps in place of 50 ps, the final run at tt took 11% fewer iterations and kept the ripple within 0.04 dB and the charge within 0.1 fC, but at ss the ripple fell from 403.5 to 393.8 µV (−0.21 dB) and the window's charge moved by 2.0 fC, about 1.7 ps of offset. At 150 ps ss moved by −0.25 dB and 4.0 fC. Cause: between edges the filter, the pump's output and the tank's varactors settle at the step limit, and the truncation tolerance, which ngspice holds at trtol 1 for the divider's XSPICE source, does not keep longer steps as accurate. Fix: the step limit stays at 50 ps. These were scratch reruns of the final spur runs of 6513012 at tt and ss with one lead cycle.

Looser tolerances moved the spur
   Symptom: on the final spur run of 6513012 at tt, ``xtrtol`` at 3 took 24% of the iterations off and moved the window's charge by 5.8 fC and the ripple by −0.34 dB, ``xtrtol`` at 7 took 32% off and moved them by 17.7 fC and +0.89 dB, and ``chgtol`` at 0.1 pC took 33% off and moved them by 11.0 fC and −1.16 dB. Gear integration took 24% more iterations and moved the charge by 2.5 fC. Cause: the ripple is read from the slow tails between edges, which the tolerances set. Fix: none. The deck keeps trap integration at its default tolerances.

Window read from the release
   Symptom: with no lead cycle, so that the window opened half a cycle after time zero and held the release, the final run at tt moved the window's charge by 3.7 fC (2.9 ps of offset) and the ripple by +0.11 dB against one lead cycle. One lead cycle in place of two moved them by 0.1 fC and −0.01 dB. Cause: the detector's release and its first edge, which the window then holds, add charge of their own. Fix: one lead cycle, with the moduli taken from the third after reset so that the window keeps its error pattern. These were scratch reruns at tt.

Divider lag read off the spur runs
   Symptom: a short deck of the spur deck's two input paths into the detector, meant to aim the first spur run at the corner, put the divider's lag at 22.5, 42.8 and 12.7 ps at tt, ss and ff, against 22.1, 39.8 and 12.9 ps over the windows of the spur runs, in 3.6 to 5.2 s of wall time on the shared machine, and its single edges scattered by 2 ps. With the pump on the detector's outputs it read 41.4 ps at ss. Cause: not found. The lag at an edge moved with its place in the modulator's pattern and with the step. Fix: none. The search starts from one offset at every corner.

First step short on the pump's current
   Symptom: at ff the first spur run stopped at its check 11.5 ps from the zero-charge offset, and the step on 16 cycles of the pump's static current (1.566 fC/ps) left the next run 1.6 ps short, so the search took three runs. On noisy secants between nearby runs, and with runs stopped at 0.8 ps, sample 2 took five. Cause: the window's charge moves by only 0.80 to 1.06 of the pump's static current a cycle, 0.92 on average over the searches of 6513012. Fix: the first step takes 0.92 of it, and a run goes on past its check wherever its estimate lies within the 1 ps tolerance on that slope.

Replica fault's search out of runs
   Symptom: on a copy with ``tests/faults/cp_replica_bit3_on_out.patch`` the spur bench at tt stopped with "no zero-charge offset within 1 ps after 5 runs" and left ``ref_spur`` unmeasured, where the offset lies 1.36 ns late at the source. Its fourth run, whole at 1360.92 ps, read −3.2 fC, and the fifth stopped at its check at 1363.39 ps with 3.4 fC (commit 397a19c). With the secant taken to the nearest run at least 5 ps away and six runs allowed (048342b) it stopped again: whole runs at 1361.21 and 1360.88 ps read −2.88 and −3.40 fC, and a run at 1362.91 ps between them and the zero stopped at its check with +2.62 fC. Cause: each secant had run from the last run to the one farthest from it, and over the fault's 1.4 ns of offset the charge bends, so the slope to the first run at −25 ps was 1.29 fC/ps where the last 8 ps gave 1.68 fC/ps. The leak also drifts vctrl through the window, so the modulator's period no longer repeats and the estimate at the check read about 2.7 fC above the charge that the two whole runs put there. Fix: the secant runs to the nearest run at least 5 ps away, or to the farthest where none is, six runs are allowed, and once one run has gone past its check every later run is whole. These were runs of the bench on patched copies of the tree.

Length sweep
------------

Sweep at fixed W/L cannot hold 3.70 GHz
   Symptom: with W/L held, the core's oscillator ran at 3.67 GHz at 0.15 µm and 3.10 GHz at 0.20 µm with the whole bank off (band 0, 0.55 V), against 3.74 GHz at 0.13 µm on band 8. Holding the width instead gave 3.65 GHz at 0.20 µm on band 0. These came from trial runs of the core, extracted tank and coil alone at tt, 40 ns each, outside the bench. Cause: the 768 µm PMOS pair's gate area grows as the square of the length at fixed W/L, and the bank can shed only about 0.5 pF a side. Fix: the sweep keeps each pair's gate area and finger width, so that the narrower devices' overlap and junction capacitance falls with length, and a kit MIM capacitor from each tank node to ground pulls every length back to 3.70 GHz.

Trim slow where the tail leaves saturation
   Symptom: the trim of 0.30 µm took all seven runs that it is allowed, and that of 0.25 µm five, against two or three at the shorter lengths. Cause: with the tail's drain near 0.15 V the tail current grows more slowly than the bias reference, so the bias step, which assumes they scale together, falls short each time. Fix: none yet. Both converged, and a secant step on the bias would shorten the trim.

Jitter estimate
---------------

Oscillator deck over its CPU budget
   Symptom: the first oscillator deck, two oscillators each with the first divider cell, its level converter and div2_out behind the buffer, had used 17 min of CPU at tt before its kicks were done. Cause: the stages behind the buffer roughly doubled the devices that every time step solves, and the run had 24 kicks 20 periods apart. Fix: the buffer stays on the tank, the stages behind it are left out, and 20 kicks 12 periods apart are read over the 6 periods before the next kick. The deck then took 258 s of CPU, its 288 frozen noise runs included.

Kick phases bunched by the period of a coarse run
   Symptom: with the period taken from a run at 50 steps a cycle, twelve kicks of a trial run landed 0.094 of a cycle apart rather than 0.083, and the fit refused the gap they left. Cause: trapezoidal integration at 50 steps a cycle runs the oscillator about 0.1% slow against 200 steps, so the kicks drifted across the cycle. Fix: the run that measures the period uses the kicks' own step.

Start-up drift read as a phase step
   Symptom: with one oscillator and its own edges as the reference, the phase lead still curved by about 0.1 mrad per period squared before the first kick at 10 ns, and the ISF's dc term read 0.32. Cause: the oscillator's frequency was still settling, and a line through the window before a kick cannot follow a curve over the 12 periods to the next one. Fix: twin oscillators, one kicked, as the length sweep does. The reference takes the common drift out, and the dc term fell to 0.26.

Divider deck with no operating point
   Symptom: the deck that holds the divider's ten edge stages halfway through their edges stopped with gmin and source stepping failed. Each stage solved alone. Cause: the copy of the whole detector that loaded the output buffer, with its reset loop, could not be solved together with the nine other held stages. Fix: the buffer is loaded by a kit flip-flop's clock input, which is what the detector's div input drives.

Noise tables read for over a minute
   Symptom: the estimate's Python took 83 to 87 s of CPU at tt against 3 s for its modulator parts, nearly all of it in ``read_noise_table`` (about 645 million string comparisons over the oscillator's 32 MB table and the divider's). Cause: each device entry was compared with every other entry of its point to find whether it was a part of one. Fix: each entry's own prefixes that end before an underscore are looked up instead, which gives the same table and takes a few seconds.

Jitter over its limit
   Symptom: the estimate misses the 2.0 ps row at tt (figures in ``doc/jitter.rst``). Cause: the MASH 1-1's quantization alone gives about 2.0 ps through the loop at the lock point of 29.6, where the crossover is 1.55 MHz, and the pump's noise through the 555 ps reset adds about 0.9 ps. Fix: none yet. The attempts and what would close the gap are in ``doc/jitter.rst`` and ``signoff/pending``.

Planted faults
--------------

Detector without its reset delay passes the spur row
   Symptom: with the delay gate left out of the detector's reset path (``tests/faults/pfd_reset_without_delay.patch``), the spur bench at tt (scratch run on a patched copy, schematic blocks and extracted tank) gave −77.1 dBc with 267 µV of ripple, against −75.8 dBc and 309 µV on the committed design, so ``ref_spur`` cannot catch the slip. Cause: without the gate, the flip-flops' own reset-to-output time of about 250 ps (see "Reset delay too short") still holds both pump halves on at each edge, and the run shows slightly less ripple, not more. The row's 34 dB of margin lets only a gross fault through. Fix: none in the design. The slip is not used as a fault.

Leaks on vctrl stop the spur bench
   Symptom: three slips that draw a steady current from vctrl or feed one into it raise the ripple toward the row's limit, but each spur run (scratch runs on patched copies) stopped before it printed a spur. With the tap switch's nmos gated by driveb (``tests/faults/precharge_switch_on_wrong_phase.patch``, about 40 µA), the search at tt ended 27 ps short of zero charge after five runs, with 39.6 mV of ripple (about −34 dBc) and the mean of vctrl 10.3 mV below the lock point, beyond the bench's 10 mV check. With its pmos gated by drive (``tests/faults/precharge_pmos_switch_on.patch``), the search at ss ended 4 ps short, with 18.6 mV of ripple, which the 105 MHz/V of the committed design at ss turns into about −42 dBc. With the replica's up base on out (``tests/faults/cp_replica_base_on_out.patch``, about 20 µA into vctrl and the down half at 39.7 µA), the first secant step moved the divider 2.7 ns early, ahead of the detector's release, and the run lost its first divider edge. Cause: the offset search steps on the pump's mean current and stops after five runs, and a leak that follows vctrl bends the charge against the offset. Fix: none in the bench. Such a run leaves ``ref_spur`` not measured, so the slip cannot pass the sign-off, but a run that stops is no catch. The planted fault is a smaller and steadier leak, bit 3 of the replica's down copy on out (``tests/faults/cp_replica_bit3_on_out.patch``), whose search settles in four runs at tt (−40.15 dBc) and five at ss (−42.44 dBc).

Pump fault no longer caught
   Symptom: in the clean-clone CI run of e87c21b the planted fault ``cp_down_base_half_width`` was not caught. The bandwidth row read 1.343, 1.257 and 1.331 MHz at tt, ss and ff on the patched copy, inside its 1.2 to 2.0 MHz, where it read 1.149 and 1.010 MHz at tt and ss on the design of 6ce3fe2. Cause: the slip lowers the pump's mean current by 15 to 18% at the codes used, and the loop of equal unit bits, G0 = 188 and a 1.0 pF C2 keeps its narrowest lock point at 1.50 MHz, 25% above the row, against 1.7% before. Such a slip breaks no row of the specification any more. Fix: the fault stays in as a listed miss in ``signoff/pending``. The same patch is also run against the pump's own up/down match check (``make check-pump``, fault ``cp_down_base_pump_match``), which reads 65.9% against the plan's 2%. Since the specification asks for a circuit fault that moves a row of the model, the filter resistor drawn at twice its width (``lf_r1_double_width``) was added, which the bandwidth row catches at every corner (0.857 MHz at worst in the CI run of 1da971f).

CI time
-------

Spur bench searched at the nominal mid tap
   Symptom: the spur bench ran its band search with the control at 0.40 V, while the loop bench and the logic search at the measured mid tap (0.4005 V at tt). Cause: the search was called before the taps were measured, so it fell back to the nominal value. Fix: the taps are measured first and the search runs at the mid tap. The search also gives the lock band's count at that tap, so only the outer taps are run again. At tt and ss the band and the pump code did not change. At ff the search at 0.376 V picks band 5, the loop bench's band, and the spur moves from −76.6 to −77.0 dBc with the lock point at 0.367 V.

Spur bench held the tank at its balanced operating point
   Symptom: the spur bench held the tank's sides at 0.758 V at tt, while the tank and varactor benches put the common mode of the running oscillator at 0.817 V. Cause: the spur bench took the common mode from an operating point of the oscillator, where the core is balanced and does not oscillate. Fix: the two gain runs 50 mV either side of the lock point write the tank's waves, and the bench averages their common mode over whole periods with the tank bench's own function (``tank_bench.common_mode``). At tt the common mode is 0.821 V (band 9, lock point 0.503 V), the zero-charge offset moved from +0.36 to +0.07 ps and the spur from −75.81 to −75.95 dBc.

Spur bench counted the taps at the nominal ratio
   Symptom: the spur bench's calibration counts divided the oscillator by 29.6, while the logic, the model and the loop bench count at the spread's centre, 29.6 × (1 − 0.0025). Cause: the ratio was left at the counting function's default. Fix: the counts use the search ratio. At tt both ratios give code 8.

Loop bench's pump code from an interpolated curve
   Symptom: at tt the loop bench calibrates to code 7, while the spur bench, which counts at the taps themselves, gets code 8. In the same bands the loop bench's CI run used code 9 at ss and 8 at ff, and the spur bench gets 8 and 5. Cause: the loop bench reads the taps off its seven-point tuning curve by linear interpolation. At tt that puts the mid tap 0.19 MHz low (3.68545 against 3.68564 GHz), and the gain across the chord falls on the other side of a rounding edge (counts 32511, 32720, 32905 against 32511, 32722, 32905). At ff the low tap (0.235 V) lies below the curve's first point at 0.25 V, where ``np.interp`` holds the end value, so the chord's gain reads low and the code high. Fix: the search runs at the measured mid tap and gives that tap's count, and the outer taps are counted in a run of their own, so no tap is read off the curve. The bench also runs the logic's gain calibration (``rtl/gain_calibration.sv`` under Icarus) on the same counts and stops where the two codes differ. At tt band 6 counts 32633, 32814 and 32980 at the taps, which gives code 8 both ways (``signoff sim signoff/medra.toml loop --corner tt``, extracted tank). At ``ss_cold`` band 7 counts 32551, 32715 and 32860, which gives code 14 both ways (``signoff sim signoff/crossings/medra.toml loop --corner ss_cold``).

Settling run paced by the oscillator's analog copy
   Symptom: the 2.2 µs settling run took 1209 s of CPU at tt, with 55 accepted time points a nanosecond although its largest step is 100 ps. Cause: a dac_bridge turned the fitted 3.7 GHz oscillator into an analog node that only the measurement read, and each of its ramps added time points. Fix: the oscillator stays digital and ngspice writes its edges to ``settling.vcd`` (``eprvcd``), which the bench reads. A 200 ns slice took 79 s against 108 s, and the whole run 888 s at tt. The changed time grid moved ``loop.lock_ppm`` at tt from 17.1 to 21.3 ppm and ``loop.model_error_pct`` from 4.08 to 3.92%. The two runs' 8-cycle means differ by 16 ppm at most, so the lock figure carries a few ppm of numerical scatter.

Looser reltol moved the transistor oscillator
   Symptom: with reltol at 2e-3 the first 24 ns of the complete transistor deck took 324 s of CPU against 392 s at 1e-3, but the oscillator ran 250 ppm slower over 12 to 20 ns, the divider edges moved by 3 to 5 ps and vctrl by up to 0.9 mV. Cause: trapezoidal integration's phase error on the tank grows with the tolerance. Fix: reltol stays at 1e-3 in every deck.

Stepped tuning moved the spur bench's pump code
   Symptom: counting band 9 at the three taps in one run with the control stepped between them, as the model bench's sweep deck does, gave 3.66163, 3.68623 and 3.70731 GHz at tt, against 3.66190, 3.68564 and 3.70628 GHz from a restart at each tap, and the calibration gave code 7 in place of 8. Cause: the oscillator still drifts up after the restart's count from 6.5 ns. One restart at the mid tap counted 3.68564 GHz there, 3.68630 GHz from 14 ns and 3.68651 GHz from 30 ns, and a stepped point is counted later in its run. At tt the counts (32511, 32722, 32905) leave the chord's gain 0.8 of a count from the code's rounding edge, so a shift of a few tens of ppm moves the code. These were hand runs of the tuning decks in the spur bench's tt folder (schematic blocks, extracted tank). Fix: the spur bench keeps a restart for every point, and its time is cut by running independent decks two at a time.

Short first spur run misses the zero-charge offset
   Symptom: a first spur run over 4 or 8 cycles in place of 16, meant to aim the 16-cycle runs, put the zero-charge offset 6.6 and 4.2 ps from the one that the 16-cycle search finds at tt (hand runs of the spur deck in the bench's tt folder). Cause: the pump's net charge is not linear in the phase error, because both halves are on for the reset width and their currents differ, so the offset depends on the modulator's error pattern over the window. Fix: none. Every run of the offset search covers the 16 cycles.

Interpolated band search left the logic's path
   Symptom: a band search that aimed its probes by the bank's step, to count two or three bands in place of the logic's four, picked band 13 on a test bank where band 12 counts below a target midway between bands 13 and 14, while the logic's search picks 12 there (``tests/test_spur.py``). Cause: the logic's answer depends on every band on its binary path, and the shortcut skipped band 12. A check that the counted bands fall with the code cannot see a band that was never counted. Fix: the spur bench runs the loop bench's own search, one band a run.

Transistor deck on the critical path of CI
   Symptom: CI took 47 min on its 8 cores against a limit of 45, and the loop bench's transistor run was the longest single run in it. At tt on the tank of equal unit bits it took 944 s of CPU, with 11081 accepted and 2444 rejected time points in its first 24 ns, 2.2 ps a step against the 5.4 ps allowed. Cause: the truncation error of the gates' small internal charges, which chgtol bounds at 0.01 fC by default, set the step at every edge. Fix: chgtol at 0.1 fC in ``benches/loop/transistors.sp``. Over the first 24 ns at tt the oscillator, divider and core clock edges moved by 0.4 ps at most, the oscillator's mean frequency by 2.2 ppm, vctrl's 1 ns mean by 0.1 mV and the supply current by 0.03 µA in 6.9 mA, in 202 s of CPU against 258 s (the two slices run side by side). The whole bench at tt then gave the same figures to four digits, ``loop.power_mw`` 8.9521 against 8.9519 mW and the transistor run's first phase error 0.4700 against 0.4696 ns, every other figure equal. Its transistor run took 735 s of CPU against 944 s and the bench 1801 s against 2141 s. trtol at 10 changed nothing, and abstol at 0.1 nA with vntol at 10 µV saved no more than the scatter between runs (5%). The settling deck keeps the default, because chgtol at 0.1 fC there moved its 8-cycle means by 15 to 34 ppm over the first 300 ns, though it halved the CPU. Open: the transistor and settling runs now take about as long as each other (735 and 711 s at tt), after about 138 s of characterisation on three workers, as the decks' own times in that run add up (two search rounds of three bands, nine tuning points at about 19.5 s each, then 38.5 s for the first edge). The run itself kept to two ngspice processes. The characterisation needs three points on one worker whatever the split, so it cannot be made shorter this way.

CI over its time limit
   Symptom: the clean-clone CI run of e87c21b passed in 71 min 40 s on 8 cores, against 45 minutes. Cause: signoff starts the benches in the order of the locked rows, and the model bench at tt, whose jitter estimate alone took 1158 s of CPU, ran 38.7 minutes, so the spec group took 43 minutes. The faults group runs after it, and the pump fault's rerun of the model bench at tt repeats the estimate, which no row of that fault needs, so the group took another 28 minutes. Fix: the decks that run the oscillator with the extracted tank use KLU, which took a third to three quarters of their CPU off with the same figures (``doc/benches.rst``, Bench time), and the model bench runs its jitter estimate beside its standby power. A CI run of 190d6a1 then passed in 44 min 39 s, and its faults group took 978 s because signoff gave each of the five faults one of the 8 cores, so the pump fault's rerun of the model bench at ff waited for tt. With one and a half times the machine's cores each of the six faults gets two, and the clean-clone CI run of 1da971f passed in 40 min 51 s. Open: the loop bench, whose transistor run at ff takes 15 minutes, starts only after the model and spur runs that come before it in signoff's order, 8 minutes in, so the spec group takes 27.6 minutes against the 30 aimed at for the whole run. A repeat on b09c7e8, with the same benches, took 47 min 06 s, every bench using about a tenth more CPU for the same runs, so the margin under 45 minutes is not held. The CI run of 4a75cb7, with the same benches but for a few seconds more in the jitter estimate, took 54 min 47 s and 20,493 s of CPU, its loop starting 9.3 to 10.3 minutes in.

Every spec run at once
   Symptom: with the medra run given 21 cores, so that all 21 runs of the spec group started together and each fault had three, and with the model, spur and flow benches at nice 10 so that the loop kept its cores, the clean-clone CI run of 3d01fd7 took 56 min 32 s and 21,940 s of user CPU time, against 40 min 51 s and 15,623 s for 1da971f on the same benches. Its spec group took 2059 s and its faults group 1285 s. Cause: about 40 ngspice processes shared the 8 cores, and each took far more CPU for the same run than with fewer beside it (a spur run 250 to 302 s against 170 s alone and 163 to 229 s in the CI run of 1da971f, the loop at ff 2362 s against 1627 s, the model's measurement at tt 790 s against 498 s alone). The loop started at once and its run at ff still took 28 minutes. At nice 10 the model bench at tt got about a tenth of a core each for its three runs, so its measurement ended after 28 minutes and its jitter estimate after that, and in the faults group all six reruns of the model shared the machine with the same result. Fix: none that shortens CI. The schedule went back to one and a half times the machine's cores with every bench at normal priority (commit f559840). The spec group's CPU time, not the loop's late start, sets CI's length on this machine.

Every spec run at once, again
   Symptom: with the cheaper spur, model, jitter, pump check and flow, the medra run was given 20 cores, so that the model, jitter, 13 spur and three loop runs started together, with every bench but the loop at nice 10 and the tank's run at nice 10. The clean-clone CI run of 5b1012f took 43 min 10 s and 18,568 s of user CPU time, with the spec group in 1676 s and the faults group in 838 s. Cause: the loop's long runs kept their cores and the loop at ff ended 19 minutes in, but about 30 niced processes shared the two cores left, and each took far more CPU than alone, as in the run of 3d01fd7. A spur run took 210 to 301 s against 160 to 180 s alone, the model 574 to 775 s against 564 to 644 s, and in the faults group, at three cores a fault, a spur run 288 to 441 s and a model run 644 to 901 s. The jitter bench, niced and serial, ended last, 2 minutes after the model runs. A clean-clone CI run of e00a560 with the schedule back at one and a half times the cores and every bench at normal priority was slower: its spec group took 2592 s, because the loop started about 14 minutes in, after the model and spur runs, and those took as much CPU as niced (a spur run 247 to 354 s, a model run 672 to 922 s). Fix: every spec run starts at once with every bench but the loop niced, as in 5b1012f. The spec group's CPU time sets CI's length on this machine, so CI stayed over 30 minutes until the loop, model and spur benches took less CPU; with those cuts the clean-clone CI run of 8e0ea9c took 29 min 36 s and 13,196 s, and its repeat on 5946504 32 min 38 s and 14,579 s, so CI still sits at its limit (``doc/benches.rst``, CI run; ``ci_time`` in ``signoff/pending``).

XSPICE devices held the long runs at trtol 1
   Symptom: trtol in the transistor deck's ``.options`` changed nothing. At 14, its first 24 ns at tt took 32195 iterations for 9353 accepted and 1126 rejected time points, the same counts as at the default, with a median step of 2.2 ps against the 5.4 ps allowed (an earlier trial at 10 had also changed nothing). Cause: ngspice lowers trtol to 1 in any circuit with an XSPICE device and says so in the run's log ("Reducing trtol to 1 for xspice 'A' devices"). The modulator's bridges in the transistor deck and the fitted oscillator and divider in the settling deck are such devices, so both ran with seven times the truncation accuracy of the tuning and first-edge decks. Fix: the transistor deck set ``xtrtol`` to 3, which took 23% of the iterations and 16% of the CPU off the same 24 ns slice (24914 against 32195 iterations, 181 against 215 s with the two slices side by side) and kept every row's figure to four digits over the whole run (``loop.power_mw`` 8.9572 against 8.9568 mW, 0 count errors in 9 cycles, 0 sign errors). At 7, the ngspice default, the transistor run took 580 s of CPU against 773 s in a run of the whole bench and 60% of its steps reached the 5.4 ps limit, but the power moved to 8.9583 mW and the oscillator ran about 500 ppm slower than at trtol 1 (``transistor_ppm`` 2078 against 2581), the trapezoidal rule's phase error at the longer step. The change was withdrawn after the CI run of 5b1012f (Sign check near its threshold), so both decks ran at trtol 1 again until the sign check read the net charge. The transistor deck now sets ``xtrtol`` to 100, where its 5.4 ps step limit sets nearly every step. The settling deck had kept trtol 1, because at 7 its lock error at tt moved from 23.659 to 26.826 ppm, although it took 296 s of CPU against 512 s. Apart from that bench run, these were scratch reruns of the decks in the run folders of ``signoff sim signoff/medra.toml loop --corner tt`` at 4a65510, with blocks on the schematic and the tank extracted.

Lock figure moved by a bit
   Symptom: at ff the cut-down loop bench (e793328) gave a lock error of 20.781 ppm against 21.794 ppm on 4a65510, with the same model error (4.557%), phase error and fitted-oscillator points, and the same settling deck. Cause: the two settling runs were equal to the last bit for their first 44612 time points, then one time point came one unit in the last place apart (1.43596833457284 against 1.4359683345728401 µs), and the difference grew to 1 ppm in the last window. ngspice's number parser can read 0.35 and 3.500000000000000e-01 one bit apart. The old deck's ``.model`` line took the curve's points through parameter expansion, which writes them in the second form, while e793328 wrote them into ``oscillator.sp`` in the first. Scratch reruns of the settling deck in that run folder gave 20.781 ppm on seven points as well as five in the short form, and also with the old ``divider.vvp``, while the old deck rerun gave 21.794 ppm again and five points through parameter expansion gave 21.794 ppm. Fix: the bench writes the points as parameter expansion does (609ea9d). The settling deck with that file then gave 21.794 ppm at ff and 23.659 ppm at tt, on the same 68393 and 66120 time points as the old deck on seven points. Such a bit moves the lock figure by about 1 ppm.

Sign check near its threshold
   Symptom: the transistor run at tt with ``xtrtol`` at 2 judged one of 11 corrections as the wrong sign: a divider edge 62 ps late read −0.28 mV on vctrl. The same run at trtol 1 judged 10 corrections, the nearest to the threshold 67 ps late at +0.29 mV, at 3 the tenth correction was 76 ps late at +0.21 mV, and at 7 it was 91 ps late at +0.74 mV. Cause: the detector's static offset (about 35 ps late at tt) leaves a correction just above the 60 ps threshold with a net charge close to zero, and a change of integration tolerance moves the divider's edges by a few picoseconds. Fix: none. The threshold and the sign rule stay, and a correction this close to the threshold can fail the check on a numerical change alone (design review Q7 asks that each correction be judged by the pump's net charge). In the clean-clone CI run of 5b1012f the transistor run at ss, at ``xtrtol`` 3, judged a divider edge 61.0 ps late as a fall of 0.54 mV, one wrong sign in 11 corrections, and the loop bench failed there (the other ten corrections, 71.5 to 471.4 ps, read +1.1 to +18.0 mV). Fix: the transistor deck went back to ngspice's own trtol of 1, which every earlier CI run had passed at ss, at the cost of the 16% of the run's CPU that ``xtrtol`` 3 saved. Later fix: each correction is judged by the net charge that entered the filter over its reference cycle (C1 times the change of ``vc1`` plus C2 with its loads times the change of vctrl, each averaged over whole oscillator periods), which the filter's own redistribution leaves unchanged, and the deck runs at ``xtrtol`` 100. In scratch reruns of the deck at ss the vctrl reading would have failed again: a divider edge 69.6 ps late read −0.26 mV at ``xtrtol`` 7, and one 76.1 ps late −0.04 mV at 30 and 100, while their net charges were +5.7 and +6.1 fC. No judged correction carried less than 5.4 fC at tt, ss or ff at ``xtrtol`` 7 to 100, nor at tt at trtol 1 (``doc/benches.rst``, Bench time). The net charges also show that the static offset was not the cause: the correction 67 ps late at tt and trtol 1, which read +0.29 mV, carried 8.4 fC, so the readings near zero came from the charge that R1 moved between C1 and C2 while vctrl was read.

Oscillator still rising after start-up at slow and cold
   Symptom: the loop bench's transistor run at ``ss_cold`` (band 7, code 14, started at 0.434 V) ran 0.22% fast in its first reference cycle and 1.18% fast in its last, while the loop pulled vctrl down from 0.466 to 0.408 V. At tt it stayed 0.23 to 0.26% fast from the second cycle on. The oscillator alone shows it. With vctrl held at 0.434 V through 10 Ω (``benches/loop/tuning.sp`` run to 95 ns in a scratch folder with the bench's ``ss_cold`` corner file) it gave 3.7065 GHz at 6.5 ns, 3.7103 GHz at 16 ns and 3.7382 GHz at 88 ns, still rising by about 110 ppm a nanosecond. The same run at tt (band 6, 0.456 V) rose by 100 ppm up to 16 ns and then held. Run on to 600 ns (the same deck with KLU and the ``ss_cold`` corner file of ``make crossings``, band 7, 0.434 V) the oscillator settles only after about 400 ns, at 3.7659 GHz, 1.58% above its 3.7073 GHz at 6.5 ns, passing 3.7393 GHz at 88 ns, 3.7549 at 150 ns and 3.7639 at 250 ns. So at ``ss_cold`` the counts from 6.5 ns read the band about 1% low, and the band, the pump code and the fitted oscillator of the settling run come from a frequency that the running oscillator leaves within 100 ns. Cause: the tail gate recovers from start-up through the core's enable pass switch (``xpass`` in ``spice/vco_core.sp``, 8 µm, gate on en). Its source sits near 0.64 V under a 1.14 V gate, so on slow transistors at −40 °C it is in weak inversion. In an operating-point run at ``ss_cold`` 100 nA into the tail gate lifted it 4.8 mV above the mirror diode (about 45 kΩ), against 0.8 kΩ at tt. Once the core oscillates its tail rises from 34 mV to about 0.2 V, which couples about 40 mV into the tail gate, and that charge drains through the switch over more than 100 ns. Meanwhile the tail current falls from 2.75 to 1.99 mA and the swing from 1.81 to 1.51 V peak to peak, and the frequency follows. With the tail gate held by a source in a diagnostic copy the frequency moved 23 ppm from 6.5 to 145 ns, and vtune, the bank's switch nodes and the divider's bias were ruled out in the same runs (scratch decks of ``benches/vco_tuning.sp`` and ``benches/loop/tuning.sp`` at ``ss_cold`` and tt, band 7, 0.434 V, extracted tank). Removing the switch and tying the tail gate to the mirror diode, with the off device kept, left 129 to 144 ppm of drift after 6.5 ns at ``ss_cold`` and 69 to 73 ppm at tt, and moved the settled frequency by +0.15% at ``ss_cold`` and +100 to +220 ppm at tt (scratch runs only). The chip's search and calibration count from 8.2 µs after en, so the logic's codes are not affected, but the loop bench's counts from 6.5 ns are, and the wake's loop release comes 64 ns after en, while the oscillator at ``ss_cold`` is still drifting by about 0.8% (scratch wake run). Fix: none in the design yet, because the tail's gate network is rebuilt with the filter on the tail (design review, D3 and P2), which must also settle at wake. Open: listed as ``startup_drift_slow_cold``.

Settling run stalled at slow and cold
   Symptom: at ``ss_cold`` the loop bench's settling run had used 35 min of CPU without finishing, against 711 s for the whole 2.2 µs at tt. Its first nanosecond alone took 42 s of CPU for 7444 accepted and 1500 rejected time points, a median step of 0.13 ps, where the tt run takes about 42 time points a nanosecond. No node moved by more than 40 µV in that nanosecond (scratch run of the bench's deck, files and parameters, every vector saved). Cause: the non-quasi-static states of bit 2's on switches in the tank that loads vctrl (X12, X21, X52 and X107 of the extracted tank, RF model, source and drain near 0 V). They sit near −22.39 and wander by about 1 mV, and the gear integration's truncation error on them sets the step. With the tank's 17 RF instances set to ``rfmode=0`` in a scratch copy of the netlist, the same first nanosecond took 1.8 s of CPU for 29 time points. Fix: the settling deck loads vctrl with ``tank_load_quasi_static`` (``medra/characterise.py``), a copy of the extracted tank whose 15 band switches, the kit nmos gated by a band bit, use ``rfmode=0``. The two varactors keep the RF model, and ``benches/loop/filter_loads.sp`` still measures C2 on the tank as extracted. At tt the settling deck, rerun on the same corner file and parameters (band 6, code 9) with the tank as extracted, gave a lock error of 23.049 ppm against 23.033 ppm with the copy. Its 8-cycle means were at most 28 kHz apart, 0.46% of the 6.25 MHz step, and vctrl at most 0.52 mV apart. The copy took 548 s of CPU for 66181 time points against 846 s for 91527 (``build/loop_tt`` and a scratch rerun of its settling folder, blocks on the schematic, tank extracted). The whole bench at tt then gave 23.033 ppm, a model error of 3.314%, an output ratio of 1.99999, band 6 and pump code 9 in 1767 s of CPU. The earlier 24.781 ppm, 3.172% and code 8 came from a run before C2 went to 1.0 pF and before the pump code followed the logic's calibration, so they do not compare with these. At ``ss_cold`` the settling run now finishes its 2.2 µs in 614 s of CPU, and the whole bench gave band 7, pump code 15 from the counts and from the logic (32551, 32715 and 32860 at the taps), a lock error of 34.661 ppm, an output ratio of 2.00031 and a model error of 3.937% in 2293 s of CPU (``build/loop_ss_cold``, blocks on the schematic, tank extracted). Its transistor run was the longest at 1210 s.

Crossings
---------

No operating point at slow and cold
   Symptom: at ss, 1.14 V and −40 °C the ``pfd`` bench and the model bench's ``first_edge`` deck stopped before their transients with "Transient op failed, timestep too small", every node at NaN after gmin and source stepping. Cause: the default sparse solver, not the circuit. Each of the ``pfd`` bench's eight slots finds its operating point when simulated alone, while the whole deck fails the same way at −35 °C and converges at 27 and 125 °C with the slow models. Fix: both decks use KLU, which finds the operating point at ss and −40 °C. With ``rshunt=1e12`` the sparse solver converged too and gave the same pulse widths to four digits, but the shunt would add leakage to the standby figures of other benches, so it was not kept. At tt the ``first_edge`` deck gives the same first edge and divider delays 4 fs apart with either solver, in 120 s of CPU with KLU against 145 s (scratch runs with the model bench's deck and netlist).

Bandwidth at slow and cold
   Symptom: at ss, 1.14 V and −40 °C the model on the measured blocks and the extracted tank gave a narrowest bandwidth of 0.44 MHz (ratio 29.65, band 10, code 14), a predicted error after settling of 134 ppm, and a least band overlap of 0.22. Cause: the cold varactor's curve sits lower in the window, so it tunes 92 to 161 MHz/V about the mid tap but only 53 MHz/V from 0.55 to 0.70 V and 20 MHz/V above. The band search picks the band nearest its target at the mid tap, and with band steps of 29 to 42 MHz and the 18.5 MHz spread the top of the spread lands at 0.73 V, at 27 MHz/V. The overlap is least where the bank's bit 2 step is largest. Fix: the bank of equal unit bits, the 38-unit varactor and taps that follow its transition (``doc/tuning.rst``). The ``model_crossing`` bench at ``ss_cold`` then gives 1.40 to 1.68 MHz, 58.1° and a least overlap of 0.386, with lock points from 0.144 to 0.425 V at 149 MHz/V or more (``build/runs/model_crossing_ss_cold``).

Bank too high with slow transistors and best-case passives
   Symptom: at ss, 1.14 V and 125 °C with bcs passives the bands bench found band 15 spanning only 3.599 to 3.652 GHz over the window, so the spread's bottom at ratio 28.8 (3.582 GHz) locks at 0.135 V on the curve's straight extension. Cause: slow transistors raise the frequency at a given control voltage, through the varactor's threshold and the tank common mode (band 7 at 0.55 V runs at 3.83 GHz at ``ss_cold`` and 3.62 GHz at ``ff_wcs``), and best-case MIM capacitors raise it further (the lowest frequency is 3.538 GHz at ss with wcs passives). The bank was centred on the typical corner and keeps 316 MHz above 3.76 GHz at this crossing. Fix: the bank of equal unit bits spans 12 to 15%, and its bottom at this crossing is 3.530 GHz, 1.45% below 3.582 GHz, with lock points from 0.245 to 0.490 V about a mid tap of 0.370 V (``bands`` bench, ``build/runs/bands_ss_bcs``).

Tuning over the crossings
-------------------------

Bank step short of its capacitors
   Symptom: with 126 kΩ rppd bias resistors on every bank node and a 6.3 µm unit capacitor, the band step came out 0.55% at typical (bands 7 and 8 at 0.40 V, scratch transient of the oscillator), against the 0.75% aimed for. Cause: each resistor is 245 µm of rppd, and its substrate capacitance, about 10 fF a resistor on the bank node, lies in series with the unit capacitor when the bit is off, so it raises the off capacitance and shrinks the step. With ideal resistors in their place the tank's differential capacitance at 0.40 V fell from 331.8 to 233.5 fF at band 0 and the step rose from 26.4 to 33.0 fF (7.2 µm unit, small-signal runs of the tank alone at typical, scratch decks). Fix: 64 kΩ resistors, which halve that capacitance for 19 µA an off copy, and a 6.9 µm unit, with no fixed capacitance on the tank.

Replica taps moving further than the transition
   Symptom: with the ladder standing directly on the replica's follower, the mid tap ran from 0.278 V at ``ss_cold`` to 0.619 V at ``ff_hot``, while the varactor's C–V midpoint moves from 0.245 to 0.512 V (``bands`` bench), so the taps moved 1.28 times as far and the lock points at ``ff_hot`` would have left the pump's window (0.19 to 0.66 V there). Cause: the replica pmos at dc follows the process more than the running core's common mode does. From ``ss_cold`` to ``ff_hot`` its source-gate voltage falls from 0.56 to 0.31 V, while the oscillator's supply less its common mode falls only from 0.45 to 0.33 V. These figures come from operating points of the bias, precharge and filter at every corner and from scratch transients of the oscillator (bands 0, 7, 8, 15, five control voltages). Fix: the ladder's foot is tied to the follower through one ladder unit and to vss through four, so the mid tap moves 0.69 times as far as the transition (0.286 to 0.471 V). The temperature part of the movement, which the replica follows well, is thereby also cut, which leaves the mid tap 0.04 V above the midpoint at ``ss_cold``, where the pump's window reaches down to about 0.11 V, and 0.04 V below it at ``ff_hot``.

No operating point for the detector's reset deck at slow and cold
   Symptom: the model bench stopped at ``ss_cold`` in ``benches/loop/pfd_reset.sp`` with "Transient op failed, timestep too small", trouble with node ``en``. Cause: the default sparse solver, as in "No operating point at slow and cold" above. The same deck found its operating point there with the pump before its unit was cut to 3.33 µA, and with the new pump under KLU. Fix: the deck uses KLU, as the ``pfd`` bench and the ``first_edge`` deck do. The reset width at ``ss_cold`` reads 741.4 ps with KLU and the new pump and 741.4 ps with the sparse solver and the old one (the model run's deck rerun by hand in a scratch folder).

Tuning bench unsettled at typical
   Symptom: ``make tuning`` refused the ``vco_tuning`` run at typical, because the count at band 8 and 0.55 V from 6.5 ns (3.67173 GHz) lay 3.1·10⁻⁴ above the count from 25 ns, beyond the 3·10⁻⁴ that the bench allows. Cause: the control's source. The starting oscillator displaces charge from the 38-unit varactor onto vtune, which the bench fed through 10 kΩ into the filter. The control then stood 13 mV high at 6.5 ns and sagged to 2 mV high by 35 ns, and the frequency with it (scratch transient of the oscillator with the same source, control saved). With the control held by a source alone the count rose by 2.0·10⁻⁴ from 6.5 to 25 ns, within the allowance. Fix: the bench drives vtune through 10 Ω, as the loop decks' tuning sweep does.

Bank resistors shorted to vss in the layout
   Symptom: ``make extracted`` stopped with the ports vss and b0b to b3b shorted, after the layout's constants were set to the schematic's 64 kΩ resistors (l 15 µm, b 7). Cause: with an odd bend count the rppd PCell has an even number of stripes, so both heads lie at the same end of the row, and the Metal1 strap that joins the lower resistor's outer head to the vss column also covered its inner head, which is the bank node. Every bank node and every complement track then sat on vss. Fix: seven stripes of 17.3 µm (b 6), which keep the resistance near 64 kΩ and put the heads at opposite ends, as the layout script assumes.

Bands overlap by less than half a band at slow and cold
   Symptom: at ``ss_cold`` the least overlap of adjacent bands is 0.384 of a band (bands 1 and 2, ``bands`` bench, ``build/runs/bands_ss_cold``, extracted tank), against the half band aimed for. The row's 0.333 is met, and every other corner and crossing has 0.53 or more. Cause: the cold varactor's transition lies low (C–V midpoint 0.244 V), so the window of 0.25 to 0.85 V holds only its upper half and each band spans 53 to 63 MHz, while the step at the heavier worst-case capacitors and 3.9 GHz is 27 to 38 MHz. Attempts, each from scratch transients of the tuning sweep on the extracted tank's netlist with the sizes edited: with 46 units and the 6.9 µm unit, the overlap rose to about 0.49 and the bank's top at ``ff_hot`` fell to 3.7986 GHz, 1.03% above 3.76 GHz. With 46 units and a 6.8 µm unit it rose to about 0.505, with the top at ``ff_hot`` at 3.7998 GHz and the bottom at ``ss_bcs`` at 3.521 GHz. That varactor raises the gain by about 21%, so with G0 at 180 the codes at ``ss`` would fall from 5 to 8 to about 1 to 4, below the floor of 2. Fix: the 57-unit varactor with the 6.9 µm unit and a 1.146 nH coil, with G0 raised to 277 and the pump unit cut to 2.22 µA together, so that the codes stay within 6 to 14 (the change of "Held codes leave the steep part at one supply", below). The least overlap at ``ss_cold`` is then 0.590 (``bands`` bench, ``build/runs/bands_ss_cold``).

Drifted lock point just beyond the mid tap's reach
   Symptom: a chip searched at ``ss`` and locked at ``ss_high_cold`` (``python3 -m medra.drift`` on the two ``bands`` runs) puts its highest lock point at 0.5556 V, 0.2004 V above that corner's mid tap, 0.4 mV beyond the 0.20 V allowed. The gain there is 133 MHz/V and the pump stays within 0.18% of its mid-tap currents. The model on the two corners' model bench parameters, with the band and code frozen from ``ss`` (``python3 -m medra.drift --model``, ``build/runs/drift_model_ss.log``), gives a narrowest bandwidth of 1.167 MHz at that point, 0.033 MHz under the row's 1.2 MHz, with a phase margin of 56.2° and relock within 2.25 µs. The other direction gives 1.34 to 1.73 MHz and 55.6°. Cause: the cold chip's curves move up by 0.10 to 0.14% at the mid tap, and its mid tap moves down by 28 mV, so the band picked near its top at ``ss`` locks high at ``ss_high_cold``. Fix: the wider varactor of "Held codes leave the steep part at one supply", below, which shortens the move.

Cancellation DAC
----------------

Sink side 21% strong
   Symptom: in the first ``qnc_dac`` run at typical the sink half delivered 21% more charge per LSB than the pump's down current gives (27% at code 0, 17% at code 15), while the source half was within 5%. Cause: the sink units work with their drains at out less the switch, about 0.52 V, and the sink line's diode at its own gate voltage, 0.28 V. At about 0.3 µA a finger the nmos drain conductance lifts the units by 16% for that difference (operating point at code 8, scratch copy of the run's deck). The pump servoes its own down line for the same reason. Fix: the sink line is servoed as the pump's is, by a copy of the pump's match amplifier that holds a replica of the units with its drain at out. The sink half then came within 1.6 to 4.5% of the down current at typical.

Gain spread over mismatch samples
   Symptom: the DAC meets the plan's 7% at every corner (worst +5.9% at ss, code 0), but its ten mismatch samples at typical spread from −9.3 to +13.5%, and only four hold 7% (the two ``signoff sim`` commands of ``make qnc-dac`` on commit d4c67e6, schematic, and the same figures from ``make qnc-dac`` on e98e6c4). Every sample moves both signs and all three codes together. Cause: the pump and the DAC each take their current from the bias cell through separate mirror chains, and both chains drift. Over the samples the pump's up current at code 8 ranged from 73.5 to 85.4 µA, and the DAC's full-scale charge from 41.5 to 45.9 fC. The DAC's share came mainly from its reference diode and code copy, 12 and 8 µm² of nmos at about 0.4 µA a finger. Attempt: the reference diode and the code copy four times larger at a quarter of the current density (commit 677c648, the same two commands). The DAC's full-scale charge then spread from 42.1 to 45.8 fC and the samples from −7.6 to +13.2%, while the error at the corners rose by about one point to +7.5% at ss, code 0, so the first sizes were kept. Fix: none yet. The pump's share cannot be followed through the DAC's ports, since the DAC sees only the bias current. The DAC needs its current from the pump's own lines, for example a scaled copy output of the pump that feeds the DAC's ibias.

Drift at one supply
-------------------

Breakpoint written twice
   Symptom: the settled sweep's output held two points at the same time where the control's piecewise-linear source has a breakpoint, so its time vector did not rise strictly, as the interpolation of the count windows' means needs. Cause: ngspice writes a breakpoint's time twice. Fix: of two points at the same time the later one stands (``read_points`` in ``medra/drift_bench.py``).

Settled cold curve falling past its peak
   Symptom: at ss, 1.14 V and −40 °C the settled sweep gave bands whose frequency falls by up to 300 ppm above about 0.7 V, and the loop model needs a rising curve. Cause: the flat top of the cold varactor's curve, whose transition lies low in the window (C–V midpoint 0.248 V at ``ss_cold``); what turns the curve down there was not isolated. Fix: the points past a band's peak are held just above the peak, where the loop has no gain, and the bench prints how many were held (``points_held_at_peak_125c`` and ``points_held_at_peak_m40c``).

Held codes leave the steep part at one supply
   Symptom: on the 38-unit varactor, a chip searched and calibrated with slow transistors at 1.14 V and −40 °C and run at 125 °C at the same supply, with its band and pump code held, gave a narrowest bandwidth of 1.198 MHz (band 8, code 10, 0.619 V, 128 MHz/V), under the row's 1.2 MHz; searched at 125 °C and run at −40 °C, 199 of its 258 lock points lay below 0.25 V, down to 0.064 V (``drift`` bench, ``build/runs/drift_today``, extracted tank). Cause: at one supply the bands move by more than a band step between the ends of the temperature range, and a band step with the 0.5% spread took most of the 38-unit varactor's steep part, so a held band's lock points reached its flat ends. The tuning plan had been sized on the drift with the supply moving the other way (1.14 V hot against 1.26 V cold), where the supply cancels most of the shift. Fix: 57 varactor units a side, so that a band step and the spread take a narrower part of the steep curve, the coil at 1.146 nH to keep the range, and the pump unit cut to 2.22 µA with G0 raised to 277, so that the higher gain keeps the bandwidth and the codes. The same bench then gives 1.41 to 1.70 MHz and 56.2° from 125 to −40 °C and 1.48 to 1.69 MHz and 56.4° the other way, with relock within 2.62 µs (``make crossings``, ``build/crossings/ss/drift``, ``doc/tuning.rst``, Drift).
