.. ------------------------------------------------------------------------------
.. mismatch.rst  Convert bench over mismatch at the slow corners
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
