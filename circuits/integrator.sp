* ------------------------------------------------------------------------------
* integrator.sp  Gm-C integrator core: OTA, CMFB and Cint banks
* ------------------------------------------------------------------------------
.subckt integrator vdd vss vgp vgn outp outn v_vg v_cm rst_int t0 t1 t2 t3 t4
+ i_ota i_cmfb

xota   vdd vss vgp vgn outp outn cmc i_ota v_vg rst_int ota
xcmfb  vdd vss outp outn v_cm rst_int cmc i_cmfb cmfb

* Cint from each virtual ground to the opposite output
xcintp vdd vss vgp outn t0 t1 t2 t3 t4 trim_bank
xcintn vdd vss vgn outp t0 t1 t2 t3 t4 trim_bank

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwvgp  vgp  vss 8f   $ wire estimate
cwvgn  vgn  vss 8f   $ wire estimate
cwoutp outp vss 15f  $ wire estimate
cwoutn outn vss 15f  $ wire estimate
cwcmc  cmc  vss 10f  $ wire estimate
.ends integrator
