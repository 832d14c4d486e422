* ==============================================================================
* bias.sp   constant-gm bias, Gm references and mirrored currents
* ==============================================================================

.subckt bias vdd vss ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb

* ------------------------------------------------------------------------------
* ibias input and mirrors
* ------------------------------------------------------------------------------
xmibias ibias ibias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA diode
xmnpib  pib   ibias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA to pmos diode
xmnvg   gvg   ibias vss vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA replica sink
xmncm   gcm   ibias vss vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA replica sink
xmnstl  stx   ibias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ limits start-up kick to 10 uA

xmppib  pib   pib vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 10 uA diode
xmpota1 i_ota pib vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 10 uA unit
xmpota2 i_ota pib vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 10 uA unit
xmpcmfb i_cmfb pib vdd vdd   sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 10 uA unit
xmpstu  start pib vdd vdd    sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA pull-up
xmpvgx  xvg   pib vdd vdd    sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 12.5 uA replica stack
xmpvgf  v_vg  pib vdd vdd    sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=97.16 ps=97.16  $ 60 uA: 14 uA to the hold loop, the rest covers the Gm cell's common-mode error over mismatch
xmpcmf  v_cm  pib vdd vdd    sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ 25 uA, follower and shunt

* ------------------------------------------------------------------------------
* constant-gm core
* ------------------------------------------------------------------------------
xmcn1   nb nb vss vss        sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one Gm input unit
xmcn2   pb nb sr  vss         sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7  $ 4 units, so gm of xmcn1 is 1/Rs
xmcp1   nb pb vdd vdd        sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 1:1 mirror
xmcp2   pb pb vdd vdd        sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 1:1 mirror

* Rs of 6.5 Gm degeneration segments
xrs1     sr  rs1 vss  sky130_fd_pr__res_high_po w=1 l=1
xrs2     rs1 rs2 vss  sky130_fd_pr__res_high_po w=1 l=1
xrs3     rs2 rs3 vss  sky130_fd_pr__res_high_po w=1 l=1
xrs4     rs3 rs4 vss  sky130_fd_pr__res_high_po w=1 l=1
xrs5     rs4 rs5 vss  sky130_fd_pr__res_high_po w=1 l=1
xrs6     rs5 rs6 vss  sky130_fd_pr__res_high_po w=1 l=1
xrs7a   rs6 vss vss  sky130_fd_pr__res_high_po w=1 l=1
xrs7b   rs6 vss vss  sky130_fd_pr__res_high_po w=1 l=1

* start-up
* The kick is a mirrored ibias current, so it is bounded and present from the
* first millivolts of the ramp. It stops once the core sinks more than 2.5 uA.
xmstdet start nb vss vss     sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of core current
xmstsw  pb start stx vss     sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick switch

* ------------------------------------------------------------------------------
* Gm tail bias
* ------------------------------------------------------------------------------
xmcp3   vbn_gm pb vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ unit current, 14 uA at tt
xmtref  vbn_gm vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ one Gm tail unit

* ------------------------------------------------------------------------------
* v_init
* ------------------------------------------------------------------------------
* The drop across rhead tracks the tail's overdrive, because I*R of a
* constant-gm current is proportional to its overdrive.
xmcp4   v_init pb vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ unit current
xminit  v_init v_init shead vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one Gm input unit
xrhead1  shead rh1   vss  sky130_fd_pr__res_high_po w=1 l=10   $ 4 segments keep the tails 60 mV above Vdsat at preset
xrhead2  rh1   rh2   vss  sky130_fd_pr__res_high_po w=1 l=10
xrhead3  rh2   rh3   vss  sky130_fd_pr__res_high_po w=1 l=10
xrhead4  rh3   vss   vss  sky130_fd_pr__res_high_po w=1 l=10

* ------------------------------------------------------------------------------
* v_vg
* ------------------------------------------------------------------------------
xmvgrep xvg xvg svg vss      sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OTA input device at 10 uA/um
* headroom of the OTA tail
xrvg1   svg rv1 vss  sky130_fd_pr__res_high_po w=1 l=10
xrvg2   rv1 rv2 vss  sky130_fd_pr__res_high_po w=1 l=10
xrvg3   rv2 rv3 vss  sky130_fd_pr__res_high_po w=1 l=10
xrvg4   rv3 rv4 vss  sky130_fd_pr__res_high_po w=1 l=10
xrvg5   rv4 rv5 vss  sky130_fd_pr__res_high_po w=1 l=10
xrvg6   rv5 vss vss  sky130_fd_pr__res_high_po w=1 l=10

* replica-biased PMOS follower, 18 units at 2.5 uA each once gm_cell draws its unit current
xmvgpr  gvg gvg xvg xvg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one follower unit
xmvgfol vss gvg v_vg v_vg sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 nf=18 ad=20.88 as=27.84 pd=149.1 ps=198.9 $ 18 follower units, so the 46 uA left over keeps the replica's density

* ------------------------------------------------------------------------------
* v_cm
* ------------------------------------------------------------------------------
xrcmtop vdd xcm vss  sky130_fd_pr__res_high_po w=1 l=245  $ 80 kOhm
xrcmbot xcm vss vss  sky130_fd_pr__res_high_po w=1 l=276  $ 90 kOhm, offsets the replica load
xmcmpr  gcm gcm xcm xcm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one follower unit
* super source follower: xmcmsh takes the load current, so the follower
* current stays fixed and 1/gm is divided by the local loop gain
xmcmfol ycm gcm v_cm v_cm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ 4 units at 2.5 uA
xmcmsnk ycm  ibias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA follower current
xmcmsh  v_cm ycm  vss vss   sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, 15 uA at rest
* The follower's drain is high-impedance while the loop is open, so v_cm and
* ycm gave two low poles and 9 deg of margin at fast_cold. ycm is made the
* dominant pole, since the 1 pF on v_cm would need hundreds of pF to be it.
xcycm   ycm  vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ 4 pF, local loop crosses near 8 MHz

* ------------------------------------------------------------------------------
* decoupling and wire loads
* ------------------------------------------------------------------------------
xcinit  v_init vss  sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ 2 pF, absorbs preset charge
xcvg    v_vg   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
xccm    v_cm   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
xcvbn   vbn_gm vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.5 pF

cwinit  v_init vss 20f  $ wire estimate
cwvg    v_vg   vss 30f  $ wire estimate
cwcm    v_cm   vss 30f  $ wire estimate
cwvbn   vbn_gm vss 20f  $ wire estimate
cwpb    pb     vss 5f   $ wire estimate
cwnb    nb     vss 5f   $ wire estimate

.ends bias
