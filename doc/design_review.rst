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
The last column names the bench or run that covers the case.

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
       Monte Carlo (`make model-mc`, doc/model.rst section 4)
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
     - the model's offset Monte Carlo (`make model-mc`, doc/model.rst
       section 4), which understates the spread of the whole circuit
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
       logic (window_phase and burst cases)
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
     - trim (zero_code_mismatch and zero_code_corners)
   * - 4
     - No run uses an extracted layout, so the rows marked extracted are
       judged on the schematic.
     - high
     - A configuration of kind analog for the drawn core, with DRC and LVS,
       whose extracted netlist the loop and convert benches load.
     - every bench simulates the extracted gm_cell, ota, cmfb and trim_bank,
       each with a configuration of kind analog

3 Review of the first circuit
-----------------------------

The first circuit was reviewed against the corners, the locked rows and the
timing of the macro. Each case below was found in the netlists, the
waveforms or the benches of that circuit. The last column names the run
that covers the case now. Figures are from the schematic unless marked
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The trimmed LSB moves +14.94 % at slow_hot and -7.55 % at fast_cold,
       and +27.2 % on ff at 125 C and 1.7 V with low R and C. 61 % of Va
       falls across the pair's own Vgs (gm*R about 1.2 per side), and at
       the top of the step the pair's gate sits 0.40 V above its drain at
       slow_hot.
     - high
     - Each part was measured first (doc/failures.rst 6.2). The pair is 20
       fingers of 4/0.5 per side in moderate inversion on one w 1 l 1
       segment (gm about 2.8 times 1/R), the tails are l 1 and the headroom
       resistor is halved, so the pair keeps 190 mV over Vdsat at every
       corner. The loads are 8/2 units and the OTA has 5 dB more gain.
       The convert bench read +7.98 % at slow_hot (after the change of
       doc/failures.rst 6.4), and +6.07 % once the CDAC drivers were sized
       per unit (4.9), with +4.90 to +7.40 % over ten samples in `make
       mismatch`. The aim of 6 % and the 4 % stretch row are not reached.
     - convert at every corner (lsb_drift, lsb_drift_stretch)
   * - 2
     - After a long reset the OTA outputs sit up to 106.8 mV off v_cm
       (slow_cold, one of three samples). The CMFB sense node and both
       outputs are tied to v_cm in reset, so the common-mode loop is open
       and the OTA's common-mode current moves v_cm itself.
     - high
     - The CMFB senses through 1.2 MOhm in parallel with its capacitors and
       stays closed in every state, with a dc servo that integrates the
       sense error on 1 pF. The reset only shorts the outputs.
     - idle at every corner over three samples (-12.2 to 5.7 mV over ten
       samples in a design run); loop (every state and swing)
   * - 3
     - The transfer is not odd about zero: at tt +2.4 ns reads 246 and
       -2.4 ns reads 8, and the held output is +492.4 and -496.2 mV for
       +1.6 and -1.6 ns. At slow_cold the codes step about 3 LSB through
       zero.
     - medium
     - Most of the difference at tt was numerical: with reltol 1e-4 the
       held output at +-2.4 ns is +737.63 and -737.74 mV (make converge).
       What remains is a term in the Gm cell, whose second step meets a
       device at I_t - I_sig with a slower source node. A lower ratio of
       I_sig to the tail current and the stronger degeneration leave it at
       0.2 LSB at tt and 0.5 LSB at slow_cold in benches/frontend.sp, where
       intervals from -0.2 to +0.2 ns rise monotonically at both corners.
       The rest of the step was the comparator's threshold, which moved with
       the CDAC word through the bottom-plate drivers (doc/failures.rst 4.9).
       The drivers are now sized per unit, and the threshold moves by at
       most 3.7 mV over the code range, in proportion to the code.
     - small (nine intervals from -0.2 to +0.2 ns, codes must rise, project
       row zero_monotonic at tt and slow_cold); benches/frontend.sp;
       benches/cdac_threshold.sp
   * - 4
     - transfer_line at tt sits exactly at its 2 LSB limit.
     - medium
     - The numerical part of item 3 is gone, and design runs read 1 LSB at
       tt. The last circuit reads 2 LSB again: the codes of negative
       intervals sit about 1 LSB below the line and those of positive ones
       on it, and the LSB is 0.77 % low, so -2.4 ns reads 7 for 8. The step
       at zero was the comparator threshold of item 3, now removed, after
       which the nine codes lie within 0.38 LSB of their best-fit line. The
       row still reads 2 LSB, now on the positive side, because one trim
       code is 2.2 % of Cint at the code tt trims to, so the trimmed LSB can
       be up to 1.1 % off, which is 1.3 LSB at +-2.4 ns, and the integer
       offset trim adds up to half an LSB. At tt the readings at +-1.6 ns
       on the chosen code are 208 and 47, a mean of exactly 127.5, so one
       noiseless reading cannot tell on which side of the bin the offset
       lies, and the zero interval reads 127. On a tester the noise of N
       averaged conversions breaks such a tie. With the 5-bit bank that the
       specification sets and one conversion per reading, the 1.5 LSB aim is
       out of reach on a die whose gain falls between two codes.
     - convert at tt (transfer_line)
   * - 5
     - Codes depend on the time step: 177 and 176 for +1 ns between 0.5 ns
       and 20 ps steps.
     - medium
     - `make converge` compares the held output of the nine intervals at the
       CI settings with a 20 ps step and reltol 1e-4. It moved by up to
       0.95 LSB, and reltol, not the step, set it. Every simulation now runs
       with reltol 1e-4, which leaves 0.03 LSB at the same cost.
     - make converge (recorded in doc/failures.rst 5.7)
   * - 6
     - One conversion costs 25 to 35 CPU s, so mismatch and extracted runs
       do not fit CI.
     - medium
     - The Gm cell's 144 unit instances are merged into 31 devices after
       sampled offset sigmas of both forms agreed (0.847 and 0.744 mV over
       60 samples, within the sampling spread). The tester uses KLU. The
       extracted blocks are simulated with their fingers merged back
       (alctac/fingers.py), because Magic writes one device per finger.
       The result is in the README.
     - convert prints CPU s per conversion
   * - 7
     - The loop bench prints no figure of the OTA's dc gain or of the
       integrator's gain error, which drive the LSB drift.
     - low
     - The loop bench prints ota_dc_gain_db, its least value over the
       output swing, and integrator_gain_error_pct at every corner.
     - loop
   * - 8
     - The loop bench runs transfer with stop low, which the macro never
       does, omits the hold state and holds the outputs at v_cm only.
     - medium
     - Transfer runs with stop high, the hold state is added for both loops,
       and every state outside reset also runs at +0.375 and -0.375 V per
       side. Each row takes the least margin.
     - loop
   * - 9
     - The noise bench converts with 20 ps at trim code 12 on every corner,
       while a trimmed slow die sits near code 1, and its windowed part
       counts the OTA's flat output noise that the reset and sampling parts
       hold already.
     - medium
     - The bench picks the trim code at 27 C from its own held output, as
       the first trim step does, measures the LSB at the corner, and counts
       only the part of the output spectrum that grows as 1/f^2 over the
       window.
     - noise; tests/test_noise.py
   * - 10
     - benches/startup.sp shows one trajectory with ibias present before the
       supply, and holds the tail current only above 1 uA.
     - medium
     - Three copies start from a supply ramp, from a bias core held at zero
       current and from a late ibias. Each must end within 1 % of the dc
       operating point of a fourth copy (project row
       startup_operating_point).
     - startup
   * - 11
     - The trim range is used up: slow dies trim to code 1 of 0 to 31 and
       the fast die to 28, and a Gm that follows 1/R widens the spread to
       16.8 to 26.8 ps at code 16.
     - medium
     - The bank covers 0.673 to 1.299 of nominal in steps of 2.02 %
       (extracted). Over the five trim samples the tt dies trim to codes 12
       to 14, the slow dies to 4 and 5 and the fast dies to 26 to 28, so
       three codes or more are left at each end. The window copy keeps the
       same ratio. Over ten samples in `make mismatch` the slow dies trim to
       codes 3 to 5. At the crossings the ff die with high R and C trims to
       code 3 and the ss die with low R and C to 28 (doc/crossings.rst). The
       moved bank was reviewed afterwards (section 5).
     - trim at tt, slow_hot and fast_cold over five samples
       (trim_lsb); tests/test_trim.py
   * - 12
     - benches/power.sp counts ibias twice with a typed value, and the
       logic draws nothing in d_cosim.
     - low
     - ibias is counted once, in the vdd pin. The logic is added as an
       estimate from the flip-flop count of a Yosys synthesis and the kit's
       clock energy of a dfrtp_1.
     - power; tests/test_power.py

4 Review of the changed plan
----------------------------

The changes of section 3 to the common-mode loop, the front end's levels
and degeneration and the trim range were reviewed before they were taken
into the plan, by a reviewer who had no part in them and read only the
specification, the first plan and a description of the three changes. The
reviewer worked cases by arithmetic and with small test structures of kit
devices at the corners, and did not build the design. No fault breaks a
binding row. Two were reported.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The drift was budgeted from the resistor alone (+3.5 % at 125 C). In
       a test structure of the pair on its constant-gm bias, the signal
       current falls 4.8 % from 27 to 125 C, because the share of Va across
       the resistors falls too. With the trim's half step the worst
       trimmed LSB is +6.7 %, so the 8 % row keeps 1.3 points. The bias
       current moves 0.91 to 1.14 times over temperature, not the 0.67 to
       1.5 of the first plan.
     - low
     - The drift is budgeted with the resistor share. The convert bench at
       slow_hot is the case that covers it.
     - convert at slow_hot (lsb_drift)
   * - 2
     - The dc servo of the CMFB was stated to move each sink by +-0.2 mA.
       It can add 0.2 mA but remove only the 0.1 mA share of cmc, and only
       by starving the fast path's mirror. No corner was found that needs
       more than -0.1 mA.
     - low
     - The range is stated as +0.2 and -0.1 mA per side. The idle bench
       over mismatch at every corner shows the loop in range.
     - idle (three samples at every corner)

The reviewer found the trim range sound (the slow die needs code 2.9 and
the fast die 25.9 of the bank's nominal values, with 7 % and 8 % left for
mismatch), the degeneration figures and the power consistent, and the
common-mode loop closed in every state with the servo recovering from 0 V
in about 1 us. The reviewer did not check the OTA's margins, the tails'
headroom over v_init, mismatch, noise or settling, which the benches cover.
The reviewed bank covered 0.724 to 1.350 of nominal. It was moved down to
0.673 to 1.299 afterwards, when the extracted Gm cell raised every LSB by
about 5 %, and that move was not reviewed.

5 Review of the moved trim bank
-------------------------------

The move of the trim bank to 0.673 to 1.299 of nominal was reviewed after
it was made, by a reviewer who had no part in the design and read only the
specification and a description of the change with the measured pre-trim
LSB and trim codes of the five trim samples per process. The reviewer
worked by arithmetic and with test structures of the kit's cap_mim_m3_1
and res_high_po at their corners. A 2.4 um MIM unit moved -18.2 % and
+17.4 % at the low and high cap corners and a 14.5 um plate -12.4 % and
+12.7 %, and a w 1 l 1 res_high_po segment +6.34 % at 125 C and +2.15 % at
-40 C against 27 C. With these figures the reviewer found the trim codes of
the slow and fast dies as measured. Five faults were reported. The table
gives each with the answer taken here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Answer
     - Cover
   * - 1
     - The five-sample spreads give a sigma of about 1.5 % on the slow die
       and 1.0 % on the fast die. A 3-sigma fast die needs code 29 and
       leaves two codes, a 3-sigma slow die needs code 3 and leaves three.
     - low
     - Not changed. Over the trim samples three codes or more are left at
       each end, and a die falls off the bank only beyond 7 sigma. Such a
       die would trim to code 0 or 31, and the trimmed LSB that the
       procedure reports would show it more than 2 % off.
     - trim at tt, slow_hot and fast_cold (pretrim_spread, trim_lsb)
   * - 2
     - At the low end of the bank one step is 3.0 % of Cint, so the half
       step is 1.43 % at code 3. With one reading per interval the
       estimate of the LSB can be off by 1 code in 160 (0.63 %), which
       gives 2.06 % against the 2 % of the trim row.
     - high
     - Open for the datasheet. In simulation (no noise, one conversion
       per interval) the trimmed LSB lies within 1.27 % on every trim
       sample. On a tester the noise dithers the codes, and the production
       procedure must average enough conversions per interval to bring the
       estimation error well under 0.5 %.
     - trim at every process (trim_lsb)
   * - 3
     - The drift row has no margin: +7.98 % at slow_hot against 8 %, of
       which the resistor's own temperature coefficient is about 6 %. The
       4 % stretch row is missed. The move itself adds no drift, since the
       kit's MIM has no temperature coefficient. The reviewer suggested a
       third of the resistance in res_xhigh_po.
     - high
     - Known and listed. res_xhigh_po is not used because ngspice drops its
       temperature coefficient, so a compensation built on it could not be
       simulated.
     - convert at slow_hot (lsb_drift, lsb_drift_stretch)
   * - 4
     - On a fast die at -40 C an LSB of 19.02 ps (trim error and drift
       stacked) puts +2.4 ns at 126.2 LSB, and with a zero-code error of
       +2 LSB above the top code.
     - high
     - Not reached in the runs. The convert bench at fast_cold reads an LSB
       3.69 % low (19.26 ps) with a zero error within 1 LSB, so +2.4 ns
       reads at most 254. The transfer_fit row at fast_cold includes the
       +2.4 ns code and would fail on a clipped one.
     - convert at fast_cold (transfer_fit, zero_code)
   * - 5
     - The trim code now also absorbs the 5 % lower charge of the extracted
       Gm cell, which the window copy does not see, so the window is about
       286 LSB rather than 300.
     - low
     - Accepted. The window stays within 15 % of 300 LSB at every corner,
       which is what the timing block needs.
     - timing bench at every corner

6 Review of the whole macro
---------------------------

The whole macro as it landed with the error model, the logic bench, the
flow and the datasheet (commit 1f53689) was reviewed by working concrete
cases through the model, the logic, the drawn core, the benches and the
datasheet. Each case below makes a figure or a document claim more than the
macro does. Rows 1 to 8 were repaired in the circuits, benches, logic and
model, and the cover column names the test or run that can now fail where
the design is wrong. Figures are from the extracted core unless marked
model or schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The fit read the integrator deck at 0, +0.4 and ±2 ns only, so the
       model was a line plus an edge term. Block figures of a front end that
       loses 4 LSB between 2 and 2.4 ns printed an INL of 0.00 LSB where the
       true transfer has 3.18 LSB, and an odd cubic 3.6 % short at 2 ns
       printed 0.68 against 2.49 LSB. model_agreement compared the codes at
       the two intervals that set the line, so it read 0.
     - high
     - The integrator deck runs 0, ±0.6, ±1.2, ±1.8, ±2 and ±2.4 ns in one
       run. The charge and the held output, with the OTA's gain over the
       output swing, are taken piecewise through the simulated intervals,
       and ±2 ns are left out of the fit, so the agreement compares a
       prediction with the transistors. The two front ends now print 2.62
       and 2.32 LSB (model).
     - tests/test_model.py (both front ends); model bench at every corner
       (inl, model_agreement)
   * - 2
     - Eight one-line slips in the fit and the model (the skew sign, the
       negative share off by 2, the reference Cint doubled, the sign of the
       edge charge, the drawn CDAC weights divided, the sign of the edge
       term, the leakage sign and the top-plate kT/C halved) each left every
       test passing.
     - medium
     - A test builds the block figures of a known die with edge charge,
       skew, unequal shares and leakage and checks that the fit recovers
       every parameter, and the noise of equation (5) is checked against a
       hand computation. Each of the eight slips, applied to a copy, and the
       leakage sign in the fit now fail a test.
     - tests/test_model.py
   * - 3
     - The Monte Carlo's offset rested on a typed budget of 0.5 LSB for the
       OTA, CMFB, bias and level shifters and gave a sigma of 2.3 to 3.6
       LSB, against 6.9 LSB over ten whole-circuit samples, so the yield
       that it printed did not hold.
     - medium
     - Each model die's offset is drawn from mismatch runs at 20 seeds of
       a zero-interval deck of the whole front end with its own timing
       block (benches/model_offset.sp), with the CDAC and comparator decks.
       The integrator deck alone, driven by kit buffers, gave 3.9 LSB; the
       timing block doubles the spread. The typed budget is gone, and the
       remaining typed parameters are named in the error model document.
       Offset sigma 7.0 to 7.7 LSB (model), which matches the whole
       circuit.
     - `make model-mc` (Error model, section 4)
   * - 4
     - The offset trim of -16 to +15 LSB held about 2.3 sigma of the
       whole-circuit offset, so about 2.4 % of dies would be rejected (0.2
       to 17 % at 90 % confidence).
     - medium
     - Block shares at tt over eight seeds: gm_cell 5.96 LSB, timing
       1.13, ota 0.80, comparator 0.46, level_shifter 0.19, every other
       block 0.01 or less. The drawn Gm cell carries about 95 % of the
       variance and is far above the 1.2 LSB of the plan's budget, and
       halving it would take four times the area of its matched devices.
       The offset section was widened instead to six bits (-32 to +31),
       its MSB four top-plate units taken from the CDAC's attenuation, so
       the codes per volt stay at 161.25 (cdac_gain deck, schematic). The
       range holds 4.6 sigma of the
       ten-sample sigma, about 4.5 ppm rejected (up to 0.53 % at 90 %
       confidence).
     - trim bench at every corner (trim_lsb, zero_code_mismatch,
       zero_code_corners); Mismatch, section 3
   * - 5
     - The capture flip-flops kept D high while armed, so a second edge
       after the window end but before sar_ctrl took win_done counted as a
       pair. In the logic bench 21 of 102 late cases raised valid with code
       0 or 255, and the bench checked no counts, because its reference read
       the captures through the same two-flop stage as the RTL. On
       transistors an ls edge 9.7 ns after hs gave valid with code 0.
     - medium
     - Each capture flip-flop's D is its own output or the open window (one
       kit or2_1 per side and an inverter from the window end), so a late
       edge is never captured. The reference decides both captures from
       the capture times against the window end, and every abnormal case
       of the logic bench checks its counts. The transistor abnormal bench
       adds a second edge 3 ns after the window end in both orders, which
       gives lost.
     - logic bench; abnormal bench at tt (abnormal_late_lost,
       abnormal_late_valid); timing deck
   * - 6
     - benches/noise.sp chose its trim code with the first bank map,
       0.77 + 0.0185 x code, after the bank had moved to 0.673 + 0.0202 x
       code, so its die trimmed to codes 11, 1, 1 and 24 at tt, slow_hot,
       slow_cold and fast_cold where the production trim gives 12, 4, 4
       and 26.
     - low
     - The bench uses the production map at 27 C and 1.8 V and picks 12,
       4, 4 and 22. At fast_cold the LSB that it reads from the held output
       at code 16 is 17.79 ps against 16.67 to 17.11 ps from the codes of
       the trim bench, so it stays four codes low. The precision there is
       0.256 LSB rms with code 22 (CI run of b420420) and 0.249 with code 26
       forced in a scratch run, so the figure errs on the safe side. Listed
       in signoff/pending.
     - noise bench at every corner (precision)
   * - 7
     - The Gm cell's drain hold loop (vbp) and the v_cm follower had no
       loop bench. Opened, the follower had 26 degrees of phase margin at
       tt and 9 at fast_cold, with two low poles at v_cm and at the
       follower's drain (ycm).
     - high
     - alctac/loops.py opens both loops in a copy of the block netlists,
       and the loop bench measures them with the probes of the OTA's loop
       in every state. A 4 pF MIM from ycm to vss makes that node the
       dominant pole. The hold loop reads 80.5 to 89.2 degrees and the
       follower 71.7 to 75.6 degrees over the four corners (CI run of
       b420420, extracted core).
     - loop bench at every corner (hold_phase_margin,
       follower_phase_margin)
   * - 8
     - benches/startup.sp held the bias core and the Gm cell with the OTA
       and the CMFB replaced by diodes, so the start-up of the CMFB's servo
       and of the OTA's common-mode loop, both self-biased, was not shown.
     - medium
     - A wake-up bench powers the whole macro up from 0 V in 1 us, with
       ibias present and with ibias 1 us after vdd reaches 1.7 V, and
       converts +1.6 ns at 4 MS/s against the settled code. The macro
       converts within 2 LSB 0.61 to 0.87 us after vdd reaches 1.7 V
       (CI run of b420420, extracted core). Before that, while the servo slews,
       conversions raise valid with codes anywhere from 0 to 255, which
       the datasheet tells the controller to discard.
     - wakeup bench at every corner (wakeup_time, wakeup_late_ibias)
