* model_gm: Gm cell current in every gate state of a conversion
* ==============================================================================
* model_gm.sp   Gm transfer through the real level shifters for the model
* ==============================================================================

.include ../circuits/bias.sp
.include ../circuits/level_shifter.sp
.include ../circuits/gm_cell.sp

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
* Two sequences, hs first from 3 ns and ls first from 23 ns. Each releases
* the presets, steps one side 0.7 ns later and the other 8 ns after that.
* ------------------------------------------------------------------------------
vpreset  preset_src  0 pwl(0 {vdd} 3n {vdd} 3.05n 0 20n 0 20.05n {vdd} 23n {vdd} 23.05n 0)
vstep_hs step_hs_src 0 pwl(0 0 3.7n 0 3.75n {vdd} 20.5n {vdd} 20.55n 0 31.7n 0 31.75n {vdd})
vstep_ls step_ls_src 0 pwl(0 0 11.7n 0 11.75n {vdd} 20.5n {vdd} 20.55n 0 23.7n 0 23.75n {vdd})
rpreset  preset_src  preset  50
rstep_hs step_hs_src step_hs 50
rstep_ls step_ls_src step_ls 50
xshift   vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
cwgh     gate_hs 0 5f   $ wire estimate
cwgl     gate_ls 0 5f   $ wire estimate

* The outputs are held at v_vg, where the OTA holds them. vamn sits where
* the macro has vgn, so the difference is the current that raises outp.
vamn    v_vg      gn        0
vamp    v_vg      gp        0
vstop   stop_src  0         0
rstop   stop_src  stop      50
xgm     vdd 0 gate_hs gate_ls gn gp v_vg stop vbn_gm  gm_cell

* ------------------------------------------------------------------------------
* Currents, steps and the current waveform
* ------------------------------------------------------------------------------
.control
set num_threads=1
save gate_hs gate_ls v_init v_cm vamn#branch vamp#branch
tran 5p 40n 0 10p
let out = i(vamn) - i(vamp)
let shift_hs = v(gate_hs) - v(v_init)
let shift_ls = v(gate_ls) - v(v_init)
meas tran i_init avg out from=3.3n to=3.65n
meas tran i_plus avg out from=11n to=11.65n
meas tran i_static_hs avg out from=19n to=19.65n
meas tran i_minus avg out from=31n to=31.65n
meas tran i_static_ls avg out from=39n to=39.65n
meas tran va_hs avg shift_hs from=11n to=11.65n
meas tran va_ls avg shift_ls from=31n to=31.65n
meas tran v_init_v avg v(v_init) from=11n to=11.65n
meas tran v_cm_v avg v(v_cm) from=11n to=11.65n
echo "i_init = $&i_init"
echo "i_plus = $&i_plus"
echo "i_minus = $&i_minus"
echo "i_static_hs = $&i_static_hs"
echo "i_static_ls = $&i_static_ls"
echo "va_hs = $&va_hs"
echo "va_ls = $&va_ls"
echo "v_init = $&v_init_v"
echo "v_cm = $&v_cm_v"
linearize out
wrdata current.txt out
.endc

.end
