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

The target has not been run on the present circuit. It was not run in the
session that built it, because the CPU time did not fit beside the design runs
and the CI run of that session. The item stays in signoff/pending.

Single runs made while designing, on earlier states of the circuit, are
recorded where they were made: the front end and the loop at ff, 125 C and
1.7 V with low R and C (doc/failures.rst 6.2), the CDAC gain at the same
crossing (158.99 codes per volt), and the start-up bench at ss with low R and
C at 125 C, which found a settling measure with nothing to find
(doc/failures.rst 5.6).
