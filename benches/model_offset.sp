* model_offset: held output of the whole front end at a zero interval
* ==============================================================================
* model_offset.sp   Front end with its own timing block, for mismatch runs
* ==============================================================================

.include ../circuits/timing.sp
.include ../circuits/bias.sp
.include ../circuits/level_shifter.sp
.include ../circuits/gm_cell.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/trim_bank.sp
.include ../circuits/integrator.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

.param code = 16

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vvdd   vdd_src  0 {vdd}
rvdd   vdd_src  vdd 0.1
vvref  vref_src 0 {vref}
rvref  vref_src vref 20
iibias vdd ibias_src {ibias}
ribias ibias_src ibias 1k
xdec1  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5  vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Both edges at 20 ns through 50 ohm, armed from 5 ns. The window ends near
* 27 ns, and the transfer gates close at 32 ns as in the integrator deck.
* ------------------------------------------------------------------------------
vhs    hs_src  0 pwl(0 0 20n 0 20.05n {vdd})
rhs    hs_src  hs_edge 50
vls    ls_src  0 pwl(0 0 20n 0 20.05n {vdd})
rls    ls_src  ls_edge 50
varm   arm_src 0 pwl(0 0 5n 0 5.05n {vdd})
rarm   arm_src arm 50

vt0    t0_src  0 {vdd * (code - 2 * floor(code / 2))}
rt0    t0_src  t0 50
vt1    t1_src  0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rt1    t1_src  t1 50
vt2    t2_src  0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rt2    t2_src  t2 50
vt3    t3_src  0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rt3    t3_src  t3 50
vt4    t4_src  0 {vdd * floor(code / 16)}
rt4    t4_src  t4 50

vhigh  high_src 0 {vdd}
rd7    high_src d7 50
ro5    high_src o5 50
vxfer  xfer_src 0 pwl(0 0 32n 0 32.05n {vdd})
rxfer  xfer_src xfer 50
vlow   low_src 0 0
rlow   low_src dlow 50

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xtiming vdd 0 hs_edge ls_edge arm t0 t1 t2 t3 t4 preset step_hs step_ls
+       rst_int stop win_done cap_hs cap_ls  timing
xshift  vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
xgm     vdd 0 gate_hs gate_ls gmn gmp v_vg stop vbn_gm  gm_cell

* ammeters between the Gm cell and the virtual grounds
vamn   gmn vgn 0
vamp   gmp vgp 0

xint    vdd 0 vgp vgn outp outn v_vg v_cm rst_int t0 t1 t2 t3 t4 i_ota i_cmfb  integrator
xcdac   vdd 0 vref outp outn xfer d7 dlow dlow dlow dlow dlow dlow dlow
+       o5 dlow dlow dlow dlow dlow topp topn  cdac
xcmp    vdd 0 topp topn dlow dlow comp_p comp_n  comparator

* wire loads of the macro
cwgh   gate_hs 0 5f   $ wire estimate
cwgl   gate_ls 0 5f   $ wire estimate
cwvgp  vgp     0 10f  $ wire estimate
cwvgn  vgn     0 10f  $ wire estimate
cwop   outp    0 20f  $ wire estimate
cwon   outn    0 20f  $ wire estimate

* ------------------------------------------------------------------------------
* Charge over the window and held output, in the integrator deck's format
* ------------------------------------------------------------------------------
.control
set num_threads=1
save outp outn vamn#branch vamp#branch
tran 10p 52n 0 100p
let vd = v(outp) - v(outn)
let charge = integ(i(vamp) - i(vamn))
meas tran q_start find charge at=19.9n
meas tran q_end find charge at=28n
meas tran v_held find vd at=51.7n
let q_window = q_end - q_start
echo "sweep_point code 16 interval 0 charge $&q_window held $&v_held"
.endc

.end
