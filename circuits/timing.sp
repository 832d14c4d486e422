* ------------------------------------------------------------------------------
* timing.sp  Edge capture, matched step delays and RC window
* ------------------------------------------------------------------------------
.subckt timing vdd vss hs_edge ls_edge arm t0 t1 t2 t3 t4 preset step_hs step_ls
+ rst_int stop win_done cap_hs cap_ls

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
xbuf_hs   hs_edge vss vss vdd vdd clk_hs   sky130_fd_sc_hd__buf_1
xbuf_ls   ls_edge vss vss vdd vdd clk_ls   sky130_fd_sc_hd__buf_1
xbuf_arm  arm     vss vss vdd vdd arm_i    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Captures
* ------------------------------------------------------------------------------
* D is high only while the window runs or once the flop holds a capture, so
* an edge after the window end clocks in nothing and the pair reads lost.
xcap_hs   clk_hs d_hs arm_i vss vss vdd vdd q_hs  sky130_fd_sc_hd__dfrtp_1
xcap_ls   clk_ls d_ls arm_i vss vss vdd vdd q_ls  sky130_fd_sc_hd__dfrtp_1
xhold_hs  cap_hs win_open vss vss vdd vdd d_hs    sky130_fd_sc_hd__or2_1
xhold_ls  cap_ls win_open vss vss vdd vdd d_ls    sky130_fd_sc_hd__or2_1
* Each Q drives two equal buffers only. The release gates then load a buffer
* output, so the first capture does not see the Miller load that the second
* one misses, which would shorten every interval by about 35 ps.
xsplit_hs q_hs vss vss vdd vdd s_hs     sky130_fd_sc_hd__buf_1
xsplit_ls q_ls vss vss vdd vdd s_ls     sky130_fd_sc_hd__buf_1
xlogic_hs q_hs vss vss vdd vdd l_hs     sky130_fd_sc_hd__buf_1
xlogic_ls q_ls vss vss vdd vdd l_ls     sky130_fd_sc_hd__buf_1
xout_hs   l_hs vss vss vdd vdd cap_hs   sky130_fd_sc_hd__buf_1
xout_ls   l_ls vss vss vdd vdd cap_ls   sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Release on the first capture
* ------------------------------------------------------------------------------
* preset and rst_int come from twin gates, so both release together.
xclear    l_hs l_ls vss vss vdd vdd clear     sky130_fd_sc_hd__nor2_1
xpreset   l_hs l_ls vss vss vdd vdd preset    sky130_fd_sc_hd__nor2_2
xrst      l_hs l_ls vss vss vdd vdd rst_int   sky130_fd_sc_hd__nor2_2

* ------------------------------------------------------------------------------
* Matched step delays
* ------------------------------------------------------------------------------
* Two dlygate4sd3_1 hold each step 0.55 ns or more behind its capture at
* fast_cold, well after the reset switches have opened.
xdly_hs1  s_hs    vss vss vdd vdd d_hs1    sky130_fd_sc_hd__dlygate4sd3_1
xdly_hs2  d_hs1   vss vss vdd vdd d_hs2    sky130_fd_sc_hd__dlygate4sd3_1
xstep_hs  d_hs2   vss vss vdd vdd step_hs  sky130_fd_sc_hd__buf_2
xdly_ls1  s_ls    vss vss vdd vdd d_ls1    sky130_fd_sc_hd__dlygate4sd3_1
xdly_ls2  d_ls1   vss vss vdd vdd d_ls2    sky130_fd_sc_hd__dlygate4sd3_1
xstep_ls  d_ls2   vss vss vdd vdd step_ls  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* RC window
* ------------------------------------------------------------------------------
* The resistor is the segment of the Gm degeneration and the capacitor a
* half-size copy of the Cint bank on the same code, so the window follows
* R * Cint like the LSB does.
xdrive    clear vss vss vdd vdd rc_top   sky130_fd_sc_hd__inv_2
xr1   rc_top n1   vss  sky130_fd_pr__res_high_po w=1 l=1   $ w 1 l 1 segment, as the Gm cell
xr2   n1     n2   vss  sky130_fd_pr__res_high_po w=1 l=1
xr3   n2     n3   vss  sky130_fd_pr__res_high_po w=1 l=1
xr4   n3     n4   vss  sky130_fd_pr__res_high_po w=1 l=1
xr5   n4     n5   vss  sky130_fd_pr__res_high_po w=1 l=1
xr6   n5     n6   vss  sky130_fd_pr__res_high_po w=1 l=1
xr7   n6     n7   vss  sky130_fd_pr__res_high_po w=1 l=1
xr8   n7     n8   vss  sky130_fd_pr__res_high_po w=1 l=1
xr9   n8     n9   vss  sky130_fd_pr__res_high_po w=1 l=1
xr10  n9     n10  vss  sky130_fd_pr__res_high_po w=1 l=1
xr11  n10    n11  vss  sky130_fd_pr__res_high_po w=1 l=1
xr12  n11    n12  vss  sky130_fd_pr__res_high_po w=1 l=1
xr13  n12    n13  vss  sky130_fd_pr__res_high_po w=1 l=1
xr14  n13    n14  vss  sky130_fd_pr__res_high_po w=1 l=1
xr15  n14    n15  vss  sky130_fd_pr__res_high_po w=1 l=1
xr16  n15    n16  vss  sky130_fd_pr__res_high_po w=1 l=1
xr17  n16    n17  vss  sky130_fd_pr__res_high_po w=1 l=1
xr18  n17    n18  vss  sky130_fd_pr__res_high_po w=1 l=1
xr19  n18    n19  vss  sky130_fd_pr__res_high_po w=1 l=1
xr20  n19    n20  vss  sky130_fd_pr__res_high_po w=1 l=1
xr21  n20    n21  vss  sky130_fd_pr__res_high_po w=1 l=1
xr22  n21    n22  vss  sky130_fd_pr__res_high_po w=1 l=1
xr23  n22    n23  vss  sky130_fd_pr__res_high_po w=1 l=1
xr24  n23    n24  vss  sky130_fd_pr__res_high_po w=1 l=1
xr25  n24    n25  vss  sky130_fd_pr__res_high_po w=1 l=1
xr26  n25    n26  vss  sky130_fd_pr__res_high_po w=1 l=1
xr27  n26    n27  vss  sky130_fd_pr__res_high_po w=1 l=1
xr28  n27    n28  vss  sky130_fd_pr__res_high_po w=1 l=1
xr29  n28    n29  vss  sky130_fd_pr__res_high_po w=1 l=1
xr30  n29    n30  vss  sky130_fd_pr__res_high_po w=1 l=1
xr31  n30    n31  vss  sky130_fd_pr__res_high_po w=1 l=1
xr32  n31    n32  vss  sky130_fd_pr__res_high_po w=1 l=1
xr33  n32    n33  vss  sky130_fd_pr__res_high_po w=1 l=1
xr34  n33    n34  vss  sky130_fd_pr__res_high_po w=1 l=1
xr35  n34    n35  vss  sky130_fd_pr__res_high_po w=1 l=1
xr36  n35    n36  vss  sky130_fd_pr__res_high_po w=1 l=1
xr37  n36    n37  vss  sky130_fd_pr__res_high_po w=1 l=1
xr38  n37    rc   vss  sky130_fd_pr__res_high_po w=1 l=1   $ 38 segments, RC 8.7 ns at code 12

* Cint copy, half size
xcf   rc vss  sky130_fd_pr__cap_mim_m3_1 w=10.19 l=10.19   $ 0.335 * Cnom
xc0a  rc u0   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655   $ unit 0.0101 * Cnom
xc1a  rc u1   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc1b  rc u1   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc2a  rc u2   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc2b  rc u2   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc2c  rc u2   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc2d  rc u2   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3a  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3b  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3c  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3d  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3e  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3f  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3g  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc3h  rc u3   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4a  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4b  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4c  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4d  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4e  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4f  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4g  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4h  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4i  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4j  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4k  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4l  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4m  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4n  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4o  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
xc4p  rc u4   sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655

* Trim switches, on the ground side
xsw0  u0 t0 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 1 unit, ron well under 1/(2 pi f C)
xsw1  u1 t1 vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ scaled with the units
xsw2  u2 t2 vss vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsw3  u3 t3 vss vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xsw4  u4 t4 vss vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0

* Fast discharge while the captures are clear
xdis  rc clear vss vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8 ns RC down in about 1 ns

* ------------------------------------------------------------------------------
* Window end
* ------------------------------------------------------------------------------
xsense    rc     vss vss vdd vdd rc_n     sky130_fd_sc_hd__inv_1
xend      rc_n   vss vss vdd vdd stop_i   sky130_fd_sc_hd__inv_2
xstop     stop_i vss vss vdd vdd stop     sky130_fd_sc_hd__buf_2
xdone     stop_i vss vss vdd vdd win_done sky130_fd_sc_hd__buf_1
xopen     stop_i vss vss vdd vdd win_open sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw_rc      rc      vss  10f   $ wire estimate
cw_step_hs step_hs vss  15f   $ wire estimate
cw_step_ls step_ls vss  15f   $ wire estimate
cw_preset  preset  vss  20f   $ wire estimate
cw_rst     rst_int vss  20f   $ wire estimate
cw_stop    stop    vss  15f   $ wire estimate
.ends timing
