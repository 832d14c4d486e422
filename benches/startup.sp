* startup bench: bias and gm_cell from a zero supply
* ==============================================================================
* startup.sp   supply ramp from zero, Gm tail settling
* ==============================================================================

.include ../circuits/bias.sp
.include ../circuits/gm_cell.sp

.param tramp = 1u
.param tstop = 15u

* ------------------------------------------------------------------------------
* supplies, Gm cell on its own source
* ------------------------------------------------------------------------------
vddb    vdd_bias 0 pwl(0 0 {tramp} {vdd})
vddg    vdd_gm   0 pwl(0 0 {tramp} {vdd})
iibias  0 ibias {ibias}
ribias  ibias 0 10meg

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
xbias   vdd_bias 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb bias
xgm     vdd_gm 0 v_init v_init v_vg v_vg v_vg vdd_gm vbn_gm gm_cell

* consumer diodes on the mirrored currents
xdota   i_ota  i_ota  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcmfb  i_cmfb i_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 2n {tstop} 0 10n

.control
set num_threads=1
run

* tail current from the Gm supply
let itail = -i(vddg)
meas tran ifinal avg itail from=14u to=15u
let i_lo = 0.99*ifinal
let i_hi = 1.01*ifinal
let t_lo = 0
let t_hi = 0
meas tran t_lo when itail=$&i_lo cross=last
meas tran t_hi when itail=$&i_hi cross=last
let t_last = t_lo
if t_hi > t_lo
  let t_last = t_hi
end
* 1e-6 is the end of the ramp (tramp)
let settle = t_last - 1e-6
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
let tail_ua = ifinal*1e6
echo "settle_us = $&settle_us"
echo "tail_ua = $&tail_ua"
.endc

.end
