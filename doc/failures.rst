.. ------------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design failures
===============

Each failure met while designing alctac is kept here with its cause and fix.
The run that showed it is named, and every figure is from the schematic.

1 Timing
--------

1.1 Intervals shortened by 35 ps
    In benches/timing.sp at tt, an input interval of 1.000 ns gave 0.966 ns
    between the two level-shifter steps, for either sign. Each capture Q drove
    the release NOR gates as well as its step delay. The first capture switches
    the NOR outputs and sees their Miller load, and the second one does not, so
    the first step is always late and every interval is compressed. The fix
    gives each Q two equal buffers, one for the step path and one for the
    release logic. The same bench then gave 1.000009 ns and -1.000005 ns.

2 Bias, level shifter and Gm cell
---------------------------------

The runs below are benches/startup.sp and design decks around the blocks at
the named corners. The design decks held the Gm outputs at v_vg with an ideal
virtual ground to read their currents, so they are not kept as benches.

2.1 Replica in a different model bin
    Replica devices of W 2.4 and 4 um fell in other BSIM width bins than the
    W 48 and 80 um devices they copied, which gave a 13 % common-mode current
    error into the virtual ground. Every ratio is now built from repeated
    units of equal W and L.

2.2 Common-mode current rose with the input common mode
    The tails sat at Vds 0.25 V, close to Vdsat, with about 9 kOhm of output
    resistance, so the common-mode error reached 3 to 4.5 % between the input
    levels v_init + Va/2 and v_init + Va. The PMOS loads are now biased inside
    the Gm cell from a 1/10 replica of the pair driven by the same inputs,
    with a common-gate device holding the replica drain at v_vg.

2.3 Hold loop out of regulation
    Loads widened to W 4 um left less Vsg than vdd - v_vg plus the hold
    device's Vsd, so the loop lost regulation (-47 % common-mode error). The
    loads went back to W 2 um, L 1 um, with the hold device in weak inversion.

2.4 Input pair in triode at 125 C
    v_init rose with its I*R term while v_vg fell, and Gm dropped 17.5 %.
    Wider tails, a headroom resistor cut from 11 to 8 segments and 16 um
    steering switches bring the drop to 8 %, still twice the 4.2 % of the
    resistor alone. This stays open against the lsb_drift row.

2.5 v_cm follower too soft
    A plain source follower gave 2.8 kOhm. A super source follower gives
    0.35 to 1.41 kOhm over the corners.

2.6 Level-shifter step slower than planned
    The step settles to 1 % in 0.36 ns at tt and 0.43 ns at slow_hot against
    0.2 ns. The tail comes from the 20 Ohm and 20 pF of vref and from the Gm
    source node coupling back through Cgs. Both channels are identical, so
    it acts as a matched delay, and the window allows for it. Not fixed.

3 Integrator
------------

The runs below are benches/integrator.sp and benches/loop.sp at the four
corners, with stand-ins for the Gm cell and the CDAC.

3.1 PMOS current sources 30 % low
    The PMOS bias diode sat at Vsd 1.0 V while the sources sat at 0.25 V,
    and L 0.25 um has strong DIBL. A replica-cascode bias branch fixed it.

3.2 Mirrors off by up to 16 %
    The diode had 4 um fingers and the mirrors 15 um fingers, so their
    narrow-width thresholds differed. Mirror fingers now have the width of
    their reference.

3.3 Output common mode off v_cm in reset
    The OTA's common-mode current error flowed into v_cm while the CMFB loop
    is open in reset, which put the outputs 0.1 to 0.3 V off. The NMOS that
    feeds the PMOS bias was cascoded and the cmc device width trimmed, which
    leaves 18 mV or less.

3.4 Switches nearly off at slow_cold
    A standard PMOS has |Vth| of about 1 V at ss and -40 C, so the reset
    switches at 0.9 to 1.1 V barely conducted. The switches are low-Vt.

3.5 CMFB tail in triode at slow_cold
    With the pair gates at about 0.9 V the tail lost its headroom. The pair
    is now low-Vt in weak inversion.

3.6 Top swing short at slow_hot
    The PMOS cascode had Vdsat - 7 mV with the output at 1.3 V. A lower PMOS
    current density and a 0.21 V PMOS step give Vdsat + 49.9 mV.

3.7 False loss of common-mode gain in the loop bench
    In the integrating-state operating point the CMFB sense node leaked down
    to 0.07 V and saturated the pair. Chokes now hold the operating point
    that reset leaves, and every state but reset must cross 0 dB or the bench
    prints -999.

4 CDAC, comparator and sar_ctrl
-------------------------------

The runs below are benches/sar.sp and benches/abnormal.sp, and design decks
around the comparator, at the named corners.

4.1 Comparator hysteresis of 2.6 mV
    A NAND latch loaded the StrongARM nodes with a Miller capacitance that
    depends on the stored state. Inverters now isolate the nodes from a NOR
    latch.

4.2 Double clock edges in the logic
    An adc_bridge with in_low below in_high passes 0, x, 1, which Icarus
    takes as two rising edges, so SAR bits were skipped (codes 56 and 192).
    Every bridge has one threshold at vdd/2.

4.3 Bridge outputs 1 ns late
    d_cosim and the XSPICE bridges default to 1 ns. Their delays and edges
    are set to 20 ps.

4.4 Comparator offset sigma 3.6 mV
    An 8/0.5 input pair was too small for the kit's threshold mismatch. A
    24/0.5 pair and 2/0.4 latch devices give 1.96 mV over 20 seeds at tt.

4.5 First conversion 1 LSB high
    A 1 um reset PMOS left the bridge nodes short of vref after start-up. It
    is 4 um wide.

4.6 Floating StrongARM tail
    Its history-dependent voltage moved the sampled plates by 1.5 mV between
    conversions. The tail is precharged.

4.7 Transfer gates at slow_cold
    With standard-Vt devices both halves sit near threshold at 0.9 V, and the
    plates kept 40 % of the previous sample (code 97 for zero). The transfer
    gates are low-Vt.

4.8 Gain from charge injection
    Larger transfer gates raised the gain by 4 %. Smaller low-Vt gates and an
    attenuation capacitor recalibrated from 9 to 5 units fixed it.

5 Whole macro
-------------

5.1 Controller not loaded, with only a warning
    When the compiled sar_ctrl is not found, ngspice warns "mismatched
    XSPICE/co-simulator input counts" and runs on with the logic absent. The
    tester reads valid and the code at the pins and fails when any is
    missing, so such a run cannot pass.

5.2 Conversion takes 35 CPU s
    A first run with a 20 ps print step took 130 CPU s per conversion,
    because ngspice caps its step at the print step. A 0.1 ns print step with
    a 0.5 ns maximum step gives codes of 177 and 78 for +1 and -1 ns, against 176 and 78 with the 20 ps step, at 35 CPU s. Of the remaining
    cost, device evaluation of about 700 transistors takes 70 %.

5.3 Time reversal in the d_cosim shim
    The convert run at slow_hot stopped on the line "Error: time reversal
    (9.67139e-07->9.671379002e-07) in Icarus Shim VPI!". ngspice had rejected
    a step after the Icarus side had already advanced, and backed up by
    1.1 ps. The shim prints this and waits for ngspice to catch up, and the
    codes of that run were sound. The tester now counts such reversals up to
    10 ps, far below the 20 ps bridge delays and the 20 ns clock, reports
    them in the bench output, and still fails on a larger one or any other
    error.
