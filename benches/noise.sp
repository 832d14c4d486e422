* noise bench: single-shot precision estimated from .noise in each switch state
* ==============================================================================
* noise.sp   precision estimate from .noise per switch state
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
.include ../circuits/timing.sp

.param code     = 16
.param interval = 2n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd      vdd       0 {vdd}
vrefs    vref_src  0 {vref}
rref     vref_src  vref 20
* The bias source has a finite output impedance. Without it the first step
* of the 27 C trim run stalled at ibias_src on the 1.7 V corners.
iibias   vdd       ibias_src {ibias}
ribias   ibias_src ibias 1k
roibias  vdd       ibias_src 100meg

* vref decoupling, 20.5 pF
xdec1  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5  vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Switch states through 50 ohm and kit buffers
* ------------------------------------------------------------------------------
* The dc value, which ngspice takes for every operating point, must equal the
* pwl at zero. It is altered for each .noise run. The pwl releases the preset
* at 1 ns and the reset at 2 ns, steps the hs side at 3 ns and the ls side one
* interval later, to measure the level-shifter step and the held output.
vpreset   preset_src   0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.05n 0)
vstep_hs  step_hs_src  0 dc 0     pwl(0 0 3n 0 3.05n {vdd})
vstep_ls  step_ls_src  0 dc 0     pwl(0 0 {3n + interval} 0 {3.05n + interval} {vdd})
vreset    reset_src    0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.05n 0)
vstop     stop_src     0 dc 0
vtransfer transfer_src 0 dc 0
rpreset   preset_src   preset_in   50
rstep_hs  step_hs_src  step_hs_in  50
rstep_ls  step_ls_src  step_ls_in  50
rreset    reset_src    reset_in    50
rstop     stop_src     stop_in     50
rtransfer transfer_src transfer_in 50
xbpreset   preset_in   0 0 vdd vdd preset   sky130_fd_sc_hd__buf_2
xbstep_hs  step_hs_in  0 0 vdd vdd step_hs  sky130_fd_sc_hd__buf_2
xbstep_ls  step_ls_in  0 0 vdd vdd step_ls  sky130_fd_sc_hd__buf_2
xbreset    reset_in    0 0 vdd vdd rst_int  sky130_fd_sc_hd__buf_2
xbstop     stop_in     0 0 vdd vdd stop     sky130_fd_sc_hd__buf_2
xbtransfer transfer_in 0 0 vdd vdd transfer sky130_fd_sc_hd__buf_2

* trim code, shared by the integrator and the timing block
vt0   t0_src 0 {vdd * (code - 2 * floor(code / 2))}
vt1   t1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2   t2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3   t3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4   t4_src 0 {vdd * floor(code / 16)}
rt0   t0_src t0 50
rt1   t1_src t1 50
rt2   t2_src t2 50
rt3   t3_src t3 50
rt4   t4_src t4 50

* CDAC word at sampling: 1000 0000, offset 10 0000
vlevel_high level_high 0 {vdd}
vlevel_low  level_low  0 0
rdac7  level_high dac7 50
rdac6  level_low  dac6 50
rdac5  level_low  dac5 50
rdac4  level_low  dac4 50
rdac3  level_low  dac3 50
rdac2  level_low  dac2 50
rdac1  level_low  dac1 50
rdac0  level_low  dac0 50
roff5  level_high off5 50
roff4  level_low  off4 50
roff3  level_low  off3 50
roff2  level_low  off2 50
roff1  level_low  off1 50
roff0  level_low  off0 50

* comparator clock high and strobe disabled
vclk     clk_src 0 {vdd}
rclk     clk_src clk_in 50
xclk     clk_in 0 0 vdd vdd clk_i  sky130_fd_sc_hd__clkbuf_2
rstrobe  level_low strobe_en 50

* ------------------------------------------------------------------------------
* Front end and converter, wired as in alctac.sp
* ------------------------------------------------------------------------------
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xshift  vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
xgm     vdd 0 gate_hs gate_ls vgn vgp v_vg stop vbn_gm  gm_cell
xint    vdd 0 vgp vgn outp outn v_vg v_cm rst_int t0 t1 t2 t3 t4 i_ota i_cmfb  integrator
xcdac   vdd 0 vref outp outn transfer dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+       off5 off4 off3 off2 off1 off0 topp topn  cdac
xcmp    vdd 0 topp topn clk_i strobe_en comp_p comp_n  comparator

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
* Outside reset and preset these nodes have no dc path, so chokes hold the
* levels that the reset or a settled step leaves. They are 1 H in the .tran,
* where larger ones stall the time step, and 1 kH for .noise, which starts at
* 10 kHz where they are open. Larger chokes spoil the GHz points, because a
* sweep keeps the pivots that it chose at its first frequency. Noise below
* 10 kHz moves the code over more than 400 conversions at 4 MS/s and is left
* out as drift.
* vhold_* are set to the step and to the 2 ns output per state. The output
* choke sets only outp - outn, because the common-mode loop stays closed in
* every state and a choke to v_cm would load the v_cm follower.
lhold_vgp   vgp     v_vg       1
lhold_vgn   vgn     v_vg       1
vhold_out   hold_out outn      dc 0
lhold_out   outp    hold_out   1
vhold_hs    hold_hs v_init     dc 0
vhold_ls    hold_ls v_init     dc 0
lhold_hs    gate_hs hold_hs    1
lhold_ls    gate_ls hold_ls    1

* ------------------------------------------------------------------------------
* Instrumentation for the reset charge
* ------------------------------------------------------------------------------
* Differential test current into the virtual grounds, for Cint and the
* parasitic capacitance there, and the sum of the output and virtual-ground
* voltages, for their correlation in reset.
iinject_p 0 vgp dc 0 ac 1
iinject_n 0 vgn dc 0 ac 1 180
esum_out  sum_out 0       outp outn 1
esum_vg   sum_all sum_out vgp  vgn  1

* ------------------------------------------------------------------------------
* Timing block for the window at this corner
* ------------------------------------------------------------------------------
vhs     hs_src  0 pwl(0 0 3n 0 3.05n {vdd})
vls     ls_src  0 pwl(0 0 {3n + interval} 0 {3.05n + interval} {vdd})
varm    arm_src 0 pwl(0 0 1n 0 1.05n {vdd})
rhs     hs_src  hs_edge 50
rls     ls_src  ls_edge 50
rarm    arm_src arm     50
xtiming vdd 0 hs_edge ls_edge arm t0 t1 t2 t3 t4 preset_window step_hs_window step_ls_window
+       rst_int_window stop_window win_done cap_hs cap_ls  timing

* loads as in the macro
xlpreset  preset_window  0 0 vdd vdd load_preset  sky130_fd_sc_hd__inv_2
xlstep_hs step_hs_window 0 0 vdd vdd load_step_hs sky130_fd_sc_hd__inv_8
xlstep_ls step_ls_window 0 0 vdd vdd load_step_ls sky130_fd_sc_hd__inv_8
xlreset1  rst_int_window 0 0 vdd vdd load_reset1  sky130_fd_sc_hd__inv_1
xlreset2  rst_int_window 0 0 vdd vdd load_reset2  sky130_fd_sc_hd__inv_1
xlstop    stop_window    0 0 vdd vdd load_stop    sky130_fd_sc_hd__inv_2
xldone    win_done       0 0 vdd vdd load_done    sky130_fd_sc_hd__inv_1
xlcap_hs  cap_hs         0 0 vdd vdd load_cap_hs  sky130_fd_sc_hd__inv_1
xlcap_ls  cap_ls         0 0 vdd vdd load_cap_ls  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Comparators on CDAC-sized top plates
* ------------------------------------------------------------------------------
* xcmp_window is strobed at 6 ns in the .tran for its integration time.
* xcmp_noise has its strobe on and its drains and latch nodes held at vdd, as
* at the start of the integration phase. hdrain_* give the difference of the
* drain currents, and vcompare is the noise input.
vcompare   cmp_inp cmp_top_p dc 0 ac 1
lhold_cmpp cmp_top_p v_cm 1
lhold_cmpn cmp_inn   v_cm 1
xtop_cmpp  cmp_top_p 0  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xtop_cmpn  cmp_inn   0  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

vclk_cmp   clk_cmp_src 0 dc {vdd} pwl(0 {vdd} 6n {vdd} 6.05n 0)
rclk_cmp   clk_cmp_src clk_cmp_in 50
xclk_cmp   clk_cmp_in 0 0 vdd vdd clk_cmp  sky130_fd_sc_hd__clkbuf_2
ren_cmp    level_high en_cmp 50
xcmp_window vdd 0 cmp_inp cmp_inn clk_cmp en_cmp window_outp window_outn  comparator

rclk_noise level_low clk_noise 50
xcmp_noise vdd 0 cmp_inp cmp_inn clk_noise en_cmp noise_outp noise_outn  comparator
vhold_xp   xcmp_noise.xp  vdd dc 0
vhold_xn   xcmp_noise.xn  vdd dc 0
vhold_dip  xcmp_noise.dip vdd dc 0
vhold_din  xcmp_noise.din vdd dc 0
hdrain_p   drain_p    0       vhold_dip 1
hdrain_n   drain_diff drain_p vhold_din -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* ------------------------------------------------------------------------------
* Trim code at 27 C
* ------------------------------------------------------------------------------
* The die is trimmed at 27 C and 1.8 V, so the code is chosen there from the
* held output at code 16 and the nominal Cint of each code of the production
* trim's bank map, as its first step does, and kept at the corner. The held
* output over the 2 ns interval against 100 LSB of 6.25 mV gives the LSB.
set corner_temp = "$temp"
let corner_vdd = @vdd[dc]
option temp=27
alter vdd dc=1.8
tran 50p 8n
let dout = v(outp) - v(outn)
meas tran held_before find dout at=2.9n
meas tran held_after find dout at=7.5n
let lsb_start = 2e-9*6.25e-3/(held_after - held_before)
let cint_start = 0.673 + 0.0202*16
let code_trim = 0
let error_best = 1
let candidate = 0
while candidate < 32
  let error = abs(lsb_start*(0.673 + 0.0202*candidate)/cint_start - 20e-12)
  if error < error_best
    let error_best = error
    let code_trim = candidate
  end
  let candidate = candidate + 1
end
let lsb_start_ps = lsb_start*1e12
echo "code 16 at 27 C: LSB $&lsb_start_ps ps, trim code $&code_trim"
set trim_code = "$&code_trim"
let bit0 = corner_vdd*(code_trim - 2*floor(code_trim/2))
let bit1 = corner_vdd*(floor(code_trim/2) - 2*floor(code_trim/4))
let bit2 = corner_vdd*(floor(code_trim/4) - 2*floor(code_trim/8))
let bit3 = corner_vdd*(floor(code_trim/8) - 2*floor(code_trim/16))
let bit4 = corner_vdd*floor(code_trim/16)
alter vt0 dc=$&bit0
alter vt1 dc=$&bit1
alter vt2 dc=$&bit2
alter vt3 dc=$&bit3
alter vt4 dc=$&bit4
option temp=$corner_temp
alter vdd dc=$&corner_vdd

* ------------------------------------------------------------------------------
* Window, level-shifter step, LSB and comparator integration time
* ------------------------------------------------------------------------------
tran 50p 16n
let supply = v(vdd)[0]
let half = 0.5*supply
let latch_level = 0.75*supply
set vdd_level = "$&supply"
meas tran release when v(rst_int_window)=$&half fall=1
meas tran window_end when v(stop_window)=$&half rise=1
meas tran gate_before find v(gate_hs) at=2.9n
meas tran gate_after find v(gate_hs) at=4.8n
let dout = v(outp) - v(outn)
meas tran held_before find dout at=2.9n
meas tran held_after find dout at=7.5n
meas tran strobe_rise when v(xcmp_window.strobe)=$&half rise=1 td=5n
* The PMOS latch turns on once xp is down by about |Vthp|, a quarter of vdd.
meas tran latch_start when v(xcmp_window.xp)=$&latch_level fall=1 td=5n
let window = window_end - release
let step = gate_after - gate_before
let lsb = 2e-9*6.25e-3/(held_after - held_before)
let integration = latch_start - strobe_rise
let window_ns = window*1e9
let lsb_ps = lsb*1e12
let integration_ps = integration*1e12
* the 2 ns output, 100 LSB of 6.25 mV
let output_2ns = 100*6.25e-3
set step_level = "$&step"
set output_level = "$&output_2ns"
echo "trim_code = $trim_code"
echo "window_ns = $&window_ns"
echo "level_shift_v = $&step"
echo "lsb_ps = $&lsb_ps"
echo "comparator_integration_ps = $&integration_ps"
echo "window_s $&window" > noise_tran.txt
echo "level_shift_v $&step" >> noise_tran.txt
echo "lsb_s $&lsb" >> noise_tran.txt
echo "comparator_integration_s $&integration" >> noise_tran.txt

foreach choke lhold_vgp lhold_vgn lhold_out lhold_hs lhold_ls lhold_cmpp lhold_cmpn
  alter $choke = 1e3
end

* ------------------------------------------------------------------------------
* Integrating, before the steps, output at zero
* ------------------------------------------------------------------------------
alter vpreset dc=0
alter vreset dc=0
alter vstop dc=0
alter vstep_hs dc=0
alter vstep_ls dc=0
alter vtransfer dc=0
alter vhold_hs dc=0
alter vhold_ls dc=0
alter vhold_out dc=0
noise v(outp,outn) vcompare dec 20 10k 100g
setplot previous
wrdata noise_integrating_rest.txt onoise_spectrum

* Cint and the parasitic capacitance at the virtual grounds
ac lin 10 10meg 100meg
wrdata ac_virtual_ground.txt v(vgp,vgn) v(outp,outn)

* ------------------------------------------------------------------------------
* Integrating, both sides stepped, output at 2 ns
* ------------------------------------------------------------------------------
alter vstep_hs dc=$vdd_level
alter vstep_ls dc=$vdd_level
alter vhold_hs dc=$step_level
alter vhold_ls dc=$step_level
alter vhold_out dc=$output_level
noise v(outp,outn) vcompare dec 20 10k 100g
setplot previous
wrdata noise_integrating_stepped.txt onoise_spectrum

* ------------------------------------------------------------------------------
* Preset and reset, before the first edge
* ------------------------------------------------------------------------------
alter vpreset dc=$vdd_level
alter vreset dc=$vdd_level
alter vstep_hs dc=0
alter vstep_ls dc=0
alter vhold_hs dc=0
alter vhold_ls dc=0
alter vhold_out dc=0
noise v(gate_hs,gate_ls) vcompare dec 20 10k 100g
setplot previous
wrdata noise_preset.txt onoise_spectrum
noise v(outp,outn) vcompare dec 20 10k 100g
setplot previous
wrdata noise_reset_output.txt onoise_spectrum
noise v(vgp,vgn) vcompare dec 20 10k 100g
setplot previous
wrdata noise_reset_virtual_ground.txt onoise_spectrum
noise v(sum_all) vcompare dec 20 10k 100g
setplot previous
wrdata noise_reset_sum.txt onoise_spectrum

* ------------------------------------------------------------------------------
* Transfer after the window, output at 2 ns
* ------------------------------------------------------------------------------
alter vpreset dc=0
alter vreset dc=0
alter vstop dc=$vdd_level
alter vstep_hs dc=$vdd_level
alter vstep_ls dc=$vdd_level
alter vtransfer dc=$vdd_level
alter vhold_hs dc=$step_level
alter vhold_ls dc=$step_level
alter vhold_out dc=$output_level
noise v(topp,topn) vcompare dec 20 10k 100g
setplot previous
wrdata noise_sampling.txt onoise_spectrum

* ------------------------------------------------------------------------------
* Comparator input pair, strobe on, inputs balanced
* ------------------------------------------------------------------------------
noise v(drain_diff) vcompare dec 20 10k 100g
setplot previous
wrdata noise_comparator.txt onoise_spectrum inoise_spectrum
.endc

.end
