Medra datasheet
===============

Medra is a spread-spectrum clock generator for a system-on-chip on IHP SG13G2 1.2 V CMOS. A type-II fractional-N charge-pump PLL multiplies a 125 MHz reference to an LC oscillator at 3.60 to 3.76 GHz, and a divide-by-two drives a 1.80 to 1.88 GHz core clock into a 0.3 pF clock tree. A triangular profile lowers the ratio by 0.5% for spread spectrum. The loop starts, searches its band, calibrates its gain, watches its lock and parks itself in standby under its own logic, and wakes locked in microseconds with its codes kept.

The analog part (``spice/medra.sp``) holds the bias, a tri-state detector, a current-steering pump of 16 codes, a passive second-order filter with a precharge ladder, the complementary cross-coupled oscillator with a 4-bit band bank, the five-cell 2/3 divider chain with its CML first cell, and the output divide-by-two. The tank (varactor pair, band bank and switches) is the drawn cell. The logic (``rtl/medra_logic.sv``) holds the register block, the sequencer, the band search, the gain calibration, the lock detector, the spread profile and the second-order MASH 1-1 that sets the divider's modulus every reference cycle.

Operating conditions
--------------------

==========================  ==================================
Supply ``vdd``              1.14 to 1.26 V (1.2 V ±5%)
Temperature                 −40 to 125 °C
Reference                   125 MHz, CMOS levels
Ratio                       28.8 to 30.08 (3.60 to 3.76 GHz)
Core clock load             0.3 pF
==========================  ==================================

The sign-off corners are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, resistors, capacitors and bipolars at their worst case) and ff (1.26 V, −40 °C, best case).

Ports
-----

The IP's ports are those of the logic and the analog top together. The lines between them stay inside the IP.

==============  =========  ======  ==============================================================
Port            Direction  Width   Description
==============  =========  ======  ==============================================================
``vdd``         supply             1.2 V supply of the analog part and the logic
``vss``         ground             ground
``ref``         in         1       125 MHz reference, also the logic's ``ref_clk``
``rst_n``       in         1       asynchronous reset of the logic, active low
``write``       in         1       register write strobe, sampled on the rising edge of ``ref``
``address``     in         4       register address
``write_data``  in         16      register write data
``read_data``   out        16      register read data, combinational from ``address``
``clk_out``     out        1       core clock, 1.80 to 1.88 GHz into 0.3 pF
``vctrl``       analog     1       control voltage, for observation only (any load adds to the filter)
==============  =========  ======  ==============================================================

==============  ==============  ======  =========================================================
Internal line   From            Width   Description
==============  ==============  ======  =========================================================
``en``          logic           1       bias, oscillator, pump and divider on
``rst``         logic           1       divider and detector held in reset
``pre``         logic           2       precharge tap (0 released, 1 low, 2 mid, 3 high)
``b``           logic           4       band code
``icp``         logic           4       pump code
``n``           logic           6       divider modulus, set every divider cycle
``div``         analog          1       divider output, the logic's ``div_clk``
==============  ==============  ======  =========================================================

Start-up and calibration
------------------------

Setting ``enable`` starts the bias and the oscillator with the filter precharged to the mid tap for 1024 reference cycles. The band search then counts divider edges over windows of 1024 reference cycles on each trial band, after 32 cycles of settling, and keeps a bit while the count is at or above 1024. It finishes by counting the band it found and its lower neighbour, and keeps the one whose count is nearer 1024. It fails if even that one is further from 1024 than the two counts are from each other.

The gain calibration counts over 32768 cycles at the low, mid and high taps, each after 1024 cycles of settling, takes the chord of the two taps that holds 32768, and sets the pump code to round(24 G0 / G) − 16, rounding halves to even. A gain of zero or less, or a code outside 0 to 15, fails. A failure leaves the oscillator off, the state at failed and no lock. Otherwise the loop is held at mid for 640 cycles and released.

Leaving the search or gain state for any reason (``calibrate`` written, ``enable`` cleared) abandons the search, the calibration and the count in progress. A new search or calibration begins only once all three are idle, and a finished count goes only to the block that started it. BAND is loaded from the search only in the search state and without ``manual_band``, and ICP from the calibration only in the gain state and without ``manual_code``.

Lock is declared when the running difference between divider and reference edges stays within ±1 for 1024 reference cycles, counted from the release. Once locked, any change of that difference clears ``locked``, sets ``lock_lost`` and starts the count again. A cold start at 29.6 takes about 110 000 reference cycles (0.9 ms).

Standby and wake
----------------

Standby holds the divider and detector in reset, turns off the oscillator and the pump, releases the precharge, and keeps BAND, ICP and the profile phase. Clearing ``standby`` runs the steps below. The ``en`` line changes on rising edges of the reference, while ``rst`` and ``pre`` change on falling edges, so the divider's first output (about 4.6 ns after its release) reaches the detector just after the next rising edge rather than 3.4 ns before it.

====  ==========================================================  ==  ===  ===  ==============================
Step  Action                                                      en  rst  pre  Length
====  ==========================================================  ==  ===  ===  ==============================
1     precharge the filter to mid, oscillator off                 0   1    2    640.5 cycles (5.12 µs)
2     oscillator on, divider and detector still held              1   1    2    7.5 cycles (60 ns)
3     divider, detector and pump released on one falling edge     1   0    0    within 100 ppm in 3 µs or less
4     lock declared                                               1   0    0    1024 cycles after step 3
====  ==========================================================  ==  ===  ===  ==============================

The oscillator must be running before step 3, so its start-up must stay under 60 ns. The search and the calibration are skipped on wake. Relock is counted from the start of step 2, and the ``relock`` row below gives it at each corner. From the write that clears ``standby``, the frequency is within 100 ppm after at most 7.4 µs (5.12 µs of precharge and 2.24 µs of relock at ss, model) and ``locked`` is set after about 13.4 µs.

Register map
------------

The registers are reached through a synchronous port in the reference domain. A write takes ``address`` and ``write_data`` on the rising edge of ``ref`` while ``write`` is high. Writes are taken from the third rising edge of ``ref`` after ``rst_n`` rises, and a write before that is lost. Every register is 16 bits wide. Bits above a field are ignored on a write and read as zero, and addresses 10 to 15 ignore writes and read as zero.

=======  ===========  ======  ==========  ========================================================================
Address  Name         Access  Reset       Contents
=======  ===========  ======  ==========  ========================================================================
0        CTRL         RW      0x0000      control bits, below
1        NINT         RW      29          integer part of the ratio, bits 5:0
2        FRAC_HI      RW      0x99        fraction bits 23:16, in bits 7:0
3        FRAC_LO      RW      0x999A      fraction bits 15:0, and the write that checks and loads the whole ratio
4        SPREAD_STEP  RW      1212        profile step in fraction LSBs per cycle, bits 14:0
5        BAND         RW      8           band code, bits 3:0
6        ICP          RW      8           pump code, bits 3:0
7        GAIN_TARGET  RW      277         G0 of the calibration rule, bits 9:0
8        STATUS       R, W1C  0x0000      status bits and sequencer state, below
9        COUNT        R       0           last count of divider edges
=======  ===========  ======  ==========  ========================================================================

The reset setting is a ratio of 29.6 with a 0.5% down-spread. NINT and FRAC_HI are staged until FRAC_LO is written, and read back the ratio in use. A ratio or step is refused, the last good setting kept and ``refused`` set, unless the modulator's moduli stay within 27 to 32 over the whole profile, which needs an integer part of at most 30 at the top and at least 28 at the bottom (ratio minus 2048 steps). SPREAD_STEP is round(0.005 · N · 2\ :sup:`24` / 2048) for the 0.5% depth at ratio N. It must hold that value with spread off as well, because the band search and the gain calibration run at ratio minus 1024 steps, the centre of the profile. A new ratio and step reach the profile together at the start of its next period, where the offset is zero, and the pair already running stays until then, so a ratio never runs with a step that it was not checked against. With spread off a new setting is taken at once and the triangle starts again from phase 0. BAND and ICP take any 4-bit value, and are overwritten by the search and the calibration unless ``manual_band`` or ``manual_code`` is set. A GAIN_TARGET that gives a code outside 0 to 15 for the measured gain makes the calibration fail (``calibration_failed``). COUNT is valid once a count is done and until the next one starts, and reads 0 after a count is abandoned.

=====  ===========  ==========================================================================
Bit    CTRL field   Meaning when set
=====  ===========  ==========================================================================
0      enable       start up and calibrate; clearing it stops the oscillator and resets the sequencer
1      standby      enter standby once calibration is over; clearing it wakes the loop
2      spread       run the triangular profile
3      calibrate    write 1 to run start-up and calibration again, abandoning any in progress; reads 0
4      manual_band  skip the band search and use BAND
5      manual_code  skip the gain calibration and use ICP
=====  ===========  ==========================================================================

=====  ===================  ==============================================================
Bit    STATUS field         Meaning when set
=====  ===================  ==============================================================
0      locked               lock declared
1      lock_lost            lock was lost since last cleared (write 1 to clear)
2      calibration_done     start-up and calibration ended without failure
3      calibration_failed   the band search or the gain calibration failed
4      search_failed        the band search failed
5      refused              a ratio or step write was refused (write 1 to clear)
11:8   state                sequencer state, below
=====  ===================  ==============================================================

======  ========  ===  ===  ====================================================
State   Name      en   rst  pre
======  ========  ===  ===  ====================================================
0       off       0    1    0
1       start     1    1    2 (mid)
2       search    1    0    2
3       gain      1    0    1, 2 and 3 in turn
4       hold      1    1    2
5       acquire   1    0    0
6       locked    1    0    0
7       standby   0    1    0
8       wake      0    1    2
9       failed    0    1    0
======  ========  ===  ===  ====================================================

Characteristics
---------------

Each row is the specification's, judged by ``signoff run signoff/medra.toml`` at tt, ss and ff. The source column says where the figure comes from: the loop model on parameters that the block benches measured at the corner (with the extracted tank), a transistor simulation of the schematic blocks with the extracted tank, or the logic in Icarus and OpenROAD. The margin is the distance of the worst corner to its limit, positive when met. A stretch row gates nothing. The jitter is a transistor-based estimate of the ``jitter`` bench at typical, and the standby power is measured inside the ``model`` bench at typical. ngspice's transient is noiseless, so the jitter is built from the oscillator's impulse sensitivity and ``.noise`` of each block (``doc/jitter.rst``).

.. include:: datasheet_rows.rst

The table holds the figures of the clean-clone CI run of commit 8e0ea9c, in which the logic bench ran its 18 cases with no failure and no unknown output and the flow routed the logic with no violation.

Loop response
-------------

The ``bandwidth`` row is the open loop's unity-gain frequency, the crossover of the pump, filter, oscillator and divider gain with the detector's sampling delay, taken at every lock point over the ratio range and the spread. A system team that budgets the clock's jitter transfer needs the closed loop's response from the reference's phase to the output's, H = T / (1 + T), whose −3 dB frequency lies above the crossover and which peaks a little before it falls. The table gives both at the lock points, from the loop model on the parameters that the ``model`` bench measured at each corner (schematic blocks with the extracted tank) in the clean-clone CI run of 8e0ea9c.

======  =====================  ===============  =======================  ===============
Corner  Crossover (MHz)        Phase margin     Closed loop −3 dB (MHz)  Largest peaking
======  =====================  ===============  =======================  ===============
tt      1.541 to 1.671         56.9° or more    2.553 to 2.810           1.12 dB
ss      1.488 to 1.666         55.9° or more    2.471 to 2.820           1.03 dB
ff      1.586 to 1.709         57.9° or more    2.641 to 2.857           1.31 dB
======  =====================  ===============  =======================  ===============

Figures
-------

.. figure:: figures/tuning.png

   Tuning curves of the 16 bands at tt, extracted tank (``make tuning``).

.. figure:: figures/lock_tt.png

   Lock transient of the loop bench's settling run at tt, from the clean-clone CI run of 8e0ea9c (``make loop`` draws the same plot).

.. figure:: figures/phase_noise.png

   Phase noise at the core clock by source, typical, spread off (``jitter`` bench at tt in the clean-clone CI run of 8e0ea9c, an estimate; the modulator's share from its long-run density, the swept fractional spur left out).

.. figure:: figures/tank_layout.png

   Layout of the tank (``make layout-png``).
