* cdac_gain bench: codes per volt of the CDAC and comparator input
* ==============================================================================
* cdac_gain.sp   CDAC gain from sampled inputs and the MSB step
* ==============================================================================

.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

.param vin  = 0.4
.param vcm  = 0.9

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd      vdd       0 {vdd}
vrefs    vref_src  0 {vref}
rref     vref_src  vref 20
xdec1    vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2    vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3    vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4    vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5    vref 0  sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Held outputs: +vin sampled at 40 ns, -vin at 140 ns
* ------------------------------------------------------------------------------
vinp     inp_src  0 pwl(0 {vcm + vin/2} 100n {vcm + vin/2} 100.05n {vcm - vin/2})
vinn     inn_src  0 pwl(0 {vcm - vin/2} 100n {vcm - vin/2} 100.05n {vcm + vin/2})
rinp     inp_src  inp 1k
rinn     inn_src  inn 1k

* ------------------------------------------------------------------------------
* Control: sampling word 1000 0000 and offset 10 0000, MSB cleared after
* ------------------------------------------------------------------------------
vtransfer tr_src  0 pwl(0 {vdd} 40n {vdd} 40.05n 0 100n 0 100.05n {vdd} 140n {vdd} 140.05n 0)
vd7       d7_src  0 pwl(0 {vdd} 60n {vdd} 60.05n 0 100n 0 100.05n {vdd} 160n {vdd} 160.05n 0)
vhigh     high    0 {vdd}
rtransfer tr_src  transfer 50
rd7       d7_src  d7 50
rd6       0 d6 50
rd5       0 d5 50
rd4       0 d4 50
rd3       0 d3 50
rd2       0 d2 50
rd1       0 d1 50
rd0       0 d0 50
ro5       high o5 50
ro4       0 o4 50
ro3       0 o3 50
ro2       0 o2 50
ro1       0 o1 50
ro0       0 o0 50

* comparator as the load of the top plates, strobe off
xcmp     vdd 0 topp topn 0 0 cmp_p cmp_n  comparator
xcdac    vdd 0 vref inp inn transfer d7 d6 d5 d4 d3 d2 d1 d0 o5 o4 o3 o2 o1 o0 topp topn  cdac
cwtopp   topp 0 5f   $ wire estimate
cwtopn   topn 0 5f   $ wire estimate

.tran 50p 200n

.control
set num_threads=1
run
let top = v(topp) - v(topn)
meas tran plus_held  find top at=55n
meas tran plus_msb   find top at=75n
meas tran minus_held find top at=155n
meas tran minus_msb  find top at=175n
* The input moves the top plates by its attenuated swing, and the MSB by 128
* LSB, so their ratio is the gain in codes per volt (160 ideal).
let input_gain = abs(plus_held - minus_held)/(2*0.4)
let lsb_step = abs((plus_msb - plus_held) + (minus_msb - minus_held))/(2*128)
let codes_per_volt = input_gain/lsb_step
let cdac_gain_error_pct = (codes_per_volt/160 - 1)*100
echo "codes_per_volt = $&codes_per_volt"
echo "cdac_gain_error_pct = $&cdac_gain_error_pct"
.endc

.end
