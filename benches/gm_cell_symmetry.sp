* gm_cell_symmetry testbench: Gm cell output current for a step on either gate
* ==============================================================================
* gm_cell_symmetry.sp   signal current asymmetry between the two input signs
* ==============================================================================

.include ../circuits/bias.sp
.include ../circuits/level_shifter.sp
.include ../circuits/gm_cell.sp

.param hs_first = 1

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
vvdd    vdd       0         {vdd}
vvref   vref_src  0         {vref}
rvref   vref_src  vref      20
iibias  vdd       ibias_src {ibias}
ribias  ibias_src ibias     1k
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
rlota   i_ota     0         30k
rlcmfb  i_cmfb    0         60k

* ------------------------------------------------------------------------------
* The level shifters drive the gates as in the macro, so the wiring of each
* gate sets its own step. The presets release at 2 ns and one side steps at
* 2.4 ns. The outputs are held at v_vg, where the OTA holds them.
* ------------------------------------------------------------------------------
vpreset  preset_src  0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vstep_hs step_hs_src 0 pwl(0 0 2.4n 0 2.45n {vdd * hs_first})
vstep_ls step_ls_src 0 pwl(0 0 2.4n 0 2.45n {vdd * (1 - hs_first)})
rpreset  preset_src  preset  50
rstep_hs step_hs_src step_hs 50
rstep_ls step_ls_src step_ls 50
xshift   vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter

vdp     v_vg      dp        0
vdn     v_vg      dn        0
vstop   stop_src  0         0
rstop   stop_src  stop      50
xgm     vdd 0 gate_hs gate_ls dp dn v_vg stop vbn_gm  gm_cell

* ------------------------------------------------------------------------------
* Output current and gate step 4 ns after the step, hs first and ls first
* ------------------------------------------------------------------------------
.control
set num_threads=1
save gate_hs gate_ls v_init vdp#branch vdn#branch
let current = vector(2)
let step = vector(2)
tran 5p 7n
let out = i(vdp) - i(vdn)
let shift = v(gate_hs) - v(v_init)
meas tran out_hs avg out from=6n to=7n
meas tran shift_hs avg shift from=6n to=7n
let current[0] = out_hs
let step[0] = shift_hs
alterparam hs_first = 0
reset
tran 5p 7n
let out = i(vdp) - i(vdn)
let shift = v(gate_ls) - v(v_init)
meas tran out_ls avg out from=6n to=7n
meas tran shift_ls avg shift from=6n to=7n
let current[1] = out_ls
let step[1] = shift_ls
let signal_ua = (current[0] - current[1]) / 2 * 1e6
let asymmetry_pct = 100 * (current[0] + current[1]) / (current[0] - current[1])
let step_imbalance_pct = 100 * (step[0] - step[1]) / ((step[0] + step[1]) / 2)
print signal_ua
print asymmetry_pct
print step_imbalance_pct
.endc

.end
