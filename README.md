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
Cint in feedback integrates it. An RC window of the Gm's resistor segments and
a copy of the Cint bank stops the integration about 7 ns after the first edge,
so the held output is proportional to the interval. An 8-bit differential
CDAC samples it and a StrongARM comparator resolves it under the control of
sar_ctrl, which is SystemVerilog run inside ngspice through d_cosim.

## 1 Block diagram

```
hs_edge --+                          +-- level_shifter --+
          +-- timing (kit cells,  ---+                   +-- gm_cell --> integrator (ota, cmfb, --> cdac --> comparator
ls_edge --+    RC window)            +-- level_shifter --+       ^        trim_bank x 2)             ^           |
               |  preset, rst_int, step_hs, step_ls, stop     bias                                   |           v
               +-- win_done, cap_hs, cap_ls ---------------------------------------------------> sar_ctrl --> code[7:0], valid, lost
```

## 2 Results

RESULTS_TABLE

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
| trim_offset[4:0] | input     | offset trim in LSB, two's complement, static |
| code[7:0]        | output    | 128 for a zero interval, larger when ls_edge is later |
| valid            | output    | high for one clk cycle after every conversion with both edges |
| lost             | output    | high for one clk cycle instead of valid when a window ended with one edge |

## 4 Blocks

Each block is one hand-written SPICE subcircuit in circuits/, with the reason
for each size beside the device. circuits/integrator.sp and circuits/alctac.sp
only compose the blocks. The conversion control is rtl/sar_ctrl.sv, run in
ngspice through d_cosim with Icarus (rtl/sar_ctrl_cosim.sv gives it one input
and one output vector).

| Block         | Contents |
|---------------|----------|
| timing        | kit flip-flops capture the edges; twin NOR gates release the presets and the integrator reset together; two dlygate4sd3_1 per side delay each step; an RC window of 26 res_high_po segments and a half-size copy of the Cint bank ends the integration |
| level_shifter | per side, a cap_mim_m3_1 divider stepped by an inverter supplied from vref (Va 0.249 V at tt), preset to v_init |
| gm_cell       | NMOS pair with split tails and res_high_po degeneration, loads biased from an in-cell replica, neutralization capacitors, steering switches |
| bias          | constant-gm cell on res_high_po segments started from ibias; v_init, v_vg, buffered v_cm; currents for the OTA and the CMFB |
| ota           | fully differential folded cascode with NMOS inputs and low-Vt reset switches |
| cmfb          | capacitive sensing into a node reset to v_cm, one low-Vt pair; the reset ties both outputs to v_cm |
| trim_bank     | per side, 0.493 pF fixed and 31 units of 11.84 fF in binary groups, switched on the virtual-ground side |
| cdac          | 8-bit split differential array of 2 um cap_mim_m3_1 units with a 5-bit offset section, low-Vt transfer gates |
| comparator    | StrongARM with a NOR latch, strobed on the falling clk edge |

## 5 Production trim

The trim runs at 27 C and 1.8 V with the procedure in alctac/trim.py, which
takes a tester object, so the same code drives ngspice or a production tester.

1. With trim_offset 0 and trim_cint 16, convert +1.6 ns and -1.6 ns, each
   averaged over N conversions (N is 1 in simulation, which has no noise).
2. Estimate the LSB as 3.2 ns over the difference of the two codes.
3. Choose the trim_cint whose nominal Cint (0.77 + 0.0185 x code of the
   nominal) brings the LSB closest to 20 ps. Measure there and at the
   neighbouring code on the side of the error, fit the LSB against the code,
   and keep the code closest to 20 ps.
4. Set trim_offset to minus the mean of the two codes less 128, rounded half
   up. Reject the die if that lies outside -16 to +15.
5. Convert plus and minus 1.6 ns once more, and store the mean of the two
   codes less 128, rounded, as the offset word that the controller subtracts.

A missing, garbled, clipped or swapped reading stops the procedure with an
error.

## 6 Verification

The benches below produce the figures that signoff holds to the
specification at the typical, slow and fast corners. The convert, trim and
abnormal benches are Python commands (alctac/benches.py) that run whole-circuit
transients through alctac/tester.py, with the production trim of
alctac/trim.py as the procedure; the others are plain ngspice decks in
benches/.

| Bench    | What it runs | Figures |
|----------|--------------|---------|
| convert  | trim at 27 C and 1.8 V on the corner's process, then zero and nine intervals at the corner | line_error_lsb, fit_residual_lsb, lsb_error_pct, zero_error_lsb |
| trim     | the production trim at 27 C and 1.8 V, over five mismatch samples | lsb_error_pct, pretrim_lsb_ps |
| noise    | .noise of the front end in its integrating state and of each sampling switch in its on state, plus the comparator | precision_lsb |
| loop     | .ac loop gain of the OTA and of the common-mode loop in each state, with the real Gm cell and CDAC around them | phase_margin_deg, cm_phase_margin_deg |
| startup  | supply ramp from zero | settle_us, tail_ua |
| power    | ten back-to-back conversions at 4 MS/s | power_mw, valid_count, lost_count |
| abnormal | simultaneous edges, a lone hs edge, a lone ls edge and a normal pair | valid_count, lost_count, order_errors, simultaneous_offset_lsb |
| idle     | the front end held in reset for 10 us, over mismatch | out_cm_error_mv |

Block benches that signoff does not run are kept in benches/ as well:
timing.sp (step delay and window per corner), integrator.sp (slope and
settling with a current stimulus), sar.sp (conversions of held levels).

ngspice has no periodic noise analysis and its devices are silent in
transient, so precision_lsb is an estimate from .noise in each switch state.
One whole-circuit conversion takes about 35 CPU s at typical against the
20 s aimed for. About 700 transistors are evaluated at every Newton step,
and a conversion needs some 1,600 time points because the 50 MHz clock, the
bit cycles and the picosecond edges each force small steps.

## 7 Use

Two commands do all the set-up they need:

| Command     | What it does |
|-------------|--------------|
| `make run`  | Trims the simulated die at 27 C and 1.8 V with the production procedure, then converts zero and nine intervals from -2.4 to +2.4 ns at the typical corner, and prints the codes and their errors |
| `make test` | Runs the pytest tests, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool this project needs: it runs the benches at every corner
and holds each figure to the specification. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row and part not met or not built yet.
