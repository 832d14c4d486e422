* trim_bank_step testbench: capacitance steps of one Cint bank over its 32 codes
* ==============================================================================
* trim_bank_step.sp   Cint trim evenness at the virtual-ground side
* ==============================================================================

.include ../circuits/trim_bank.sp

.param code     = 0
.param vg_level = 1.1
.param cm_level = 0.9

* ------------------------------------------------------------------------------
* Supplies, virtual ground and output
* ------------------------------------------------------------------------------
vvdd   vdd    0  {vdd}
vvss   vss    0  0
vvg    vg_src 0  dc {vg_level} ac 1
rvg    vg_src vg 50
vout   out_src 0 dc {cm_level}
rout   out_src out 50

* ------------------------------------------------------------------------------
* Trim code through 50 ohm
* ------------------------------------------------------------------------------
vt0    t0_src 0  {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vt1    t1_src 0  {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vt2    t2_src 0  {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vt3    t3_src 0  {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vt4    t4_src 0  {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rt0    t0_src t0 50
rt1    t1_src t1 50
rt2    t2_src t2 50
rt3    t3_src t3 50
rt4    t4_src t4 50

xdut   vdd vss vg out t0 t1 t2 t3 t4 trim_bank

* ------------------------------------------------------------------------------
* Cint for every code: charge into out per volt at vg, at 1 MHz
* ------------------------------------------------------------------------------
.control
set num_threads=1
let cap = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 1e6 1e6
  let cap[k] = imag(i(vout) / (v(vg) - v(out))) / (2 * pi * 1e6)
  let k = k + 1
end

let step = cap[1,31] - cap[0,30]
let ratio = step / mean(step)
let high = vecmax(ratio)
let low = vecmin(ratio)
let worst_step = high
if 1 - low > high - 1
  let worst_step = low
end
let cap_min_ff = cap[0] * 1e15
let cap_max_ff = cap[31] * 1e15
let step_mean_ff = mean(step) * 1e15
print cap_min_ff
print cap_max_ff
print step_mean_ff
print high
print low
print worst_step
.endc

.end
