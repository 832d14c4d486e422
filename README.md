# alctac

alctac is a hard macro for a buck-converter controller on SKY130. Once per
switching cycle, at up to 4 MS/s, it measures the signed dead time between the
high-side and low-side gate-drive edges with 20 ps per LSB over ±2.4 ns, from
1.7 to 1.9 V and -40 to 125 C. The code is 128 for a zero interval and grows
when ls_edge comes later.

Each edge is captured by a kit flip-flop. The first capture releases the
integrator reset and both level-shifter presets, and each capture steps its
capacitive level shifter by Va, a capacitor ratio of vref, after a matched
delay. A source-degenerated NMOS Gm cell turns the difference of the two
level-shifter outputs into a current, and a folded-cascode OTA with the trimmed
Cint in feedback integrates it. Its common-mode loop stays closed in every
state, and the reset only clears Cint. An RC window of the Gm's resistor
segments and a copy of the Cint bank stops the integration about 7 ns after the
first edge, so the held output is proportional to the interval. An 8-bit differential
CDAC samples it and a StrongARM comparator resolves it under the control of
sar_ctrl, which is SystemVerilog run inside ngspice through d_cosim.

The datasheet, doc/datasheet.rst, gives the design, the ports, the operating
conditions, the results at every corner, the error model, the logic and its
flow, the layout and the production trim step by step. This README keeps the
results of the last CI run and how to build and test the macro.

## 1 Block diagram

```
hs_edge --+                          +-- level_shifter --+
          +-- timing (kit cells,  ---+                   +-- gm_cell --> integrator (ota, cmfb, --> cdac --> comparator
ls_edge --+    RC window)            +-- level_shifter --+       ^        trim_bank x 2)             ^           |
               |  preset, rst_int, step_hs, step_ls, stop     bias                                   |           v
               +-- win_done, cap_hs, cap_ls ---------------------------------------------------> sar_ctrl --> code[7:0], valid, lost
```

## 2 Results

The figures below were produced by `signoff run signoff/alctac.toml`, run by
`.ci/run` in a fresh clone with an empty HOME on 2026-12-23 (commit b420420).
The drawn blocks gm_cell, ota, cmfb and trim_bank are simulated from their
extracted layout (capacitance only) in every row, and the other blocks from
their schematics. The inl and dnl rows come from the error model, and
model_agreement compares it with the transistors. A range gives the least and
greatest of the mismatch samples at that corner. The run ended SIGNOFF PASS
for every configuration. Items that no row of signoff holds and that are not
met are listed in signoff/pending.

| Row               | Limit          | Unit    | tt              | slow_hot        | slow_cold       | fast_cold       |
|-------------------|----------------|---------|-----------------|-----------------|-----------------|-----------------|
| transfer_line     | at most 2      | LSB     | 2               |                 |                 |                 |
| transfer_fit      | at most 3      | LSB     | 0.43            | 0.49            | 0.77            | 0.48            |
| lsb_drift         | -8 to 8        | %       | -0.77           | +6.07           | -1.48           | -2.76           |
| lsb_drift_stretch | -4 to 4        | %       | -0.77           | **+6.07**       | -1.48           | -2.76           |
| zero_code         | -2 to 2        | LSB     | -1              | 0               | 0               | 0               |
| zero_code_mismatch | -2 to 2       | LSB     | -1 to 0         |                 |                 |                 |
| zero_code_corners | -2 to 2        | LSB     | -1 to 0         | -2 to 0         | 0 to 1          | 0               |
| trim_lsb          | -2 to 2        | %       | -0.62 to +0.63  | -1.23 to +0.63  | (slow_hot die)  | -0.62 to +0.63  |
| pretrim_lsb       | reported       | ps      | 21.05 to 22.22  | 26.02 to 27.35  | (slow_hot die)  | 16.67 to 17.49  |
| zero_monotonic    | at most 0      | count   | 0               |                 | 0               |                 |
| precision         | at most 0.6    | LSB rms | 0.335           | 0.417           | 0.337           | 0.256           |
| phase_margin      | at least 50    | deg     | 70.3            | 70.5            | 67.6            | 71.1            |
| cm_phase_margin   | at least 50    | deg     | 70.0            | 78.0            | 71.4            | 61.7            |
| hold_phase_margin | at least 50    | deg     | 83.7            | 80.9            | 80.5            | 89.2            |
| follower_phase_margin | at least 50 | deg    | 72.5            | 75.4            | 75.6            | 71.7            |
| startup_time      | at most 10     | us      | 0.341           | 0.360           | 0.421           | 0.322           |
| startup_current   | at least 1     | uA      | 612             | 671             | 438             | 589             |
| startup_operating_point | 0.99 to 1.01 | ratio | 1.000         | 1.000           | 1.000           | 1.000           |
| wakeup_time       | at most 10     | us      | 0.863           | 0.867           | 0.607           | 0.853           |
| wakeup_late_ibias | -2 to 2        | LSB     | 0               | 0               | 0               | 0               |
| power             | at most 5      | mW      | 4.05            |                 |                 |                 |
| idle_common_mode  | -25 to 25      | mV      | -7.5 to 0.7     | -9.7 to -1.1    | -10.2 to -1.9   | -5.9 to 2.2     |
| inl               | -2 to 2        | LSB     | 0.26            | 0.36            | 0.61            | 0.25            |
| dnl (stretch)     | -0.5 to 0.5    | LSB     | 0.12            | 0.11            | 0.12            | 0.14            |
| model_agreement   | at most 2      | LSB     | 0               | 0               | 1               | 0               |
| logic_bench       | at most 0      | count   | 0               |                 |                 |                 |
| logic_reset       | at most 0      | count   | 0               |                 |                 |                 |
| flow_setup        | at least 0     | ns      | 2.271           |                 |                 |                 |
| flow_hold         | at least 0     | ns      | 0.080           |                 |                 |                 |
| flow_route        | at most 0      | count   | 0               |                 |                 |                 |

Bold figures miss their limit. lsb_drift_stretch is a stretch row and gates
nothing. zero_code_corners is a row of the project's own: signoff judges a
row with samples and no corners at tt alone, so the locked zero_code_mismatch
sees tt only, and this row holds the same figure at every corner.
transfer_line is met without margin. The codes lie within 0.43 LSB of their
best-fit line, and the rest is the trim's quantization (doc/design_review.rst
section 3, row 4). The trim codes over the five samples are 11 to 13 at tt,
3 to 5 on the slow dies and 24 to 27 on the fast dies, and their offset
trims lie within -5 to +4. The project's rows for abnormal inputs (two
valid, two lost, in order, zero code for simultaneous edges, and lost with
no valid for a second edge 3 ns after the window end in both orders) and
for ten back-to-back conversions at 4 MS/s (ten valid, no lost) are met at
tt. The power includes 0.20 mW estimated for the logic. The flow rows are
the worst of the slow and fast Liberty corners with 5 % derate, as
doc/logic.rst describes. The configurations of the drawn blocks end SIGNOFF
PASS, and all four planted faults are caught. The whole of `.ci/run` took
44 minutes (2629 s) on 8 cores. A last `.ci/run` in the same way on commit
c8d43db, after shared code in the tester, model and loop bench was merged
and the trim map fault patch regenerated, ended SIGNOFF PASS for every
configuration with the same figure in every row, in 38 minutes (2,307 s).

`make model-corners` and `make model-mc` on commit db0a9ac, whose circuits
are those of the run above, trim every one of 1000 model dies at each
corner within the offset range (doc/model.rst section 4). `make mismatch`
(doc/mismatch.rst) and `make crossings` (doc/crossings.rst) were last run on
commit 12c70b6, before the sixth offset bit, the window-gated captures and
the v_cm follower's capacitor, and were not run again. On those circuits
they met every convert row on every sample and every row of the short
benches at the five crossings, and the convert bench at three crossings read
+8.30 % of LSB drift at ss with low R and C at 125 C and 1.7 V, which is
listed in signoff/pending.

![Transfer at tt](doc/transfer_tt.png)

The plot shows the nine conversions of the convert bench at tt after the
production trim (generated by `python3 -m alctac.plots` from the log of that
bench in the same run).

## 3 Ports

The macro has the ports below. Logic levels are vss and vdd.

| Port             | Direction | Description |
|------------------|-----------|-------------|
| vdd, vss         | supply    | 1.7 to 1.9 V |
| vref             | input     | 1.2 V reference; the macro holds 20.5 pF of its own decoupling |
| ibias            | input     | 10 uA into the pin |
| clk              | input     | 50 MHz SAR clock, asynchronous to the edges |
| rst_n            | input     | asynchronous reset of the logic, active low |
| hs_edge, ls_edge | input     | a rising edge marks the high-side or low-side event |
| trim_cint[4:0]   | input     | Cint trim code, static |
| trim_offset[5:0] | input     | offset trim in LSB, two's complement (-32 to +31), static |
| code[7:0]        | output    | 128 for a zero interval, larger when ls_edge is later |
| valid            | output    | high for one clk cycle after every conversion with both edges |
| lost             | output    | high for one clk cycle instead of valid when a window ended with one edge captured; an edge after the window end is never captured |

## 4 Blocks

Each block is one hand-written SPICE subcircuit in circuits/, with the reason
for each size beside the device. circuits/integrator.sp and circuits/alctac.sp
only compose the blocks. The conversion control is rtl/sar_ctrl.sv, run in
ngspice through d_cosim with Icarus (rtl/sar_ctrl_cosim.sv gives it one input
and one output vector).

| Block         | Contents |
|---------------|----------|
| timing        | kit flip-flops capture the edges, their D gated by the open window so that no edge after the window end is captured; twin NOR gates release the presets and the integrator reset together; two dlygate4sd3_1 per side delay each step; an RC window of 38 res_high_po segments and a half-size copy of the Cint bank ends the integration |
| level_shifter | per side, a cap_mim_m3_1 divider stepped by an inverter supplied from vref (Va about 0.23 V at tt), preset to v_init |
| gm_cell       | NMOS pair of 20 fingers of 4/0.5 per side in moderate inversion on one res_high_po segment per side (gm about 2.8 times 1/R), split tails, low-Vt loads biased from an in-cell replica, neutralization capacitors, steering switches. Drawn |
| bias          | constant-gm cell on res_high_po segments started from ibias; v_init, v_vg, v_cm buffered by a super source follower whose drain node carries 4 pF as its dominant pole; currents for the OTA and the CMFB |
| ota           | fully differential folded cascode with NMOS inputs and low-Vt reset switches, 54 dB at tt. Drawn |
| cmfb          | outputs sensed through 1.2 MOhm in parallel with 50 fF, one low-Vt pair into the OTA sinks and a dc servo on 1 pF; the reset only shorts the outputs, through 32 um of low-Vt NMOS and PMOS. Drawn |
| trim_bank     | per side, a fixed cap_mim_m3_1 and 31 units in binary groups, 0.673 to 1.299 of the nominal Cint of 641.6 fF in steps of 2.02 % (extracted), switched on the virtual-ground side. Drawn |
| cdac          | 8-bit split differential array of 2 um cap_mim_m3_1 units with a 6-bit offset section (its MSB four top-plate units), low-Vt transfer gates, bottom-plate drivers of equal strength per unit |
| comparator    | StrongARM with a NOR latch, strobed on the falling clk edge |

The Gm cell, the OTA, the CMFB and the trim bank are drawn by
layout/core.py with the matching each needs: the Gm cell as a left half and
its mirror image, with its input, tail and load fingers interleaved
common-centroid between dummies; the OTA's input pair and mirrors
interdigitated; the CMFB pairs split and matched; the trim bank's MIM units in
a common-centroid array inside a ring of shorted dummies. Every port is
labelled on metal in the top cell. The sizes below are from signoff's LVS of
each block.

| Block     | Size (um)       | Area (um2) |
|-----------|-----------------|------------|
| gm_cell   | 68.42 x 183.46  | 12,552     |
| ota       | 92.64 x 163.06  | 15,106     |
| cmfb      | 63.25 x 226.78  | 14,344     |
| trim_bank | 93.53 x 50.54   | 4,738 (two in the macro) |

The drawn core takes 51,478 um2 in all, against the 50,000 um2 planned.

![gm_cell](doc/layout_gm_cell.png) ![ota](doc/layout_ota.png)
![cmfb](doc/layout_cmfb.png) ![trim_bank](doc/layout_trim_bank.png)

## 5 Production trim

The trim runs at 27 C and 1.8 V with the procedure in alctac/trim.py, which
takes a tester object, so the same code drives ngspice or a production tester.

1. With trim_offset 0 and trim_cint 16, convert +1.6 ns and -1.6 ns, each
   averaged over N conversions (N is 1 in simulation, which has no noise).
2. Estimate the LSB as 3.2 ns over the difference of the two codes.
3. Choose the trim_cint whose nominal Cint (0.673 + 0.0202 x code of the
   nominal) brings the LSB closest to 20 ps. Measure there and at the
   neighbouring code on the side of the error, fit the LSB against the code,
   and keep the code closest to 20 ps.
4. Set trim_offset to minus the mean of the two codes less 128, rounded half
   up. Reject the die if that lies outside -32 to +31.
5. Convert plus and minus 1.6 ns once more, and store the mean of the two
   codes less 128, rounded, as the offset word that the controller subtracts.

A missing, garbled, clipped or swapped reading stops the procedure with an
error.

## 6 Verification

The benches below produce the figures that signoff holds to the
specification at the typical, slow and fast corners. The convert, trim,
small and abnormal benches are Python commands (alctac/benches.py) that run
whole-circuit transients through alctac/tester.py, with the production trim
of alctac/trim.py as the procedure. The others are plain ngspice decks in
benches/. Every simulation runs with reltol 1e-4, because the default moved
the held integrator output by up to 0.95 LSB against a 20 ps step
(doc/failures.rst 5.7).

| Bench    | What it runs | Figures |
|----------|--------------|---------|
| convert  | trim at 27 C and 1.8 V on the corner's process, then zero and nine intervals at the corner | line_error_lsb, fit_residual_lsb, lsb_error_pct, zero_error_lsb |
| trim     | the production trim at 27 C and 1.8 V over five mismatch samples, then a zero interval at the corner with each sample's trim and offset word | lsb_error_pct, pretrim_lsb_ps, zero_error_lsb |
| small    | nine intervals from -0.2 to +0.2 ns at the nominal trim | falling_steps |
| noise    | the trim code chosen at 27 C and 1.8 V from the held output with the production bank map, then .noise of the front end in its integrating state and of each sampling switch in its on state, plus the comparator, in the LSB that the same run measures | precision_lsb |
| loop     | .ac loop gain of the OTA, of the common-mode loop, of the Gm cell's drain hold loop (vbp) and of the v_cm follower (ycm) in reset, integrating, hold and transfer, each also at +-0.375 V per side, with the real Gm cell and CDAC around them; alctac/loops.py opens the two local loops in a copy of the block netlists | phase_margin_deg, cm_phase_margin_deg, hold_phase_margin_deg, follower_phase_margin_deg, their unity-gain frequencies, ota_dc_gain_db, integrator_gain_error_pct |
| startup  | a supply ramp, a bias core held at zero current and a late ibias, against the dc operating point | settle_us, tail_ua, tail_ratio |
| wakeup   | the whole macro powered up from 0 V in 1 us, with ibias present and with ibias 1 us after vdd reaches 1.7 V, with +1.6 ns pairs at 4 MS/s against the settled code at trim_cint 12 | wakeup_us, late_error_lsb |
| power    | ten back-to-back conversions at 4 MS/s; the logic is added as an estimate from its 44 flip-flops | power_mw, valid_count, lost_count |
| abnormal | simultaneous edges, a lone hs edge, a lone ls edge, a normal pair, and a second edge 3 ns after the window end in both orders | valid_count, lost_count, order_errors, simultaneous_offset_lsb |
| idle     | the front end held in reset for 10 us, over mismatch | out_cm_error_mv |
| model    | block decks at the corner (Gm cell, timing, integrator, CDAC, comparator, MIM values with and without mismatch), the error model of alctac/model.py, its production trim at 27 C, and one whole-circuit transient at -2 and +2 ns with that trim | inl_lsb, dnl_lsb, agreement_lsb |
| logic    | the self-checking testbench of sar_ctrl against a cycle model, and the reset test, in Icarus | failures, reset_unknowns |
| flow     | the stock OpenROAD flow on sar_ctrl for sky130hd, then OpenSTA at the slow and fast Liberty corners with 5 % derate | setup_slack_ns, hold_slack_ns, route_violations |

The drawn blocks gm_cell, ota, cmfb and trim_bank are simulated in every
bench from their extracted layout (capacitance only). Magic writes one device
per finger, so alctac/fingers.py merges the fingers of each transistor back
into one device and keeps every extracted capacitance, and signoff checks
that netlist against the schematic. Each drawn block also has a
configuration of its own, with DRC, LVS and one row on the block alone.

| Configuration        | Row | Limit |
|----------------------|-----|-------|
| signoff/gm_cell.toml   | step asymmetry between the hs and ls sides through the real level shifters | within 0.5 % |
| signoff/ota.toml       | dc gain | at least 40 dB |
| signoff/cmfb.toml      | share of each output in the sensed common mode | 0.49 to 0.51 |
| signoff/trim_bank.toml | largest step between adjacent codes against the mean step | 0.5 to 1.5 |

Four faults are planted by patches in tests/cases/: a start-up detector
wired to the wrong node of the bias core (startup_detector_slip, which the
start-up rows must catch), a CDAC bit one unit short (cdac_bit_short, which
the model's INL row must catch), a trim unit mapped to the wrong bit
(trim_map_slip, which LVS of the trim bank must catch) and an OR in place of
the AND of both captures in sar_ctrl (sar_ctrl_valid_slip, which the logic
bench must catch).

Block benches that signoff does not hold to a limit are kept in benches/ as
well: timing.sp, integrator.sp, sar.sp, frontend.sp (held output, Gm current
and headroom of the real front end), cdac_gain.sp (codes per volt of the
CDAC) and cdac_threshold.sp (comparator threshold on the top plates at five
CDAC words). sweeps/alctac.toml lists the ones that run through signoff, with
the crossing corners.

ngspice has no periodic noise analysis and its devices are silent in
transient, so precision_lsb is an estimate from .noise in each switch state.
One whole-circuit conversion cost 32.7 to 37.0 CPU s in the convert bench of
the CI run of section 2 (33.6 CPU s per conversion at tt), with eight
simulations sharing the cores, against the 15 CPU s aimed for. The Gm
cell's 144 unit instances were merged into 31 devices, the tester uses the
KLU solver (12 % faster), and the extracted blocks are simulated with their
fingers merged. What is left is the expansion of about 850 kit transistors
and 200 capacitors, some 10 s for every ngspice run (a trim makes five), and
their evaluation at some 2,500 time points a conversion, to which the
extracted wiring adds. The whole of `.ci/run` took 44 minutes (2,629 s) on
8 cores in that fresh clone, against the 30 minutes aimed for. The spec
phase took 2,250 s of it, the four faults 339 s, and the wake-up bench,
new in this run, about 560 CPU s a corner. The CI run of commit 1511f6f
took 82 minutes on a host about 2.8 times slower.

## 7 Use

Two commands do all the set-up they need:

| Command     | What it does |
|-------------|--------------|
| `make run`  | Trims the simulated die at 27 C and 1.8 V with the production procedure, then converts zero and nine intervals from -2.4 to +2.4 ns at the typical corner, and prints the codes and their errors |
| `make test` | Draws the core, runs the pytest tests, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool this project needs: it runs the benches at every corner
and holds each figure to the specification. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row and part not met or not built yet.
`make test` prints that list before the run.

Both commands install the Python packages of requirements.txt, build the
co-simulated sar_ctrl with Icarus and draw the core with `make layout`. The
sweeps too long for CI are make targets whose results are recorded in doc/:
`make converge` (held output against the time step, doc/failures.rst 5.7),
`make mismatch` (convert over ten samples at slow_hot and slow_cold,
doc/mismatch.rst), `make crossings` (short benches at the crossings,
doc/crossings.rst), and `make model-corners` followed by `make model-mc`
(the model bench at every corner, then a Monte Carlo of 1000 model dies at
each, doc/model.rst). `make plots` draws the datasheet's plots from the
folder of a signoff run (PLOTS_RUN, build/signoff/alctac by default). They
need on the machine:

| Tool           | Use |
|----------------|-----|
| ngspice 45     | all simulations, with XSPICE and the d_cosim Icarus shim (ivlng) |
| Icarus Verilog | sar_ctrl compiled for d_cosim (iverilog -g2012) |
| sky130A PDK    | under $PDK_ROOT: device models and sky130_fd_sc_hd transistor netlists |
| signoff        | the project's sign-off, run by `make test` and `make run` |
| Magic, Netgen, KLayout | extraction, LVS and DRC of the drawn core, run by signoff; klayout.db in Python draws the core |
| Yosys          | counts the flip-flops of sar_ctrl for the power estimate, and synthesises it in the flow |
| OpenROAD, OpenSTA | the stock OpenROAD flow ($FLOW_HOME) on sar_ctrl, and its timing at two corners |
| Python 3.11    | numpy, scipy, matplotlib, pytest and klayout |

## 8 Files

| Path         | Contents |
|--------------|----------|
| circuits/    | one subcircuit per block, and the compositions integrator.sp and alctac.sp |
| layout/      | core.py draws gm_cell, ota, cmfb and trim_bank with klayout.db; png.py makes the pictures |
| rtl/         | sar_ctrl.sv and its d_cosim wrapper |
| tb/          | self-checking testbench of sar_ctrl, its cycle model and the reset test |
| flow/        | OpenROAD flow settings, SDC and OpenSTA script of sar_ctrl |
| benches/     | ngspice decks |
| alctac/      | production trim, figures, ngspice tester, command benches, error model and its bench and Monte Carlo, logic bench and flow runners, noise post step, logic power estimate, finger merge, plots |
| tests/       | pytest tests of the Python code; tests/cases/ holds their inputs and the planted faults |
| signoff/     | the locked limits, the configurations and the open items |
| sweeps/      | benches and crossing corners run outside CI |
| doc/         | datasheet, error model, logic, design review, design failures, crossings, mismatch, plots |
