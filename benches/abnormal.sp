abnormal: SAR loop with a lone capture and simultaneous captures
* ----------------------------------------------------------------------------
* abnormal.sp    SAR loop response to abnormal capture patterns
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
* half an LSB above zero, the middle of code 128
vinp     inp_src  0        0.9015625
vinn     inn_src  0        0.8984375
rinp     inp_src  inp      1k
rinn     inn_src  inn      1k

* ---- front-end events -------------------------------------------------------
* window 1: hs alone, window 2: hs and ls together, window 3: ls alone
vhs      hs_src   0        pwl(0 0 127n 0 127.05n {vdd} 237n {vdd} 237.05n 0
+                          427n 0 427.05n {vdd} 537n {vdd} 537.05n 0)
vls      ls_src   0        pwl(0 0 427n 0 427.05n {vdd} 537n {vdd} 537.05n 0
+                          727n 0 727.05n {vdd} 837n {vdd} 837.05n 0)
vwin     win_src  0        pulse(0 {vdd} 133n 50p 50p 104n 300n)
rhs      hs_src   cap_hs   50
rls      ls_src   cap_ls   50
rwin     win_src  win_done 50

* ---- offset trim ------------------------------------------------------------
rtrim5   trim5    0        50
rtrim4   trim4    0        50
rtrim3   trim3    0        50
rtrim2   trim2    0        50
rtrim1   trim1    0        50
rtrim0   trim0    0        50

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
.tran 20p 1020n 0 1n

* valid and lost are one clock period (20 ns) wide
.meas tran valid_area integ v(valid) from=0 to=1020n
.meas tran lost_area  integ v(lost)  from=0 to=1020n
.meas tran valid_count param='valid_area/(vdd*20n)'
.meas tran lost_count  param='lost_area/(vdd*20n)'

* code of the simultaneous pair, read while valid is high
.meas tran b7 find v(code7) when v(valid)={vdd/2} fall=1
.meas tran b6 find v(code6) when v(valid)={vdd/2} fall=1
.meas tran b5 find v(code5) when v(valid)={vdd/2} fall=1
.meas tran b4 find v(code4) when v(valid)={vdd/2} fall=1
.meas tran b3 find v(code3) when v(valid)={vdd/2} fall=1
.meas tran b2 find v(code2) when v(valid)={vdd/2} fall=1
.meas tran b1 find v(code1) when v(valid)={vdd/2} fall=1
.meas tran b0 find v(code0) when v(valid)={vdd/2} fall=1
.meas tran code_simultaneous param='(128*b7 + 64*b6 + 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0)/vdd'

.control
set num_threads=1
.endc

.save v(valid) v(lost) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.end
