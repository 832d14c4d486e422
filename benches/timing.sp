* timing: capture, step delay and window of the timing block
.include ../circuits/timing.sp

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
.param code = 12
.param lead = 1n
vdd   vdd 0 {vdd}
vhs   hs_src 0 pulse(0 {vdd} 10n 50p 50p 100n 200n)
vls   ls_src 0 pulse(0 {vdd} {10n + lead} 50p 50p 100n 200n)
rhs   hs_src hs_edge 50
rls   ls_src ls_edge 50
varm  arm_src 0 pwl(0 0 5n 0 5.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd})
rarm  arm_src arm 50
vt0   t0_src 0 {vdd * (code - 2 * floor(code / 2))}
rt0   t0_src t0 50
vt1   t1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rt1   t1_src t1 50
vt2   t2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rt2   t2_src t2 50
vt3   t3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rt3   t3_src t3 50
vt4   t4_src 0 {vdd * floor(code / 16)}
rt4   t4_src t4 50

xdut  vdd 0 hs_edge ls_edge arm t0 t1 t2 t3 t4 preset step_hs step_ls
+ rst_int stop win_done cap_hs cap_ls timing

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
xl1  preset   0 0 vdd vdd l1  sky130_fd_sc_hd__inv_2
xl2  rst_int  0 0 vdd vdd l2  sky130_fd_sc_hd__inv_2
xl3  step_hs  0 0 vdd vdd l3  sky130_fd_sc_hd__inv_2
xl4  step_ls  0 0 vdd vdd l4  sky130_fd_sc_hd__inv_2
xl5  stop     0 0 vdd vdd l5  sky130_fd_sc_hd__inv_2
xl6  win_done 0 0 vdd vdd l6  sky130_fd_sc_hd__inv_1
xl7  cap_hs   0 0 vdd vdd l7  sky130_fd_sc_hd__inv_1
xl8  cap_ls   0 0 vdd vdd l8  sky130_fd_sc_hd__inv_1

.tran 5p 100n
.meas tran release_ns trig v(hs_edge) val={vdd/2} rise=1 targ v(rst_int) val={vdd/2} fall=1
.meas tran step_ns    trig v(hs_edge) val={vdd/2} rise=1 targ v(step_hs) val={vdd/2} rise=1
.meas tran step_gap_ns trig v(rst_int) val={vdd/2} fall=1 targ v(step_hs) val={vdd/2} rise=1
.meas tran interval_ns trig v(step_hs) val={vdd/2} rise=1 targ v(step_ls) val={vdd/2} rise=1
.meas tran edge_ns trig v(hs_edge) val={vdd/2} rise=1 targ v(ls_edge) val={vdd/2} rise=1
.meas tran window_ns  trig v(hs_edge) val={vdd/2} rise=1 targ v(stop) val={vdd/2} rise=1
.meas tran done_fall_ns trig v(arm) val={vdd/2} fall=1 targ v(win_done) val={vdd/2} fall=1
.control
run
let k = 1e9
.endc
.end
