* ------------------------------------------------------------------------------
* alctac.sp  Dead-time converter macro
* ------------------------------------------------------------------------------
.subckt alctac vdd vss vref ibias clk rst_n hs_edge ls_edge
+ trim_cint0 trim_cint1 trim_cint2 trim_cint3 trim_cint4
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4 trim_offset5
+ code0 code1 code2 code3 code4 code5 code6 code7 valid lost

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xbias   vdd vss ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xtiming vdd vss hs_edge ls_edge arm trim_cint0 trim_cint1 trim_cint2 trim_cint3 trim_cint4
+       preset step_hs step_ls rst_int stop win_done cap_hs cap_ls  timing
xshift  vdd vss vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter

* The hs side draws from vgn, so an earlier hs edge raises outp.
xgm     vdd vss gate_hs gate_ls vgn vgp v_vg stop vbn_gm  gm_cell
xint    vdd vss vgp vgn outp outn v_vg v_cm rst_int
+       trim_cint0 trim_cint1 trim_cint2 trim_cint3 trim_cint4 i_ota i_cmfb  integrator

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xcdac   vdd vss vref outp outn transfer dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+       off5 off4 off3 off2 off1 off0 topp topn  cdac
xclk    clk vss vss vdd vdd clk_i  sky130_fd_sc_hd__clkbuf_2
xcmp    vdd vss topp topn clk_i strobe_en comp_p comp_n  comparator

* ------------------------------------------------------------------------------
* Conversion control in d_cosim
* ------------------------------------------------------------------------------
xrst    rst_n vss vss vdd vdd rst_i  sky130_fd_sc_hd__buf_1
ain     [clk_i rst_i win_done cap_hs cap_ls comp_p
+        trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0]
+       [d_clk d_rst d_win d_hs d_ls d_comp d_to5 d_to4 d_to3 d_to2 d_to1 d_to0]  to_logic
asar    [d_clk d_rst d_win d_hs d_ls d_comp d_to5 d_to4 d_to3 d_to2 d_to1 d_to0]
+       [d_arm d_transfer d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+        d_off5 d_off4 d_off3 d_off2 d_off1 d_off0 d_strobe_en d_code7 d_code6 d_code5 d_code4
+        d_code3 d_code2 d_code1 d_code0 d_valid d_lost]  sar_cosim
aout    [d_arm d_transfer d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+        d_off5 d_off4 d_off3 d_off2 d_off1 d_off0 d_strobe_en d_code7 d_code6 d_code5 d_code4
+        d_code3 d_code2 d_code1 d_code0 d_valid d_lost]
+       [arm transfer dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+        off5 off4 off3 off2 off1 off0 strobe_en lcode7 lcode6 lcode5 lcode4
+        lcode3 lcode2 lcode1 lcode0 lvalid llost]  to_analog

* Bridge edges are set here, since the XSPICE defaults are 1 ns. One input
* threshold, because a band between two gives 0, x, 1, which Icarus takes
* as two rising edges.
.model to_logic  adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=20p t_fall=20p input_load=1f

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xo0  lcode0 vss vss vdd vdd code0  sky130_fd_sc_hd__buf_2
xo1  lcode1 vss vss vdd vdd code1  sky130_fd_sc_hd__buf_2
xo2  lcode2 vss vss vdd vdd code2  sky130_fd_sc_hd__buf_2
xo3  lcode3 vss vss vdd vdd code3  sky130_fd_sc_hd__buf_2
xo4  lcode4 vss vss vdd vdd code4  sky130_fd_sc_hd__buf_2
xo5  lcode5 vss vss vdd vdd code5  sky130_fd_sc_hd__buf_2
xo6  lcode6 vss vss vdd vdd code6  sky130_fd_sc_hd__buf_2
xo7  lcode7 vss vss vdd vdd code7  sky130_fd_sc_hd__buf_2
xov  lvalid vss vss vdd vdd valid  sky130_fd_sc_hd__buf_2
xol  llost  vss vss vdd vdd lost   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* vref decoupling, 20.5 pF
* ------------------------------------------------------------------------------
xdec1  vref vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2  vref vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3  vref vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4  vref vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5  vref vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw_gate_hs gate_hs vss  5f   $ wire estimate
cw_gate_ls gate_ls vss  5f   $ wire estimate
cw_vgp     vgp     vss  10f  $ wire estimate
cw_vgn     vgn     vss  10f  $ wire estimate
cw_outp    outp    vss  20f  $ wire estimate
cw_outn    outn    vss  20f  $ wire estimate
cw_topp    topp    vss  5f   $ wire estimate
cw_topn    topn    vss  5f   $ wire estimate
.ends alctac
