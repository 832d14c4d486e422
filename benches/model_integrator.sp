* model_integrator: charge gain, leakage and offset of the real integrator
* ==============================================================================
* model_integrator.sp   Gm cell into the integrator with the CDAC as load
* ==============================================================================

.include ../circuits/bias.sp
.include ../circuits/level_shifter.sp
.include ../circuits/gm_cell.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/trim_bank.sp
.include ../circuits/integrator.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

.param code = 16

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vvdd   vdd_src  0 {vdd}
rvdd   vdd_src  vdd 0.1
vvref  vref_src 0 {vref}
rvref  vref_src vref 20
iibias vdd ibias_src {ibias}
ribias ibias_src ibias 1k
xdec1  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Control signals where the timing block drives them, through kit buffers.
* The release comes at 10 ns, the first step 0.7 ns later, and the window
* ends 6.7 ns after the release. lead is ls_edge less hs_edge in ns.
* ------------------------------------------------------------------------------
.param lead = 0
.param ths  = {10.7n + max(0, -lead) * 1n}
.param tls  = {10.7n + max(0, lead) * 1n}
vrel   rel_src  0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vshs   shs_src  0 pwl(0 0 {ths} 0 {ths + 50p} {vdd})
vsls   sls_src  0 pwl(0 0 {tls} 0 {tls + 50p} {vdd})
vstp   stp_src  0 pwl(0 0 16.7n 0 16.75n {vdd})
rrel   rel_src  rel_in 50
rshs   shs_src  shs_in 50
rsls   sls_src  sls_in 50
rstp   stp_src  stp_in 50
xbrel  rel_in   0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2
xbrst  rel_in   0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2
xbshs  shs_in   0 0 vdd vdd step_hs sky130_fd_sc_hd__buf_2
xbsls  sls_in   0 0 vdd vdd step_ls sky130_fd_sc_hd__buf_2
xbstp  stp_in   0 0 vdd vdd stop    sky130_fd_sc_hd__buf_2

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

* CDAC in its sampling pattern, comparator idle. The transfer gates close
* 5 ns after the window and stay closed, so the OTA integrates without the
* CDAC load as in a conversion and then drives it.
vhigh  high_src 0 {vdd}
rd7    high_src d7 50
ro5    high_src o5 50
vxfer  xfer_src 0 pwl(0 0 21.7n 0 21.75n {vdd})
rxfer  xfer_src xfer 50
vlow   low_src 0 0
rlow   low_src dlow 50

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xshift  vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
xgm     vdd 0 gate_hs gate_ls gmn gmp v_vg stop vbn_gm  gm_cell

* ammeters between the Gm cell and the virtual grounds
vamn   gmn vgn 0
vamp   gmp vgp 0

xint    vdd 0 vgp vgn outp outn v_vg v_cm rst_int t0 t1 t2 t3 t4 i_ota i_cmfb  integrator
xcdac   vdd 0 vref outp outn xfer d7 dlow dlow dlow dlow dlow dlow dlow
+       o5 dlow dlow dlow dlow dlow topp topn  cdac
xcmp    vdd 0 topp topn dlow dlow comp_p comp_n  comparator

* wire loads of the macro
cwgh   gate_hs 0 5f   $ wire estimate
cwgl   gate_ls 0 5f   $ wire estimate
cwvgp  vgp     0 10f  $ wire estimate
cwvgn  vgn     0 10f  $ wire estimate
cwop   outp    0 20f  $ wire estimate
cwon   outn    0 20f  $ wire estimate

* ------------------------------------------------------------------------------
* Charge into the virtual grounds and held output of each conversion
* ------------------------------------------------------------------------------
.control
set num_threads=1
save outp outn vamn#branch vamp#branch

* One run for each interval, each from its own operating point, because a
* reset of 14 ns between conversions left a memory of the previous output.
* Intervals at trim code 16, the last one held 20 ns longer for the leakage
set leads = ( 0 -0.6 0.6 -1.2 1.2 -1.8 1.8 -2 2 -2.4 )
set late  = ( 2.4 )
set codes = ( 4 28 )
foreach lead $leads
  alterparam lead = $lead
  reset
  tran 10p 42n 0 100p
  let vd = v(outp) - v(outn)
  let charge = integ(i(vamp) - i(vamn))
  meas tran q_start find charge at=9.9n
  meas tran q_end find charge at=17.7n
  meas tran v_held find vd at=41.7n
  let q_window = q_end - q_start
  echo "sweep_point code 16 interval $lead charge $&q_window held $&v_held"
end
foreach lead $late
  alterparam lead = $lead
  reset
  tran 10p 62n 0 100p
  let vd = v(outp) - v(outn)
  let charge = integ(i(vamp) - i(vamn))
  meas tran q_start find charge at=9.9n
  meas tran q_end find charge at=17.7n
  meas tran v_held find vd at=41.7n
  meas tran v_late find vd at=61.7n
  let q_window = q_end - q_start
  echo "sweep_point code 16 interval $lead charge $&q_window held $&v_held"
  echo "v_late = $&v_late"
end

* Effective Cint at other trim codes, at the +1.6 ns of the production trim
foreach code $codes
  alterparam lead = 1.6
  alterparam code = $code
  reset
  tran 10p 42n 0 100p
  let vd = v(outp) - v(outn)
  let charge = integ(i(vamp) - i(vamn))
  meas tran q_start find charge at=9.9n
  meas tran q_end find charge at=17.7n
  meas tran v_held find vd at=41.7n
  let q_window = q_end - q_start
  echo "sweep_point code $code interval 1.6 charge $&q_window held $&v_held"
end
.endc

.end
