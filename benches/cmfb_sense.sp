* cmfb_sense testbench: balance and common-mode sensing of the CMFB
* ==============================================================================
* cmfb_sense.sp   sense node against the two outputs
* ==============================================================================

.include ../circuits/cmfb.sp

.param cm_level = 0.9
.param ac_p     = 1
.param ac_n     = 0

* ------------------------------------------------------------------------------
* Supplies, bias and outputs
* ------------------------------------------------------------------------------
vvdd   vdd     0  {vdd}
vvss   vss     0  0
iicmfb vdd     ib_src {ibias}
ribias ib_src  i_cmfb 1k
vvcm   vcm_src 0  {cm_level}
rvcm   vcm_src v_cm 50
vrst   rst_src 0  0
rrst   rst_src rst_int 50

* outputs through 50 ohm, each with its own ac drive
voutp  outp_src 0 dc {cm_level} ac {ac_p}
voutn  outn_src 0 dc {cm_level} ac {ac_n}
routp  outp_src outp 50
routn  outn_src outn 50

xdut   vdd vss outp outn v_cm rst_int cmc i_cmfb cmfb

* ------------------------------------------------------------------------------
* Balance: sense from outp alone at 1 kHz, where the chains carry it, is one
* half. Common mode: sense from both outputs at 1 kHz and 10 MHz.
* ------------------------------------------------------------------------------
.control
set num_threads=1
let gain = vector(3)
ac lin 1 1e3 1e3
let gain[0] = mag(v(xdut.sense) / v(outp))
alterparam ac_n = 1
reset
ac lin 1 1e3 1e3
let gain[1] = mag(v(xdut.sense) / v(outp))
ac lin 1 1e7 1e7
let gain[2] = mag(v(xdut.sense) / v(outp))
let sense_balance = gain[0]
let cm_gain_1k = gain[1]
let cm_gain_10meg = gain[2]
print sense_balance
print cm_gain_1k
print cm_gain_10meg
.endc

.end
