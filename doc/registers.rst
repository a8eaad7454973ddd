Registers and wake sequence
===========================

The logic (``rtl/medra_logic.sv``) is reached through a synchronous port in the reference domain. A write takes ``address`` and ``write_data`` on the rising edge of ``ref_clk`` while ``write`` is high. Read data follows ``address`` within the cycle. Every register is 16 bits wide, and unused bits read as zero.

Register map
------------

=======  ===========  ======  ==========  =================================================================
Address  Name         Access  Reset       Contents
=======  ===========  ======  ==========  =================================================================
0        CTRL         RW      0x0000      control bits, below
1        NINT         RW      29          integer part of the ratio, bits 5:0
2        FRAC_HI      RW      0x99        fraction bits 23:16, in bits 7:0
3        FRAC_LO      RW      0x999A      fraction bits 15:0; the write checks and loads the whole ratio
4        SPREAD_STEP  RW      1212        profile step in fraction LSBs per cycle, bits 14:0
5        BAND         RW      8           band code b[3:0]
6        ICP          RW      8           pump code icp[3:0]
7        GAIN_TARGET  RW      180         G0 of the calibration rule, bits 9:0
8        STATUS       R, W1C  0x0000      status bits and sequencer state, below
9        COUNT        R       0           last count of divider edges
=======  ===========  ======  ==========  =================================================================

The reset setting is a ratio of 29.6 with a 0.5% down-spread. NINT and FRAC_HI are held until FRAC_LO is written, and read back the ratio in use. A ratio or step is refused, and the last good setting kept, unless the modulator's moduli stay within 27 to 32 over the whole profile, which needs an integer part of at most 30 at the top and at least 28 at the bottom (ratio minus 2048 steps). SPREAD_STEP is round(0.005 · N · 2\ :sup:`24` / 2048) for the 0.5% depth at ratio N. It must hold that value with spread off as well, because the band search and the gain calibration run at ratio minus 1024 steps, the centre of the profile. A new step reaches the profile at the start of its next period. COUNT is valid once a count is done and until the next one starts.

=====  ===========  ==========================================================================
Bit    CTRL field   Meaning when set
=====  ===========  ==========================================================================
0      enable       start up and calibrate; clearing it stops the oscillator and resets the sequencer
1      standby      enter standby once calibration is over; clearing it wakes the loop
2      spread       run the triangular profile
3      calibrate    write 1 to run start-up and calibration again; reads 0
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

Start-up and calibration
------------------------

Enable starts the bias and the oscillator with the filter precharged to mid for 1024 reference cycles. The band search then counts divider edges over windows of 1024 reference cycles on each trial band, after 32 cycles of settling, and keeps a bit while the count is at or above 1024. It finishes by counting the band it found and its lower-frequency neighbour, keeps the one whose count is nearer 1024, and fails if even that one is further from 1024 than the two counts are from each other. The gain calibration counts over 32768 cycles at the low, mid and high taps, each after 1024 cycles of settling, takes the chord that holds 32768, and sets code = round(24 G0 / G) − 16, rounding halves to even. A gain of zero or less, or a code outside 0 to 15, fails. A failure leaves the oscillator off, the state at failed and no lock. Otherwise the loop is held at mid for 640 cycles and released.

Lock is declared when the running difference between divider and reference edges stays within ±1 for 1024 reference cycles, counted from the release. Once locked, any change of that difference clears locked, sets lock_lost and starts the count again. A cold start at 29.6 takes about 110 000 reference cycles (0.9 ms).

Wake sequence
-------------

Standby holds the divider and detector in reset, turns off the oscillator and the pump, releases the precharge, and keeps BAND, ICP and the profile phase. Clearing standby runs the steps below. The en output changes on rising edges of the reference, while rst and pre change on falling edges, so the divider's first output (about 4.6 ns after its release) reaches the detector just after the next rising edge rather than 3.4 ns before it.

====  ==========================================================  ==  ===  ===  ==================
Step  Action                                                      en  rst  pre  Length
====  ==========================================================  ==  ===  ===  ==================
1     precharge the filter to mid, oscillator off                 0   1    2    640.5 cycles
2     oscillator on, divider and detector still held              1   1    2    7.5 cycles (60 ns)
3     divider, detector and pump released on one falling edge     1   0    0    at least 1024 cycles
4     lock declared                                               1   0    0
====  ==========================================================  ==  ===  ===  ==================

The oscillator must be running before step 3, so its start-up time must stay below 60 ns. The search and the calibration are skipped on wake. Relock is counted from the start of step 2.
