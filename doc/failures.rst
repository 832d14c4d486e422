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

2.7 Half of Gm set by the transistors
    In benches/frontend.sp the Gm pair (20 units of 2/1 per side at the bias
    unit's gm of 1/Rs, Rs 8.5 segments) carried 61 % of the level-shifter step
    across its own Vgs: the signal current was 0.386 of Va over one segment at
    tt. It fell 7 % against 1/R from 27 to 125 C on the slow die and 15 % at
    ff, 125 C and 1.7 V. The pair is now 20 fingers of 4/0.5 per side in
    moderate inversion, biased from a constant-gm core of the same unit on
    6.5 segments of l 1 um, so gm is about 2.8 times 1/Rdeg. The share of Va
    across the degeneration is 0.620 to 0.635 at every corner.

2.8 Pair at the triode edge at 125 C
    With the gate at v_init + Va the pair kept only 19 mV above Vdsat at ff,
    125 C and 1.7 V, because v_init rose with the I*R of the headroom
    resistor while v_vg fell. The tails are now l 1 um (Vdsat 0.1 V lower),
    the headroom resistor is 4 segments instead of 8 and the moderate-inversion
    pair has a Vdsat near 0.11 V. The pair keeps 190 mV or more and the tails
    62 mV or more at every corner and at that crossing.

2.9 Signal current lost to the load conductance at 125 C
    The virtual grounds swing about 0.1 V differentially while the OTA
    supplies Cint, and the output switches add their drop, so the two drains
    differ by 0.19 V. The lvt loads of 2/1 turned that into 17 uA of the
    150 uA differential current at slow_hot against 7 uA at 27 C. Loads of
    8/2 cut it to 3.7 uA.

2.10 v_vg pulled low by the hold loop
    The larger unit current (14 uA at tt) of the new pair unit left the v_vg
    follower 11 uA instead of 15 uA and moved v_vg 47 mV down at slow_hot.
    The source is now 29 uA.

2.11 Sign-dependent term in the transfer
    The held output followed a * T + b * sign(T) for an absolute T above 0.5 ns, with
    b 4.2 mV at tt (0.7 LSB) in the first design. The integrated Gm charge
    shows the same b, so it is in the Gm cell, not the integrator. The second
    step meets a device at I_t - I_sig, whose source node settles slower than
    that of the device the first step drives from I_t, so its transition
    delivers more charge than the first takes. The release of the reset is not
    involved: steps moved 0.37 ns later gave the same b. A lower I_sig / I_t
    and the stronger degeneration leave b at 1.2 mV (0.2 LSB) at tt and
    3.1 mV (0.5 LSB) at slow_cold, and the transfer is monotonic and odd.

2.12 Step gap error from the time step
    At slow_cold with a 20 ps maximum step, intervals of 0.04 to 0.2 ns gave
    steps 3 to 9 ps further apart than the edges. With a 2 ps maximum step
    the gap equals the interval to 0.1 ps at every stage of the timing block,
    so the error is numerical. benches/frontend.sp runs with a 5 ps maximum
    step. Note that the whole-circuit benches run with a 0.5 ns maximum step.

2.13 Saved vectors dropped by reset
    In an ngspice control loop, reset clears the save list, so every vector
    was saved and instance parameters such as @m...[vdsat] read the last time
    point. The save lines come after reset in benches/frontend.sp.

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
    A standard PMOS has a threshold magnitude of about 1 V at ss and -40 C, so the reset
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

3.8 Common mode stored at the release of a long reset
    In reset the common-mode loop was open, because the outputs and the
    CMFB sense node were tied to v_cm. The OTA's common-mode current then
    flowed into v_cm, which moved v_cm itself by up to 140 mV, and the
    release stored the result (106.8 mV at slow_cold in the idle bench).
    The CMFB now senses through 1.2 MOhm in parallel with its capacitors and
    stays closed in every state. The reset only shorts the outputs.

3.9 Fast CMFB too weak once closed
    At about 0.6 mA/V per side the OTA's common-mode current error left
    -146 to +25 mV without mismatch. In one slow_cold sample the outputs
    stuck at 0.3 V, because the PMOS sources gave 0.51 mA and the CMFB ran
    out of range. A dc servo now integrates the sense error on 1 pF and
    moves the CMFB share.

3.10 Servo out of range
    The first servo (20 uA) saturated and left 41.9 mV in one fast_cold
    sample and 34.5 mV in one slow_hot sample out of ten. The fixed sink
    share went back to 0.2 mA and the servo current was doubled to 40 uA.

3.11 Loop bench pulled v_cm
    The output chokes of benches/loop.sp went to v_cm, so the OTA's
    common-mode current loaded the v_cm follower (0.65 V at tt in one
    operating point). One choke now sets only outp - outn. benches/noise.sp
    had the same chokes and a choke on the sense node, which railed the new
    servo at slow_hot and slow_cold. It now uses the same single choke.

3.12 DC gain set by the folding sources
    At L 0.25 their output conductance was 0.41 mS at tt and 0.59 mS at
    125 C, which put the output resistance at only 45 to 89 kOhm. L 0.5 at
    W 720 gives 5 dB more gain for 4 degrees less phase margin.

3.13 v_cm follower with 9 degrees of margin
    Once the loop bench opened the super source follower that buffers v_cm,
    at the gate of its shunt, it read 26 degrees at 89 MHz at tt, and a
    reduced copy of the bench read 54, 50 and 9 degrees at slow_hot,
    slow_cold and fast_cold. With the loop open, the follower's drain ycm
    and v_cm are both high-impedance nodes, so the loop had two low poles.
    Capacitance on ycm below about 2 pF made it worse (6 degrees with
    0.2 pF to vss, 16 degrees with 0.1 pF to v_cm), and 3 pF more on v_cm
    gave only 39 degrees. A 4 pF MIM from ycm to vss now makes ycm the
    dominant pole, and the loop crosses at 5.3 to 9.6 MHz with 72 to 76
    degrees at the four corners.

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

4.9 Comparator threshold moved with the CDAC word
    The convert run at tt read the negative intervals about 1 LSB low. The
    held integrator output of the same conversions carried only 0.28 LSB of
    sign term, and a design deck read every static CDAC step at the carries
    within 0.07 LSB of the mean. In benches/cdac_threshold.sp the comparator
    flipped at a top-plate difference of +35.3 mV for word 12, +3.1 mV for
    127, -3.2 mV for 128, -3.4 mV for 129 and -35.6 mV for 243. The strobe
    pulls both top plates down by about 100 mV, and that charge returns
    through the bottom-plate drivers. The PMOS from vref had about four
    times the resistance of the NMOS, and the strength per unit differed
    from bit to bit, so the drop on each side depended on the code. Code 127
    was missing (a 0.97 LSB step at mid-scale) and the gain was 4.5 % high.
    Every top-plate unit now has 2 um of PMOS and 0.5 um of NMOS, and 7
    attenuation units instead of 5 keep the gain (161.25 codes per volt in
    cdac_gain at tt). The thresholds are then +3.5, 0.0, -0.1, 0.0 and
    -3.7 mV, and the nine codes of the convert run at tt lie within 0.38 LSB
    of their best-fit line against 0.56 LSB before. The convert run at
    slow_hot reads an LSB drift of +6.07 % against +7.98 %, because the
    kickback gain also fell with temperature. transfer_line still reads
    2 LSB, now on the positive side, because the trim leaves the LSB 1.18 %
    long (one trim code is 2.2 %) and the zero interval about 0.15 LSB below
    a code edge.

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

5.4 A second transient in one ngspice run
    To save the parse time of each trim step, one run altered the edge
    sources and ran a second transient. The co-simulated sar_ctrl kept its
    Icarus state and time from the first transient, and the second one read
    code 255 with a lost pulse in every clk cycle. Every tester call stays
    one ngspice run.

5.5 Most of the fixed cost is subcircuit expansion
    rusage of one conversion at tt showed 10.2 s of subcircuit and parameter
    expansion, 2.4 s of parsing and 25.4 s of analysis, of which 16.4 s was
    device evaluation. The kit's model files alone expand in 0.01 s, so the
    expansion cost grows with the number of device instances, about 850
    transistors and 200 capacitors. The KLU solver cut the analysis from
    31.6 to 27.7 CPU s for the same codes, and the tester uses it.

5.6 Start-up measure with nothing to find
    At ss with low resistors and capacitors, 125 C and 1.7 V, the tail
    current of benches/startup.sp rose to its final value without crossing
    1.01 times it, so that measure found nothing and the run was void. Both
    settling bounds are now allowed to find nothing, since a current that
    approaches from one side never crosses the other bound.

5.7 Held output depends on the time step
    `make converge` compares the held differential integrator output of
    the nine intervals at tt (trim_cint 12) between the settings that CI
    used (maximum step 0.5 ns, default reltol 1e-3) and a 20 ps maximum
    step with reltol 1e-4. Before the change below the output moved by up
    to 0.95 LSB (+0.39, +0.37, +0.34, +0.19, 0, +0.12, +0.95, -0.03 and
    +0.06 LSB from -2.4 to +2.4 ns), and the transfer looked less steep for
    positive intervals than for negative ones. Three more runs of the same
    intervals, each against the 20 ps result, showed that the tolerance and
    not the step sets it: a 0.1 ns step with reltol 1e-3 left 0.95 LSB and a
    50 ps step 0.97 LSB, while a 0.5 ns step with reltol 1e-4 left 0.03 LSB
    at 333 CPU s for the nine conversions, the same cost as the 0.1 ns
    step. Every simulation now runs with reltol 1e-4.

5.8 Opening transient of the loop bench stopped at slow_cold
    In the CI run of commit 630d44a the loop bench at slow_cold stopped 51 fs
    into its opening transient with "Timestep too small" at the output
    choke, so phase_margin and cm_phase_margin had no value there. The
    chokes sat out of the circuit as 1 H in series with 1 TOhm, whose L/R of
    1 ps is as short as the time step. The wider output short of 6.6 closed
    a loop through that choke in reset. The series resistors are now 1 kOhm
    (L/R of 1 ms, at most 16 nA through a choke after 16 ns at 1 V), and the
    loop bench runs at all four corners.

5.9 Noise bench trimmed with the first bank map
    benches/noise.sp chose its trim code from 0.77 + 0.0185 x code after
    the trim bank had moved to 0.673 + 0.0202 x code, so its die trimmed to
    codes 11, 1, 1 and 24 at tt, slow_hot, slow_cold and fast_cold where
    the production trim gives 12, 4, 4 and 26. It now uses the production
    map at 27 C and 1.8 V and picks 12, 4, 4 and 22. At fast_cold the LSB
    that it reads from the held output at code 16 is 17.79 ps, against
    16.67 to 17.11 ps from the codes in the trim bench, which is why its
    first-step choice stays four codes below the production trim there.

5.10 Opening transient of the loop bench with both local loops opened
    With the gates of the Gm cell's loads and of the v_cm shunt both moved
    to probe nodes, and before the follower of 3.13 was compensated, the
    opening transient of the loop bench at tt stopped 0.2 fs in with
    "Timestep too small" at the top-plate choke. Either loop opened alone
    ran. With the follower compensated the bench runs at the four corners,
    and the cause was not isolated further.

5.11 Valid codes far off while the common mode settles
    In the wake-up bench the conversions of the first 0.6 to 0.9 us after
    vdd reaches 1.7 V, and of the first 0.9 to 1.4 us after a late ibias,
    raise valid with codes from 0 to 255 (for example 206, then 127, then
    208 at tt, against 208 settled). A rerun at tt with the integrator nodes
    saved showed why: the CMFB's dc servo slews from 0.35 to 1.2 V over
    about 0.5 us, and the reset common mode of the OTA outputs swings from
    1.03 V down to 0.12 V and back up to 1.23 V before it settles near v_cm,
    so an output clips at a rail. v_cm is settled at the ramp's end, and
    v_init is within 30 mV of its final level 0.1 us later. The wake-up time
    of at most 0.87 us meets the specification's 10 us, so there is no fix.
    The controller must discard codes until then, since valid alone does not
    mark them.

5.12 Noise bench stalled in its first step at 1.7 V
    After the sixth offset bit was wired into benches/noise.sp, its trim run
    at 27 C and 1.8 V stopped at 0.5 ps with "Timestep too small" at
    ibias_src on the slow_hot and slow_cold corners, whose supply is 1.7 V,
    and the precision row had no value there in the first CI run of the
    change. The bias current came from an ideal source through 1 kOhm. It
    now also has an output impedance of 100 MOhm to vdd, which changes
    ibias by about 0.1 %, and the bench runs at all four corners with the
    same trim codes and precision within 0.003 LSB of the runs before.

6 Corners and mismatch
----------------------

6.1 Zero code drifts with the offset
    The trim bench at slow_cold over five samples read zero-interval errors
    of +4, +1, -2, -5 and 0 LSB after each sample's trim at 27 C. The
    pre-trim offsets of those samples were +11, +7, -4, -9 and -5 LSB, so
    the offset moves by about half of itself between 27 C and slow_cold.
    Sample 4 was converted again with its nodes saved. At 27 C its zero
    interval read 128, and at slow_cold 123, with +1.6 and -1.6 ns moving
    by the same amount, so the whole transfer shifts. Of the 24 mV more
    negative held output at slow_cold, 16.6 mV is already there in reset,
    before the first edge (-11.0 mV at 27 C, -27.6 mV at slow_cold), and
    7.4 mV is integrated in the window. So the reset does not clear the
    output difference. A likely path, not confirmed yet, is the Gm cell's
    offset current, which flows into the virtual grounds through the reset
    switches while the reset is on. The step
    skew between the two channels moved by 5 ps. Design decks of the Gm
    cell alone over 16 seeds give a static offset of 3.3 LSB sigma that
    moves by 5 % between 27 C and -40 C, and the step paths of the timing
    block over 12 seeds a skew of 24 ps sigma (1.2 LSB) that moves by up to
    8 ps over temperature. Not fixed yet.

6.2 LSB drift by part
    The trimmed LSB moved +14.94 % at slow_hot and -7.55 % at fast_cold in
    the first circuit. Each part was measured at the corners before any
    change. The tables below give the first circuit, then the present one.
    The front end was measured with benches/frontend.sp (held output at
    +2.4 ns, 20 ps maximum step), the OTA and the integrator with
    benches/loop.sp, and the CDAC with benches/cdac_gain.sp, all on the
    schematic. Drift is the change against 27 C on the same process, where
    the trim holds.

    The first table gives the front end of the first circuit. Gm*R is the
    signal current per side per volt of Va times one degeneration segment.

    ============  =======  ======  ======  ==========  ===========
    Corner        Va (mV)  Gm*R    vs 27C  drift       pair margin
    ============  =======  ======  ======  ==========  ===========
    tt            259.9    0.386   1       (27 C)      295 mV
    slow_hot      266.0    0.361   0.929   +13.1 %     206 mV
    slow_cold     263.6    0.392   1.009   -2.1 %      506 mV
    fast_cold     253.0    0.390   1.057   -7.7 %      360 mV
    ff 125C 1.7V  253.9    0.312   0.847   +25 %       19 mV
    ============  =======  ======  ======  ==========  ===========

    The second table gives the front end after the change (segments of
    w 1 l 1, 5 ps maximum step). The share is the part of the step that
    falls across the degeneration.

    ============  =======  ======  ======  ==========  ===========  ======
    Corner        Va (mV)  Gm*R    vs 27C  drift       pair margin  share
    ============  =======  ======  ======  ==========  ===========  ======
    tt            242.0    0.306   1       (27 C)      369 mV       0.630
    slow_hot      248.7    0.299   0.962   +5.3 %      250 mV       0.633
    slow_cold     245.2    0.311   1.003   -0.8 %      505 mV       0.631
    fast_cold     235.1    0.304   1.016   -2.1 %      442 mV       0.626
    ff 125C 1.7V  239.3    0.288   0.962   +5.9 %      190 mV       0.620
    ============  =======  ======  ======  ==========  ===========  ======

    The OTA and the integrator are given below as dc gain at v_cm, least
    dc gain over +-0.375 V per side, and the integrator's gain error
    against the ideal Cint, for the first circuit and the present one.

    ============  ========================  ========================
    Corner        first circuit             present
    ============  ========================  ========================
    tt            49.2 / 48.0 dB, -0.52 %   54.2 / 52.7 dB, -0.34 %
    slow_hot      48.9 / 44.7 dB, -0.52 %   53.1 / 47.0 dB, -0.35 %
    slow_cold     53.4 / 52.0 dB, -0.31 %   57.4 / 55.7 dB, -0.51 %
    fast_cold     47.5 / 46.9 dB, -0.67 %   53.8 / 53.1 dB, -0.39 %
    ff 125C 1.7V  41.6 / 39.7 dB, -1.40 %   48.5 / 44.4 dB, -0.74 %
    ss 27C 1.8V   51.8 / 50.4 dB, -0.36 %   55.9 / 54.2 dB, -0.25 %
    ff 27C 1.8V   45.0 / 44.0 dB, -0.89 %   51.6 / 50.3 dB, -0.51 %
    ============  ========================  ========================

    The CDAC with the comparator as its load gives, in codes per volt at
    its input (160 ideal): 154.57 at tt, 151.14 on ss at 27 C and 1.8 V,
    151.46 at slow_hot, 150.73 at slow_cold, 158.76 on ff at 27 C and 1.8 V,
    158.51 at fast_cold and 158.99 on ff at 125 C and 1.7 V. It follows the
    capacitor corner and moves by 0.3 % or less with temperature, so its
    share of the drift is small. The front end carried most of the drift.
    With the changes of 2.7 to 2.10, 3.12 and 6.4 the whole macro reads
    +7.98 % at slow_hot in the convert bench. What is left
    at slow_hot is the resistor's own +3.5 %, about 1.8 % from the front
    end and about 1.7 % from the CDAC and the integrator.

6.3 Trim range used up
    The first trim bank covered 0.77 to 1.34 of the nominal Cint. Once Gm
    followed 1/R, the pre-trim LSB at code 16 spread from 16.8 ps on the
    fast die to 26.8 ps on the slow die, and with the extracted Gm cell
    (its gate step 3.6 % lower) the fast die trimmed to code 23 to 25 and
    the slow die was due near code 1. The bank now covers 0.673 to 1.299
    of nominal in steps of 2.02 % (extracted, 431.5 to 833.5 fF). Over the
    five trim samples the slow dies trim to codes 4 and 5 and the fast dies
    to 26 to 28, so three codes or more are left at each end. A first move
    to 0.654 left the fast dies at 27 to 29. The window copy in the timing
    block keeps the same ratio of fixed part to unit.

6.4 v_vg collapsed on one slow die
    In a whole run of signoff/alctac.toml, sample 2 of the trim bench at
    slow_hot (ss with high R and C, trimmed at 27 C and 1.8 V) read an LSB
    of 50 ps at code 16, half the gain of its neighbours. Its nodes showed
    v_vg at 0.785 V instead of about 1.1 V and the OTA outputs near 1.2 V
    in reset. The Gm cell's common-mode current error flows into v_vg in
    reset and after the window, and on this sample it took more than the
    29 uA that the v_vg source supplied, less the 14 uA of the hold loop.
    The source now gives 60 uA. The same sample then trimmed to code 6 and
    20.13 ps, but v_vg sat at 1.18 V, because the six follower units now
    carried three times their current. The PMOS loads of the Gm cell lost
    that headroom, and the convert bench read an LSB drift of +10.97 % at
    slow_hot against +8.24 % before. The follower now has 18 units, so the
    46 uA left over runs at the replica's current density again.

6.5 Zero code at slow_cold over mismatch
    With the circuit of section 2 and the closed common-mode loop, the trim
    bench at slow_cold read zero-interval errors of +4, +2, +1, -2 and -4 LSB
    on its five samples, whose pre-trim offsets were -13, -7, -3, +5 and
    +10 LSB, and at slow_hot -2, -1, 0, 0 and +1 LSB. The offset still moves
    by about a third of itself between 27 C and slow_cold (see 6.1). The
    locked row zero_code_mismatch is judged at tt alone by signoff, so the
    project row zero_code_corners holds the same figure at every corner. It
    is not met at slow_cold, where the CI run of the final circuit reads
    -4 to +5 LSB.

6.6 Output difference left by the reset
    The idle bench (schematic CMFB, extracted Gm cell, OTA and bank) was run
    over five samples on ss at 27 C and at slow_cold and read the output
    difference after a long reset. The five dies read -33.6, +0.5, +2.7,
    +7.5 and -5.2 mV at 27 C and -60.1, -1.5, +5.5, +13.5 and -10.3 mV at
    slow_cold, so the difference nearly doubles in the cold. On sample 1
    the virtual grounds sat 21.1 mV apart in reset at both temperatures.
    That is the Gm cell's offset current through the v_vg switches, and it
    passes to the held output at release unchanged. The OTA then amplifies
    it into the output short with a gain of gm times the short's
    resistance, which was 1.6 at 27 C and 2.8 at slow_cold, and that part
    moves with temperature. A short four times as wide read -14.1 and
    -7.9 mV on sample 1, and one with a 32 um NMOS and a 32 um PMOS -9.1
    and -4.9 mV. With the 4x short and the schematic CMFB the trim bench at
    slow_cold read +2, +1, +1, 0 and -1 LSB against +5, +3, +2, -2 and
    -4 LSB before. The short is now 32 um of each type in four fingers,
    driven by inv_2 cells, and the extracted CMFB passes its own
    configuration. The trim bench at every corner on the extracted core
    then read +2, +1, +1, 0 and -2 LSB at slow_cold and -2 to +1 LSB at
    fast_cold. After the CDAC change of 4.9 it reads +1, +1, +1, 0 and
    -2 LSB at slow_cold, -1 to 0 LSB at tt and fast_cold and 0 on every
    sample at slow_hot (signoff sim of the trim bench at the four corners
    over five samples). This is the second attempt at zero_code_corners,
    and the row is met. The part that is left follows the offset before
    trim (about 15 % of it) and comes from the Gm cell's offset current
    integrated over the window and from the short, whose gain is still
    about 0.4.

6.7 LSB drift at ss with low R and C at 125 C
    The convert bench at the crossings of the ranges (doc/crossings.rst)
    read +6.51 % at ff with low R and C at 125 C and 1.7 V, the case that
    read +27.2 % in the first circuit, and -2.91 % at ff with high R and C
    at -40 C and 1.9 V. At ss with low R and C at 125 C and 1.7 V it read
    +8.30 %, over the 8 % of lsb_drift. There the Gm pair keeps 114 mV over
    Vdsat at the top of the step, the least of any crossing, and Gm times R
    is 0.286 against 0.306 at tt (benches/frontend.sp on the schematic),
    while the resistor itself rises with temperature as at slow_hot. Not
    fixed. This is the first attempt, and the case stands in signoff/pending
    as lsb_drift_crossing.

6.8 Offset trim range short of the offset spread
    Over the ten dies of the mismatch record (doc/mismatch.rst) the offset
    before trim had a sigma of 6.9 LSB, so the 5-bit offset trim of -16 to
    +15 LSB held about 2.3 sigma and would reject about 2.4 % of dies (0.2
    to 17 % at 90 % confidence). Mismatch in one block at a time at tt puts
    nearly all of it in the Gm cell, a drawn block whose redraw was not
    attempted. The offset section got a sixth bit instead: four top-plate
    units taken from the CDAC's attenuation, 32 LSB, so the trim covers -32
    to +31 LSB, about 4.6 sigma, and each side keeps 86 units and its codes
    per volt.

7 Layout and extraction
-----------------------

The runs below are `signoff run` on the configurations of the drawn blocks
and the loop bench with their extracted netlists.

7.1 Trim unit off the grid
    A unit of 2.283 um cannot be drawn on the 5 nm grid. The units are drawn
    on the grid and sized against the extracted bank.

7.2 Via cuts of 0.205 um
    Snapping both corners of a box apart gave 252 bad via3 cuts and Magic's
    MiM contact width error. Boxes now snap the corner and the size apart.

7.3 Extracted Cint 8.5 % high
    Magic counted met4 over capm as wiring capacitance on top of the device,
    20.9 fF on one 15.55 um MIM. Contacting the MIMs along one via column
    cut this to 2.6 fF, and the fixed part and the units were resized so
    that the extracted bank has the intended values.

7.4 Uneven trim steps
    Adjacent bit lines coupled 16.8 fF (p3 to p4), so the steps depended on
    the code. Grounded shields between the lines bring it to about 4 fF.
    The worst step is then 0.72 of the mean at fast_cold.

7.5 Shorts and opens found by LVS
    vg and out source lines overlapped on met2, and a vss spine lay on the
    p3 side run. In the mirrored Gm cell, tracks did not reach spines that
    lay over the rows (42 layout nets against 22), and fixed tap contacts
    clashed with pads of the same net. Each was redrawn.

7.6 Gm inputs and outputs unbalanced
    The first Gm layout ran every track to spines on one side, so d1 and d2
    carried 108 and 122 fF and the inputs met vbp by 6.1 and 0.7 fF. The
    extracted loop run showed an hs and ls step imbalance of 0.55 %. The
    cell is now drawn as a left half and its mirror image with the paired
    nets swapped, and the imbalance is 0.014 %.

7.7 A symmetry row that could not see the layout
    The first Gm row was a dc operating point, where wiring capacitance has
    no effect, so it read about 1e-7 %. The bench now steps each gate
    through the real level shifters and reads the output current 4 ns
    later.

7.8 Extracted wiring far above the estimates
    The OTA's folding nodes carry 205 fF each against the 10 fF estimated,
    and the CMFB sense node 51.5 fF against 3 fF. The common-mode phase
    margin at tt falls from 92.6 to 73.3 degrees with the extracted
    netlists, and the extracted Gm cell lowers the gate step by 3.6 % and
    the integrated charge by 6.5 %, which the Cint trim absorbs.

7.9 One device per finger
    Magic writes every finger as a device, so the extracted OTA holds 259
    transistors against 27 in its schematic, and a conversion with the
    extracted OTA and CMFB cost 42 to 51 CPU s against 19 with their
    schematics. alctac/fingers.py merges the fingers that share model,
    gate, bulk, length and the pair of drain and source nets back into one
    device with nf fingers and keeps every extracted capacitance, and the
    benches of signoff/alctac.toml simulate that netlist.

8 Logic
-------

The runs below are the logic bench (tb/sar_ctrl_tb.sv in Icarus) and the
abnormal and power benches at tt with sar_ctrl in d_cosim.

8.1 Queued transfer that no window could set
    sar_ctrl set its pending flag in the transfer cycle as well as in the
    bit cycles. In the transfer cycle the edge detector has just seen the
    synchronised win_done high, and win_done stays high until arm falls, so
    that branch could never fire. Removing it was the one mutation of the RTL
    that the logic bench could not catch. It was removed, and the abnormal
    (2 valid, 2 lost, in order, -1 LSB for simultaneous edges) and power
    (4.05 mW, 10 valid, no lost) benches were run again at tt with the same
    figures. The flag itself is reachable in the bit cycles, and the bench
    fails unless some window is queued there.

8.2 Transfer one cycle later than planned
    The edge detector registers the synchronised win_done, so the transfer
    starts one clk cycle later than the plan's timing table, and valid comes
    up to 248 ns after the first edge rather than 228 ns. The front end is
    armed again from 148 ns, so pairs at 4 MS/s still each give valid (the
    burst cases of the logic bench and the power bench). Not changed. The
    datasheet gives the measured sequence.

8.3 A second edge after the window read as a pair
    sar_ctrl takes both captures from their synchronisers when it sees the
    synchronised win_done rise, and the capture flops held D high while
    armed. An edge after the window end but before the clk edge that took
    win_done therefore completed a pair. In the logic bench's
    late_second_edge case 21 of 102 cases gave valid, with code 255 or 0,
    and the bench passed because that case checked no counts and the
    reference read the captures through the same two flops. The capture
    flops now take D from an OR of their own output and the open window (a
    kit or2_1 per side and an inv_1 from the window end), so a late edge is
    never captured. The reference decides from the capture clocks against
    the window end, and every abnormal case checks its counts. With the
    bench's front end left ungated the case again reads 21 valid and the
    bench fails. The timing bench holds cap_ls at 2 mV for an ls edge 3 ns
    after the window end at tt.

9 Error model
-------------

The runs below are the model bench (alctac/model_bench.py) at each corner
with `signoff sim`, with the drawn blocks extracted.

9.1 Agreement of 4 LSB at fast_cold
    The first model took the effective Cint in proportion to the nominal
    trim table. At fast_cold it is 1.8 % above proportion at code 4 and
    1.9 % below at code 28, which moved the model's codes at ±2 ns by 4 LSB
    from the transistors'. Cint is now simulated at codes 4, 16 and 28 and
    taken piecewise linear between them. The same table in the production
    trim only sets its first guess, because the trim then measures.

9.2 Charge into the integrator 1 % low
    With the CDAC connected through the whole integration, about 1 % less of
    the Gm charge reached Cint than in a conversion, where the CDAC connects
    only after the window. The integrator deck now connects it 5 ns after
    the window.

9.3 Memory between conversions of one deck
    A 14 ns reset between two intervals in one transient left part of the
    previous output (the effective Cint read 678 fF instead of 657 fF). Each
    interval of the integrator deck now starts from its own operating point.
    The reset of about 180 ns in the macro is not affected.

9.4 Timing deck too short at slow_hot
    The window at trim code 28 ran past the 14 ns transient, its measure
    failed and the bench stopped. The transient is now 20 ns.

9.5 Gm asymmetry into held outputs over budget at ss and ff
    Into outputs held at v_vg the Gm cell gives 0.8 % more current for +Va
    than for -Va at tt and 1.35 to 1.57 % at the other corners, against the
    0.5 % of the plan. In the loop the share that reaches the virtual ground
    is lower for +Va by about as much, and the two slopes agree within
    0.02 % (model bench at every corner). Not changed.

9.6 The model could not see a front end that bends
    The fit read the integrator deck at 0, +0.4 and ±2 ns only, so equation
    (1) was a line on each side plus an edge term, and the agreement
    compared the codes at exactly the two intervals that set the line. Block
    figures of a front end that loses 4 LSB between 2 and 2.4 ns gave an INL
    of 0.00 LSB against 3.18 LSB of the true transfer, and an odd cubic
    3.6 % short at 2 ns gave 0.68 LSB against 2.49 LSB, with an agreement
    of 0. The deck now runs 0, ±0.6, ±1.2, ±1.8, ±2 and ±2.4 ns. The
    charge and the held output are taken piecewise through every interval
    but ±2 ns, which are left out so that the agreement compares a
    prediction. The same two front ends now give 2.62 and 2.32 LSB
    (tests/test_model.py).

9.7 The parameter extraction had no known answer
    Eight one-line slips in the fit and the model (the skew sign, the
    negative share off by 2, the reference Cint doubled, the sign of q_e,
    the drawn CDAC weights divided, the sign of the edge term, the sign of
    the leakage and the top-plate kT/C halved) each left every test
    passing. A test now builds the block figures of a known die, with edge
    charge, skew, unequal shares and leakage, and checks that the fit
    recovers every parameter, and the noise of equation (5) is checked by
    hand. Each of the eight slips, and the leakage sign in the fit, now
    fails a test.

9.8 Monte Carlo offset from a typed budget
    The model's offset sigma (2.3 to 3.6 LSB) came from the Gm cell and
    comparator decks with 0.5 LSB typed for the OTA, CMFB, bias and level
    shifters, while ten samples of the whole circuit gave trim offsets with
    a sigma of 6.9 LSB (Mismatch, section 1). Drawn from the zero-interval
    run of the integrator deck at 20 mismatch seeds, with the timing skew,
    the sigma only rose to 4.1 to 4.4 LSB, because the integrator deck
    drives the level shifters from kit buffers and not from the timing
    block. The offset is now drawn from a zero-interval deck of the whole
    front end with its own timing block (benches/model_offset.sp), whose
    held-output sigma is 7.39 LSB against 3.90 LSB, and the CDAC and
    comparator decks. The typed budget is gone. The model now gives an
    offset sigma of 7.0 to 7.7 LSB, and 2.4 to 4.2 % of its dies fall
    outside the offset range of -16 to +15 (1000 dies a corner, model), so
    the earlier yield of 100 % did not hold. With the six-bit offset
    section of 6.8, `make model-mc` on commit db0a9ac (other seeds' dies,
    because the v_cm follower's new capacitor reorders the draws) gives 5.2
    to 5.4 LSB and trims every die (Error model, section 4).
