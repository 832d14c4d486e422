* model_comparator: comparator threshold from a slow input ramp
* ==============================================================================
* model_comparator.sp   Threshold of the comparator at the sampling level
* ==============================================================================

.include ../circuits/comparator.sp

.param vcm  = 0.9
.param span = 6m

* ------------------------------------------------------------------------------
* A differential ramp from -span/2 to +span/2 over 40 strobes of the 50 MHz
* clk, through 1 kOhm where the CDAC top plates drive the inputs
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vinp  inp_src 0 pwl(0 {vcm - span/4} 20n {vcm - span/4} 820n {vcm + span/4})
vinn  inn_src 0 pwl(0 {vcm + span/4} 20n {vcm + span/4} 820n {vcm - span/4})
rinp  inp_src inp 1k
rinn  inn_src inn 1k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
vclk  clk_src 0 pulse({vdd} 0 30n 50p 50p 9.95n 20n)
rclk  clk_src clk_in 50
xclk  clk_in 0 0 vdd vdd clk  sky130_fd_sc_hd__clkbuf_2
ven   en_src 0 {vdd}
ren   en_src en 50

xcmp  vdd 0 inp inn clk en cmp_p cmp_n  comparator
xlp   cmp_p 0 0 vdd vdd lp  sky130_fd_sc_hd__inv_1
xln   cmp_n 0 0 vdd vdd ln  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Input difference at the last strobe that read low
* ------------------------------------------------------------------------------
.control
set num_threads=1
save inp inn cmp_p vdd
tran 20p 820n 0 50p
let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
meas tran flip when v(cmp_p)=$&half rise=1 from=30n
let strobe = floor((flip - 30n)/20n)*20n + 30n
meas tran threshold find diff at=$&strobe
echo "threshold = $&threshold"
.endc

.end
