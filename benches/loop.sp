* loop testbench: differential and common-mode loop gain of the integrator
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/trim_bank.sp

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
* State levels through kit buffers
* ------------------------------------------------------------------------------
vrst   rst_src  0 0
rrst   rst_src  rst_in 50
xbrst  rst_in   0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2
vxfer  xfer_src 0 0
rxfer  xfer_src xfer_in 50
xbxf   xfer_in  0 0 vdd vdd xfer   sky130_fd_sc_hd__buf_2
xixf   xfer     0 0 vdd vdd xfer_b sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Integrator as composed in integrator.sp, opened for the probes
* ------------------------------------------------------------------------------
* Loop probes: vgp and vgn are the feedback side, inp_b and inn_b the OTA
* inputs, cmc the CMFB output and cmc_b the OTA control input.
xota   vdd 0 inp_b inn_b outp outn cmc_b i_ota v_vg rst_int ota
xcmfb  vdd 0 outp outn v_cm rst_int cmc i_cmfb cmfb
xcintp vdd 0 vgp outn 0 0 vdd vdd 0 trim_bank
xcintn vdd 0 vgn outp 0 0 vdd vdd 0 trim_bank
cwvgp  vgp  0 8f   $ wire estimate
cwvgn  vgn  0 8f   $ wire estimate
cwoutp outp 0 15f  $ wire estimate
cwoutn outn 0 15f  $ wire estimate
cwcmc  cmc  0 10f  $ wire estimate

vprp   inp_b vgp   dc 0 ac 0
vprn   inn_b vgn   dc 0 ac 0
iprp   0     vgp   dc 0 ac 0
iprn   0     vgn   dc 0 ac 0
vprc   cmc_b cmc   dc 0 ac 0
iprc   0     cmc   dc 0 ac 0

* ------------------------------------------------------------------------------
* Gm cell output and CDAC stand-ins
* ------------------------------------------------------------------------------
xcgmp  vgp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ Gm output, 50 fF
xcgmn  vgn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ Gm output, 50 fF
rgmp   vgp vg_src 500k
rgmn   vgn vg_src 500k

xmtpn  outp xfer   cdacp 0   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtpp  outp xfer_b cdacp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=11.16 ps=11.16
xmtnn  outn xfer   cdacn 0   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtnp  outn xfer_b cdacn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=11.16 ps=11.16
xcdp   cdacp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
xcdn   cdacn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
rcdp   cdacp cm_src 1g
rcdn   cdacn cm_src 1g

* Outside reset the outputs and the CMFB sense node have no dc path, so 1 H
* chokes hold the operating point that the reset leaves (the sense node is
* reached by its flattened name). They are open above 1 MHz.
lchp   outp        cm_src 1
lchn   outn        cm_src 1
lchs   xcmfb.sense v_cm   1

* ------------------------------------------------------------------------------
* Loop gain by double injection
* ------------------------------------------------------------------------------
* Each loop is broken once with a series voltage and once with a shunt current,
* and the return ratio is solved from the two runs. The margin is 180 deg plus
* the phase at the last 0 dB crossing. In reset the sense node is held, so the
* common-mode loop gain stays below 0 dB at every frequency; that loop can not
* oscillate and its margin is taken as 180 deg. Every other loop must cross
* 0 dB, and a crossing that is missing or can not be measured gives -999.
.control
set num_threads=1
op
let vddop = v(vdd)
set vdd_level = "$&vddop"

* differential, integrating
alter vrst dc=0
alter vxfer dc=0
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
alter iprp acmag=0
alter iprn acmag=0
ac dec 40 1k 100g
let va = v(vgp)
let ib = i(vprp)
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 1k 100g
alter iprp acmag=0
alter iprn acmag=0
let vb = v(vgp)
let ic = i(vprp)
let q  = vb*ac1.ib/(1 + ic)
let kf = (ac1.va - q)/(ac1.va + 1 - q)
let yb = -ac1.ib/(ac1.va + 1)
let za = vb*(1 - kf)/(1 + ic)
let tl = -kf/(1 + za*yb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let phx = -1179
let fx = 0
if vecmax(tdb) < 0
  let phx = -1179
else
  meas ac fx  when tdb=0 fall=last
  meas ac phx find tph when tdb=0 fall=last
end
let pm = 180 + phx
if phx > -1000
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
end
set dm_integrating = "$&pm"
echo "dm_integrating_deg = $&pm"
echo "dm_integrating_fc_hz = $&fx"

* differential, transfer
alter vrst dc=0
alter vxfer dc=$vdd_level
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
alter iprp acmag=0
alter iprn acmag=0
ac dec 40 1k 100g
let va = v(vgp)
let ib = i(vprp)
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 1k 100g
alter iprp acmag=0
alter iprn acmag=0
let vb = v(vgp)
let ic = i(vprp)
let q  = vb*ac3.ib/(1 + ic)
let kf = (ac3.va - q)/(ac3.va + 1 - q)
let yb = -ac3.ib/(ac3.va + 1)
let za = vb*(1 - kf)/(1 + ic)
let tl = -kf/(1 + za*yb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let phx = -1179
let fx = 0
if vecmax(tdb) < 0
  let phx = -1179
else
  meas ac fx  when tdb=0 fall=last
  meas ac phx find tph when tdb=0 fall=last
end
let pm = 180 + phx
if phx > -1000
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
end
set dm_transfer = "$&pm"
echo "dm_transfer_deg = $&pm"
echo "dm_transfer_fc_hz = $&fx"

* common mode, reset
alter vrst dc=$vdd_level
alter vxfer dc=0
alter vprc acmag=1
alter iprc acmag=0
ac dec 40 1k 100g
let va = v(cmc)
let ib = i(vprc)
alter vprc acmag=0
alter iprc acmag=1
ac dec 40 1k 100g
alter iprc acmag=0
let vb = v(cmc)
let ic = i(vprc)
let q  = vb*ac5.ib/(1 + ic)
let kf = (ac5.va - q)/(ac5.va + 1 - q)
let yb = -ac5.ib/(ac5.va + 1)
let za = vb*(1 - kf)/(1 + ic)
let tl = -kf/(1 + za*yb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let phx = -1179
let fx = 0
if vecmax(tdb) < 0
  let phx = 0
else
  meas ac fx  when tdb=0 fall=last
  meas ac phx find tph when tdb=0 fall=last
end
let pm = 180 + phx
if phx > -1000
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
end
set cm_reset = "$&pm"
echo "cm_reset_deg = $&pm"
echo "cm_reset_fc_hz = $&fx"

* common mode, integrating
alter vrst dc=0
alter vxfer dc=0
alter vprc acmag=1
alter iprc acmag=0
ac dec 40 1k 100g
let va = v(cmc)
let ib = i(vprc)
alter vprc acmag=0
alter iprc acmag=1
ac dec 40 1k 100g
alter iprc acmag=0
let vb = v(cmc)
let ic = i(vprc)
let q  = vb*ac7.ib/(1 + ic)
let kf = (ac7.va - q)/(ac7.va + 1 - q)
let yb = -ac7.ib/(ac7.va + 1)
let za = vb*(1 - kf)/(1 + ic)
let tl = -kf/(1 + za*yb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let phx = -1179
let fx = 0
if vecmax(tdb) < 0
  let phx = -1179
else
  meas ac fx  when tdb=0 fall=last
  meas ac phx find tph when tdb=0 fall=last
end
let pm = 180 + phx
if phx > -1000
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
end
set cm_integrating = "$&pm"
echo "cm_integrating_deg = $&pm"
echo "cm_integrating_fc_hz = $&fx"

* common mode, transfer
alter vrst dc=0
alter vxfer dc=$vdd_level
alter vprc acmag=1
alter iprc acmag=0
ac dec 40 1k 100g
let va = v(cmc)
let ib = i(vprc)
alter vprc acmag=0
alter iprc acmag=1
ac dec 40 1k 100g
alter iprc acmag=0
let vb = v(cmc)
let ic = i(vprc)
let q  = vb*ac9.ib/(1 + ic)
let kf = (ac9.va - q)/(ac9.va + 1 - q)
let yb = -ac9.ib/(ac9.va + 1)
let za = vb*(1 - kf)/(1 + ic)
let tl = -kf/(1 + za*yb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let phx = -1179
let fx = 0
if vecmax(tdb) < 0
  let phx = -1179
else
  meas ac fx  when tdb=0 fall=last
  meas ac phx find tph when tdb=0 fall=last
end
let pm = 180 + phx
if phx > -1000
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
end
set cm_transfer = "$&pm"
echo "cm_transfer_deg = $&pm"
echo "cm_transfer_fc_hz = $&fx"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let pm_a = $dm_integrating
let pm_b = $dm_transfer
let pm_dm = pm_a
if pm_b < pm_dm
  let pm_dm = pm_b
end
let cm_a = $cm_reset
let cm_b = $cm_integrating
let cm_c = $cm_transfer
let pm_cm = cm_a
if cm_b < pm_cm
  let pm_cm = cm_b
end
if cm_c < pm_cm
  let pm_cm = cm_c
end
echo "phase_margin_deg = $&pm_dm"
echo "cm_phase_margin_deg = $&pm_cm"
.endc
.end
