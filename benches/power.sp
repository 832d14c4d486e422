* power: ten back-to-back conversions at 4 MS/s
.include ../circuits/integrator.sp
.include ../circuits/alctac.sp
.model sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=20p

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd      vdd_src 0 {vdd}
rvdd     vdd_src vdd 0.1
vref     vref_src 0 {vref}
rvref    vref_src vref 20
iibias   vdd ibias_src {ibias}
ribias   ibias_src ibias 1k

* ------------------------------------------------------------------------------
* Clock, reset and edges through 50 ohm
* ------------------------------------------------------------------------------
* Intervals -2.4, -1.8, -1.2, -0.6, 0, +0.6, +1.2, +1.8, +2.4 and +1.0 ns,
* one pair every 250 ns from 120 ns.
vclk     clk_src 0 pulse(0 {vdd} 7n 50p 50p 9.95n 20n)
rclk     clk_src clk 50
vrst     rst_src 0 pwl(0 0 30n 0 30.05n {vdd})
rrst     rst_src rst_n 50
vhs      hs_src 0 pwl(0 0
+ 122.4n 0 122.45n {vdd} 182.4n {vdd} 182.45n 0
+ 371.8n 0 371.85n {vdd} 431.8n {vdd} 431.85n 0
+ 621.2n 0 621.25n {vdd} 681.2n {vdd} 681.25n 0
+ 870.6n 0 870.65n {vdd} 930.6n {vdd} 930.65n 0
+ 1120n 0 1120.05n {vdd} 1180n {vdd} 1180.05n 0
+ 1370n 0 1370.05n {vdd} 1430n {vdd} 1430.05n 0
+ 1620n 0 1620.05n {vdd} 1680n {vdd} 1680.05n 0
+ 1870n 0 1870.05n {vdd} 1930n {vdd} 1930.05n 0
+ 2120n 0 2120.05n {vdd} 2180n {vdd} 2180.05n 0
+ 2370n 0 2370.05n {vdd} 2430n {vdd} 2430.05n 0)
rhs      hs_src hs_edge 50
vls      ls_src 0 pwl(0 0
+ 120n 0 120.05n {vdd} 180n {vdd} 180.05n 0
+ 370n 0 370.05n {vdd} 430n {vdd} 430.05n 0
+ 620n 0 620.05n {vdd} 680n {vdd} 680.05n 0
+ 870n 0 870.05n {vdd} 930n {vdd} 930.05n 0
+ 1120n 0 1120.05n {vdd} 1180n {vdd} 1180.05n 0
+ 1370.6n 0 1370.65n {vdd} 1430.6n {vdd} 1430.65n 0
+ 1621.2n 0 1621.25n {vdd} 1681.2n {vdd} 1681.25n 0
+ 1871.8n 0 1871.85n {vdd} 1931.8n {vdd} 1931.85n 0
+ 2122.4n 0 2122.45n {vdd} 2182.4n {vdd} 2182.45n 0
+ 2371n 0 2371.05n {vdd} 2431n {vdd} 2431.05n 0)
rls      ls_src ls_edge 50

* ------------------------------------------------------------------------------
* Nominal trim: trim_cint 12, trim_offset 0
* ------------------------------------------------------------------------------
vhigh high_src 0 {vdd}
vlow  low_src  0 0
rtc0  low_src  tc0 50
rtc1  low_src  tc1 50
rtc2  high_src tc2 50
rtc3  high_src tc3 50
rtc4  low_src  tc4 50
rto   low_src  to  50

* ------------------------------------------------------------------------------
* Macro and output loads
* ------------------------------------------------------------------------------
xdut vdd 0 vref ibias clk rst_n hs_edge ls_edge tc0 tc1 tc2 tc3 tc4 to to to to to to
+ code0 code1 code2 code3 code4 code5 code6 code7 valid lost alctac
xl0 code0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
xl1 code1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 code2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 code3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl4 code4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl5 code5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl6 code6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl7 code7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
xl8 valid 0 0 vdd vdd l8 sky130_fd_sc_hd__inv_1
xl9 lost  0 0 vdd vdd l9 sky130_fd_sc_hd__inv_1

.tran 0.1n 2640n 0 0.5n
.control
save v(vdd_src) i(vdd) v(vref_src) i(vref) v(ibias) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(valid) v(lost)
run
* ibias is drawn from vdd, so the vdd pin already holds its power. The logic
* in d_cosim draws nothing, and the post step adds it as an estimate.
let supply = -v(vdd_src) * i(vdd) - v(vref_src) * i(vref)
meas tran supply_avg avg supply from=120n to=2620n
let analog_power_mw = supply_avg * 1000
print analog_power_mw
echo "analog_power_mw $&analog_power_mw" > power.txt
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(valid) v(lost)
wrdata pins.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(valid) v(lost)
.endc
.end
