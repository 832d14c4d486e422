* integrator testbench: current step, hold and transfer onto the CDAC load
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/trim_bank.sp
.include ../circuits/integrator.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vvg    vg_src 0 1.1
rvg    vg_src v_vg 1k
vvcm   cm_src 0 0.9
rvcm   cm_src v_cm 2k
iota   vdd i_ota  {2*ibias}
rota   vdd i_ota  1meg
icmfb  vdd i_cmfb {ibias}
rcmfb  vdd i_cmfb 1meg

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Reset opens at 20 ns and the CDAC is connected at 24 ns.
vrst   rst_src  0 pulse({vdd} 0 20n 50p 50p 1u 2u)
rrst   rst_src  rst_in 50
xbrst  rst_in   0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2
vxfer  xfer_src 0 pulse(0 {vdd} 24n 50p 50p 1u 2u)
rxfer  xfer_src xfer_in 50
xbxf   xfer_in  0 0 vdd vdd xfer   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Signal current
* ------------------------------------------------------------------------------
* +-0.1 mA for 2.4 ns from 20.3 ns, drawn out of vgn and pushed into vgp.
isn    vgn 0   pulse(0 0.1m 20.3n 50p 50p 2.35n 1u)
isp    0   vgp pulse(0 0.1m 20.3n 50p 50p 2.35n 1u)
rsn    vgn vg_src 100k
rsp    vgp vg_src 100k
xcgmp  vgp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ Gm output, 50 fF
xcgmn  vgn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ Gm output, 50 fF

* ------------------------------------------------------------------------------
* Integrator, trim code 12
* ------------------------------------------------------------------------------
xint   vdd 0 vgp vgn outp outn v_vg v_cm rst_int 0 0 vdd vdd 0 i_ota i_cmfb integrator

* ------------------------------------------------------------------------------
* CDAC at its sampling pattern, comparator idle
* ------------------------------------------------------------------------------
vvref  vref_src 0 {vref}
rvref  vref_src vref 20
vhigh  high_src 0 {vdd}
rd7    high_src d7 50
ro5    high_src o5 50
vlow   low_src 0 0
rlow   low_src dlow 50
xcdac  vdd 0 vref outp outn xfer d7 dlow dlow dlow dlow dlow dlow dlow
+      o5 dlow dlow dlow dlow dlow topp topn  cdac
xcmp   vdd 0 topp topn dlow dlow comp_p comp_n  comparator

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save outp outn vgp vgn i(vvdd)
tran 2p 40n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2

* slope over the middle of the step and lag behind the ideal ramp
meas tran v0 find vd at=20.3n
meas tran v1 find vd at=21.3n
meas tran v2 find vd at=22.3n
let slope_v_per_ns = v2 - v1
let ramp_lag_ns = 1 - (v1 - v0)/slope_v_per_ns - 0.025
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "ramp_lag_ns = $&ramp_lag_ns"

* virtual-ground excursion while the current flows
let vgd = v(vgp) - v(vgn)
meas tran vg_pk max vgd from=20.3n to=22.7n
let vg_error_mv = vg_pk*500
echo "vg_error_mv = $&vg_error_mv"

* held output, and settling of the charge left on the virtual grounds
meas tran vhold find vd at=23.9n
meas tran vstop find vd at=22.7n
let out_end_v = vhold
echo "out_end_v = $&out_end_v"
let e0 = vhold - vstop
let lev1 = vhold - e0*exp(-1)
let lev2 = vhold - e0*exp(-3)
meas tran th1 when vd=$&lev1 cross=1 from=22.7n
meas tran th2 when vd=$&lev2 cross=1 from=22.7n
let tau_int_ns = (th2 - th1)/2*1e9
echo "tau_int_ns = $&tau_int_ns"

* settling onto the CDAC load after the charge sharing dip
meas tran vfin find vd at=39.9n
meas tran vdip min vd from=24n to=39.9n
let e1 = vfin - vdip
let lev3 = vfin - e1*exp(-1)
let lev4 = vfin - e1*exp(-3)
meas tran tx1 when vd=$&lev3 cross=last from=24n to=39.9n
meas tran tx2 when vd=$&lev4 cross=last from=24n to=39.9n
let tau_transfer_ns = (tx2 - tx1)/2*1e9
let out_transfer_v = vfin
echo "tau_transfer_ns = $&tau_transfer_ns"
echo "out_transfer_v = $&out_transfer_v"

* output common mode and supply current
meas tran cm_hold find vc at=23.9n
meas tran cm_min min vc from=20n to=39.9n
meas tran cm_max max vc from=20n to=39.9n
meas tran ivdd avg i(vvdd) from=10n to=19n
let out_cm_v = cm_hold
let supply_ma = -ivdd*1e3
echo "out_cm_v = $&out_cm_v"
echo "supply_ma = $&supply_ma"
.endc
.end
