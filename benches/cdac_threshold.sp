* cdac_threshold bench: comparator threshold on the CDAC top plates
* ==============================================================================
* cdac_threshold.sp   Comparator threshold against the CDAC word
* ==============================================================================

.include ../circuits/cdac.sp
.include ../circuits/comparator.sp

.param vcm  = 0.92
.param vin  = 0
.param code = 128

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd      vdd       0 {vdd}
vrefs    vref_src  0 {vref}
rref     vref_src  vref 20
cdecap   vref      0 20p

* ------------------------------------------------------------------------------
* Held outputs, sampled until 40 ns
* ------------------------------------------------------------------------------
vinp     inp_src  0 {vcm + vin/2}
vinn     inn_src  0 {vcm - vin/2}
rinp     inp_src  inp 1k
rinn     inn_src  inn 1k

* ------------------------------------------------------------------------------
* Control: sampling word 1000 0000, the word under test from 50 ns, one
* strobe at 60 ns
* ------------------------------------------------------------------------------
.param b7 = {floor(code/128)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

vtransfer tr_src  0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
vd7       d7      0 pwl(0 {vdd} 50n {vdd} 50.05n {b7*vdd})
vd6       d6      0 pwl(0 0 50n 0 50.05n {b6*vdd})
vd5       d5      0 pwl(0 0 50n 0 50.05n {b5*vdd})
vd4       d4      0 pwl(0 0 50n 0 50.05n {b4*vdd})
vd3       d3      0 pwl(0 0 50n 0 50.05n {b3*vdd})
vd2       d2      0 pwl(0 0 50n 0 50.05n {b2*vdd})
vd1       d1      0 pwl(0 0 50n 0 50.05n {b1*vdd})
vd0       d0      0 pwl(0 0 50n 0 50.05n {b0*vdd})
vclk      clk     0 pwl(0 {vdd} 60n {vdd} 60.05n 0)
vhigh     high    0 {vdd}
rtransfer tr_src  transfer 50
ro5       high o5 50
ro4       0 o4 50
ro3       0 o3 50
ro2       0 o2 50
ro1       0 o1 50
ro0       0 o0 50

xcdac    vdd 0 vref inp inn transfer d7 d6 d5 d4 d3 d2 d1 d0 o5 o4 o3 o2 o1 o0 topp topn  cdac
xcmp     vdd 0 topp topn clk high cmp_p cmp_n  comparator
cwtopp   topp 0 5f   $ wire estimate
cwtopn   topn 0 5f   $ wire estimate

.control
set num_threads=1

* Bisect the held input for each word. The top-plate difference before the
* strobe at the flip is the threshold, 0 for an ideal comparator.
foreach word 12 127 128 129 243
  let bound = ($word - 128)/160 - 0.06
  set low = "$&bound"
  let bound = ($word - 128)/160 + 0.06
  set high = "$&bound"
  repeat 10
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam code = $word
    alterparam vin = $middle
    reset
    tran 20p 70n
    meas tran decision find v(cmp_p) at=68n
    if decision > 0.9
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let top = v(topp) - v(topn)
  meas tran residue find top at=59n
  let threshold = residue*1000
  echo "threshold_mv_$word = $&threshold"
end
.endc

.end
