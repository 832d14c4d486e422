* loop testbench: differential, common-mode and local loop gains of the front end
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
* State controls through kit buffers
* ------------------------------------------------------------------------------
* The opening .tran starts from reset, releases the reset and both presets
* at 2 ns, steps hs at 2.4 ns and ls at 4.4 ns, and ends the window at 10 ns,
* as the timing block does. The ac runs then set each state by its dc value.
vrst      rst_src      0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.05n 0)
vpreset   preset_src   0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.05n 0)
vstep_hs  step_hs_src  0 dc 0     pwl(0 0 2.4n 0 2.45n {vdd})
vstep_ls  step_ls_src  0 dc 0     pwl(0 0 4.4n 0 4.45n {vdd})
vstop     stop_src     0 dc 0     pwl(0 0 10n 0 10.05n {vdd})
vxfer     xfer_src     0 dc 0
rrst      rst_src      rst_in      50
rpreset   preset_src   preset_in   50
rstep_hs  step_hs_src  step_hs_in  50
rstep_ls  step_ls_src  step_ls_in  50
rstop     stop_src     stop_in     50
rxfer     xfer_src     xfer_in     50
xbrst     rst_in       0 0 vdd vdd rst_int  sky130_fd_sc_hd__buf_2
xbpreset  preset_in    0 0 vdd vdd preset   sky130_fd_sc_hd__buf_2
xbstep_hs step_hs_in   0 0 vdd vdd step_hs  sky130_fd_sc_hd__buf_2
xbstep_ls step_ls_in   0 0 vdd vdd step_ls  sky130_fd_sc_hd__buf_2
xbstop    stop_in      0 0 vdd vdd stop     sky130_fd_sc_hd__buf_2
xbxf      xfer_in      0 0 vdd vdd transfer sky130_fd_sc_hd__buf_2

* CDAC word at sampling 1000 0000, offset 10 0000
vlevel_high level_high 0 {vdd}
vlevel_low  level_low  0 0
rdac7   level_high dac7 50
rdac6   level_low  dac6 50
rdac5   level_low  dac5 50
rdac4   level_low  dac4 50
rdac3   level_low  dac3 50
rdac2   level_low  dac2 50
rdac1   level_low  dac1 50
rdac0   level_low  dac0 50
roff5   level_high off5 50
roff4   level_low  off4 50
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
* vgm_p and vgm_n read the Gm output currents for the charge gain.
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xshift  vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
xgm     vdd 0 gate_hs gate_ls gm_n gm_p v_vg stop vbn_gm  gm_cell
vgm_p   gm_p vgp 0
vgm_n   gm_n vgn 0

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

* Local loops, opened by alctac/loops.py: the Gm cell's load gates move from
* vbp to vbp_gate, and the gate of the v_cm shunt from ycm to ycm_gate. In a
* netlist that is not opened the probes see no loop, and both margins read
* -999.
vprh   xgm.vbp_gate   xgm.vbp    dc 0 ac 0
iprh   0              xgm.vbp    dc 0 ac 0
vprf   xbias.ycm_gate xbias.ycm  dc 0 ac 0
iprf   0              xbias.ycm  dc 0 ac 0

* ------------------------------------------------------------------------------
* Reference copy of one Cint bank
* ------------------------------------------------------------------------------
* Same code and levels as the integrating banks. Its vg-to-out capacitance
* is the ideal Cint of the charge gain.
xcref   vdd 0 cref_vg cref_out 0 0 vdd vdd 0 trim_bank
vcref_vg  cref_vg  0 1.1
vcref_out cref_out 0 dc 0.9 ac 1

* ------------------------------------------------------------------------------
* CDAC and comparator, wired as in alctac.sp
* ------------------------------------------------------------------------------
xcdac   vdd 0 vref outp outn transfer dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+       off5 off4 off3 off2 off1 off0 topp topn  cdac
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
* Outside reset, preset and transfer these nodes have no dc path, so chokes
* hold the levels that the reset, the preset and the steps leave (inner
* nodes by their flattened names). In the ac runs they are 1 GH with 1 mOhm
* in series, open above 1 Hz, so the first sweep also reads the OTA's dc
* gain. In the opening .tran they are 1 H with 1 kOhm, out of the circuit,
* since 1 V across one passes 16 nA after 16 ns. Their L/R is then 1 ms. With
* 1 TOhm it was 1 ps, and the time step collapsed at slow_cold.
* The output choke sets only the difference, vswing, so the output common
* mode stays with the CMFB and no choke current reaches v_cm. The top plates
* follow the outputs. vhold_hs and vhold_ls are set to the stepped gate
* levels.
vswing   swing_n     outn     dc 0
vhold_hs hold_hs     v_init   dc 0
vhold_ls hold_ls     v_init   dc 0
lchd    outp          chd      1
lchvp   vgp           chvp     1
lchvn   vgn           chvn     1
lchtp   topp          chtp     1
lchtn   topn          chtn     1
lchbp   xcdac.bridgep chbp     1
lchbn   xcdac.bridgen chbn     1
lchghs  gate_hs       chghs    1
lchgls  gate_ls       chgls    1
rchd    chd           swing_n  1k
rchvp   chvp          v_vg     1k
rchvn   chvn          v_vg     1k
rchtp   chtp          outp     1k
rchtn   chtn          outn     1k
rchbp   chbp          vref     1k
rchbn   chbn          vref     1k
rchghs  chghs         hold_hs  1k
rchgls  chgls         hold_ls  1k

* ------------------------------------------------------------------------------
* Loop gain by double injection
* ------------------------------------------------------------------------------
* Each loop is broken once with a series voltage and once with a shunt current,
* and the return ratio is solved from the two runs. The margin is 180 deg plus
* the phase at the last 0 dB crossing. Every loop must cross 0 dB, and a
* crossing that is missing or can not be measured gives -999.
.control
set num_threads=1

* ------------------------------------------------------------------------------
* Charge gain and stepped gate levels
* ------------------------------------------------------------------------------
* A 2 ns interval against the charge that the Gm outputs deliver, read 6 ns
* after the window ends.
save outp outn gate_hs gate_ls v_init v_cm vdd vgp vgn inp_b inn_b cmc
save vgm_p#branch vgm_n#branch vprp#branch vprc#branch vcref_vg#branch
save xgm.vbp xbias.ycm vprh#branch vprf#branch
tran 5p 16n
let vddop = v(vdd)[0]
set vdd_level = "$&vddop"
let shift_hs = v(gate_hs) - v(v_init)
let shift_ls = v(gate_ls) - v(v_init)
meas tran hold_hs find shift_hs at=9.9n
meas tran hold_ls find shift_ls at=9.9n
meas tran charge_p integ i(vgm_p) from=1.9n to=16n
meas tran charge_n integ i(vgm_n) from=1.9n to=16n
let out_diff = v(outp) - v(outn)
meas tran out_held find out_diff at=16n
let charge_diff = charge_p - charge_n
set hold_hs = "$&hold_hs"
set hold_ls = "$&hold_ls"
set out_held = "$&out_held"
set charge_diff = "$&charge_diff"
alter vrst dc=0
alter vpreset dc=0
alter vstep_hs dc=$vdd_level
alter vstep_ls dc=$vdd_level
alter vhold_hs dc=$hold_hs
alter vhold_ls dc=$hold_ls
foreach choke chd chvp chvn chtp chtn chbp chbn chghs chgls
  alter r$choke = 1m
  alter l$choke = 1g
end
echo "held_output_v = $&out_held"
let charge_fc = charge_diff*1e15
echo "gm_charge_fc = $&charge_fc"

* ------------------------------------------------------------------------------
* Differential loop: integrating, hold and transfer, each at three swings
* ------------------------------------------------------------------------------
set pm_dm = 999
set gain_min = 999
set gain_mid = -999
foreach state 1 2 3
  if $state = 1
    alter vstop dc=0
    alter vxfer dc=0
    set state_name = integrating
    set fstart = 10
  end
  if $state = 2
    alter vstop dc=$vdd_level
    alter vxfer dc=0
    set state_name = hold
    set fstart = 1k
  end
  if $state = 3
    alter vstop dc=$vdd_level
    alter vxfer dc=$vdd_level
    set state_name = transfer
    set fstart = 1k
  end
  foreach swing 0 0.375 -0.375
    let swing_diff = 2*$swing
    alter vswing dc=$&swing_diff
    if $state = 1
      if $swing = 0
        op
        let cm_error = ((v(outp) + v(outn))/2 - v(v_cm))*1000
        set cm_error = "$&cm_error"
      end
    end
    alter vprp acmag=1
    alter vprn acmag=1
    alter vprn acphase=180
    alter iprp acmag=0
    alter iprn acmag=0
    ac dec 40 $fstart 100g
    let va = v(vgp)
    let ib = i(vprp)
    let gain = abs(v(outp) - v(outn))/abs(v(inp_b) - v(inn_b))
    let gain_dc = db(gain[0])
    set first = $curplot
    if $state = 1
      if $swing = 0
        let cint = abs(imag(i(vcref_vg)))/(2*pi*frequency)
        meas ac cint_ref find cint at=1meg
        set cint_ref = "$&cint_ref"
        let cint_ff = cint_ref*1e15
        echo "cint_ff = $&cint_ff"
      end
    end
    alter vprp acmag=0
    alter vprn acmag=0
    alter iprp acmag=1
    alter iprn acmag=1
    alter iprn acphase=180
    ac dec 40 $fstart 100g
    alter iprp acmag=0
    alter iprn acmag=0
    let vb = v(vgp)
    let ic = i(vprp)
    let q  = vb*{$first}.ib/(1 + ic)
    let kf = ({$first}.va - q)/({$first}.va + 1 - q)
    let yb = -{$first}.ib/({$first}.va + 1)
    let za = vb*(1 - kf)/(1 + ic)
    let tl = -kf/(1 + za*yb)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    let phx = -1179
    let fx = 0
    if vecmax(tdb) >= 0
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
    echo "dm_$state_name at $swing V: margin $&pm deg at $&fx Hz"
    let least = $pm_dm
    if pm < least
      set pm_dm = "$&pm"
    end
    if $state = 1
      let gain_dc = {$first}.gain_dc
      echo "dm_$state_name at $swing V: OTA dc gain $&gain_dc dB"
      if $swing = 0
        set gain_mid = "$&gain_dc"
      end
      let least = $gain_min
      if gain_dc < least
        set gain_min = "$&gain_dc"
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Common-mode loop: reset, then integrating, hold and transfer at three swings
* ------------------------------------------------------------------------------
set pm_cm = 999
foreach state 0 1 2 3
  if $state = 0
    alter vrst dc=$vdd_level
    alter vpreset dc=$vdd_level
    alter vstep_hs dc=0
    alter vstep_ls dc=0
    alter vhold_hs dc=0
    alter vhold_ls dc=0
    alter vstop dc=0
    alter vxfer dc=0
    set state_name = reset
    set swings = ( 0 )
  end
  if $state = 1
    alter vrst dc=0
    alter vpreset dc=0
    alter vstep_hs dc=$vdd_level
    alter vstep_ls dc=$vdd_level
    alter vhold_hs dc=$hold_hs
    alter vhold_ls dc=$hold_ls
    alter vstop dc=0
    alter vxfer dc=0
    set state_name = integrating
    set swings = ( 0 0.375 -0.375 )
  end
  if $state = 2
    alter vstop dc=$vdd_level
    alter vxfer dc=0
    set state_name = hold
  end
  if $state = 3
    alter vstop dc=$vdd_level
    alter vxfer dc=$vdd_level
    set state_name = transfer
  end
  foreach swing $swings
    let swing_diff = 2*$swing
    alter vswing dc=$&swing_diff
    alter vprc acmag=1
    alter iprc acmag=0
    ac dec 40 1k 100g
    let va = v(cmc)
    let ib = i(vprc)
    set first = $curplot
    alter vprc acmag=0
    alter iprc acmag=1
    ac dec 40 1k 100g
    alter iprc acmag=0
    let vb = v(cmc)
    let ic = i(vprc)
    let q  = vb*{$first}.ib/(1 + ic)
    let kf = ({$first}.va - q)/({$first}.va + 1 - q)
    let yb = -{$first}.ib/({$first}.va + 1)
    let za = vb*(1 - kf)/(1 + ic)
    let tl = -kf/(1 + za*yb)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    let phx = -1179
    let fx = 0
    if vecmax(tdb) >= 0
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
    echo "cm_$state_name at $swing V: margin $&pm deg at $&fx Hz"
    let least = $pm_cm
    if pm < least
      set pm_cm = "$&pm"
    end
  end
end

* ------------------------------------------------------------------------------
* Local loops: Gm drain hold (vbp) and v_cm follower, in every state
* ------------------------------------------------------------------------------
set pm_hold = 999
set pm_follower = 999
set fx_hold = 0
set fx_follower = 0
alter vswing dc=0
foreach state 0 1 2 3
  if $state = 0
    alter vrst dc=$vdd_level
    alter vpreset dc=$vdd_level
    alter vstep_hs dc=0
    alter vstep_ls dc=0
    alter vhold_hs dc=0
    alter vhold_ls dc=0
    alter vstop dc=0
    alter vxfer dc=0
    set state_name = reset
  end
  if $state = 1
    alter vrst dc=0
    alter vpreset dc=0
    alter vstep_hs dc=$vdd_level
    alter vstep_ls dc=$vdd_level
    alter vhold_hs dc=$hold_hs
    alter vhold_ls dc=$hold_ls
    set state_name = integrating
  end
  if $state = 2
    alter vstop dc=$vdd_level
    set state_name = hold
  end
  if $state = 3
    alter vxfer dc=$vdd_level
    set state_name = transfer
  end
  foreach loop 1 2
    if $loop = 1
      set loop_name = hold
      set probe = vprh
      set shunt = iprh
      set node = xgm.vbp
    else
      set loop_name = follower
      set probe = vprf
      set shunt = iprf
      set node = xbias.ycm
    end
    alter $probe acmag=1
    alter $shunt acmag=0
    ac dec 40 1k 100g
    let va = v($node)
    let ib = i($probe)
    set first = $curplot
    alter $probe acmag=0
    alter $shunt acmag=1
    ac dec 40 1k 100g
    alter $shunt acmag=0
    let vb = v($node)
    let ic = i($probe)
    let q  = vb*{$first}.ib/(1 + ic)
    let kf = ({$first}.va - q)/({$first}.va + 1 - q)
    let yb = -{$first}.ib/({$first}.va + 1)
    let za = vb*(1 - kf)/(1 + ic)
    let tl = -kf/(1 + za*yb)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    let phx = -1179
    let fx = 0
    if vecmax(tdb) >= 0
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
    let dc_db = tdb[0]
    echo "$loop_name loop, $state_name: margin $&pm deg at $&fx Hz, $&dc_db dB at 1 kHz"
    let fx_mhz = fx/1e6
    if $loop = 1
      let least = $pm_hold
      if pm < least
        set pm_hold = "$&pm"
        set fx_hold = "$&fx_mhz"
      end
    else
      let least = $pm_follower
      if pm < least
        set pm_follower = "$&pm"
        set fx_follower = "$&fx_mhz"
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Charge gain against the ideal Cint
* ------------------------------------------------------------------------------
let error_pct = ($out_held*$cint_ref/$charge_diff - 1)*100

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "phase_margin_deg = $pm_dm"
echo "cm_phase_margin_deg = $pm_cm"
echo "hold_phase_margin_deg = $pm_hold"
echo "hold_unity_mhz = $fx_hold"
echo "follower_phase_margin_deg = $pm_follower"
echo "follower_unity_mhz = $fx_follower"
echo "ota_dc_gain_db = $gain_mid"
echo "ota_dc_gain_min_db = $gain_min"
echo "integrator_gain_error_pct = $&error_pct"
echo "out_cm_error_mv = $cm_error"
.endc
.end
