* startup bench: three start-up trajectories against the operating point
* ==============================================================================
* startup.sp   start-up of the bias core, Gm tail settling
* ==============================================================================

.include ../circuits/bias.sp
.include ../circuits/gm_cell.sp

.param tramp   = 1u
.param tevent  = 4u
.param tstop   = 16u

* ------------------------------------------------------------------------------
* Copy a: supply ramp from zero, ibias present from the start
* ------------------------------------------------------------------------------
vdda    vdd_a   0 pwl(0 0 {tramp} {vdd})
vgm_a   vgm_a   0 pwl(0 0 {tramp} {vdd})
iiba    0 ibias_a {ibias}
riba    ibias_a 0 10meg
xbias_a vdd_a 0 ibias_a v_init_a v_vg_a v_cm_a vbn_a i_ota_a i_cmfb_a  bias
xgm_a   vgm_a 0 v_init_a v_init_a v_vg_a v_vg_a v_vg_a vgm_a vbn_a  gm_cell
xdota_a i_ota_a  i_ota_a  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcm_a  i_cmfb_a i_cmfb_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Copy b: core held at zero current until tevent
* ------------------------------------------------------------------------------
* Current sources pull the core's diode nodes past their rails, so both
* mirrors are off through the ramp. At zero current they are open, which
* releases the core without a switch left in the circuit.
vddb    vdd_b   0 pwl(0 0 {tramp} {vdd})
vgm_b   vgm_b   0 pwl(0 0 {tramp} {vdd})
iibb    0 ibias_b {ibias}
ribb    ibias_b 0 10meg
ioffp   0 xbias_b.pb pwl(0 200u {tevent} 200u {tevent + 10n} 0)
ioffn   xbias_b.nb 0 pwl(0 200u {tevent} 200u {tevent + 10n} 0)
xbias_b vdd_b 0 ibias_b v_init_b v_vg_b v_cm_b vbn_b i_ota_b i_cmfb_b  bias
xgm_b   vgm_b 0 v_init_b v_init_b v_vg_b v_vg_b v_vg_b vgm_b vbn_b  gm_cell
xdota_b i_ota_b  i_ota_b  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcm_b  i_cmfb_b i_cmfb_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Copy c: ibias arrives at tevent, after the supply
* ------------------------------------------------------------------------------
vddc    vdd_c   0 pwl(0 0 {tramp} {vdd})
vgm_c   vgm_c   0 pwl(0 0 {tramp} {vdd})
iibc    0 ibias_c pwl(0 0 {tevent} 0 {tevent + 10n} {ibias})
ribc    ibias_c 0 10meg
xbias_c vdd_c 0 ibias_c v_init_c v_vg_c v_cm_c vbn_c i_ota_c i_cmfb_c  bias
xgm_c   vgm_c 0 v_init_c v_init_c v_vg_c v_vg_c v_vg_c vgm_c vbn_c  gm_cell
xdota_c i_ota_c  i_ota_c  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcm_c  i_cmfb_c i_cmfb_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Copy d: supplies and ibias steady, the dc operating point held
* ------------------------------------------------------------------------------
vddd    vdd_d   0 {vdd}
vgm_d   vgm_d   0 {vdd}
iibd    0 ibias_d {ibias}
ribd    ibias_d 0 10meg
xbias_d vdd_d 0 ibias_d v_init_d v_vg_d v_cm_d vbn_d i_ota_d i_cmfb_d  bias
xgm_d   vgm_d 0 v_init_d v_init_d v_vg_d v_vg_d v_vg_d vgm_d vbn_d  gm_cell
xdota_d i_ota_d  i_ota_d  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcm_d  i_cmfb_d i_cmfb_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 2n {tstop} 0 10n

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
* Final current and settling of each copy
* ------------------------------------------------------------------------------
* A current that approaches from one side never crosses the other bound, so
* t_lo or t_hi may find nothing and stay 0. Settling counts from the copy's
* last event: the end of the ramp for a, the release for b and the arrival of
* ibias for c.
let tstop_s = 16e-6
let from_s  = 15e-6
let settle_us = 0
let tail_min  = 1
let tail_max  = 0
let index     = 0
foreach copy a b c
  let itail = -i(vgm_$copy)
  meas tran ifinal avg itail from=$&from_s to=$&tstop_s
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
  let t_event = 4e-6
  if index = 0
    let t_event = 1e-6
  end
  let index = index + 1
  let settle = (t_last - t_event)*1e6
  if settle < 0
    let settle = 0
  end
  let copy_ua = ifinal*1e6
  let copy_settle_us = settle
  echo "copy $copy: tail $&copy_ua uA, settled $&copy_settle_us us after its last event"
  if settle > settle_us
    let settle_us = settle
  end
  if ifinal < tail_min
    let tail_min = ifinal
  end
  if ifinal > tail_max
    let tail_max = ifinal
  end
end

* copy b must really sit at zero current before its release
let iheld = -i(vgm_b)
meas tran held avg iheld from=3.5e-6 to=3.9e-6
let held_ua = held*1e6
echo "held_ua = $&held_ua"

* every trajectory must end at the operating point that copy d holds
let inominal = -i(vgm_d)
meas tran nominal avg inominal from=$&from_s to=$&tstop_s
let tail_ua = tail_min*1e6
let nominal_ua = nominal*1e6
let low_ratio = tail_min/nominal
let high_ratio = tail_max/nominal
let tail_ratio = low_ratio
if abs(high_ratio - 1) > abs(low_ratio - 1)
  let tail_ratio = high_ratio
end
echo "nominal_ua = $&nominal_ua"
echo "settle_us = $&settle_us"
echo "tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
.endc

.end
