* loop testbench: differential and common-mode loop gain of the integrator
* ==============================================================================
* loop.sp   integrator loop gain between the Gm cell and CDAC
* ==============================================================================

.include ../circuits/bias.sp
.include ../circuits/level_shifter.sp
.include ../circuits/gm_cell.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/trim_bank.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdd    vdd       0         {vdd}
vvref   vref_src  0         {vref}
rvref   vref_src  vref      20
iibias  vdd       ibias_src {ibias}
ribias  ibias_src ibias     1k

* vref decoupling, 20.5 pF
xdec1  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* State levels through kit buffers
* ------------------------------------------------------------------------------
vrst   rst_src  0 0
rrst   rst_src  rst_in 50
xbrst  rst_in   0 0 vdd vdd rst_int  sky130_fd_sc_hd__buf_2
vxfer  xfer_src 0 0
rxfer  xfer_src xfer_in 50
xbxf   xfer_in  0 0 vdd vdd transfer sky130_fd_sc_hd__buf_2

* The ac runs take the dc values, preset low and both sides stepped. The
* pwl is only for the opening .tran, which finds the stepped gate levels.
vpreset   preset_src   0 dc 0     pwl(0 {vdd} 1n {vdd} 1.05n 0)
vstep_hs  step_hs_src  0 dc {vdd} pwl(0 0 3n 0 3.05n {vdd})
vstep_ls  step_ls_src  0 dc {vdd} pwl(0 0 3n 0 3.05n {vdd})
rpreset   preset_src   preset_in   50
rstep_hs  step_hs_src  step_hs_in  50
rstep_ls  step_ls_src  step_ls_in  50
xbpreset  preset_in    0 0 vdd vdd preset   sky130_fd_sc_hd__buf_2
xbstep_hs step_hs_in   0 0 vdd vdd step_hs  sky130_fd_sc_hd__buf_2
xbstep_ls step_ls_in   0 0 vdd vdd step_ls  sky130_fd_sc_hd__buf_2

* Gm cell on, CDAC word at sampling 1000 0000, offset 1 0000
vlevel_high level_high 0 {vdd}
vlevel_low  level_low  0 0
rstop   level_low  stop 50
rdac7   level_high dac7 50
rdac6   level_low  dac6 50
rdac5   level_low  dac5 50
rdac4   level_low  dac4 50
rdac3   level_low  dac3 50
rdac2   level_low  dac2 50
rdac1   level_low  dac1 50
rdac0   level_low  dac0 50
roff4   level_high off4 50
roff3   level_low  off3 50
roff2   level_low  off2 50
roff1   level_low  off1 50
roff0   level_low  off0 50

* comparator clock high, strobe disabled
vclk     clk_src 0 {vdd}
rclk     clk_src clk_in 50
xclk     clk_in  0 0 vdd vdd clk_i  sky130_fd_sc_hd__clkbuf_2
rstrobe  level_low strobe_en 50

* ------------------------------------------------------------------------------
* Front end, wired as in alctac.sp
* ------------------------------------------------------------------------------
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xshift  vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
xgm     vdd 0 gate_hs gate_ls vgn vgp v_vg stop vbn_gm  gm_cell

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
* CDAC and comparator, wired as in alctac.sp
* ------------------------------------------------------------------------------
xcdac   vdd 0 vref outp outn transfer dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+       off4 off3 off2 off1 off0 topp topn  cdac
xcmp    vdd 0 topp topn clk_i strobe_en comp_p comp_n  comparator

* macro wire estimates
cw_gate_hs gate_hs 0  5f   $ wire estimate
cw_gate_ls gate_ls 0  5f   $ wire estimate
cw_vgp     vgp     0  10f  $ wire estimate
cw_vgn     vgn     0  10f  $ wire estimate
cw_outp    outp    0  20f  $ wire estimate
cw_outn    outn    0  20f  $ wire estimate
cw_topp    topp    0  5f   $ wire estimate
cw_topn    topn    0  5f   $ wire estimate

* ------------------------------------------------------------------------------
* Operating-point chokes
* ------------------------------------------------------------------------------
* Outside reset, preset and transfer these nodes have no dc path, so 1 H
* chokes hold the levels that the reset, the preset and the step leave
* (inner nodes by their flattened names). They are open above 1 MHz.
* vhold_hs and vhold_ls are set to the stepped gate levels by the .tran.
lchp    outp          v_cm     1
lchn    outn          v_cm     1
lchs    xcmfb.sense   v_cm     1
lchvp   vgp           v_vg     1
lchvn   vgn           v_vg     1
lchtp   topp          v_cm     1
lchtn   topn          v_cm     1
lchbp   xcdac.bridgep vref     1
lchbn   xcdac.bridgen vref     1
vhold_hs hold_hs      v_init   dc 0
vhold_ls hold_ls      v_init   dc 0
lchghs  gate_hs       hold_hs  1
lchgls  gate_ls       hold_ls  1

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

* level-shifter outputs after the preset release and both steps
tran 5p 8n
let vddop = v(vdd)[0]
set vdd_level = "$&vddop"
let shift_hs = v(gate_hs) - v(v_init)
let shift_ls = v(gate_ls) - v(v_init)
meas tran hold_hs find shift_hs at=7.9n
meas tran hold_ls find shift_ls at=7.9n
alter vhold_hs dc=$&hold_hs
alter vhold_ls dc=$&hold_ls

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
