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
* input pair, 20 units of 2 um per side (40 um2 for offset)
xmin1_1   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_2   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_3   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_4   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_5   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_6   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_7   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_8   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_9   d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_10  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_11  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_12  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_13  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_14  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_15  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_16  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_17  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_18  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_19  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1_20  d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_1   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_2   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_3   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_4   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_5   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_6   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_7   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_8   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_9   d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_10  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_11  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_12  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_13  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_14  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_15  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_16  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_17  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_18  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_19  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2_20  d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split tails, 20 units per side (bias diode is one unit)
xmtail1_1   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_2   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_3   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_4   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_5   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_6   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_7   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_8   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_9   s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_10  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_11  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_12  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_13  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_14  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_15  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_16  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_17  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_18  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_19  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail1_20  s1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_1   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_2   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_3   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_4   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_5   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_6   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_7   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_8   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_9   s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_10  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_11  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_12  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_13  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_14  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_15  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_16  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_17  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_18  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_19  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmtail2_20  s2 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18

* degeneration, 2 series x 2 parallel segments
xrdeg1a s1  rdm vss  sky130_fd_pr__res_high_po w=1 l=2
xrdeg1b s1  rdm vss  sky130_fd_pr__res_high_po w=1 l=2
xrdeg2a s2  rdm vss  sky130_fd_pr__res_high_po w=1 l=2
xrdeg2b s2  rdm vss  sky130_fd_pr__res_high_po w=1 l=2

* PMOS loads, 20 lvt units per side, short for a fast bias node
xmload1_1   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_2   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_3   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_4   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_5   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_6   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_7   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_8   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_9   d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_10  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_11  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_12  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_13  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_14  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_15  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_16  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_17  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_18  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_19  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1_20  d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_1   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_2   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_3   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_4   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_5   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_6   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_7   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_8   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_9   d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_10  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_11  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_12  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_13  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_14  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_15  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_16  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_17  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_18  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_19  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2_20  d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* load bias from a 1/10 replica of the pair
* ------------------------------------------------------------------------------
* The replica sees the same inputs, so its tails follow the input common mode
* and the loads track the tail current through every step.
xmrin1a vbq inp rs1 vss sky130_fd_pr__nfet_01v8     w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input units
xmrin1b vbq inp rs1 vss sky130_fd_pr__nfet_01v8     w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrin2a vbq inn rs2 vss sky130_fd_pr__nfet_01v8     w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrin2b vbq inn rs2 vss sky130_fd_pr__nfet_01v8     w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrtl1a rs1 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ tail units
xmrtl1b rs1 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmrtl2a rs2 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmrtl2b rs2 vbn_gm vss vss sky130_fd_pr__nfet_01v8  w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18

* 10 times the degeneration
xrrep1   rs1  rr1  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep2   rr1  rr2  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep3   rr2  rr3  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep4   rr3  rr4  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep5   rr4  rr5  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep6   rr5  rr6  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep7   rr6  rr7  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep8   rr7  rr8  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep9   rr8  rr9  vss  sky130_fd_pr__res_high_po w=1 l=2
xrrep10  rr9  rs2  vss  sky130_fd_pr__res_high_po w=1 l=2

* replica loads, one unit per tail unit of the replica and the pull-down legs
xmrld1  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrld2  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrld3  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrld4  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrld5  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrld6  vbq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drain hold loop
* The common-gate xmhold holds vbq at v_vg, so the replica loads and the
* real loads see the same drain voltage at every corner. vbp is the dominant
* pole. The pull-down legs copy two tail units at the input common mode, and
* the two extra replica load units supply them.
xmhold1 vbp  vbcg vbq  vbq  sky130_fd_pr__pfet_01v8_lvt w=5   l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion, low vsd
xmhold2 vbp  vbcg vbq  vbq  sky130_fd_pr__pfet_01v8_lvt w=5   l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhold3 vbp  vbcg vbq  vbq  sky130_fd_pr__pfet_01v8_lvt w=5   l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhold4 vbp  vbcg vbq  vbq  sky130_fd_pr__pfet_01v8_lvt w=5   l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpin1  vbp  inp  sp1  vss  sky130_fd_pr__nfet_01v8     w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one input unit
xmpin2  vbp  inn  sp2  vss  sky130_fd_pr__nfet_01v8     w=2   l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one input unit
xmptl1  sp1  vbn_gm vss vss sky130_fd_pr__nfet_01v8     w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ one tail unit
xmptl2  sp2  vbn_gm vss vss sky130_fd_pr__nfet_01v8     w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ one tail unit
xmvbcg1 vbcg vbcg v_vg v_vg sky130_fd_pr__pfet_01v8_lvt w=5   l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same density as xmhold
xmvbcg2 vbcg vbcg v_vg v_vg sky130_fd_pr__pfet_01v8_lvt w=5   l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvbcgs vbcg vbn_gm vss vss sky130_fd_pr__nfet_01v8     w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ one tail unit

* ------------------------------------------------------------------------------
* neutralization and steering
* ------------------------------------------------------------------------------
* cross-coupled against the gate-drain overlap (0.245 fF/um x 40 um)
xcn1    d2 inp  sky130_fd_pr__cap_mim_m3_1  w=2 l=2   $ about 9 fF
xcn2    d1 inn  sky130_fd_pr__cap_mim_m3_1  w=2 l=2   $ about 9 fF

* stop=1 sends both drain currents to v_vg
xsw1out d1 stop_d dp   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt, under 0.1 V drop at I_sig
xsw2out d2 stop_d dn   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt, under 0.1 V drop at I_sig
xsw1vg  d1 stop_b v_vg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ same as output switch
xsw2vg  d2 stop_b v_vg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ same as output switch

* wire loads
cwvbp   vbp vss 20f   $ wire estimate
cwvbq   vbq vss 10f   $ wire estimate
cwd1    d1  vss 15f   $ wire estimate
cwd2    d2  vss 15f   $ wire estimate
cws1    s1  vss 8f    $ wire estimate
cws2    s2  vss 8f    $ wire estimate
cwdp    dp  vss 20f   $ wire estimate
cwdn    dn  vss 20f   $ wire estimate

.ends gm_cell
