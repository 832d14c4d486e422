* ==============================================================================
* gm_cell.sp   degenerated NMOS Gm cell with output steering
* ==============================================================================

.subckt gm_cell vdd vss inp inn dp dn v_vg stop vbn_gm

* stop buffering
xstop1  stop    vss vss vdd vdd stop_b  sky130_fd_sc_hd__inv_2
xstop2  stop_b  vss vss vdd vdd stop_d  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* signal path
* ------------------------------------------------------------------------------
* Each device is 20 fingers of the unit that the replicas and the bias copy
* (pair 4/0.5, tail 4.8/1, load 8/2), so every ratio is exact. One device per
* side draws the same mismatch as 20 unit instances.
xmin1   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.4 $ moderate inversion, gm 4 mS, 2.8 x 1/Rdeg
xmin2   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.4 $ 40 um2 for offset
xmtail1 s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=20 ad=13.92 as=15.31 pd=101.8 ps=112.0 $ 20 tail units, l 1 for headroom
xmtail2 s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=20 ad=13.92 as=15.31 pd=101.8 ps=112.0 $ 20 tail units

* degeneration, one short segment per side
* Segments of l 1 um keep 42 % of their resistance in the contact head, which
* has no temperature coefficient, so R rises about 3.5 % at 125 C, not 4.4 %.
xrdeg1  s1  rdm vss  sky130_fd_pr__res_high_po w=1 l=1
xrdeg2  s2  rdm vss  sky130_fd_pr__res_high_po w=1 l=1

* PMOS loads, lvt
xmload1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4 $ 20 load units, l 2 for low gds against the virtual-ground swing
xmload2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4 $ 20 load units

* ------------------------------------------------------------------------------
* load bias from a 1/10 replica of the pair
* ------------------------------------------------------------------------------
* The replica sees the same inputs, so its tails follow the input common mode
* and the loads track the tail current through every step.
xmrin1a vbq inp rs1 vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input units
xmrin1b vbq inp rs1 vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrin2a vbq inn rs2 vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrin2b vbq inn rs2 vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrtl1a rs1 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ tail units
xmrtl1b rs1 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmrtl2a rs2 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmrtl2b rs2 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* 10 times the degeneration
xrrep1   rs1  rr1  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep2   rr1  rr2  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep3   rr2  rr3  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep4   rr3  rr4  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep5   rr4  rr5  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep6   rr5  rr6  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep7   rr6  rr7  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep8   rr7  rr8  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep9   rr8  rr9  vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep10  rr9  rr10 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep11  rr10 rr11 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep12  rr11 rr12 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep13  rr12 rr13 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep14  rr13 rr14 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep15  rr14 rr15 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep16  rr15 rr16 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep17  rr16 rr17 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep18  rr17 rr18 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep19  rr18 rr19 vss  sky130_fd_pr__res_high_po w=1 l=1
xrrep20  rr19 rs2  vss  sky130_fd_pr__res_high_po w=1 l=1

* replica loads, one unit per tail unit of the replica and the pull-down legs
xmrld1  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrld2  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrld3  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrld4  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrld5  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrld6  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drain hold loop
* The common-gate xmhold holds vbq at v_vg, so the replica loads and the
* real loads see the same drain voltage at every corner. vbp is the dominant
* pole. The pull-down legs copy two tail units at the input common mode, and
* the two extra replica load units supply them.
xmhold  vbp  vbcg vbq  vbq  sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8 $ weak inversion, low vsd
xmpin1  vbp  inp  sp1  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one input unit
xmpin2  vbp  inn  sp2  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one input unit
xmptl1  sp1  vbn_gm vss vss sky130_fd_pr__nfet_01v8     w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ one tail unit
xmptl2  sp2  vbn_gm vss vss sky130_fd_pr__nfet_01v8     w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ one tail unit
xmvbcg  vbcg vbcg v_vg v_vg sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2 $ same density as xmhold
xmvbcgs vbcg vbn_gm vss vss sky130_fd_pr__nfet_01v8     w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ one tail unit

* ------------------------------------------------------------------------------
* neutralization and steering
* ------------------------------------------------------------------------------
* cross-coupled against the gate-drain overlap (0.245 fF/um x 80 um)
xcn1    d2 inp  sky130_fd_pr__cap_mim_m3_1  w=3 l=3   $ about 20 fF
xcn2    d1 inn  sky130_fd_pr__cap_mim_m3_1  w=3 l=3   $ about 20 fF

* stop=1 sends both drain currents to v_vg
xsw1out d1 stop_d dp   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt, under 0.1 V drop at I_sig
xsw2out d2 stop_d dn   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt, under 0.1 V drop at I_sig
xsw1vg  d1 stop_b v_vg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ same as output switch
xsw2vg  d2 stop_b v_vg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ same as output switch

.ends gm_cell
