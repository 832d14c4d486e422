* ------------------------------------------------------------------------------
* trim_bank.sp  Integrating capacitor with 5-bit binary trim, one side
* ------------------------------------------------------------------------------
.subckt trim_bank vdd vss vg out t0 t1 t2 t3 t4

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------
xcfix  vg out sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14  $ 0.67 of nominal Cint with the drawn wiring

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------
xib0   t0  vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1
xit0   tb0 vss vss vdd vdd ts0 sky130_fd_sc_hd__inv_1
xib1   t1  vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xit1   tb1 vss vss vdd vdd ts1 sky130_fd_sc_hd__inv_1
xib2   t2  vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xit2   tb2 vss vss vdd vdd ts2 sky130_fd_sc_hd__inv_1
xib3   t3  vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xit3   tb3 vss vss vdd vdd ts3 sky130_fd_sc_hd__inv_1
xib4   t4  vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xit4   tb4 vss vss vdd vdd ts4 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Binary units
* ------------------------------------------------------------------------------
* Switches sit on the vg side. The PMOS is lvt because at slow_cold a standard
* PMOS with its source at v_vg is barely on. An idle unit's plate is held at out.

* bit 0, 1 unit
xc0_0   p0 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xmp0   p0 tb0 vg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um per unit
xmn0   p0 ts0 vg vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ complementary half
xhp0   p0 ts0 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out
xhn0   p0 tb0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out

* bit 1, 2 units
xc1_0   p1 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc1_1   p1 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xmp1   p1 tb1 vg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 um per unit
xmn1   p1 ts1 vg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ complementary half
xhp1   p1 ts1 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out
xhn1   p1 tb1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out

* bit 2, 4 units
xc2_0   p2 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc2_1   p2 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc2_2   p2 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc2_3   p2 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xmp2   p2 tb2 vg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 um per unit
xmn2   p2 ts2 vg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complementary half
xhp2   p2 ts2 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out
xhn2   p2 tb2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out

* bit 3, 8 units
xc3_0   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc3_1   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc3_2   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc3_3   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc3_4   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc3_5   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc3_6   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc3_7   p3 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xmp3   p3 tb3 vg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.32 pd=9.16 ps=9.16  $ 2 um per unit
xmn3   p3 ts3 vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ complementary half
xhp3   p3 ts3 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out
xhn3   p3 tb3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out

* bit 4, 16 units
xc4_0   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_1   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_2   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_3   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_4   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_5   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_6   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_7   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_8   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_9   p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_10  p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_11  p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_12  p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_13  p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_14  p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xc4_15  p4 out sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305  $ 2.0 % of nominal Cint with the drawn wiring
xmp4   p4 tb4 vg vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=4.64 pd=10.32 ps=10.32  $ 2 um per unit
xmn4   p4 ts4 vg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ complementary half
xhp4   p4 ts4 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out
xhn4   p4 tb4 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ idle plate to out

.ends trim_bank
