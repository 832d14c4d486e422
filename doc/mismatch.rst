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

The target has not been run on the present circuit. It was not run in the
session that built it, because the CPU time did not fit beside the design
runs and the CI run of that session.

The mismatch that CI does run is the trim bench, five samples at tt,
slow_hot, slow_cold and fast_cold, with the zero-interval code at the corner
after each sample's trim (rows zero_code_mismatch and zero_code_corners), and
the idle bench, three samples at every corner. Their figures are in the
README.
