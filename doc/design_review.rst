.. ------------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan, with fixes and cover
.. ------------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and read only the specification and the plan. They worked concrete cases by
hand and reported each fault with its failing case. A second reading of the
plan and the specification later added the cases of section 2. Severity is
high where a binding row fails and medium where a budget loses its margin.
The last column names the bench or run that covers the case now, or the part
that will cover it once built (those parts are listed in signoff/pending).

1 First review
--------------

The table below keeps the fifteen faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The top headroom is 7 codes, not 8. At slow_cold with a smaller LSB,
       a die with an offset word of +2 or more clips at +2.4 ns.
     - high
     - A 5-bit offset section in the CDAC removes the offset at 27 C before
       quantization.
     - convert (offset trim applied at every corner); the model's clipping
       Monte Carlo is not built yet
   * - 2
     - A trim step of 2.7 % and estimation from codes 160 apart leave +2.0 %
       at 27 C, and +8.3 % once the resistor drifts to 125 C.
     - high
     - Bank narrowed to 0.77 to 1.34 of nominal. The LSB is estimated from
       two adjacent trim codes. Resistors are short res_high_po segments.
     - trim at tt, slow_hot and fast_cold over five samples; convert at
       slow_hot; tests/test_trim.py
   * - 3
     - Errors multiply, so 1.0175 x 1.0615 leaves no margin on the 8 % row.
     - high
     - Budget redone with products, as in fault 2.
     - convert at slow_hot
   * - 4
     - A window from kit delay cells is 1.25 to 1.31 times longer at
       slow_cold than at 27 C on one die, which breaks the zero code.
     - high
     - The window is an RC stage of Gm-degeneration segments and a half-size
       copy of the Cint bank on the trim code.
     - benches/timing.sp (window at every corner); convert (zero_code)
   * - 5
     - The input pair was left out of the offset budget.
     - medium
     - Input pair and preset kT/C put in the budget. The offset trim takes
       the remainder.
     - the model's offset Monte Carlo (not built yet)
   * - 6
     - A folded cascode on 0.5 mA gives 0.125 mA per side and slews through
       a 2.4 ns interval.
     - high
     - OTA sized for 2.5 x I_sig x (1 + Cout / Cint).
     - convert; power
   * - 7
     - With the CDAC attached, transfer settling takes about 23 ns against a
       15 ns slot.
     - medium
     - The OTA is specified in the transfer state, and the CDAC is held to
       1.0 pF per side.
     - loop (transfer state); convert at slow_hot
   * - 8
     - At slow_cold the NMOS CMFB sense pairs are steered fully beyond 1 ns
       of interval, so the common-mode loop has no gain.
     - high
     - Capacitive sensing into a node reset to v_cm, compared with v_cm by
       one pair.
     - loop (every state); convert at slow_cold
   * - 9
     - A level-shifter preset held on one side while the other steps leaves
       the gates 5 mV apart, +5 LSB at typical.
     - high
     - Both presets release at the first capture, from twin gates in the
       timing block.
     - convert; benches/timing.sp
   * - 10
     - The Gm load loses headroom at slow_hot, where the constant-gm current
       is 1.5 times its 27 C value.
     - medium
     - Headroom checked at slow_hot and slow_cold.
     - convert at slow_hot and slow_cold
   * - 11
     - win_done falls after the re-arm edge, so a level-sampling controller
       starts a phantom conversion every other cycle.
     - high
     - sar_ctrl acts only on a rising edge of the synchronised win_done and
       re-arms once it reads low.
     - power (ten back-to-back conversions at 4 MS/s, each must give valid);
       the logic bench is not built yet
   * - 12
     - A lone edge or a pair that straddles the re-arm gives code 0 or 255
       with valid.
     - high
     - valid needs both captures. A window with one capture raises lost.
     - abnormal (lone edges give lost, simultaneous edges a code near 128)
   * - 13
     - Four settling time constants leave 0.47 to 0.69 LSB at the range
       ends.
     - medium
     - The window holds the step delay, 2.4 ns and 4.5 time constants.
     - benches/timing.sp; convert
   * - 14
     - The kT/C noise sampled on the Gm inputs at the preset release was not
       budgeted.
     - medium
     - Added to the noise budget.
     - noise (preset state)
   * - 15
     - valid raised only when the code changes never rises for a steady dead
       time.
     - low
     - valid is high after every conversion with both captures.
     - power; abnormal

2 Second review
---------------

The four cases below came from a second reading. None was simulated when it
was reported.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - During reset the OTA outputs are only shorted to each other while the
       CMFB sense node sits at v_cm, so the common-mode loop is open and a
       1 % current mismatch walks the outputs by 0.35 V.
     - high
     - The reset switches tie both outputs to the buffered v_cm as well as
       shorting them. With mismatch this is not enough yet: the OTA's
       common-mode current error still flows through the switches, and the
       worst of twelve samples ends 106.8 mV off v_cm at slow_cold.
     - idle (output common mode after 10 us of reset, three samples at each
       corner, held to 25 mV); missed, and listed in signoff/pending
   * - 2
     - The noise bench reads .noise in the integrating state only, where the
       preset switches are off, so their kT/C noise is missed.
     - medium
     - precision_lsb adds the sampled noise of the level-shifter preset, the
       integrator reset and the CDAC, each from .noise in its own
       switch-on state.
     - noise
   * - 3
     - The convert bench has no mismatch, so zero_error_lsb reads near zero
       whatever the drift of a real offset.
     - high
     - Measure zero_error_lsb on fixed-seed mismatch samples at every corner,
       each keeping its trim from 27 C.
     - not built yet
   * - 4
     - No run uses an extracted layout, so the rows marked extracted are
       judged on the schematic.
     - high
     - A configuration of kind analog for the drawn core, with DRC and LVS,
       whose extracted netlist the loop and convert benches load.
     - not built yet (the core is drawn in a later step)
