* ----------------------------------------------------------------------------
* comparator.sp    StrongARM comparator with SR latch
* ----------------------------------------------------------------------------

.subckt comparator vdd vss inp inn clk en outp outn

* ---- strobe gating ----------------------------------------------------------
* The strobe rises on the falling clk edge while en is high.
xinven    en              vss vss vdd vdd en_b    sky130_fd_sc_hd__inv_1
xstrobe   clk en_b        vss vss vdd vdd strobe  sky130_fd_sc_hd__nor2_2

* ---- StrongARM core ---------------------------------------------------------
xtail  tail   strobe vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast pull-down
xinp   dip    inp    tail vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58 $ offset sigma under 3 mV
xinn   din    inn    tail vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58 $ offset sigma under 3 mV
xlatnp xp     xn     dip  vss  sky130_fd_pr__nfet_01v8 w=2  l=0.4  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ long for matching
xlatnn xn     xp     din  vss  sky130_fd_pr__nfet_01v8 w=2  l=0.4  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ long for matching
xlatpp xp     xn     vdd  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.4  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ long for matching
xlatpn xn     xp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.4  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ long for matching

* ---- precharge --------------------------------------------------------------
xrstxp xp     strobe vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ precharge within 10 ns
xrstxn xn     strobe vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ precharge within 10 ns
xrstdp dip    strobe vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ clears stored charge
xrstdn din    strobe vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ clears stored charge

* The tail is precharged too. A floating tail keeps a voltage that depends on
* the history, and the gate charge of the input pair then shifts the sampled
* top plates by up to 1.5 mV between conversions.
xrsttl tail   strobe vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ clears stored charge

cwxp   xp   vss 1f   $ wire estimate
cwxn   xn   vss 1f   $ wire estimate
cwdp   dip  vss 0.5f $ wire estimate
cwdn   din  vss 0.5f $ wire estimate

* ---- SR latch and output buffers --------------------------------------------
* Inverters isolate xp and xn from the latch. A latch input loads its node
* with a Miller capacitance that depends on the stored state, which showed
* up as 2.6 mV of hysteresis.
xsensep   xp              vss vss vdd vdd setp    sky130_fd_sc_hd__inv_1
xsensen   xn              vss vss vdd vdd setn    sky130_fd_sc_hd__inv_1
xlatchp   setn qn         vss vss vdd vdd qp      sky130_fd_sc_hd__nor2_1
xlatchn   setp qp         vss vss vdd vdd qn      sky130_fd_sc_hd__nor2_1
xbufp     qp              vss vss vdd vdd outp    sky130_fd_sc_hd__buf_2
xbufn     qn              vss vss vdd vdd outn    sky130_fd_sc_hd__buf_2

.ends comparator
