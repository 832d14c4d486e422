* ------------------------------------------------------------------------------
* cmfb.sp  Capacitive-sense common-mode feedback for the OTA
* ------------------------------------------------------------------------------
.subckt cmfb vdd vss outp outn v_cm rst_int cmc i_cmfb

* ------------------------------------------------------------------------------
* Bias and split tails
* ------------------------------------------------------------------------------
xmbc   i_cmfb i_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA/um diode
xmta   ta i_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 10 uA per side
xmtb   tb i_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 10 uA per side

* ------------------------------------------------------------------------------
* Sense pair
* ------------------------------------------------------------------------------
* rdeg sets the loop gain, so the common-mode crossover stays below the pole
* at cmc in the integrating state, where the output load is smallest.
xma    pa sense ta vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, weak inversion
xmb    pb v_cm  tb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, weak inversion
xrdeg  ta tb vss sky130_fd_pr__res_high_po w=0.69 l=20                                       $ degeneration

* ------------------------------------------------------------------------------
* Loads and mirror to cmc
* ------------------------------------------------------------------------------
xmpa   pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ lvt keeps pair drain up
xmpb   pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ lvt keeps pair drain up
xmpm   cmc pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 2x, long for low CLM
xmcm   cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 5 uA/um, as the OTA

* ------------------------------------------------------------------------------
* Output sense capacitors
* ------------------------------------------------------------------------------
xcsp   sense outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF
xcsn   sense outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------
* Switches are lvt because a standard PMOS at 0.9 V is off at slow_cold.
xirst1 rst_int vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b   vss vss vdd vdd rst   sky130_fd_sc_hd__inv_1

xmsn   sense rst   v_cm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sense node to v_cm
xmsp   sense rst_b v_cm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sense node to v_cm
xmopn  outp rst    v_cm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outp to v_cm
xmopp  outp rst_b  v_cm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ outp to v_cm
xmonn  outn rst    v_cm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outn to v_cm
xmonp  outn rst_b  v_cm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ outn to v_cm
xmshn  outp rst    outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output short, clears Cint
xmshp  outp rst_b  outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output short, clears Cint

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwsense sense vss 3f  $ wire estimate
cwpa    pa    vss 3f  $ wire estimate
.ends cmfb
