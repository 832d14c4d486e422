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
