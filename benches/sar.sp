sar: CDAC, comparator and sar_ctrl converting held differential levels
* ----------------------------------------------------------------------------
* sar.sp    SAR loop conversions with sar_ctrl in d_cosim
* ----------------------------------------------------------------------------

.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

* ---- supplies ---------------------------------------------------------------
vdd      vdd      0        {vdd}
vref     vref_src 0        {vref}
rref     vref_src vref     20
* macro decoupling on vref
cdecap   vref     0        20p

* ---- clock and reset --------------------------------------------------------
vclk     clk_src  0        pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
rclk     clk_src  clk      50
vrst     rst_src  0        pwl(0 0 25n 0 25.05n {vdd})
rrst     rst_src  rst_n    50

* ---- held OTA outputs -------------------------------------------------------
* Each level sits half an LSB above -0.5 V, 0 and +0.5 V, in the middle of
* codes 48, 128 and 208. The last conversion repeats zero with trim +5.
vinp     inp_src  0        pwl(0 0.6515625 300n 0.6515625 300.05n 0.9015625 600n 0.9015625
+                          600.05n 1.1515625 900n 1.1515625 900.05n 0.9015625)
vinn     inn_src  0        pwl(0 1.1484375 300n 1.1484375 300.05n 0.8984375 600n 0.8984375
+                          600.05n 0.6484375 900n 0.6484375 900.05n 0.8984375)
rinp     inp_src  inp      1k
rinn     inn_src  inn      1k

* ---- front-end events -------------------------------------------------------
* both captures 6 ns before win_done, all cleared about 100 ns later
vhs      hs_src   0        pulse(0 {vdd} 127n 50p 50p 110n 300n)
vls      ls_src   0        pulse(0 {vdd} 128n 50p 50p 109n 300n)
vwin     win_src  0        pulse(0 {vdd} 133n 50p 50p 104n 300n)
rhs      hs_src   cap_hs   50
rls      ls_src   cap_ls   50
rwin     win_src  win_done 50

* ---- offset trim ------------------------------------------------------------
vtrim2   trim2_src 0       pwl(0 0 1000n 0 1000.05n {vdd})
vtrim0   trim0_src 0       pwl(0 0 1000n 0 1000.05n {vdd})
rtrim2   trim2_src trim2   50
rtrim0   trim0_src trim0   50
rtrim5   trim5     0       50
rtrim4   trim4     0       50
rtrim3   trim3     0       50
rtrim1   trim1     0       50

* ---- analog SAR -------------------------------------------------------------
xcdac    vdd 0 vref inp inn transfer d7 d6 d5 d4 d3 d2 d1 d0 o5 o4 o3 o2 o1 o0
+        topp topn cdac
xcomp    vdd 0 topp topn clk strobe_en compp compn comparator
xloadp   compp    0 0 vdd vdd loadp     sky130_fd_sc_hd__inv_1
xloadn   compn    0 0 vdd vdd loadn     sky130_fd_sc_hd__inv_1

* ---- sar_ctrl in Icarus -----------------------------------------------------
* One threshold for both levels: an undefined band would give the logic
* two rising clock edges, 0 to x and x to 1.
.model tologic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p
.model sarlogic d_cosim simulation="ivlng" sim_args=["build/rtl/sar_ctrl.vvp"] delay=20p

ain  [clk rst_n win_done cap_hs cap_ls compp trim5 trim4 trim3 trim2 trim1 trim0]
+    [clk_d rst_d win_d hs_d ls_d comp_d t5_d t4_d t3_d t2_d t1_d t0_d] tologic
alogic [clk_d rst_d win_d hs_d ls_d comp_d t5_d t4_d t3_d t2_d t1_d t0_d]
+    [arm_d tr_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d o5_d o4_d o3_d o2_d o1_d o0_d
+    en_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d valid_d lost_d] sarlogic
aout [arm_d tr_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d o5_d o4_d o3_d o2_d o1_d o0_d
+    en_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d valid_d lost_d]
+    [arm transfer d7 d6 d5 d4 d3 d2 d1 d0 o5 o4 o3 o2 o1 o0
+    strobe_en code7 code6 code5 code4 code3 code2 code1 code0 valid lost] toanalog

* ---- output loads -----------------------------------------------------------
xlarm    arm      0 0 vdd vdd larm      sky130_fd_sc_hd__inv_1
xlvalid  valid    0 0 vdd vdd lvalid    sky130_fd_sc_hd__inv_1
xllost   lost     0 0 vdd vdd llost     sky130_fd_sc_hd__inv_1
xlc7     code7    0 0 vdd vdd lc7       sky130_fd_sc_hd__inv_1
xlc6     code6    0 0 vdd vdd lc6       sky130_fd_sc_hd__inv_1
xlc5     code5    0 0 vdd vdd lc5       sky130_fd_sc_hd__inv_1
xlc4     code4    0 0 vdd vdd lc4       sky130_fd_sc_hd__inv_1
xlc3     code3    0 0 vdd vdd lc3       sky130_fd_sc_hd__inv_1
xlc2     code2    0 0 vdd vdd lc2       sky130_fd_sc_hd__inv_1
xlc1     code1    0 0 vdd vdd lc1       sky130_fd_sc_hd__inv_1
xlc0     code0    0 0 vdd vdd lc0       sky130_fd_sc_hd__inv_1

* ---- analysis ---------------------------------------------------------------
* The step limit keeps the clock edges resolved.
.tran 20p 1320n 0 1n

* code bits, read while valid is high
.meas tran b7_1 find v(code7) when v(valid)={vdd/2} fall=1
.meas tran b6_1 find v(code6) when v(valid)={vdd/2} fall=1
.meas tran b5_1 find v(code5) when v(valid)={vdd/2} fall=1
.meas tran b4_1 find v(code4) when v(valid)={vdd/2} fall=1
.meas tran b3_1 find v(code3) when v(valid)={vdd/2} fall=1
.meas tran b2_1 find v(code2) when v(valid)={vdd/2} fall=1
.meas tran b1_1 find v(code1) when v(valid)={vdd/2} fall=1
.meas tran b0_1 find v(code0) when v(valid)={vdd/2} fall=1
.meas tran b7_2 find v(code7) when v(valid)={vdd/2} fall=2
.meas tran b6_2 find v(code6) when v(valid)={vdd/2} fall=2
.meas tran b5_2 find v(code5) when v(valid)={vdd/2} fall=2
.meas tran b4_2 find v(code4) when v(valid)={vdd/2} fall=2
.meas tran b3_2 find v(code3) when v(valid)={vdd/2} fall=2
.meas tran b2_2 find v(code2) when v(valid)={vdd/2} fall=2
.meas tran b1_2 find v(code1) when v(valid)={vdd/2} fall=2
.meas tran b0_2 find v(code0) when v(valid)={vdd/2} fall=2
.meas tran b7_3 find v(code7) when v(valid)={vdd/2} fall=3
.meas tran b6_3 find v(code6) when v(valid)={vdd/2} fall=3
.meas tran b5_3 find v(code5) when v(valid)={vdd/2} fall=3
.meas tran b4_3 find v(code4) when v(valid)={vdd/2} fall=3
.meas tran b3_3 find v(code3) when v(valid)={vdd/2} fall=3
.meas tran b2_3 find v(code2) when v(valid)={vdd/2} fall=3
.meas tran b1_3 find v(code1) when v(valid)={vdd/2} fall=3
.meas tran b0_3 find v(code0) when v(valid)={vdd/2} fall=3
.meas tran b7_4 find v(code7) when v(valid)={vdd/2} fall=4
.meas tran b6_4 find v(code6) when v(valid)={vdd/2} fall=4
.meas tran b5_4 find v(code5) when v(valid)={vdd/2} fall=4
.meas tran b4_4 find v(code4) when v(valid)={vdd/2} fall=4
.meas tran b3_4 find v(code3) when v(valid)={vdd/2} fall=4
.meas tran b2_4 find v(code2) when v(valid)={vdd/2} fall=4
.meas tran b1_4 find v(code1) when v(valid)={vdd/2} fall=4
.meas tran b0_4 find v(code0) when v(valid)={vdd/2} fall=4

.meas tran code_minus_0p5 param='(128*b7_1 + 64*b6_1 + 32*b5_1 + 16*b4_1 + 8*b3_1 + 4*b2_1 + 2*b1_1 + b0_1)/vdd'
.meas tran code_zero      param='(128*b7_2 + 64*b6_2 + 32*b5_2 + 16*b4_2 + 8*b3_2 + 4*b2_2 + 2*b1_2 + b0_2)/vdd'
.meas tran code_plus_0p5  param='(128*b7_3 + 64*b6_3 + 32*b5_3 + 16*b4_3 + 8*b3_3 + 4*b2_3 + 2*b1_3 + b0_3)/vdd'
.meas tran code_zero_trim_plus5 param='(128*b7_4 + 64*b6_4 + 32*b5_4 + 16*b4_4 + 8*b3_4 + 4*b2_4 + 2*b1_4 + b0_4)/vdd'

.control
set num_threads=1
.endc

.save v(valid) v(lost) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.end
