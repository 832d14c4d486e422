.. ------------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the alctac dead-time converter
.. ------------------------------------------------------------------------------

alctac dead-time converter
==========================

alctac is a hard macro for a buck-converter controller on SKY130. Once per
switching cycle, at up to 4 MS/s, it converts the signed interval between
the high-side and low-side gate-drive edges into an 8-bit code with 20 ps per
LSB over ±2.4 ns. It runs from 1.7 to 1.9 V over -40 to 125 C, and ships with
a production trim of its integrating capacitor and offset, set once at 27 C,
and the Python procedure that sets it.

1 Design
--------

Each edge is captured by a kit flip-flop. The first capture releases the
integrator reset and both level-shifter presets together. Each capture then
steps its capacitive level shifter by Va, a capacitor ratio of vref, after a
matched delay. A source-degenerated NMOS Gm cell turns the difference of the
two level-shifter outputs into a current, and a fully differential
folded-cascode OTA with the trimmed Cint in feedback integrates it. An RC
window of the Gm cell's own resistor segments and a half-size copy of the
Cint bank stops the integration about 7 ns after the first edge, so the held
output is proportional to the interval. An 8-bit differential CDAC samples the
held output, and a StrongARM comparator resolves it under the control of
sar_ctrl while the front end resets for the next pair of edges.

The LSB is set by

.. math::

   t_\mathrm{lsb} = \frac{C_\mathrm{int}\, V_\mathrm{lsb}}{G_m\, V_a}

Va and Vlsb are both capacitor ratios of vref, so vref cancels. Gm follows
1/R of the degeneration segments, so the LSB follows R x Cint, and the 5-bit
trim of Cint removes its process spread. The window follows the same R x Cint,
so it stays close to 300 LSB on every die and an offset that integrates over
it keeps its size in LSB. The code is

.. math::

   \mathrm{code} = 128 + \frac{t_\mathrm{ls} - t_\mathrm{hs}}{t_\mathrm{lsb}} - \mathrm{offset\ word}

clipped to 0 and 255. The controller subtracts the offset word, which the
trim stores. Codes 8 to 248 cover -2.4 to +2.4 ns.

The signal path is shown below. Every block is transistors, and sar_ctrl is
synthesisable SystemVerilog.

::

  hs_edge --+                        +-- level_shifter --+
            +-- timing (kit cells, --+                   +-- gm_cell --> ota + cmfb + trim_bank --> cdac --> comparator
  ls_edge --+    RC window)          +-- level_shifter --+      ^                                    ^           |
                 |  presets, reset, steps, stop             bias                                     |           v
                 +-- win_done, cap_hs, cap_ls ---------------------------------------------> sar_ctrl --> code[7:0], valid, lost

2 Ports
-------

The macro has the ports below. Logic levels are vss and vdd.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - vref
     - input
     - 1.2 V reference. The macro holds 20.5 pF of its own decoupling
   * - ibias
     - input
     - 10 uA into the pin
   * - clk
     - input
     - 50 MHz SAR clock, asynchronous to the edges
   * - rst_n
     - input
     - asynchronous reset of the logic, active low
   * - hs_edge, ls_edge
     - input
     - a rising edge marks the high-side or the low-side event
   * - trim_cint[4:0]
     - input
     - Cint trim code, static
   * - trim_offset[5:0]
     - input
     - offset trim in LSB, two's complement (-32 to +31), static
   * - code[7:0]
     - output
     - 128 for a zero interval, larger when ls_edge comes later
   * - valid
     - output
     - high for one clk cycle after a conversion in which both edges were captured
   * - lost
     - output
     - high for one clk cycle instead of valid when a window ended with one edge
       captured. An edge after the window end is never captured

3 Operating conditions
----------------------

Every result in this datasheet holds under the conditions below. The
benches drive every input through the source impedance given and load every
output with a kit inverter.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Bench source
   * - Supply vdd
     - 1.7 to 1.9 V
     - 0.1 ohm
   * - Junction temperature
     - -40 to 125 C
     -
   * - vref
     - 1.2 V
     - 20 ohm
   * - ibias
     - 10 uA
     - 1 kOhm
   * - clk
     - 50 MHz
     - 50 ohm
   * - hs_edge, ls_edge
     - 50 ps edges, one pair per 250 ns or slower
     - 50 ohm
   * - Interval t_ls - t_hs
     - -2.4 to +2.4 ns
     -

The corners of the tables below are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - R and C
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 1.8 V
     - 27 C
   * - slow_hot
     - ss
     - high
     - 1.7 V
     - 125 C
   * - slow_cold
     - ss
     - high
     - 1.7 V
     - -40 C
   * - fast_cold
     - ff
     - low
     - 1.9 V
     - -40 C

4 Conversion
------------

One conversion follows the sequence below. The times are the latest that
sar_ctrl allows for a window that ends 8 ns after the first edge and just
after a rising clk edge.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Step
     - Event
     - Time from the first edge
   * - 1
     - The first capture opens the integrator reset and releases both
       level-shifter presets
     - 0.4 ns
   * - 2
     - Each level shifter steps a matched delay after its capture
     - 0.7 ns, the second up to 2.4 ns later
   * - 3
     - The window ends, the steering switches divert the Gm current, and
       win_done rises
     - 8 ns at most
   * - 4
     - win_done passes the two-flop synchroniser, and sar_ctrl connects the
       CDAC to the held outputs for one clk cycle
     - 68 ns at most
   * - 5
     - The CDAC samples, the offset section is preset, and the front end is
       reset
     - 88 ns at most
   * - 6
     - The front end is armed again once win_done reads low and two clk
       cycles have passed
     - 148 ns at most
   * - 7
     - Eight bit cycles. code updates, and valid or lost is high for one clk
       cycle
     - 248 ns at most

The front end is armed again before the eight bit cycles end, so a pair of
edges every 250 ns converts without loss. An edge that comes while the front
end is not armed is ignored, so a pair that straddles the re-arm gives lost.
A window with one edge captured ends as any other and gives lost, and code
keeps its value. The capture flip-flops take an edge only while the window is
open, so a second edge that comes after the window end, even before sar_ctrl
has seen win_done, also gives lost.

After power-up the macro converts within 2 LSB of its settled code 0.61 to
0.87 us after vdd reaches 1.7 V at the four corners, with ibias present from
the start, and 0.87 to 1.37 us after ibias arrives when ibias comes late
(wake-up bench in the CI run of section 5, extracted core, +1.6 ns pairs at
4 MS/s, rst_n released 30 ns after vdd reaches 1.7 V). Until then the common-mode servo of the integrator is still
slewing, and conversions can raise valid with any code, so the controller
must discard the codes of the first 1 us after vdd reaches 1.7 V, or 1.5 us
after ibias arrives.

5 Results
---------

The table below gives the specification's rows and some of the project's
own rows from `signoff run signoff/alctac.toml`, run by `.ci/run` in a fresh
clone with an empty HOME on commit b420420. The drawn blocks (gm_cell, ota,
cmfb and trim_bank) are simulated from their extracted layout, capacitance
only, and the other blocks from their schematics. The error model rows come
from the model. A range gives the least and greatest of the mismatch samples
at that corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 9 13 13 13 13 5

   * - Row
     - Limit
     - Unit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - From
   * - Transfer, nine intervals against the trimmed line
     - ±2
     - LSB
     - 2
     -
     -
     -
     - E
   * - Transfer against its best-fit line
     - ±3
     - LSB
     - 0.43
     - 0.49
     - 0.77
     - 0.48
     - E
   * - Trimmed LSB, trim held from 27 C
     - ±8
     - %
     - -0.77
     - +6.07
     - -1.48
     - -2.76
     - E
   * - Zero-interval code after the offset word
     - ±2
     - LSB
     - -1
     - 0
     - 0
     - 0
     - E
   * - Zero-interval code over five mismatch samples
     - ±2
     - LSB
     - -1 to 0
     - -2 to 0
     - 0 to 1
     - 0
     - E
   * - Trimmed LSB at 27 C over five mismatch samples
     - ±2
     - %
     - -0.62 to +0.63
     - -1.23 to +0.63
     - (slow die)
     - -0.62 to +0.63
     - E
   * - LSB before trim over five mismatch samples
     - reported
     - ps
     - 21.05 to 22.22
     - 26.02 to 27.35
     - (slow die)
     - 16.67 to 17.49
     - E
   * - Single-shot precision at 2 ns, quantization excluded
     - 0.6
     - LSB rms
     - 0.335
     - 0.417
     - 0.337
     - 0.256
     - E
   * - OTA phase margin, integrating loop with the CDAC
     - 50
     - deg
     - 70.3
     - 70.5
     - 67.6
     - 71.1
     - E
   * - Common-mode loop phase margin
     - 50
     - deg
     - 70.0
     - 78.0
     - 71.4
     - 61.7
     - E
   * - Gm cell drain hold loop phase margin (project row)
     - 50
     - deg
     - 83.7
     - 80.9
     - 80.5
     - 89.2
     - E
   * - v_cm follower phase margin (project row)
     - 50
     - deg
     - 72.5
     - 75.4
     - 75.6
     - 71.7
     - S
   * - Wake-up from vdd at 1.7 V to good codes (project row)
     - 10
     - us
     - 0.863
     - 0.867
     - 0.607
     - 0.853
     - E
   * - Power at 4 MS/s
     - 5
     - mW
     - 4.05
     -
     -
     -
     - E
   * - INL over ±2.4 ns
     - ±2
     - LSB
     - 0.26
     - 0.36
     - 0.61
     - 0.25
     - M
   * - DNL over ±2.4 ns (stretch)
     - ±0.5
     - LSB
     - 0.12
     - 0.11
     - 0.12
     - 0.14
     - M
   * - Model against transistors at ±2 ns
     - 2
     - LSB
     - 0
     - 0
     - 1
     - 0
     - M, E

In the last column, E marks the whole circuit with the drawn blocks
extracted, S a schematic block with the drawn blocks around it extracted,
and M the error model. The trimmed LSB misses the 4 % stretch row
at slow_hot. The slow dies are trimmed on the ss process at 27 C, so
slow_hot and slow_cold share one trim run. The power includes 0.20 mW that
is estimated for the logic from its flip-flop count.

.. image:: transfer_corners.png

The plot above shows the nine conversions at each corner after the trim at
27 C, and their error from the line that the trim at 27 C sets (`make
plots` on the folder of the same run, extracted core). The ±2 LSB band is the
acceptance at tt. At the other corners the error grows with the drift of the
LSB, and the transfer against its own best-fit line stays within 0.78 LSB.

.. image:: lsb_temperature.png

The plot above gives the trimmed LSB error at each corner of the same run.
The drift rests on the kit's model of res_high_po, whose body has a
temperature coefficient and whose contact head has none. The model of
cap_mim_m3_1 has no temperature coefficient.

6 Production trim
-----------------

The trim sets trim_cint and trim_offset and reads the offset word. It runs on
the tester at 27 C and 1.8 V, with vref at 1.2 V, ibias at 10 uA and clk at
50 MHz. The tester drives both edges with 50 ps rise times, and the two
programmed intervals of ±1.6 ns must differ by 3.2 ns within 3 ps (0.1 % of
the LSB) and centre on zero within 2 ps (0.1 LSB). alctac/trim.py implements
the steps below. It takes a tester object with one method, convert(intervals,
trim_cint, trim_offset), so the same code drives ngspice and a production
tester.

1. Set trim_offset to 0 and trim_cint to 16, and convert +1.6 ns and
   -1.6 ns, averaging N conversions of each.
2. Estimate the LSB as 3.2 ns over the difference of the two mean codes.
3. Choose the trim_cint whose nominal Cint (0.673 + 0.0202 x code of the
   nominal) brings the LSB closest to 20 ps. Measure there and at the
   neighbouring code on the side of the error, fit the LSB against the code,
   and keep the code closest to 20 ps.
4. Set trim_offset to minus the mean of the two codes less 128, rounded half
   up.
5. Convert ±1.6 ns once more, and store the mean of the two codes less 128,
   rounded half up, as the offset word.

A die is rejected when a reading is clipped (0 or 255), missing or not
monotonic, when the offset trim lies outside -32 to +31, or when the LSB read
in step 5 is more than 2 % from 20 ps.

The offset before the trim has a sigma of 6.9 LSB over ten mismatch samples
at 27 C on the ss process (5.0 to 11.3 LSB at 90 % confidence) and 5.5 LSB
over forty at tt (doc/mismatch.rst section 3, whole circuit on
transistors). The offset range therefore holds 4.6 sigma of the larger
figure, and the trim is expected to reject about 4.5 ppm of dies for their
offset (up to 0.53 % at the 90 % confidence bound of the sigma), assuming
a normal offset. About 95 % of the offset variance comes from the Gm cell.

On a tester N is 64. A reading then has a noise of about 0.06 LSB rms
(0.34 LSB of analog precision and the quantization, over 8), which leaves
0.05 % of error in the LSB estimate of step 2 and breaks the tie that a
noiseless reading leaves on a die whose offset falls between two codes. The
trim takes about 640 conversions, 160 us at 4 MS/s. In simulation N is 1,
because an ngspice transient has no noise.

7 Layout
--------

The Gm cell, the OTA, the CMFB and the trim bank are drawn by layout/core.py
with klayout.db, with the matching each needs. The Gm cell is a left half and
its mirror image, with its input, tail and load fingers interleaved
common-centroid between dummies. The OTA's input pair and mirrors are
interdigitated. The CMFB pairs are split and matched, and the trim bank's MIM
units sit in a common-centroid array inside a ring of shorted dummies. Each
block passes the kit's KLayout DRC deck, Magic's DRC and an LVS match in its
own configuration. The sizes below are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Size (um)
     - Area (um2)
   * - gm_cell
     - 68.42 x 183.46
     - 12,552
   * - ota
     - 92.64 x 163.06
     - 15,106
   * - cmfb
     - 63.25 x 226.78
     - 14,344
   * - trim_bank
     - 93.53 x 50.54
     - 4,738, two in the macro

.. image:: layout_gm_cell.png

.. image:: layout_ota.png

.. image:: layout_cmfb.png

.. image:: layout_trim_bank.png

The pictures above show the drawn gm_cell, ota, cmfb and trim_bank, made by
layout/png.py from the GDS that layout/core.py writes.

8 Error model
-------------

The error model (alctac/model.py, doc/model.rst) turns an interval into a
code through the charge of the Gm cell in each state of the two gates, the
window, the effective Cint with the OTA's finite gain and the hold leakage,
each CDAC capacitor's own value, the comparator's threshold and the noise of
every source. The model bench takes every parameter from short block
simulations at the corner, with the drawn blocks extracted, trims the model
die with the production procedure at 27 C and 1.8 V, and converts -2 and
+2 ns with that trim on the whole circuit at the same corner. The charge and
the held output are taken piecewise through the integrator deck at 0, ±0.6,
±1.2, ±1.8 and ±2.4 ns. The runs at -2 and +2 ns are left out of the fit, so
the agreement compares a prediction with the transistors. INL and DNL
come from the code transition levels over -2.4 to +2.4 ns against their
least-squares line, worst over the nominal CDAC and five drawn with the
kit's mismatch.

The table below gives the model bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 12 12 12 10

   * - Corner
     - Trim
     - Model codes at -2, +2 ns
     - Transistor codes
     - Agreement (LSB)
     - INL (LSB)
     - DNL (LSB)
     - LSB error (%)
   * - tt
     - 12
     - 26, 228
     - 26, 228
     - 0
     - 0.26
     - 0.12
     - -1.09
   * - slow_hot
     - 4
     - 33, 222
     - 33, 222
     - 0
     - 0.36
     - 0.11
     - +5.97
   * - slow_cold
     - 4
     - 27, 227
     - 26, 228
     - 1
     - 0.61
     - 0.12
     - -0.13
   * - fast_cold
     - 26
     - 25, 230
     - 25, 230
     - 0
     - 0.25
     - 0.14
     - -2.31

The limits are 2 LSB for the agreement and the INL, and 0.5 LSB for the DNL
(a stretch row). The figures are from the model bench in the CI run of
section 5. The agreement compares model and transistors, and the other
figures come from the model. Most of the INL is a step at zero from a charge
lost at the edges of an interval (0.9 to 2.2 fC).

.. image:: model_linearity.png

The plot above gives the INL and DNL of the model at each corner, nominal
CDAC, with the trim that the model chose (`make plots` on the model dies of
the CI run of section 5, model).

.. image:: model_precision.png

The plot above gives the model's precision against the interval (`make
plots` on the same run, model, noise draws at seed 20261222). The noise
of the Gm cell and OTA integrates over the whole window whatever the
interval, so the analog precision (lines, quantization excluded) does not
depend on it. The dots give the standard deviation of 400 noisy conversions
at each interval, quantization included. The noise of the Gm cell, OTA and
comparator in the model is the budget of the plan, and the kT/C terms are
computed from the netlist. The precision row itself comes from .noise of the
transistors (section 5).

A Monte Carlo of the model over 1000 dies at each corner (`make model-mc`,
doc/model.rst section 4, run on commit db0a9ac) draws each die's offset from
mismatch runs at 20 seeds of the whole front end with its timing block, a
sigma of 5.2 to 5.4 LSB before the trim. Every die trims within the offset
range of -32 to +31 and none clips at ±2.4 ns (model). The whole circuit on
transistors gives an offset sigma of 6.9 LSB over ten samples on the ss
process and 5.5 LSB over forty at tt (doc/mismatch.rst). The noise of the Gm
cell, OTA and comparator in the model is typed from the plan's budget.

9 Logic
-------

sar_ctrl is synthesisable SystemVerilog (rtl/sar_ctrl.sv) with 44
flip-flops. In every transistor bench it runs in ngspice through d_cosim.
Its own benches are described in doc/logic.rst. A self-checking testbench
compares it with an independent cycle model of the sequence in twelve groups
of cases (every held value, lone and simultaneous edges, windows at 80 phases
of the clock, edges during a conversion, reset during a conversion and bursts
up to 10 MS/s). The cycle model decides that both edges were captured from
the capture times against the window end, not from the logic's own
synchronisers, and every abnormal case checks its counts of valid and lost.
A reset test drives every input unknown and counts unknown outputs. The stock OpenROAD flow of the tools places and routes it on
sky130hd, and OpenSTA times the routed netlist with a 5 % derate at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The kit
has no slow Liberty at 125 C, so the slow corner runs 0.1 V below the lowest
supply instead. The flow's own LVS target fails as installed and is not run,
so the routed block has no LVS or DRC of its own.

The logic figures are listed below, from the CI run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Value
   * - Failures of the self-checking testbench
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Worst setup slack, slow and fast corners
     - 0 ns or more
     - 2.258 ns
   * - Worst hold slack, slow and fast corners
     - 0 ns or more
     - 0.082 ns
   * - Routing violations
     - 0
     - 0

10 Open items
-------------

The items below are not met, and stand in signoff/pending with their best
figures.

- The trimmed LSB reads +8.30 % at the crossing of the ss process with low R
  and C at 125 C and 1.7 V (`make crossings`, doc/crossings.rst), against
  8 %.
- One whole-circuit conversion costs 33.6 CPU s at tt in the CI run of
  section 5, against the 15 CPU s aimed for. `.ci/run` took 44 minutes in
  that run, against 30.
- At fast_cold the noise bench trims its die to code 22 where the production
  trim picks 26, because the LSB that it reads from the held output differs
  from the one read from the codes. Its precision there is 0.256 LSB rms,
  against 0.249 with code 26 forced.

The following were not run for this datasheet: LVS and DRC of the routed
sar_ctrl (the flow's own LVS target fails as installed), `make mismatch` and
`make crossings` after the sixth offset bit, the window-gated captures and
the v_cm follower's capacitor (their records in doc/mismatch.rst section 1
and doc/crossings.rst are from commit 12c70b6), and any measurement of
silicon.
