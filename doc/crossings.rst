.. ------------------------------------------------------------------------------
.. crossings.rst  Short benches at the crossings of the ranges
.. ------------------------------------------------------------------------------

Crossings
=========

`make crossings` runs the short benches of the blocks (startup, loop, idle,
noise, cdac_gain, timing and frontend) at the crossings that the ranges of the
specification allow, outside CI. The corners are defined in sweeps/alctac.toml.

=================  =======  ==========  =======  =====================
Crossing           Process  R and C     Supply   Temperature
=================  =======  ==========  =======  =====================
fast_low_supply    ff       low         1.7 V    125 C
slow_low_rc        ss       low         1.7 V    -40 C and 125 C
fast_high_rc       ff       high        1.9 V    -40 C and 125 C
=================  =======  ==========  =======  =====================

1 Results
---------

The target was run on commit 12c70b6 with the output short of
doc/failures.rst 6.6 and the CDAC drivers of 4.9, through the same
`signoff sim sweeps/alctac.toml` commands that the target issues, with the
drawn blocks extracted. The benches that hold the CDAC or the comparator
(idle, noise, loop, cdac_gain, cdac_threshold) were run again at
fast_low_supply and slow_low_rc at -40 C after the CDAC change, and the
table gives those runs. frontend.sp probes the Gm cell's devices by their
schematic names, so it ran on the schematic of every block, without the
extracted wiring of the Gm cell.

Every row of the specification that these benches carry is met at every
crossing: precision, phase_margin, cm_phase_margin, startup_time,
startup_current, startup_operating_point (a ratio of 1.000 everywhere) and
idle_common_mode over three samples. The table below gives the figures.
The phase margins are those of the least margin over the loop bench's
states and swings, the dc gain the least over the swings, and the
threshold is the comparator's threshold on the top plates at words 12 and
243 from benches/cdac_threshold.sp (words 127 to 129 lie within 0.4 mV of
zero at every crossing).

==================  =====  ===========  =======  =========  ============  =====  ======  ============  ======  ===========  ====
Crossing            Start  Margins      DC gain  Gain       Idle CM       Prec.  Window  Release       CDAC    Threshold    Pair
                    (us)   (deg)        (dB)     error (%)  (mV)          (LSB)  (ns)    to step (ns)  (1/V)   (mV)         (mV)
==================  =====  ===========  =======  =========  ============  =====  ======  ============  ======  ===========  ====
fast_low_supply     0.288  74.1 / 65.8  44.1     -2.85      -4.2 to 3.3   0.361  5.62    0.66          165.66  +1.5 / -1.7  178
slow_low_rc -40 C   0.330  68.4 / 63.4  53.4     -2.93      -6.2 to 1.3   0.350  6.28    0.39          164.07  +4.3 / -4.2  299
slow_low_rc 125 C   0.232  71.8 / 68.4  46.1     -2.75      -7.8 to -0.4  0.410  6.10    0.51          165.09  +1.7 / -1.9  114
fast_high_rc -40 C  0.407  70.0 / 70.0  55.0     -1.89      -2.3 to 5.1   0.279  7.62    0.48          158.45  +6.6 / -6.9  558
fast_high_rc 125 C  0.342  71.9 / 76.1  49.3     -2.04      -1.7 to 5.9   0.382  8.52    0.54          158.47  +2.3 / -2.4  335
==================  =====  ===========  =======  =========  ============  =====  ======  ============  ======  ===========  ====

The start-up time is settle_us of benches/startup.sp, the window and the
release-to-step gap come from benches/timing.sp at its fixed trim code, and
the pair margin is the least drain-source voltage over Vdsat of the Gm pair
during the largest step in benches/frontend.sp. The pair keeps 114 mV at ss
with low R and C at 125 C and 1.7 V, below the 150 mV that the main corners
keep, but in saturation.

2 Conversions at the crossings
------------------------------

The first review of the circuit found the trimmed LSB 27.2 % high at ff,
125 C and 1.7 V with low R and C, so the convert bench was run once at three
crossings as well (`signoff sim sweeps/alctac.toml convert`, one nominal
die each, trimmed at 27 C and 1.8 V on the crossing's process and passives).
The table below gives the trim and the convert figures. The rows that hold
them at the main corners are lsb_drift (within 8 %), zero_code (within
2 LSB) and transfer_fit (at most 3 LSB).

==================  ==========  ===========  ============  ===========  ==========
Crossing            Trim code   Pre-trim     LSB drift     Zero code    Fit
                                LSB (ps)                   error (LSB)  (LSB)
==================  ==========  ===========  ============  ===========  ==========
fast_low_supply     26          16.93        +6.51 %       0            0.44
slow_low_rc 125 C   28          16.75        **+8.30 %**   -1           0.46
fast_high_rc -40 C  3           27.35        -2.91 %       -1           0.77
==================  ==========  ===========  ============  ===========  ==========

The LSB at ss with low R and C at 125 C and 1.7 V misses the 8 % of
lsb_drift by 0.3 points. That crossing takes the lowest pair margin of the
table in section 1 (114 mV) and the lowest Gm times R (0.286 against 0.306
at tt), on top of the resistor's own rise at 125 C. It is not mended and
stands in signoff/pending as lsb_drift_crossing. signoff runs the rows only
at the main corners, where ss is paired with high R and C, so no row holds
the case. The same two crossings set the ends of the trim: the ff die with
high R and C trims to code 3 and the ss die with low R and C to code 28,
each with three codes to spare as a nominal die.
