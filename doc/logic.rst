.. ------------------------------------------------------------------------------
.. logic.rst  Conversion control logic, its benches and its flow
.. ------------------------------------------------------------------------------

Conversion control logic
========================

sar_ctrl (rtl/sar_ctrl.sv) sequences one conversion per window of the front
end. It synchronises win_done and both captures with two flops each, acts on
a rising edge of the synchronised win_done while the front end is armed,
transfers the held integrator output to the CDAC, resets and re-arms the
front end, runs eight bit cycles with the comparator, and reports the code
with valid, or lost when only one edge was captured. The capture flops of the
timing block take D from an OR of their own output and the open window, so an
edge that comes after the window end is never captured, and a window that
ended with one edge reads lost whenever its second edge arrives. A window that ends while
a conversion is still running is held in the pending flag, and its transfer
follows that conversion. In ngspice the module runs through d_cosim, wrapped
by rtl/sar_ctrl_cosim.sv.

1 Ports
-------

The ports of sar_ctrl are listed below. Every input but clk and rst_n comes
from the analog blocks, and every output but code, valid and lost drives an
analog switch through a kit buffer.

=================  =========  ====================================================
Port               Direction  Function
=================  =========  ====================================================
clk                input      50 MHz SAR clock, asynchronous to the edges
rst_n              input      asynchronous reset, active low
win_done           input      high from the end of a window until the captures clear
cap_hs, cap_ls     input      capture flops of the timing block, gated by the window
comp               input      comparator decision, strobed on the falling clk edge
trim_offset[5:0]   input      offset trim, two's complement, static
arm                output     low resets the captures, integrator and level shifters
transfer           output     closes the CDAC transfer switches for one cycle
dac[7:0]           output     CDAC bottom-plate word, 1000 0000 while sampling
offset[5:0]        output     offset section, 32 + trim_offset while sampling, else 32
strobe_en          output     enables the comparator strobe for the eight bit cycles
code[7:0]          output     result, 128 after reset
valid, lost        output     one-cycle flags after each conversion
=================  =========  ====================================================

2 Sequence
----------

The sequence of one conversion is given below in clk rising edges. Edge n is
the n-th rising edge after win_done rises. The worst times assume a window
that ends 8 ns after the first edge (slow_hot) and win_done rising just after
a clk edge.

====  ==============================================================  ===========
Edge  Event                                                           Worst time
====  ==============================================================  ===========
1     first synchroniser flop takes win_done                          28 ns
2     second flop, the synchronised win_done rises                    48 ns
3     transfer rises                                                  68 ns
4     sample: transfer falls, arm falls, offset returns to 32,        88 ns
      strobe_en rises
5-12  bit 7 to bit 0 take the comparator decision of the falling      108-248 ns
      edge before
12    code is loaded, valid or lost is high for one cycle,            248 ns
      strobe_en falls
7     arm rises at the earliest, once win_done has been seen low      148 ns
====  ==============================================================  ===========

The edge detector registers the synchronised win_done, so the transfer starts
one cycle later than in section 4 of the architecture, and valid comes up to
248 ns after the first edge rather than 228 ns. The front end is armed again
from 148 ns, so the next pair at 247.6 ns is captured, and back-to-back pairs
at 4 MS/s each give valid (case burst_250ns below). A conversion takes ten
cycles from transfer to valid, so the sustained rate is 5 MS/s.

The pending flag is set only during the bit cycles. arm is high again from
edge 7, so a pair that comes about 130 to 200 ns after the last one ends its
window before the conversion is over. In the transfer cycle the flag cannot be set,
because the edge detector has just seen the synchronised win_done high and
win_done stays high until arm falls. That branch was removed from the RTL.

3 Self-checking testbench
-------------------------

tb/sar_ctrl_tb.sv runs sar_ctrl in Icarus (iverilog -g2012) against three
models of its surroundings:

* a front end whose captures are held clear while arm is low, whose first
  capture opens a window of 7 ns (5 to 9 ns in one case), and whose win_done
  falls 3 ns (0.5 to 30 ns in one case) after the captures clear. A capture
  flop clocked after the window end takes nothing, as in the timing block.
  The integrator holds 128 plus the interval in LSB of 20 ps, or full scale
  for a lone edge.
* a CDAC and comparator. The top plates follow the integrator while transfer
  is high, and each strobe compares the held value with the CDAC word, with
  the offset section and the sampling word taken into account. The expected
  code of a held value v at trim t is v + t, clipped to 0 and 255.
* a cycle model of the sequence (tb/sar_reference.sv), written from the
  sequence above, whose arm, transfer, strobe_en, code, valid and lost are
  compared with the RTL at every falling clk edge. It does not read the
  captures through flops as the RTL does. It takes the time at which each
  capture flop is clocked and the time at which win_done rises, and a
  window has both edges when both flops were clocked before its end.

The bench also checks that dac is 1000 0000 and offset is 32 + trim_offset
while transfer is high, that offset is 32 during the bit cycles, and that no
output is unknown. Every window that ends out of reset must give exactly one
valid (both flops clocked by its end) or one lost, in the order of the
windows, and rst_n drops the windows still waiting. Each case checks its
counts of valid and lost against that tally and, where they are known, the
codes. The seed is fixed (20261). Every
mismatching check counts as one failure, and the first 40 are printed in full.

The cases are listed below.

======================  =====  ==================================================
Case                    Count  Stimulus
======================  =====  ==================================================
normal_codes            256    every held value 0 to 255 at zero trim
normal_trimmed          64     random held values and trims, clipped at both ends
lone_hs, lone_ls        16     one edge alone: lost, not valid, code unchanged
simultaneous            16     both edges at once: valid, code 128 + trim
window_phase            160    win_done in 250 ps steps over one clk period,
                               a pair and a lone hs edge at each of 80 phases
window_length           32     window 5 to 9 ns, win_done falling 0.5 to 30 ns
                               after the captures clear
late_second_edge        102    a lone edge, then the other one 7.5 to 70 ns
                               later in 1.25 ns steps, after the window ended:
                               lost every time
edge_in_conversion      72     a pair, then an hs, ls or double edge at every
                               10 ns from 10 to 240 ns
reset_in_conversion     16     rst_n asserted in each cycle of a conversion for
                               1 to 3 cycles, then a normal conversion
fast_pairs              21     two pairs 40 to 240 ns apart in 10 ns steps
burst_250ns to 100ns    20     two bursts of ten pairs at 4, 5, 6.7 and 10 MS/s
======================  =====  ==================================================

Every case with a fixed outcome checks its counts against fixed numbers: 256
and 64 valid for the normal cases, 16 lost for each lone case, 16 valid for
simultaneous edges, 80 valid and 80 lost over the phases, 102 lost and no
valid for the late second edges, and 20 valid with no lost for the bursts at
4 MS/s. The other cases check theirs against the tally of windows. Pairs that
arrive while the front end is not armed are ignored, so the faster bursts
give fewer conversions than pairs. The bench
fails unless at least one window was queued behind a running conversion.

4 Reset test
------------

tb/sar_ctrl_reset_tb.sv drives sar_ctrl_cosim, so all 27 output bits (the
outputs to the analog switches included) are seen as d_cosim sees them. Every
input, clk and rst_n too, starts unknown. rst_n is then asserted with the
other inputs unknown, clocked, held with clk unknown, and clocked with random
inputs. It is released and the bench runs 64 cycles of random inputs. An
output bit that is X or Z at any of the 78 checks is counted once, and the
test fails on any.

5 Implementation flow
---------------------

python3 -m alctac.flow runs the OpenROAD-flow-scripts makefile of the tools
($FLOW_HOME) on sar_ctrl for the platform sky130hd up to its final report,
with flow/config.mk and its work folders under the bench's run folder. OpenSTA
then times the routed netlist with the flow's OpenRCX parasitics at each
Liberty corner alone (flow/sta.tcl), with the SDC flow/sar_ctrl.sdc and a 5 %
derate (0.95 early, 1.05 late, on cells and nets). The worst of both corners
is reported. The flow's own lvs target fails as installed, so the script
stops before it. LVS and DRC of this layout are not run.

The flow settings are listed below.

======================  ===================================================
Setting                 Value
======================  ===================================================
CORNERS                 slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V)
HOLD_SLACK_MARGIN       0.1 ns
SETUP_SLACK_MARGIN      0.1 ns
SYNTH_ARGS              -noabc
SYNTH_HDL_FRONTEND      slang
CORE_UTILIZATION        40 %
PLACE_DENSITY           0.60
OR_SEED                 1
NUM_CORES               3
======================  ===================================================

The Liberty files lie under the PDK's sky130_fd_sc_hd/lib. No slow file of
the PDK reaches 125 C, and the slow one taken runs 0.1 V below the lowest
supply of the specification instead.

The constraints are listed below. All delays are in ns against the 20 ns clk.

==========================  ==================================================
Ports                       Constraint
==========================  ==================================================
clk                         period 20, uncertainty 0.25 for setup and hold
all inputs                  driven by a kit buf_1
all outputs                 10 fF load
comp                        0.5 to 4.0 after the falling edge (strobe)
rst_n, trim_offset          0 to 4.0 after the rising edge
win_done, cap_hs, cap_ls    at most 3.0 to the first synchroniser flop, no
                            hold check (false path)
dac, offset                 5.0 before the falling edge, for CDAC settling
arm, transfer, strobe_en,   4.0 before the rising edge
code, valid, lost
==========================  ==================================================

6 Results
---------

The figures below are from ``signoff sim signoff/alctac.toml logic --corner
tt`` and ``signoff sim signoff/alctac.toml flow --corner tt`` on commit
31a6054 (six offset bits). The logic figures come from RTL simulation in Icarus 13. The flow
figures come from the routed netlist with OpenRCX parasitics, not from a
transistor simulation.

======================  ==========  ===========  ====================
Row                     Limit       Figure       Run
======================  ==========  ===========  ====================
logic_bench             at most 0   0            logic, 0.2 s
logic_reset             at most 0   0            logic, 0.01 s
flow_setup              at least 0  2.271 ns     flow, slow corner
flow_hold               at least 0  0.080 ns     flow, fast corner
flow_route              at most 0   0            flow
======================  ==========  ===========  ====================

At the other corner the setup slack is 2.832 ns (fast) and the hold slack
0.790 ns (slow). The routed block holds 44 flip-flops and a design area of
2751 um2. The logic bench took 0.2 s of wall time, and the flow bench 78 s
of wall time. The critical paths were not read again after the sixth offset
bit.

The branch of the pending flag in the transfer cycle was removed on commit
5c52361. ``signoff sim signoff/alctac.toml abnormal --corner tt`` and ``...
power --corner tt`` were run again on that RTL, through d_cosim with the
transistor netlists (the drawn blocks extracted). The abnormal bench read two
valid, two lost, no order error and -1 LSB for simultaneous edges, and the
power bench 4.05 mW with ten valid and no lost at 4 MS/s, all within their
rows.

The capture gate was run on transistors with ``signoff sim
signoff/alctac.toml abnormal --corner tt`` on commit 31a6054, through d_cosim
with the drawn blocks extracted. It read two valid, two lost, no order error
and -1 LSB for simultaneous edges, and the two pairs whose second edge comes
3 ns after the window end (hs first, then ls first) each gave lost, which
meets the rows abnormal_late_lost and abnormal_late_valid. The same two
pairs with the timing block as it was before the gate gave one lost and one
valid with code 0, in a scratch run with the same netlists.

7 Planted fault
---------------

tests/cases/sar_ctrl_valid_slip.patch takes the OR of the two synchronised
captures where their AND is needed, so a lone edge gives valid with a
full-scale code. The [[fault]] entry sar_ctrl_valid_slip must make
logic_bench fail. On a patched copy of the repository the bench read 3440
failures, in the lone, phase, window, late-edge and in-conversion cases,
on commit 7dab2e8. On commit 31a6054 it read 8010 failures, in the same
cases and the simultaneous one.
