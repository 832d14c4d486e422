* idle: OTA outputs after a long reset, over mismatch
.include ../circuits/integrator.sp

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
* Idle state: captures clear, trim_cint 12
* ------------------------------------------------------------------------------
vhigh    high_src 0 {vdd}
rpreset  high_src preset 50
rrst     high_src rst_int 50
rt2      high_src t2 50
rt3      high_src t3 50
rdac7    high_src d7 50
ro5      high_src o5 50
vlow     low_src 0 0
rstop    low_src stop 50
rshs     low_src step_hs 50
rsls     low_src step_ls 50
rt0      low_src t0 50
rt1      low_src t1 50
rt4      low_src t4 50
rtr      low_src transfer 50
rcode    low_src dlow 50
rclk     low_src clk 50
ren      low_src en 50

* ------------------------------------------------------------------------------
* Front end, integrator and CDAC
* ------------------------------------------------------------------------------
xbias   vdd 0 ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb  bias
xshift  vdd 0 vref v_init preset step_hs step_ls gate_hs gate_ls  level_shifter
xgm     vdd 0 gate_hs gate_ls vgn vgp v_vg stop vbn_gm  gm_cell
xint    vdd 0 vgp vgn outp outn v_vg v_cm rst_int t0 t1 t2 t3 t4 i_ota i_cmfb  integrator
xcdac   vdd 0 vref outp outn transfer d7 dlow dlow dlow dlow dlow dlow dlow
+       o5 dlow dlow dlow dlow dlow topp topn  cdac
xcmp    vdd 0 topp topn clk en comp_p comp_n  comparator

.tran 10n 10u 0 50n
.meas tran out_cm_error_mv find par('((v(outp) + v(outn)) / 2 - v(v_cm)) * 1000') at=10u
.meas tran out_diff_mv     find par('(v(outp) - v(outn)) * 1000') at=10u
.meas tran v_cm_v          find v(v_cm) at=10u
.end
