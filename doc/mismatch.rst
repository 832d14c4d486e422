.. ------------------------------------------------------------------------------
.. mismatch.rst  Mismatch: convert bench and offset by block
.. ------------------------------------------------------------------------------

Mismatch
========

`make mismatch` runs the convert bench over ten fixed-seed mismatch samples at
slow_hot and at slow_cold. Each sample is trimmed at 27 C and 1.8 V and keeps
its trim and offset word at the corner, and the four convert rows are held to
their limits on every sample. The target is too long for CI: twenty
conversions a sample at about 35 CPU s each come to about 4 CPU hours for the
twenty samples.

1 Results
---------

The target was run on commit 12c70b6 (the output short of doc/failures.rst
6.6 and the CDAC drivers of 4.9), as the two `signoff sim` commands that it
issues with five cores each, with the drawn blocks extracted. Sample k has
the same seed at both corners, so each line of the table below follows one
die, trimmed at 27 C and 1.8 V on the ss process with high R and C. The
nominal die without mismatch is given first. The trim code, the offset trim
and the offset word are those of the trim at 27 C.

=======  ====  ======  ====  ==========  =======  =====  ==========  =======  =====
Sample   Trim  Offset  Word  slow_hot                    slow_cold
                             LSB drift   Zero     Fit    LSB drift   Zero     Fit
=======  ====  ======  ====  ==========  =======  =====  ==========  =======  =====
nominal  4     +1      0     +6.07 %     0        0.49   -1.48 %     0        0.77
1        4     -12     0     +5.45 %     0        0.77   -2.07 %     +1       0.73
2        5     -6      0     +6.32 %     0        0.68   -0.55 %     +1       0.44
3        4     -3      0     +5.45 %     0        0.77   -1.80 %     +1       0.68
4        4     +5      0     +5.88 %     0        0.67   -1.10 %     0        0.67
5        4     +9      0     +6.32 %     0        0.68   -1.21 %     -2       1.02
6        3     -4      0     +5.32 %     0        0.85   -1.59 %     0        0.96
7        3     +2      0     +5.45 %     -1       0.77   -1.80 %     0        0.89
8        4     +3      0     +7.40 %     0        0.62   -0.22 %     0        0.71
9        3     +10     0     +4.90 %     -1       0.69   -2.39 %     -2       0.82
10       3     -1      0     +5.88 %     -1       0.67   -1.96 %     -1       0.78
=======  ====  ======  ====  ==========  =======  =====  ==========  =======  =====

Every sample meets lsb_drift (within 8 %), zero_code (within 2 LSB) and
transfer_fit (at most 3 LSB) at both corners. The LSB drift at slow_hot
spreads from +4.90 to +7.40 %, so the 4 % of the stretch row is missed on
every sample and the 8 % row keeps 0.6 points on the worst. The zero code
stays within 2 LSB, with -2 LSB at slow_cold on the two samples whose
offset before trim is most negative. The slow dies trim to codes 3 to 5,
three codes or more from the end of the bank. transfer_line is judged at
tt alone, and at these corners its figure carries the LSB drift (6 to
9 LSB at slow_hot, 1 to 4 LSB at slow_cold).

One conversion took 40 to 45 CPU s in these runs, with up to eleven
simulations sharing eight cores.

2 Offset by block
-----------------

The offset before trim was traced to its blocks at tt, 1.8 V and 27 C, with
the kit's mismatch in one block at a time. The header of the abnormal bench
at tt was taken with MC_MM_SWITCH at 0 and the seed option set, and the
block's .subckt line in the netlist got the parameter MC_MM_SWITCH=1, which
the kit's device models see only inside that block. Each die converted a
zero interval in the whole macro at trim_cint 12 and trim_offset 0, with the
drawn blocks extracted, the others from their schematics and sar_ctrl in
d_cosim. A block of the front end is read from the held integrator output 30
ns after the first edge, less that of the die without mismatch (-0.15 LSB,
code 127), at 160.86 codes per volt (the codes and held outputs of that die
at plus and minus 1.6 ns). The comparator, the CDAC and the whole circuit
are also read from the code, less 128. The runs are scratch scripts outside
the project on the circuits of commit 31a6054, with the timing block before
its capture gate, which leaves the captures and the window unchanged.

The offsets are listed below, in LSB of 20 ps.

==============  =====  ======  =====  =================================
Mismatch in     Seeds  Sigma   Mean   Offset of each seed
==============  =====  ======  =====  =================================
gm_cell         1-8    5.96    +0.80  +11.2 +6.3 +0.8 -3.2 -7.6 +3.1 -0.8 -3.3
timing          1-8    1.13    +0.07  -0.7 -0.6 +1.4 -1.9 +0.5 +0.8 -0.2 +1.3
ota             1-8    0.80    -0.27  +0.4 -0.9 -0.1 +0.3 -0.1 -0.6 -1.8 +0.6
level_shifter   1-8    0.19    +0.06  within 0.4
cmfb            1-8    0.00    0.00   within 0.005
trim_bank       1-8    0.00    0.00   within 0.01
bias            1-8    0.01    0.00   within 0.01
comparator      1-8    0.46    -0.75  codes 127 or 128, held output unchanged
cdac            1-8    0.00    -1.00  code 127 on every seed
whole circuit   1-8    5.88    +0.65  +10.9 +5.0 +2.3 -4.3 -7.4 +3.4 -3.0 -1.7
whole circuit   9-40   5.45    -0.54  held output only, -11.8 to +8.8
==============  =====  ======  =====  =================================

The Gm cell carries about 95 % of the variance, and the timing block's step
delays and the OTA most of the rest. The offsets of the front-end blocks add
up to the whole circuit's held offset within 0.45 LSB on every seed, so a
seed draws the same devices in a block's own run and in the whole-circuit
run. A netlist with other devices shifts the draws, so these seeds are not
the dies of signoff's samples, whose netlist holds the capture gate. The
comparator and CDAC figures are codes, so their sigma carries the
quantization. The whole circuit's codes (+10 +4 +2 -5 -8 +3 -4 -3, sigma
5.89 LSB) follow its held output.

3 Offset trim range
-------------------

The Gm cell is a drawn block. Halving its sigma by sizing would take about
four times the area of its matched devices and a new common-centroid layout,
so the offset section was widened instead: a sixth bit of four top-plate
units (32 LSB) taken from the CDAC's attenuation, so trim_offset covers -32
to +31 LSB. A die is rejected when its offset before trim is above +32.5 or
below -31.5 LSB, taken below as 31.5 LSB on both sides.

The reject rate below assumes a normal offset with zero mean, and takes
twice the normal tail beyond 31.5 LSB.

==========================  ====  =========  ==============  ==============================
Basis                       Dies  Sigma LSB  31.5 LSB is     Rejected
==========================  ====  =========  ==============  ==============================
mismatch record, ss, 27 C   10    6.86       4.6 sigma       4.5 ppm (0.0003 ppm to 0.53 %)
whole circuit, tt, 27 C     40    5.48       5.7 sigma       0.009 ppm (0.00001 to 3 ppm)
==========================  ====  =========  ==============  ==============================

The mismatch record is the offset trim of the ten dies in section 1 (trimmed
on the ss process), the largest spread measured, so it is the basis of the
rate. Its 90 % confidence interval for the sigma, from the chi-square law
with nine degrees of freedom, is 5.0 to 11.3 LSB, which gives the interval
of the rate in the table. The whole circuit at tt over seeds 1 to 40 (the
held output of section 2) has a sigma of 5.48 LSB, 4.63 to 6.75 LSB at 90 %
confidence, and a mean of -0.31 LSB, and its offsets are consistent with a
normal law (Shapiro-Wilk p = 0.83). With the former 5-bit range of -16 to
+15 LSB the two bases give 2.4 % (0.2 to 17 %) and 0.47 % (0.08 to 2.2 %).
The two bases were drawn on different netlists and process corners and are
not pooled. The rate is an estimate from the normal law, and no die of the
runs above came near the limit (the largest offset was 12 LSB). The trim
bench at tt over five samples (``signoff sim signoff/alctac.toml trim
--corner tt --samples 5`` on commit 31a6054) set trim_offset to -2, +5, +1,
-2 and +4, trim_cint to 12 to 14, and met trim_lsb (-1.23 to +0.63 %) and
zero_code_mismatch (0 on every sample).
