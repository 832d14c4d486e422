* ------------------------------------------------------------------------------
* cmfb.sp  Continuous common-mode feedback for the OTA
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
xmpm   cmc pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x, long for low CLM
xmcm   cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 5 uA/um, as the OTA

* ------------------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------------------
* The pair above gives about 0.6 mA/V per OTA side, which alone leaves 20 to
* 150 mV of output common-mode error for the systematic and mismatched
* common-mode current of the OTA. A slow second loop compares the same sense
* node with v_cm, integrates the error on cservo, and sets how much of the
* xmpc current xmsk takes from cmc. Its zero lies at a few MHz, below the
* common-mode crossover of about 20 MHz, and its range covers the OTA's
* common-mode current error at every corner.
xmbs   ps i_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 10 uA to the source diode
xmps   ps ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ as the loads
xmpc   cmc ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 40 uA for xmsk to take
xmsk   cmc cmd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ long, low gm at 40 uA

xmst   st i_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ about 1 uA tail
xmsa   sd v_cm  st vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ weak inversion
xmsb   cmd sense st vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ weak inversion
xmla   sd sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ long, low offset
xmlb   cmd sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ long, low offset
xcservo cmd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                          $ 1 pF

* ------------------------------------------------------------------------------
* Output sensing
* ------------------------------------------------------------------------------
* Each output reaches the sense node through 1.2 MOhm and 50 fF in parallel,
* so the sense node is the output common mode at every frequency and in every
* state. The resistors carry it at dc and are large against the OTA output
* resistance, so they cost about 1 dB of differential gain. The capacitors
* carry it above 3 MHz.
xcsp   sense outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF
xcsn   sense outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF

xrsp1   outp   rp1    vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kOhm segment
xrsp2   rp1    rp2    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp3   rp2    rp3    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp4   rp3    rp4    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp5   rp4    rp5    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp6   rp5    rp6    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp7   rp6    rp7    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp8   rp7    rp8    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp9   rp8    rp9    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp10  rp9    rp10   vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp11  rp10   rp11   vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsp12  rp11   sense  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn1   outn   rn1    vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kOhm segment
xrsn2   rn1    rn2    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn3   rn2    rn3    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn4   rn3    rn4    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn5   rn4    rn5    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn6   rn5    rn6    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn7   rn6    rn7    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn8   rn7    rn8    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn9   rn8    rn9    vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn10  rn9    rn10   vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn11  rn10   rn11   vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn12  rn11   sense  vss sky130_fd_pr__res_high_po w=0.35 l=100

* ------------------------------------------------------------------------------
* Cint clearing
* ------------------------------------------------------------------------------
* The reset only shorts the outputs together. The common mode stays with the
* loop, so no current is forced into v_cm and nothing is stored at release.
* The switches are lvt because a standard PMOS at 0.9 V is off at slow_cold.
* In reset the OTA drives its offset current into the short, so the output
* difference left at release is gm times the short's resistance times the
* input offset, and that resistance doubles at slow_cold. The short is wide
* to keep gm * R well under one at every corner.
xirst1 rst_int vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_2
xirst2 rst_b   vss vss vdd vdd rst   sky130_fd_sc_hd__inv_2
xmshn  outp rst    outn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=24.9 ps=24.9 $ gm * R 0.4 at slow_cold
xmshp  outp rst_b  outn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=24.9 ps=24.9 $ gm * R 0.4 at slow_cold
.ends cmfb
