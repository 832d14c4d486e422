* ==============================================================================
* level_shifter.sp   capacitive level shifter, two matched channels
* ==============================================================================

.subckt level_shifter vdd vss vref v_init preset step_hs step_ls out_hs out_ls

* control buffering
xpre1   preset    vss vss vdd vdd preset_b  sky130_fd_sc_hd__inv_2
xpre2   preset_b  vss vss vdd vdd preset_d  sky130_fd_sc_hd__inv_2
xsthb   step_hs   vss vss vdd vdd step_hs_b sky130_fd_sc_hd__inv_8
xstlb   step_ls   vss vss vdd vdd step_ls_b sky130_fd_sc_hd__inv_8

* ------------------------------------------------------------------------------
* hs channel
* ------------------------------------------------------------------------------
xdrvhp  bot_hs step_hs_b vref vref sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 10-90 % rise near 0.1 ns
xdrvhn  bot_hs step_hs_b vss  vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ release edge is not timed
xc1hs   out_hs bot_hs sky130_fd_pr__cap_mim_m3_1 w=8.6  l=8.6    $ sets Va with C2 and the Gm gate
xc2hs   out_hs vss    sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7   $ total near 0.75 pF for kT/C
xprhn   out_hs preset_d v_init vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset in 30 ns
xprhp   out_hs preset_b v_init vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at v_init

* ------------------------------------------------------------------------------
* ls channel
* ------------------------------------------------------------------------------
xdrvlp  bot_ls step_ls_b vref vref sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 10-90 % rise near 0.1 ns
xdrvln  bot_ls step_ls_b vss  vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ release edge is not timed
xc1ls   out_ls bot_ls sky130_fd_pr__cap_mim_m3_1 w=8.6  l=8.6    $ sets Va with C2 and the Gm gate
xc2ls   out_ls vss    sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7   $ total near 0.75 pF for kT/C
xprln   out_ls preset_d v_init vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset in 30 ns
xprlp   out_ls preset_b v_init vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at v_init

* wire loads
cwouths out_hs vss 15f   $ wire estimate
cwoutls out_ls vss 15f   $ wire estimate
cwboths bot_hs vss 10f   $ wire estimate
cwbotls bot_ls vss 10f   $ wire estimate

.ends level_shifter
