Quantization cancellation requantiser
=====================================

The requantiser turns the modulator's edge error into the code ``q`` of the cancellation DAC. It is ``rtl/qnc_requantiser.sv``, clocked by the divider's clock and reset as the modulator is, and its model is ``medra/qnc.py``. It is not yet instantiated in ``medra_logic``, and no CTRL bit selects it, because the DAC and the cancelling loop are not built. ``signoff/pending`` lists it under ``qnc_requantiser``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - The divider's clock, ``div_clk``, which also clocks the modulator.
   * - ``rst_n``
     - input
     - 1
     - Asynchronous reset, active low, the modulator's.
   * - ``rst``
     - input
     - 1
     - The loop's reset from ``medra_logic``, high while the divider, detector and pump are held. It clears the blanking asynchronously.
   * - ``residue``
     - input
     - 24
     - The second accumulator's residue E2 from ``mash_core``, in units of 2\ :sup:`-24` oscillator period.
   * - ``q``
     - output
     - 6
     - The requantised edge error, two's complement in steps of 1/16 period, from a flop.

The module ``mash`` keeps its four ports, because the co-simulation benches compile ``rtl/mash.sv`` alone and d_cosim counts the top module's ports. It is a wrapper around ``mash_core``, which holds the accumulators and also drives ``residue``. The modulus sequence is unchanged.

Pipeline
--------

The divider applies each modulus one cycle after the modulator sets it, so the error at detector edge j is e[j] = −(E2[j−2] − E2[j−3]) periods. At edge j−1 the accumulator holds E2[j−2] and a register holds E2[j−3]. The requantiser rounds their difference with the remainder and registers the result. At edge j it registers that result once more, so ``q`` after edge j is the requantised e[j].

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Register
     - Bits
     - Content after edge j
   * - ``residue_last``
     - 24
     - E2[j−1]
   * - ``remainder``
     - 20
     - The requantisation remainder of e[j+1], signed
   * - ``requantised``
     - 6
     - The requantised e[j+1]
   * - ``q``
     - 6
     - The requantised e[j], or zero while blanked
   * - ``settled``
     - 2
     - Edges since release, up to two

Yosys's generic synthesis gives 58 flops and 269 other cells.

Blanking
--------

The divider's clock is stopped while ``rst`` is high, so ``rst`` clears ``q`` and ``settled`` asynchronously. Its release on the reference's falling edge comes about 4.6 ns before the divider's first edge. ``q`` is zero after the first two edges that follow the release and follows the error from the third. The residue history and the remainder are not cleared by ``rst`` and run on across the hold, so the third value after a release is the one the requantiser would have given without the hold.

Shaping
-------

Each sample carries the remainder of the one before. With v[j] = e[j] + r[j−1], the requantiser gives q[j] = ⌊16 v[j] + 1/2⌋ and keeps r[j] = v[j] − q[j]/16. The requantisation error q[j]/16 − e[j] is then r[j−1] − r[j]. Its running sum stays within half a step, and its density rises 20 dB a decade. Since the edge error stays below one period and the remainder within half a step, ``q`` stays within −16 to 16. Five bits would clip at 16, and six bits hold every value.

Tests
-----

``tests/test_qnc.py`` runs ``tests/logic/qnc_requantiser_tb.sv`` under Icarus with ``mash_core`` and the requantiser, over 100,000 edges at each of 29.6, 28.8 and 30.08. The bench releases the loop after reset, holds it again near edge 90,000 with the clock stopped for 40 ns and releases it once more. Each run takes about 1.5 s.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Test
     - What it holds
   * - ``test_rtl_matches_model``
     - The modulus, the residue and ``q`` equal ``mash.long_run``, ``mash.residues`` and ``qnc.requantiser`` bit for bit, the blanks of both releases included.
   * - ``test_q_lines_up_with_the_edge_error``
     - ``q`` correlates with e at lag 0 by more than 0.99, by −0.45 to −0.55 at lags ±1, as the difference of a white residue does, and by less than 0.05 at lags ±2 and ±3. The same check fails for ``q`` shifted by −1, 1 or 2 edges, for ``q`` negated, for the bench built without the second register, and for the bench built with the two residues swapped.
   * - ``test_running_sum_of_the_requantisation_error_stays_within_half_a_step``
     - The running sum of q/16 − e between the blanks stays within half a step. Plain rounding of the same errors wanders by more than 100 steps.
   * - ``test_requantisation_error_rises_20_db_a_decade``
     - The error's density, fitted from 200 kHz to 2 MHz at 125 MHz, rises 18 to 22 dB a decade. Plain rounding falls.
   * - ``test_q_stays_inside_six_bits``
     - ``q`` stays within −32 to 31 and equals the unblanked model, and at each word it leaves −16 to 15.
   * - ``test_blanking_gives_two_zero_cycles_after_release``
     - After each release ``q`` is zero for exactly two edges, at edges whose unblanked values are not zero.
   * - Known answers and inputs
     - The edge errors of a short residue list, a quarter step requantised to one step in four, and the blank of a short list. A bench without its word or cycle count fails, and so does a requantiser with its residue left open. The model refuses residues, errors and releases that are out of range, not whole or not a list.

The three runs gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 16 16 16

   * - Ratio
     - q
     - Correlation at 0 and ±1
     - Running sum
     - Slope
     - Plain rounding
   * - 29.6
     - −13 to 16
     - 0.998, −0.484
     - 0.5 step
     - 20.6 dB
     - −23.8 dB
   * - 28.8
     - −13 to 16
     - 0.998, −0.501
     - 0.5 step
     - 20.5 dB
     - −22.7 dB
   * - 30.08
     - −16 to 16
     - 0.998, −0.503
     - 0.5 step
     - 20.3 dB
     - −20.5 dB
