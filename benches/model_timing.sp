* model_timing: release, step delays and window for the model
* ==============================================================================
* model_timing.sp   Timing of one conversion at two trim codes
* ==============================================================================

.include ../circuits/timing.sp

.param code = 16

* ------------------------------------------------------------------------------
* Edges 1 ns apart through 50 ohm, armed from the start
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vhs   hs_src 0 pwl(0 0 3n 0 3.05n {vdd})
vls   ls_src 0 pwl(0 0 4n 0 4.05n {vdd})
rhs   hs_src hs_edge 50
rls   ls_src ls_edge 50
varm  arm_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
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

* ------------------------------------------------------------------------------
* Times from the hs edge, at trim codes 4 and 28
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vdd hs_edge ls_edge rst_int step_hs step_ls stop
foreach trim 4 28
  alterparam code = $trim
  reset
  tran 5p 20n 0 10p
  let half = v(vdd)[0]/2
  meas tran release trig v(hs_edge) val=$&half rise=1 targ v(rst_int) val=$&half fall=1
  meas tran step_hs trig v(hs_edge) val=$&half rise=1 targ v(step_hs) val=$&half rise=1
  meas tran step_ls trig v(ls_edge) val=$&half rise=1 targ v(step_ls) val=$&half rise=1
  meas tran window trig v(hs_edge) val=$&half rise=1 targ v(stop) val=$&half rise=1
  echo "release_$trim = $&release"
  echo "step_hs_$trim = $&step_hs"
  echo "step_ls_$trim = $&step_ls"
  echo "window_$trim = $&window"
end
.endc

.end
