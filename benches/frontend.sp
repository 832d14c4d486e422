* frontend: held integrator output, Gm against 1/R, Va and pair headroom
.include ../circuits/timing.sp
.include ../circuits/level_shifter.sp
.include ../circuits/gm_cell.sp
.include ../circuits/bias.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/trim_bank.sp
.include ../circuits/integrator.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* interval is ls_edge less hs_edge. The first edge comes at tfirst.
.param interval = 1.6n
.param code     = 12
.param tfirst   = 20n
.param ths      = {tfirst + max(0, -interval)}
.param tls      = {tfirst + max(0, interval)}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vvdd   vdd_src  0 {vdd}
rvdd   vdd_src  vdd 0.1
vvref  vref_src 0 {vref}
rvref  vref_src vref 20
iibias vdd ibias_src {ibias}
ribias ibias_src ibias 1k

* macro decoupling of vref, 20.5 pF
xdec1  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Edges, arm and static levels through 50 ohm
* ------------------------------------------------------------------------------
vhs    hs_src  0 pwl(0 0 {ths} 0 {ths + 50p} {vdd})
rhs    hs_src  hs_edge 50
vls    ls_src  0 pwl(0 0 {tls} 0 {tls + 50p} {vdd})
rls    ls_src  ls_edge 50
varm   arm_src 0 pwl(0 0 5n 0 5.05n {vdd})
rarm   arm_src arm 50

vt0    t0_src  0 {vdd * (code - 2 * floor(code / 2))}
rt0    t0_src  t0 50
vt1    t1_src  0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rt1    t1_src  t1 50
vt2    t2_src  0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rt2    t2_src  t2 50
vt3    t3_src  0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rt3    t3_src  t3 50
vt4    t4_src  0 {vdd * floor(code / 16)}
rt4    t4_src  t4 50

* CDAC in its sampling pattern with the transfer gates open, comparator idle
vhigh  high_src 0 {vdd}
rd7    high_src d7 50
ro5    high_src o5 50
vlow   low_src 0 0
rlow   low_src dlow 50

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xtiming vdd 0 hs_edge ls_edge arm t0 t1 t2 t3 t4 preset step_hs step_ls
+       rst_int stop win_done cap_hs cap_ls  timing
xshift  vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
xgm     vdd 0 gate_hs gate_ls gmn gmp v_vg stop vbn_gm  gm_cell

* ammeters between the Gm cell and the virtual grounds
vamn   gmn vgn 0
vamp   gmp vgp 0

xint    vdd 0 vgp vgn outp outn v_vg v_cm rst_int t0 t1 t2 t3 t4 i_ota i_cmfb  integrator
xcdac   vdd 0 vref outp outn dlow d7 dlow dlow dlow dlow dlow dlow dlow
+       o5 dlow dlow dlow dlow dlow topp topn  cdac
xcmp    vdd 0 topp topn dlow dlow comp_p comp_n  comparator

* wire loads of the macro
cwgh   gate_hs 0 5f   $ wire estimate
cwgl   gate_ls 0 5f   $ wire estimate
cwvgp  vgp     0 10f  $ wire estimate
cwvgn  vgn     0 10f  $ wire estimate
cwop   outp    0 20f  $ wire estimate
cwon   outn    0 20f  $ wire estimate

* one degeneration segment at 0.1 V, for 1/R
vseg   seg_top 0 0.1
xseg   seg_top 0 0 sky130_fd_pr__res_high_po w=1 l=1

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
option reltol=1e-4
compose intervals values (-2.4e-9) (-1.6e-9) (-0.6e-9) (-0.2e-9) (-0.1e-9) (-0.04e-9) (-0.02e-9) 0 0.02e-9 0.04e-9 0.1e-9 0.2e-9 0.6e-9 1.6e-9 2.4e-9
let count = length(intervals)
let index = 0
while index < count
  let value = intervals[index]
  alterparam interval = $&value
  reset
  save outp outn gate_hs gate_ls i(vamn) i(vamp) i(vseg) stop step_hs step_ls rst_int v_init v_vg xgm.d1 xgm.d2 xgm.s1 xgm.s2
  save @m.xgm.xmin1.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xmin2.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xgm.xmtail1.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xmtail2.msky130_fd_pr__nfet_01v8[vdsat]
  tran 5p 36n 0 5p
  let vd = v(outp) - v(outn)
  let idiff = i(vamp) - i(vamn)

  * window end, held output 5 ns later, and the charge from the Gm cell
  meas tran tstop when v(stop)=0.9 rise=1
  let thold = tstop + 5n
  meas tran vheld find vd at=$&thold
  let vheld_mv = vheld * 1000
  let interval_ns = value * 1e9
  meas tran trel when v(rst_int)=0.9 fall=1
  let tq = tstop + 1n
  meas tran qgm integ idiff from=$&trel to=$&tq
  let charge_fc = qgm * 0.5e15
  echo "interval_ns = $&interval_ns  held_mv = $&vheld_mv  charge_fc = $&charge_fc"

  * step timing against the reset release
  meas tran ths when v(step_hs)=0.9 rise=1
  meas tran tls when v(step_ls)=0.9 rise=1
  let rel_hs_ns = (ths - trel) * 1e9
  let rel_ls_ns = (tls - trel) * 1e9
  let step_gap_ps = (tls - ths) * 1e12
  echo "step_gap_ps = $&step_gap_ps  release_to_step_hs_ns = $&rel_hs_ns  release_to_step_ls_ns = $&rel_ls_ns"

  * Va, Gm against 1/R and headroom at the largest intervals
  if abs(value) > 2e-9
    let tpre = trel - 0.1n
    let tend = tstop - 0.1n
    meas tran ghs0 find v(gate_hs) at=$&tpre
    meas tran ghs1 find v(gate_hs) at=$&tend
    meas tran gls0 find v(gate_ls) at=$&tpre
    meas tran gls1 find v(gate_ls) at=$&tend
    let va_mv = (ghs1 - ghs0 + gls1 - gls0) * 500

    * signal current of one side per volt of Va, times one segment
    let tfirststep = ths
    if value < 0
      let tfirststep = tls
    end
    let tm1 = tfirststep + 1n
    let tm2 = tfirststep + 2n
    meas tran iavg avg idiff from=$&tm1 to=$&tm2
    meas tran iseg find i(vseg) at=$&tm1
    let rseg_ohm = 0.1 / abs(iseg)
    let isig_ua = abs(iavg) * 0.5e6
    let gm_rseg = isig_ua * 1e-6 / (va_mv / 1000) * rseg_ohm

    * shares of the gate step and of the degeneration
    let vgdiff = v(gate_hs) - v(gate_ls)
    let vsdiff = v(xgm.s1) - v(xgm.s2)
    meas tran vgd avg vgdiff from=$&tm1 to=$&tm2
    meas tran vsd avg vsdiff from=$&tm1 to=$&tm2
    let gate_share = abs(vgd) / (va_mv / 1000)
    let deg_share = vsd / vgd

    * pair Vds - Vdsat with a gate up, tail Vds - Vdsat from the preset on
    let sat1 = v(xgm.d1) - v(xgm.s1) - @m.xgm.xmin1.msky130_fd_pr__nfet_01v8[vdsat]
    let sat2 = v(xgm.d2) - v(xgm.s2) - @m.xgm.xmin2.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran sat1_min min sat1 from=$&tm1 to=$&tend
    meas tran sat2_min min sat2 from=$&tm1 to=$&tend
    let pair_margin_mv = min(sat1_min, sat2_min) * 1000
    let tsat1 = v(xgm.s1) - @m.xgm.xmtail1.msky130_fd_pr__nfet_01v8[vdsat]
    let tsat2 = v(xgm.s2) - @m.xgm.xmtail2.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran tsat1_min min tsat1 from=$&tpre to=$&tend
    meas tran tsat2_min min tsat2 from=$&tpre to=$&tend
    let tail_margin_mv = min(tsat1_min, tsat2_min) * 1000
    meas tran vinit find v(v_init) at=$&tpre
    meas tran vvg find v(v_vg) at=$&tpre
    meas tran vd1 find v(xgm.d1) at=$&tend
    let gate_over_drain_mv = (ghs1 - vd1) * 1000

    echo "va_mv = $&va_mv  isig_ua = $&isig_ua  rseg_ohm = $&rseg_ohm  gm_rseg = $&gm_rseg"
    echo "gate_share = $&gate_share  deg_share = $&deg_share"
    echo "v_init = $&vinit  v_vg = $&vvg  pair_sat_margin_mv = $&pair_margin_mv  tail_sat_margin_mv = $&tail_margin_mv  gate_over_drain_mv = $&gate_over_drain_mv"
  end
  let index = index + 1
end
.endc
.end
