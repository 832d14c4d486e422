* timing: capture, step delay and window of the timing block
.include ../circuits/timing.sp

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
.param code = 12
.param lead = 1n
.param window = 6.7n
vdd   vdd 0 {vdd}
.param late = 3n
* A pair, then from 110 ns an hs edge whose ls edge comes 3 ns after the
* window end (6.7 ns at tt), and must not be captured
vhs   hs_src 0 pwl(0 0 10n 0 10.05n {vdd} 50n {vdd} 50.05n 0 110n 0 110.05n {vdd} 140n {vdd} 140.05n 0)
vls   ls_src 0 pwl(0 0 {10n + lead} 0 {10.05n + lead} {vdd} 50n {vdd} 50.05n 0
+                  {110n + window + late} 0 {110.05n + window + late} {vdd} 140n {vdd} 140.05n 0)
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

.tran 5p 150n
.meas tran release_ns trig v(hs_edge) val={vdd/2} rise=1 targ v(rst_int) val={vdd/2} fall=1
.meas tran step_ns    trig v(hs_edge) val={vdd/2} rise=1 targ v(step_hs) val={vdd/2} rise=1
.meas tran step_gap_ns trig v(rst_int) val={vdd/2} fall=1 targ v(step_hs) val={vdd/2} rise=1
.meas tran interval_ns trig v(step_hs) val={vdd/2} rise=1 targ v(step_ls) val={vdd/2} rise=1
.meas tran edge_ns trig v(hs_edge) val={vdd/2} rise=1 targ v(ls_edge) val={vdd/2} rise=1
.meas tran window_ns  trig v(hs_edge) val={vdd/2} rise=1 targ v(stop) val={vdd/2} rise=1
.meas tran done_fall_ns trig v(arm) val={vdd/2} fall=1 targ v(win_done) val={vdd/2} fall=1
.meas tran late_window_ns trig v(hs_edge) val={vdd/2} rise=2 targ v(stop) val={vdd/2} rise=2
.meas tran late_gap_ns trig v(stop) val={vdd/2} rise=2 targ v(ls_edge) val={vdd/2} rise=2
.meas tran late_capture_v max v(cap_ls) from=115n to=150n
.control
run
let k = 1e9
.endc
.end
