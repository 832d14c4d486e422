* ----------------------------------------------------------------------------
* cdac.sp    8-bit differential split CDAC with offset section
* ----------------------------------------------------------------------------

.subckt cdac vdd vss vref inp inn transfer d7 d6 d5 d4 d3 d2 d1 d0
+ o5 o4 o3 o2 o1 o0 topp topn

* ---- control buffers -------------------------------------------------------
xbuftr     transfer        vss vss vdd vdd trn      sky130_fd_sc_hd__buf_2
xinvtr     trn             vss vss vdd vdd trp      sky130_fd_sc_hd__inv_2
xbufd7     d7              vss vss vdd vdd bd7      sky130_fd_sc_hd__buf_1
xbufd6     d6              vss vss vdd vdd bd6      sky130_fd_sc_hd__buf_1
xbufd5     d5              vss vss vdd vdd bd5      sky130_fd_sc_hd__buf_1
xbufd4     d4              vss vss vdd vdd bd4      sky130_fd_sc_hd__buf_1
xbufd3     d3              vss vss vdd vdd bd3      sky130_fd_sc_hd__buf_1
xbufd2     d2              vss vss vdd vdd bd2      sky130_fd_sc_hd__buf_1
xbufd1     d1              vss vss vdd vdd bd1      sky130_fd_sc_hd__buf_1
xbufd0     d0              vss vss vdd vdd bd0      sky130_fd_sc_hd__buf_1

* The offset section switches after the transfer gates have opened, so
* its step stays on the sampled top plates.
xbufo5     o5              vss vss vdd vdd ob5      sky130_fd_sc_hd__buf_1
xdlyo5     ob5             vss vss vdd vdd bo5      sky130_fd_sc_hd__dlygate4sd1_1
xbufo4     o4              vss vss vdd vdd ob4      sky130_fd_sc_hd__buf_1
xdlyo4     ob4             vss vss vdd vdd bo4      sky130_fd_sc_hd__dlygate4sd1_1
xbufo3     o3              vss vss vdd vdd ob3      sky130_fd_sc_hd__buf_1
xdlyo3     ob3             vss vss vdd vdd bo3      sky130_fd_sc_hd__dlygate4sd1_1
xbufo2     o2              vss vss vdd vdd ob2      sky130_fd_sc_hd__buf_1
xdlyo2     ob2             vss vss vdd vdd bo2      sky130_fd_sc_hd__dlygate4sd1_1
xbufo1     o1              vss vss vdd vdd ob1      sky130_fd_sc_hd__buf_1
xdlyo1     ob1             vss vss vdd vdd bo1      sky130_fd_sc_hd__dlygate4sd1_1
xbufo0     o0              vss vss vdd vdd ob0      sky130_fd_sc_hd__buf_1
xdlyo0     ob0             vss vss vdd vdd bo0      sky130_fd_sc_hd__dlygate4sd1_1

* n side follows the code, p side its complement
xinvd7     bd7             vss vss vdd vdd bd7_b    sky130_fd_sc_hd__inv_1
xinvd6     bd6             vss vss vdd vdd bd6_b    sky130_fd_sc_hd__inv_1
xinvd5     bd5             vss vss vdd vdd bd5_b    sky130_fd_sc_hd__inv_1
xinvd4     bd4             vss vss vdd vdd bd4_b    sky130_fd_sc_hd__inv_1
xinvd3     bd3             vss vss vdd vdd bd3_b    sky130_fd_sc_hd__inv_1
xinvd2     bd2             vss vss vdd vdd bd2_b    sky130_fd_sc_hd__inv_1
xinvd1     bd1             vss vss vdd vdd bd1_b    sky130_fd_sc_hd__inv_1
xinvd0     bd0             vss vss vdd vdd bd0_b    sky130_fd_sc_hd__inv_1
xinvo5     bo5             vss vss vdd vdd bo5_b    sky130_fd_sc_hd__inv_1
xinvo4     bo4             vss vss vdd vdd bo4_b    sky130_fd_sc_hd__inv_1
xinvo3     bo3             vss vss vdd vdd bo3_b    sky130_fd_sc_hd__inv_1
xinvo2     bo2             vss vss vdd vdd bo2_b    sky130_fd_sc_hd__inv_1
xinvo1     bo1             vss vss vdd vdd bo1_b    sky130_fd_sc_hd__inv_1
xinvo0     bo0             vss vss vdd vdd bo0_b    sky130_fd_sc_hd__inv_1

* ---- transfer switches and bridge-node reset -------------------------------
* Low-threshold devices: with standard ones both halves are near threshold
* at 0.9 V in the slow corner at -40 C, and the plates kept 40 % of the
* previous sample.
xtgnp      inp     trn     topp    vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low side of the swing
xtgpp      inp     trp     topp    vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high side of the swing
xtgnn      inn     trn     topn    vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low side of the swing
xtgpn      inn     trp     topn    vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high side of the swing

* The bridge nodes are reset to vref during the transfer, so that they stay
* within the rails for every code and offset word.
xrstp      bridgep trp     vref    vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 V within a transfer
xrstn      bridgen trp     vref    vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 V within a transfer

* ---- bottom-plate drivers from vref ----------------------------------------
* Every top-plate unit gets 2 um of PMOS and 0.5 um of NMOS, so that the
* comparator kickback through the drivers moves the plates in proportion to
* the code. Smaller drivers of uneven strength per unit shifted the threshold
* by up to 36 mV at the ends of the code range and opened a 1 LSB step at
* mid-scale. The bridge-node drivers keep their sizes, since a unit there
* carries 1/64 of that kickback.
* p side
xdpd7p     botpd7  bd7     vref    vref  sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ drives 16 units
xdnd7p     botpd7  bd7     vss     vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 16 units
xdpd6p     botpd6  bd6     vref    vref  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives 8 units
xdnd6p     botpd6  bd6     vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 8 units
xdpd5p     botpd5  bd5     vref    vref  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 4 units
xdnd5p     botpd5  bd5     vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 units
xdpd4p     botpd4  bd4     vref    vref  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 2 units
xdnd4p     botpd4  bd4     vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 2 units
xdpd3p     botpd3  bd3     vref    vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 1 unit
xdnd3p     botpd3  bd3     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 1 unit
xdpd2p     botpd2  bd2     vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4 units
xdnd2p     botpd2  bd2     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 4 units
xdpd1p     botpd1  bd1     vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 2 units
xdnd1p     botpd1  bd1     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 2 units
xdpd0p     botpd0  bd0     vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 1 unit
xdnd0p     botpd0  bd0     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 1 unit
xdpo5p     botpo5  bo5     vref    vref  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 4 top-plate units
xdno5p     botpo5  bo5     vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 top-plate units
xdpo4p     botpo4  bo4     vref    vref  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 16 units
xdno4p     botpo4  bo4     vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 units
xdpo3p     botpo3  bo3     vref    vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 units
xdno3p     botpo3  bo3     vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 8 units
xdpo2p     botpo2  bo2     vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4 units
xdno2p     botpo2  bo2     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 4 units
xdpo1p     botpo1  bo1     vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 2 units
xdno1p     botpo1  bo1     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 2 units
xdpo0p     botpo0  bo0     vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 1 unit
xdno0p     botpo0  bo0     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 1 unit

* n side
xdpd7n     botnd7  bd7_b   vref    vref  sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ drives 16 units
xdnd7n     botnd7  bd7_b   vss     vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 16 units
xdpd6n     botnd6  bd6_b   vref    vref  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives 8 units
xdnd6n     botnd6  bd6_b   vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 8 units
xdpd5n     botnd5  bd5_b   vref    vref  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 4 units
xdnd5n     botnd5  bd5_b   vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 units
xdpd4n     botnd4  bd4_b   vref    vref  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 2 units
xdnd4n     botnd4  bd4_b   vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 2 units
xdpd3n     botnd3  bd3_b   vref    vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 1 unit
xdnd3n     botnd3  bd3_b   vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 1 unit
xdpd2n     botnd2  bd2_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4 units
xdnd2n     botnd2  bd2_b   vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 4 units
xdpd1n     botnd1  bd1_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 2 units
xdnd1n     botnd1  bd1_b   vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 2 units
xdpd0n     botnd0  bd0_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 1 unit
xdnd0n     botnd0  bd0_b   vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 1 unit
xdpo5n     botno5  bo5_b   vref    vref  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 4 top-plate units
xdno5n     botno5  bo5_b   vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 top-plate units
xdpo4n     botno4  bo4_b   vref    vref  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 16 units
xdno4n     botno4  bo4_b   vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 units
xdpo3n     botno3  bo3_b   vref    vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 units
xdno3n     botno3  bo3_b   vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 8 units
xdpo2n     botno2  bo2_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4 units
xdno2n     botno2  bo2_b   vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 4 units
xdpo1n     botno1  bo1_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 2 units
xdno1n     botno1  bo1_b   vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 2 units
xdpo0n     botno0  bo0_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 1 unit
xdno0n     botno0  bo0_b   vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 1 unit

* Every capacitor is one 2 um x 2 um unit (9.2 fF), 86 units per side.

* ---- p-side array ----------------------------------------------------------
* MSB section on the top plate (d7 to d3)
xcupd7_01  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_02  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_03  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_04  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_05  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_06  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_07  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_08  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_09  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_10  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_11  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_12  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_13  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_14  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_15  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd7_16  topp    botpd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_01  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_02  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_03  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_04  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_05  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_06  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_07  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd6_08  topp    botpd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd5_01  topp    botpd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd5_02  topp    botpd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd5_03  topp    botpd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd5_04  topp    botpd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd4_01  topp    botpd4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd4_02  topp    botpd4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd3_01  topp    botpd3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bridge, six units for an exact 1/8
xcupbr_01  bridgep topp    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupbr_02  bridgep topp    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupbr_03  bridgep topp    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupbr_04  bridgep topp    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupbr_05  bridgep topp    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupbr_06  bridgep topp    sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LSB section on the bridge node (d2 to d0)
xcupd2_01  bridgep botpd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd2_02  bridgep botpd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd2_03  bridgep botpd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd2_04  bridgep botpd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd1_01  bridgep botpd1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd1_02  bridgep botpd1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupd0_01  bridgep botpd0  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* offset section on the bridge node
xcupo4_01  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_02  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_03  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_04  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_05  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_06  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_07  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_08  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_09  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_10  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_11  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_12  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_13  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_14  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_15  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo4_16  bridgep botpo4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_01  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_02  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_03  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_04  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_05  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_06  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_07  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo3_08  bridgep botpo3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo2_01  bridgep botpo2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo2_02  bridgep botpo2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo2_03  bridgep botpo2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo2_04  bridgep botpo2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo1_01  bridgep botpo1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo1_02  bridgep botpo1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo0_01  bridgep botpo0  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* fill, bridge node totals 42 units
xcupfl_01  bridgep vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupfl_02  bridgep vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupfl_03  bridgep vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupfl_04  bridgep vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* offset MSB, four top-plate units (32 LSB) taken from the attenuation, so
* the top plate keeps its total and the codes per volt stay where they were
xcupo5_01  topp    botpo5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo5_02  topp    botpo5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo5_03  topp    botpo5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupo5_04  topp    botpo5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* attenuation, 3 units with the offset MSB and the comparator load for 160
* codes per volt
xcupat_01  topp    vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupat_02  topp    vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcupat_03  topp    vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

cwptop     topp    vss     5f  $ wire estimate
cwpbridge  bridgep vss     2f  $ wire estimate

* ---- n-side array ----------------------------------------------------------
* MSB section on the top plate (d7 to d3)
xcund7_01  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_02  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_03  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_04  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_05  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_06  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_07  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_08  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_09  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_10  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_11  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_12  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_13  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_14  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_15  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund7_16  topn    botnd7  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_01  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_02  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_03  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_04  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_05  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_06  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_07  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund6_08  topn    botnd6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund5_01  topn    botnd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund5_02  topn    botnd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund5_03  topn    botnd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund5_04  topn    botnd5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund4_01  topn    botnd4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund4_02  topn    botnd4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund3_01  topn    botnd3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bridge, six units for an exact 1/8
xcunbr_01  bridgen topn    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunbr_02  bridgen topn    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunbr_03  bridgen topn    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunbr_04  bridgen topn    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunbr_05  bridgen topn    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunbr_06  bridgen topn    sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LSB section on the bridge node (d2 to d0)
xcund2_01  bridgen botnd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund2_02  bridgen botnd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund2_03  bridgen botnd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund2_04  bridgen botnd2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund1_01  bridgen botnd1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund1_02  bridgen botnd1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcund0_01  bridgen botnd0  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* offset section on the bridge node
xcuno4_01  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_02  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_03  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_04  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_05  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_06  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_07  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_08  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_09  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_10  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_11  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_12  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_13  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_14  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_15  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno4_16  bridgen botno4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_01  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_02  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_03  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_04  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_05  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_06  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_07  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno3_08  bridgen botno3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno2_01  bridgen botno2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno2_02  bridgen botno2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno2_03  bridgen botno2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno2_04  bridgen botno2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno1_01  bridgen botno1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno1_02  bridgen botno1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno0_01  bridgen botno0  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* fill, bridge node totals 42 units
xcunfl_01  bridgen vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunfl_02  bridgen vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunfl_03  bridgen vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunfl_04  bridgen vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* offset MSB, four top-plate units (32 LSB) taken from the attenuation, so
* the top plate keeps its total and the codes per volt stay where they were
xcuno5_01  topn    botno5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno5_02  topn    botno5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno5_03  topn    botno5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcuno5_04  topn    botno5  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* attenuation, 3 units with the offset MSB and the comparator load for 160
* codes per volt
xcunat_01  topn    vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunat_02  topn    vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcunat_03  topn    vss     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

cwntop     topn    vss     5f  $ wire estimate
cwnbridge  bridgen vss     2f  $ wire estimate

.ends cdac
