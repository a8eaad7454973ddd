Design review
=============

The architecture was reviewed against the requirements before circuit work began, by working concrete cases through it at the worst corner. Each finding below is stated as its failing case, with the change made and the test or run that covers it. A finding whose cover is not built yet is marked as open, and the same item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain binary band search ends on the last code above target, so lock can sit a whole band step (about 0.27 V) below mid. The 0.5% down-spread then pulls the bottom of the profile to about 0.13 V, outside the 0.25 to 0.85 V window, and the spread depth collapses.
     - serious
     - Search against the centre of the spread, N·(1 − depth/2), then count the neighbouring band and keep the nearer one, so the lock point stays within mid ± 0.26 V for Kvco ≥ 100 MHz/V.
     - The loop bench uses the same nearest-band rule (``medra/loop.py``, ``search_band``) to preset its band. Open: model rows for lock points and spread at every corner and ratio, and the cocotb nearest-band case.
   * - R2
     - Counting divider edges in the reference domain: the 125 MHz reference sampling a 117 to 133 MHz divider output sees only the beat, so search, calibration and lock detection cannot tell fast from slow.
     - serious
     - Count in the divider domain. The reference domain opens the window through a synchroniser and reads the count back through a synchronised done flag.
     - Open: cocotb search with the oscillator at both ends of the bank.
   * - R3
     - Spread at a ratio just above an integer (30.08, depth 0.1504): subtracting the profile from the 24-bit fraction alone wraps it after about 1089 cycles, and the ratio jumps by a whole modulus (+3%), losing lock twice per profile period.
     - serious
     - Subtract the profile from the whole NINT.FRAC word with borrow before the modulator splits it.
     - The modulator takes the whole 30-bit word (``rtl/mash.sv``). Open: model and cocotb runs with spread at 28.8, 29.05 and 30.08.
   * - R4
     - Wake from standby: the detector's UP flip-flop stays set and the divider restarts at an arbitrary phase, so relock starts with up to 8 ns of phase error and misses 3 µs at the slow corner.
     - serious
     - Hold the divider and the detector's flip-flops in reset through standby and release them together with the pump on one reference edge after the oscillator has restarted. The relock case sweeps the restart phase and starts from the worst frequency error.
     - Hardware side built: ``pfd`` has a reset input, every divider cell is held by its enable, and ``medra.sp`` drives both from one ``rst`` line, which the loop bench releases before a reference edge. Open: model relock row with a phase sweep, cocotb wake sequence.
   * - R5
     - Bandwidth at 1.14 V: the resistor-mirror current falls 8 to 10% with the supply, which a calibration of Kvco alone cannot see. Short counts (±6%) and code rounding add to it, and the slow loop fell to about 1.13 MHz.
     - serious
     - The precharge taps are made by the bias current in an rppd ladder, so the measured frequency step scales with the pump current and the supply and VGS terms cancel. Counts run over 32768 cycles. A code outside 0..15, or G ≤ 0, sets calibration failed.
     - Hardware side built: ``precharge`` ladder fed by ``iladder``, pump code inputs on ``cp``, and the calibration rule in ``medra/design.py`` applied by the loop bench to the taps it measures. Open: model bandwidth row at every corner and at the crossings, cocotb gain-out-of-range case.
   * - R6
     - A lock detector that restarts its count every 256-cycle window accepts any steady error below 3906 ppm and never sees a single cycle slip.
     - serious
     - One running difference of divider and reference edges, never restarted: lock when it stays within ±1 for 1024 cycles, lost at ±2.
     - Open: cocotb slipping-loop and single-slip cases.
   * - R7
     - With a 0.34% step over 1.8 µs, the transistor loop is still on the slow tail of the zero when it is measured, and MASH wander in a 16-cycle mean is 17 to 23 ppm rms, so a 100 ppm result is luck.
     - serious
     - Step 29.6 to 29.65 (0.17%), run 2.2 µs, average over windows of 32 reference cycles, and preset the pump code by the calibration rule at each corner.
     - The ``loop`` bench (``medra/loop.py``), whose settling run gives ``lock_ppm`` for row ``lock_typical``. Open: the slow and fast corners, and the model's prediction of the figure before the run.
   * - R8
     - CPU time: about 3.3·10\ :sup:`5` time steps of some 350 PSP devices, plus a full model characterisation inside the loop bench, was estimated at 18 to 45 minutes a corner on one thread.
     - serious
     - The loop bench characterises only the lock band, the pump at its code and the precharge taps, and batches its sweeps in one ngspice process. The complete transistor deck was timed first: a 3 ns slice took 30 s of CPU and a whole 2.2 µs run would take about six hours, so every corner takes the two-run form. No fault is aimed at the loop.
     - The ``loop`` bench's transistor run (ten reference cycles on transistors, about 29 minutes of CPU at typical) and settling run (fitted oscillator and divider, about 13 minutes), recorded in the README.
   * - R9
     - The relock budget assumed 0.5% of initial error, but half a band step plus half the spread depth is up to 0.8%.
     - minor
     - Budget from the worst start error with the phase aligned: at most 2.4 µs at 1.22 MHz plus the restart.
     - Open: model relock row.
