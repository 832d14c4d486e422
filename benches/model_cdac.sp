* model_cdac: weight of every CDAC bit on the top plates
* ==============================================================================
* model_cdac.sp   Bit weights, offset units and sampling of the CDAC
* ==============================================================================

.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

.param vcm = 0.9
.param vin = 0.4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd      vdd       0 {vdd}
vrefs    vref_src  0 {vref}
rref     vref_src  vref 20
xdec1    vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2    vref 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Held outputs: zero until 70 ns, then vin
* ------------------------------------------------------------------------------
vinp     inp_src  0 pwl(0 {vcm} 70n {vcm} 70.05n {vcm + vin/2})
vinn     inn_src  0 pwl(0 {vcm} 70n {vcm} 70.05n {vcm - vin/2})
rinp     inp_src  inp 1k
rinn     inn_src  inn 1k

* ------------------------------------------------------------------------------
* Sample until 10 ns at word 1000 0000 and offset 10 0000. From 12 ns one bit
* changes every 4 ns: d7 falls, d6 to d0 rise, o5 falls, o4 to o0 rise. All
* return to the sampling pattern at 68 ns, and vin is sampled from 72 to 82 ns.
* ------------------------------------------------------------------------------
vtr  tr_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 72n 0 72.05n {vdd} 82n {vdd} 82.05n 0)
vd7  d7_src 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 68n 0 68.05n {vdd})
vd6  d6_src 0 pwl(0 0 16n 0 16.05n {vdd} 68n {vdd} 68.05n 0)
vd5  d5_src 0 pwl(0 0 20n 0 20.05n {vdd} 68n {vdd} 68.05n 0)
vd4  d4_src 0 pwl(0 0 24n 0 24.05n {vdd} 68n {vdd} 68.05n 0)
vd3  d3_src 0 pwl(0 0 28n 0 28.05n {vdd} 68n {vdd} 68.05n 0)
vd2  d2_src 0 pwl(0 0 32n 0 32.05n {vdd} 68n {vdd} 68.05n 0)
vd1  d1_src 0 pwl(0 0 36n 0 36.05n {vdd} 68n {vdd} 68.05n 0)
vd0  d0_src 0 pwl(0 0 40n 0 40.05n {vdd} 68n {vdd} 68.05n 0)
vo5  o5_src 0 pwl(0 {vdd} 44n {vdd} 44.05n 0 68n 0 68.05n {vdd})
vo4  o4_src 0 pwl(0 0 48n 0 48.05n {vdd} 68n {vdd} 68.05n 0)
vo3  o3_src 0 pwl(0 0 52n 0 52.05n {vdd} 68n {vdd} 68.05n 0)
vo2  o2_src 0 pwl(0 0 56n 0 56.05n {vdd} 68n {vdd} 68.05n 0)
vo1  o1_src 0 pwl(0 0 60n 0 60.05n {vdd} 68n {vdd} 68.05n 0)
vo0  o0_src 0 pwl(0 0 64n 0 64.05n {vdd} 68n {vdd} 68.05n 0)
rtr  tr_src transfer 50
rd7  d7_src d7 50
rd6  d6_src d6 50
rd5  d5_src d5 50
rd4  d4_src d4 50
rd3  d3_src d3 50
rd2  d2_src d2 50
rd1  d1_src d1 50
rd0  d0_src d0 50
ro5  o5_src o5 50
ro4  o4_src o4 50
ro3  o3_src o3 50
ro2  o2_src o2 50
ro1  o1_src o1 50
ro0  o0_src o0 50
vclk clk 0 {vdd}
ven  en  0 0

xcdac    vdd 0 vref inp inn transfer d7 d6 d5 d4 d3 d2 d1 d0 o5 o4 o3 o2 o1 o0 topp topn  cdac
xcmp     vdd 0 topp topn clk en cmp_p cmp_n  comparator
cwtopp   topp 0 5f   $ wire estimate
cwtopn   topn 0 5f   $ wire estimate

* ------------------------------------------------------------------------------
* Top-plate difference before each change and at the end
* ------------------------------------------------------------------------------
.control
set num_threads=1
save topp topn
tran 10p 88n 0 50p
let top = v(topp) - v(topn)
meas tran top_00 find top at=11.9n
meas tran top_01 find top at=15.9n
meas tran top_02 find top at=19.9n
meas tran top_03 find top at=23.9n
meas tran top_04 find top at=27.9n
meas tran top_05 find top at=31.9n
meas tran top_06 find top at=35.9n
meas tran top_07 find top at=39.9n
meas tran top_08 find top at=43.9n
meas tran top_09 find top at=47.9n
meas tran top_10 find top at=51.9n
meas tran top_11 find top at=55.9n
meas tran top_12 find top at=59.9n
meas tran top_13 find top at=63.9n
meas tran top_14 find top at=67.9n
meas tran top_15 find top at=87.9n
print top_00 top_01 top_02 top_03 top_04 top_05 top_06 top_07 top_08 top_09 top_10 top_11 top_12 top_13 top_14 top_15
.endc

.end
