Quantization-cancellation DAC
=============================

``qnc_dac`` (``spice/qnc_dac.sp``) is a current DAC beside the pump. For one window of m oscillator periods in a reference cycle it sources or sinks q steps of charge on the pump's output, each step 1/16 of the pump's current times one oscillator period, so that the modulator's phase error can be cancelled in the same cycle. Its unit current is a copy of the pump's (16 + code)·Iu, so the calibration's code sets both. The cell is built and measured as a leaf. It is not yet in the loop, and ``signoff/pending`` lists what is missing.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - en
     - input
     - high enables the cell. Low turns off every line and holds every unit on the dump
   * - ibias
     - input
     - 10 µA sunk from the bias cell, the same current as the pump's ibias
   * - code0 to code3
     - input
     - the pump's current code, the same lines as the pump's icp0 to icp3
   * - q0 to q5
     - input
     - the requantised phase error in two's complement, q5 the sign, from −32 to +31. A positive q sources charge into out, in the direction of up, and a negative q sinks it. Each must settle before the window opens
   * - window
     - input
     - high for the window of m = 8 oscillator periods, taken from the divider chain
   * - out
     - output
     - the pump's output node

The charge delivered in one window is q·Icp·Tw/(16·m), where Tw is the window's width. With Tw = m·Tvco this is q·Icp·Tvco/16, which does not depend on the oscillator's period.

Design
------

The window lasts m = 8 oscillator periods, 2.16 ns at 3.7 GHz. That is long against the few tens of picoseconds by which the hand-over edges can differ, so such a skew costs about 1% of gain. It is also short enough to sit close to the detector's pulse, since each nanosecond between the two costs about 0.25 ps of jitter. The unit current then follows from the charge balance Idac_lsb·m·Tvco = Icp·Tvco/16:

   Idac_lsb = Icp / (16·m) = Icp / 128

This is 0.28 µA at code 0 and 0.54 µA at code 15.

The cell uses the pump's own unit devices, nmos fingers of 0.5 µm by 1 µm and pmos fingers of 0.75 µm by 1 µm, so that the ratio holds over the corners. The 10 µA of ibias enters a 36-finger diode with a stacked cascode diode of the same size, twice the pump's 18 fingers, so each finger carries half the pump's finger current. A code copy of 16 + code fingers, switched at its drains and held at the diode's drain voltage by a cascode, sinks Icp/8 from a 32-finger pmos diode. Every source unit has two fingers on that line, so a unit carries Icp/128. A 32-finger pmos copy feeds a 32-finger nmos replica whose drain is held at out by a copy of the pump's match amplifier, and the sink units, also two fingers each, hang on the replica's gate line. Without that servo the sink units, which work at out's voltage, ran 16% above a plain diode.

The source array holds bits of 1 to 16 units and the sink array the same bits plus one unit. A positive q steers the source bits of its magnitude. A negative q steers the sink bits of its complement and the extra unit, which together give its magnitude, so no adder is needed. Every unit stays on and is steered between out and a dump node, which a copy of the pump's replica amplifier holds at out with 2 pF. The out switch of each unit is driven by a nand of the window and the unit's select, and the dump switch by a nor of their complements. The strong side of each gate turns its switch on and the weak side releases it, so a unit makes before it breaks, and both hand-overs are timed by the fast edges of one complementary window pair. The pair crosses together because one path takes a pass gate where the other takes an inverter, as in the detector.

At typical the cell draws 62 to 95 µW from code 0 to code 15.

Bench
-----

``benches/qnc_dac.sp`` holds the bias cell, the pump and the DAC. The pump takes the bias cell's ipump and the DAC its iladder, which is the same mirror. The code reaches both through kit buffers, q through kit buffers, up and dn through kit inverters, and the window is a pulse of 8/3.7 GHz from a kit ``buf_2``. A source holds out at 0.55 V. For codes 0, 8 and 15 the bench takes the pump's up and down currents from operating points and then runs one window for each q of 0, 1, 16, 31, −1, −16 and −32. The charge Q(q) is the integral of the current into out over one 8 ns reference period, less the idle current over the same time.

The gain error of each sign is

   gain error = 100·(Q_lsb / (I·Tw/128) − 1) %

with Q_lsb = (Q(31) − Q(0))/31 against the pump's up current for the source side, and Q_lsb = (Q(0) − Q(−32))/32 against its down current for the sink side. Tw is the window's width on the cell's window pin at half the supply. A perfect match reads 0. The offset is Q(0) in fC, and the INL is the largest distance of Q(±1) and Q(±16) from each sign's line through Q(0), in LSB. ``python3 -m medra.qnc_dac`` reads the run logs back, recomputes the gain errors from the charges and fails on any missing or unparsed figure.

Results
-------

Schematic, ``make qnc-dac`` on commit 4d2a246, with the pump's 2.22 µA unit: ``signoff sim`` of the ``qnc_dac`` bench at tt, ss and ff, and at tt with ten fixed-seed mismatch samples. Each entry is the range or the largest value over codes 0, 8 and 15.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, 10 samples
   * - Gain error, source side
     - +2.6 to +4.3%
     - +3.2 to +5.3%
     - +2.1 to +3.6%
     - −9.6 to +12.3%
   * - Gain error, sink side
     - +1.7 to +4.5%
     - +1.3 to +4.7%
     - +1.8 to +4.4%
     - −7.8 to +14.2%
   * - Offset
     - 0.0003 fC
     - 0.0001 fC
     - 0.0002 fC
     - 0.0004 fC
   * - INL
     - 0.026 LSB
     - 0.010 LSB
     - 0.063 LSB
     - 0.53 LSB

The gain lies within the plan's 7% at every corner, with 1.7 points of margin at ss. Over the mismatch samples it does not. Four samples hold 7% and seven hold 10%, and the spread has a standard deviation of 6.6 points. Each sample moves both signs and all codes together, because the pump and the DAC take their currents from the bias cell through separate mirror chains. The pump's up current at code 8 ranged from 49.5 to 57.6 µA over the samples. A DAC fed only from the bias cannot follow that, so the fix lies in a current taken from the pump's own lines (``doc/failures.rst``, Cancellation DAC).

When q carries the negated phase error, the DAC sinks where the pump's up pulse was long, so the pump's up and down mismatch, at most 2%, adds to the gain error in the loop.

The target ran its three corners three at a time and its ten samples five at a time on the 8-core design machine, and took 3715 s of CPU and 14.8 minutes of wall time for its 13 runs, about 290 s of CPU a run on one ngspice thread. It exits non-zero, since the samples miss the plan's 7%.
