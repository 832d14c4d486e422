* frontend bench: level_shifter, gm_cell and bias
* ==============================================================================
* frontend.sp   level shifter into Gm cell, step and current figures
* ==============================================================================

.include ../circuits/bias.sp
.include ../circuits/level_shifter.sp
.include ../circuits/gm_cell.sp

* ------------------------------------------------------------------------------
* supplies, one source per block
* ------------------------------------------------------------------------------
vddb    vdd_bias 0 {vdd}
vddl    vdd_ls   0 {vdd}
vddg    vdd_gm   0 {vdd}
vddx    vdd_drv  0 {vdd}
vrefs   vref_src 0 {vref}
rref    vref_src vref 20
* macro decoupling on vref
xcdecref vref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iibias  0 ibias {ibias}
ribias  ibias 0 10meg

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
xbias   vdd_bias 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb bias
xls     vdd_ls 0 vref v_init preset step_hs step_ls out_hs out_ls level_shifter
xgm     vdd_gm 0 out_hs out_ls dp dn v_vg stop vbn_gm gm_cell

* consumer diodes on the mirrored currents
xdota   i_ota  i_ota  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcmfb  i_cmfb i_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* virtual grounds held at v_vg, ammeters read the drain currents
evgp    dp_hold 0 v_vg 0 1
evgn    dn_hold 0 v_vg 0 1
vidp    dp_hold dp 0
vidn    dn_hold dn 0

* ------------------------------------------------------------------------------
* control edges: 50 ohm, 50 ps, then kit buffers
* ------------------------------------------------------------------------------
* hs first at 20.5 ns, ls first at 200.5 ns, steps 5 ns apart. The second pair
* comes 180 ns after the first, as in a conversion cycle, so the tail bias has
* recovered from the first pair.
vpre    pre_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 200n {vdd} 200.05n 0 215n 0 215.05n {vdd})
vsths   sths_src 0 pwl(0 0 20.5n 0 20.55n {vdd} 35n {vdd} 35.05n 0 205.5n 0 205.55n {vdd} 215n {vdd} 215.05n 0)
vstls   stls_src 0 pwl(0 0 25.5n 0 25.55n {vdd} 35n {vdd} 35.05n 0 200.5n 0 200.55n {vdd} 215n {vdd} 215.05n 0)
vstop   stop_src 0 pwl(0 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 210n 0 210.05n {vdd} 215n {vdd} 215.05n 0)
rpre    pre_src  pre_in  50
rsths   sths_src sths_in 50
rstls   stls_src stls_in 50
rstop   stop_src stop_in 50
xbpre   pre_in  0 0 vdd_drv vdd_drv preset  sky130_fd_sc_hd__buf_2
xbsths  sths_in 0 0 vdd_drv vdd_drv step_hs sky130_fd_sc_hd__buf_2
xbstls  stls_in 0 0 vdd_drv vdd_drv step_ls sky130_fd_sc_hd__buf_2
xbstop  stop_in 0 0 vdd_drv vdd_drv stop    sky130_fd_sc_hd__buf_2

.tran 5p 220n

.control
set num_threads=1
run

* currents drawn out of the virtual grounds
let iout_p = i(vidp)
let iout_n = i(vidn)
let idiff  = (iout_p - iout_n)/2
let icm    = (iout_p + iout_n)/2
let ibr    = -i(vddg)/2

* level-shifter step
meas tran vpre_hs  find v(out_hs) at=20.4n
meas tran vstep_hs find v(out_hs) at=25.4n
let va = vstep_hs - vpre_hs
* delay from the 0.9 V point of the kit-logic edge
meas tran t_in when v(step_hs)=0.9 rise=1 td=20n
let v_mid = vpre_hs + 0.5*va
let v_lo = vpre_hs + 0.99*va
let v_hi = vpre_hs + 1.01*va
meas tran t_mid when v(out_hs)=$&v_mid rise=1 td=20n
let t_lo = 0
let t_hi = 0
meas tran t_lo when v(out_hs)=$&v_lo cross=last from=20.4n to=25.4n
meas tran t_hi when v(out_hs)=$&v_hi cross=last from=20.4n to=25.4n
let t_settle = t_lo - t_mid
if t_hi > t_lo
  let t_settle = t_hi - t_mid
end
let t_delay = t_mid - t_in

* signal current, baseline under preset
meas tran idiff_pre1 avg idiff from=15n to=20n
meas tran idiff_hs   avg idiff from=24n to=25.4n
meas tran idiff_both avg idiff from=28n to=29.9n
meas tran idiff_pre2 avg idiff from=195n to=200n
meas tran idiff_ls   avg idiff from=204n to=205.4n
let isig_pos = idiff_hs - idiff_pre1
let isig_neg = idiff_ls - idiff_pre2
let isig_asym = (isig_pos + isig_neg)/((isig_pos - isig_neg)/2)
let idiff_cm_shift = (idiff_both - idiff_pre1)/isig_pos
let idiff_cm_change = (idiff_both - (idiff_hs + idiff_ls)/2)/isig_pos

* common-mode current into the virtual grounds
meas tran icm_pre    avg icm from=15n to=20n
meas tran icm_half   avg icm from=24n to=25.4n
meas tran icm_full   avg icm from=28n to=29.9n
meas tran ibr_half   avg ibr from=24n to=25.4n
let cm_err_half = icm_half/ibr_half
let cm_err_full = icm_full/ibr_half

* preset, 30 ns after the steps release
meas tran vout_pre find v(out_hs) at=65n
meas tran vinit_pre find v(v_init) at=65n
let preset_err = vout_pre - vinit_pre

* steering
meas tran iout_stop avg iout_p from=33n to=34.9n

* levels and supply currents
meas tran v_init_v avg v(v_init) from=10n to=20n
meas tran v_vg_v   avg v(v_vg)   from=10n to=20n
meas tran v_cm_v   avg v(v_cm)   from=10n to=20n
meas tran i_bias   avg i(vddb)   from=10n to=20n
meas tran i_gm     avg i(vddg)   from=10n to=20n
meas tran i_ls     avg i(vddl)   from=0n  to=220n
meas tran i_vref   avg i(vrefs)  from=0n  to=220n
let supply_bias = -i_bias
let supply_gm   = -i_gm
let supply_ls   = -i_ls
let supply_vref = -i_vref

echo "va = $&va"
echo "isig_pos = $&isig_pos"
echo "isig_neg = $&isig_neg"
echo "isig_asym = $&isig_asym"
echo "idiff_cm_shift = $&idiff_cm_shift"
echo "idiff_cm_change = $&idiff_cm_change"
echo "cm_err_half = $&cm_err_half"
echo "cm_err_full = $&cm_err_full"
echo "iout_stop = $&iout_stop"
echo "preset_err = $&preset_err"
echo "step_settle_s = $&t_settle"
echo "step_delay_s = $&t_delay"
echo "v_init = $&v_init_v"
echo "v_vg = $&v_vg_v"
echo "v_cm = $&v_cm_v"
echo "supply_bias = $&supply_bias"
echo "supply_gm = $&supply_gm"
echo "supply_ls = $&supply_ls"
echo "supply_vref = $&supply_vref"
.endc

.end
