* ------------------------------------------------------------------------------
* ota.sp  Fully differential folded-cascode OTA, NMOS inputs
* ------------------------------------------------------------------------------
.subckt ota vdd vss inp inn outp outn cmc i_ota v_vg rst_int

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Both bias branches stack a source replica under a cascode replica, so the
* replica sees the drain voltage of the devices it mirrors. The drops on rbn
* and rbp set the drain headroom of every sink and source.
xrbn   i_ota vbn vss sky130_fd_pr__res_high_po w=0.69 l=25                                   $ 0.25 V at 20 uA
xmbn2  vbn i_ota nb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode replica
xmbn1  nb  vbn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 5 uA/um, as the mirrors

xmbp1  pb  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.83 uA/um, 12 um fingers as the sources
xmbp2  vbp vcp   pb  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode replica
xrbp   vbp vcp vss sky130_fd_pr__res_high_po w=0.69 l=21                                     $ 0.21 V at 20 uA
xmbpc  vcp i_ota pn  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ holds pn at the sink level
xmbpn  pn  vbn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA to the PMOS bias

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xm1    fn  inp tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 10 uA/um at 0.3 mA
xm2    fp  inn tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 10 uA/um at 0.3 mA
xmt    tail vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=17.4 pd=16.7 ps=16.7 $ 0.6 mA, 4 um fingers as the diode

* ------------------------------------------------------------------------------
* Folding sources and PMOS cascodes
* ------------------------------------------------------------------------------
xmpn   fn  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.5 nf=60 ad=104.4 as=104.4 pd=65.4 ps=65.4 $ 0.6 mA, vdsat for 1.3 V out, L for gain
xmpp   fp  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.5 nf=60 ad=104.4 as=104.4 pd=65.4 ps=65.4 $ 0.6 mA, vdsat for 1.3 V out, L for gain
xmcpn  outn vcp fn vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=15 ad=34.8 as=34.8 pd=36.35 ps=36.35 $ 0.3 mA, low vdsat
xmcpp  outp vcp fp vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=15 ad=34.8 as=34.8 pd=36.35 ps=36.35 $ 0.3 mA, low vdsat

* ------------------------------------------------------------------------------
* NMOS cascodes and sinks
* ------------------------------------------------------------------------------
xmcnn  outn i_ota sn vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=8.7 as=8.7 pd=12.35 ps=12.35 $ 0.3 mA, 4 um fingers
xmcnp  outp i_ota sp vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=8.7 as=8.7 pd=12.35 ps=12.35 $ 0.3 mA, 4 um fingers
xmsn   sn  vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=5.8 pd=10.9 ps=10.9   $ 0.2 mA fixed share
xmsp   sp  vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=5.8 pd=10.9 ps=10.9   $ 0.2 mA fixed share
xmcmn  sn  cmc vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=5 ad=3.5 as=3.5 pd=8.5 ps=8.5  $ 0.1 mA under cmfb, trimmed for CLM
xmcmp  sp  cmc vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=5 ad=3.5 as=3.5 pd=8.5 ps=8.5  $ 0.1 mA under cmfb, trimmed for CLM

* ------------------------------------------------------------------------------
* Virtual-ground reset
* ------------------------------------------------------------------------------
xirst1 rst_int vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b   vss vss vdd vdd rst   sky130_fd_sc_hd__inv_1
xmrnp  inp rst   v_vg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, low injection
xmrpp  inp rst_b v_vg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the 1.1 V level
xmrnn  inn rst   v_vg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, low injection
xmrpn  inn rst_b v_vg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the 1.1 V level
.ends ota
