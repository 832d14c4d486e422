* ota_gain testbench: open-loop differential gain of the OTA under its CMFB
* ==============================================================================
* ota_gain.sp   OTA gain at 1 kHz, dc loop closed through 1 GOhm
* ==============================================================================

.include ../circuits/ota.sp
.include ../circuits/cmfb.sp

.param vg_level = 1.1
.param cm_level = 0.9

* ------------------------------------------------------------------------------
* Supplies, bias currents and references
* ------------------------------------------------------------------------------
vvdd   vdd     0  {vdd}
vvss   vss     0  0
iiota  vdd     iota_src  {2 * ibias}
riota  iota_src i_ota    1k
iicmfb vdd     icmfb_src {ibias}
ricmfb icmfb_src i_cmfb  1k
vvg    vg_src  0  {vg_level}
rvg    vg_src  v_vg  50
vvcm   vcm_src 0  {cm_level}
rvcm   vcm_src v_cm  50
vrst   rst_src 0  0
rrst   rst_src rst_int 50

* ------------------------------------------------------------------------------
* Bench fixture: dc feedback through 1 GOhm sets the inputs near v_vg, and
* the ac drive enters through the 100 MOhm bias legs
* ------------------------------------------------------------------------------
vinp   inp_src 0  dc {vg_level} ac 0.5
vinn   inn_src 0  dc {vg_level} ac -0.5
rbp    inp_src inp  100meg
rbn    inn_src inn  100meg
rfp    outp    inn  1g
rfn    outn    inp  1g

xota   vdd vss inp inn outp outn cmc i_ota v_vg rst_int ota
xcmfb  vdd vss outp outn v_cm rst_int cmc i_cmfb cmfb

.control
set num_threads=1
ac lin 1 1e3 1e3
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let dc_gain_db = db(gain)
print dc_gain_db
op
let out_cm = (v(outp) + v(outn)) / 2
print out_cm
.endc

.end
