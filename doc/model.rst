.. ------------------------------------------------------------------------------
.. model.rst  Error and noise model of the conversion
.. ------------------------------------------------------------------------------

Error model
===========

The error model turns an interval T = ``t_ls`` - ``t_hs`` into a code through the
charge that the Gm cell delivers into the integrator, the held output, and
the SAR search on the CDAC. It is alctac/model.py (numpy), and every one of
its parameters comes from block simulations that the model bench makes at
the corner under test. The bench then trims the model die with the
production procedure, predicts INL and DNL over -2.4 to +2.4 ns, and compares
the model with two whole-circuit conversions at the same corner and trim.

1 Equations
-----------

The gates only take four states during a conversion: both preset (``v_init``),
one side stepped by Va (common mode ``v_init`` + Va/2), and both stepped
(``v_init`` + Va). The Gm cell's differential current in these states is ``I_i``,
I(+Va), I(-Va) and I_s. The window opens at the release, the first step
follows a gap g later, and the window ends W(c) after the release, c being
the trim code. With the step skew s (ls delay less hs delay) and
T_e = T + s, the charge into the virtual grounds is::

    (1)  Q(T) = Q_0 + k_+ G_+ T_e - q_e E(T_e)      T_e >= 0
         Q(T) = Q_0 + k_- G_- T_e - q_e E(T_e)      T_e <  0
         G_+  = I(+Va) - I_s        G_- = I_s - I(-Va)
         Q_0  = I_i g + I_s (W(c) - g) + q_x
         E(T) = sign(T) (1 - exp(-|T| / 0.1 ns))

``k_+`` and ``k_-`` are the shares of the Gm current that reach the integrator's
virtual grounds, ``q_e`` a charge lost at the edges of an interval, and ``q_x`` the
charge injected by the release and the steps. ``G_+`` differs from ``G_-`` by the Gm
cell's +Va/-Va asymmetry, ``k_+`` from ``k_-`` by that of the loop, and with ``q_e``
they form the sign-dependent error left around zero.

The RC window follows the nominal Cint of the trim code,
n(c) = 0.673 + 0.0202 c, and is simulated at codes a = 4 and b = 28::

    (2)  W(c) = W_a + (W_b - W_a) (n(c) - n(a)) / (n(b) - n(a))

The held differential output at the sample, a hold time ``t_h`` = 30 ns after
the point where the integrator deck reads it (25 ns after the window, the
last 20 ns of them on the CDAC), is::

    (3)  V_h = Q(T) / C_e(c) (1 - lambda t_h) + V_x

``C_e`` is the effective Cint, which includes the finite gain of the OTA. It is
simulated at trim codes 4, 16 and 28 and taken piecewise linear in n(c)
between them, because it does not follow n(c) in proportion (at fast_cold it
is 1.8 % above proportion at code 4 and 1.9 % below at code 28). lambda is
the leakage per ns and ``V_x`` the integrator's own output offset.

The top plates sample ``V_h`` with gain ``g_s`` and offset v_s. The offset section
shifts them by O(t) when it returns from 16 + t to 16 units (t is
``trim_offset``), and data bit k lowers them by ``w_k`` when it is set. Starting from
the sampling word S = 1000 0000, the SAR keeps bit k, from 7 down to 0, when::

    (4)  u - sum_j w_j (b_j - S_j) > 0
         u    = g_s V_h + v_s + O(t) - V_th + n
         O(t) = sum_j w_o,j (o_j(16 + t) - o_j(16))

``V_th`` is the comparator threshold and n the noise. The code clips at 0 and 255
and grows when ``ls_edge`` comes later. Noise is referred to u and adds in
power::

    (5)  sigma_u^2 = sigma_cmp^2 + 2 k T_K / C_top
                     + (g_s / C_e)^2 (sigma_q^2 + (G W_s sigma_ls / Va)^2)

``sigma_ls`` is the kT/C of the level-shifter presets, which acts as an input
offset over the window ``W_s`` = W(c) - g, ``C_top`` the top-plate capacitance per
side, ``sigma_q`` the charge noise of the Gm cell and OTA, and ``sigma_cmp`` the
comparator noise.

INL and DNL are taken from the code transition levels ``T_k`` (the smallest T
whose code is k or more) over -2.4 to +2.4 ns in steps of 0.2 ps. A
least-squares line ``T_k`` = a + b k through every transition in range sets the
LSB b. ``INL_k`` is (``T_k`` - a - b k) / b, and ``DNL_k`` is (``T_(k+1)`` - ``T_k``) / b - 1.

2 Parameters
------------

Every parameter is read from a short deck that the bench runs at the corner,
through the header and netlist that signoff supplies, so the drawn blocks
(``gm_cell``, ota, cmfb, ``trim_bank``) are simulated from their extraction. When the
corner is not at 27 C and 1.8 V, the Gm, integrator and CDAC decks run again
there on the corner's process for the model die that the trim uses. The sources are as
follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Source
   * - ``I_i``, I(+Va), I(-Va), ``I_s``, Va
     - benches/model_gm.sp: bias, both level shifters and the Gm cell, its outputs held at ``v_vg`` as the OTA holds them, stepped hs first, then ls first
   * - g, s, ``W_a``, ``W_b``
     - benches/model_timing.sp: the timing block driven through 50 ohm, at trim codes 4 and 28
   * - ``C_e``, ``k_+``, ``k_-``, ``q_e``, ``q_x``, lambda, ``V_x``
     - benches/model_integrator.sp: bias, level shifters, Gm cell, OTA, CMFB and trim bank at code 16 with intervals 0, -2, +0.4 and +2 ns, and at codes 4 and 28 with +2 ns, each from its own operating point, the charge read by ammeters between the Gm cell and the virtual grounds. The CDAC is connected 5 ns after the window, as in a conversion
   * - ``w_k``, ``w_o,j``, ``g_s``, ``v_s``
     - benches/model_cdac.sp: the CDAC with the comparator as load, one bit changed every 4 ns after sampling, then a 0.4 V sample, at the ``v_cm`` of the bias deck
   * - ``V_th``
     - benches/model_comparator.sp: a 6 mV ramp over 40 strobes at 50 MHz, at the same ``v_cm``
   * - CDAC draws, ``C_top``, ``C_ls``
     - the MIM values of cdac and level_shifter in the netlist, listed by ngspice without and with the kit's mismatch (five copies of the CDAC on the header's seed)
   * - ``sigma_q``, ``sigma_cmp``
     - the noise budget of the architecture: Gm cell 0.25 LSB and OTA 0.15 LSB, comparator 0.2 LSB

The bench trims the model die at 27 C and 1.8 V with alctac/trim.py, then
runs one whole-circuit transient with conversions at -2 and +2 ns at the
corner with that ``trim_cint`` and ``trim_offset``. model.agreement_lsb is the larger
of the two differences between the model codes and the transistor codes.
model.inl_lsb and model.dnl_lsb are the worst over the nominal CDAC and five
drawn ones, at the same trim.

3 Results
---------

The model bench was run once at each corner on commit 3aacc82 (later
commits change no code that the bench runs), with ``signoff sim
signoff/alctac.toml model --corner CORNER --out build/runs/model4_CORNER``,
one corner after the other on four cores. The drawn blocks are simulated
from their extracted layout and the others from their schematics, in the
block decks and in the whole-circuit conversions alike. The table below
gives the trim that the model die chose at 27 C and 1.8 V, the codes at -2
and +2 ns of the model and of the transistors with that trim at the corner,
and the figures of the run.

=========  ====  ======  ============  ============  =====  =====  =========  =========  ======  ======
Corner     Trim  Offset  Model codes   Transistor    Agree  INL    DNL        LSB error  Offset  CPU
                         (-2, +2 ns)   codes                (LSB)  (LSB)      (%)        (LSB)   (s)
=========  ====  ======  ============  ============  =====  =====  =========  =========  ======  ======
tt         13    0       28, 226       29, 226       1      0.28   0.12       +0.96      -0.14   238
slow_hot   4     0       33, 222       33, 222       0      0.32   0.10       +5.95      -0.12   311
slow_cold  4     0       27, 227       26, 228       1      0.51   0.11       -0.13      -0.12   334
fast_cold  26    0       25, 230       25, 230       0      0.29   0.13       -2.32      -0.17   296
=========  ====  ======  ============  ============  =====  =====  =========  =========  ======  ======

Agree is model.agreement_lsb (model and transistors), INL and DNL are
model.inl_lsb and model.dnl_lsb, the worst over the nominal CDAC and five
drawn ones (model), LSB error is the trimmed LSB at the corner against 20 ps
(model), and Offset is the offset before trim at 27 C on the nominal die
(model). CPU is the ngspice time of the run: the block decks and the
conversion deck, whose two conversions take 146 to 161 CPU s. Every row of
the bench is met at every corner, and every run stays within the 6 CPU
minutes aimed for. Away from tt the gm, integrator and CDAC decks run a
second time at 27 C and 1.8 V for the die that the trim uses, which takes
the timing and comparator of the corner, because they move the offset by
well under 0.2 LSB.

The trim codes agree with those of the CI convert and trim benches on the
transistors (12 and 13 at tt, 4 and 5 on the slow dies, 26 and 27 on the
fast dies), and the predicted trimmed LSB error with their lsb_drift
(-0.77, +6.07, -1.48 and -2.76 % at tt, slow_hot, slow_cold and
fast_cold), except that the model reads 1.35 points higher at slow_cold. The INL comes
mostly from the edge charge ``q_e`` (-1.1 to -2.2 fC, largest at
slow_cold): the charge of a +0.4 ns interval in the integrator deck is that
much larger than the share of the +2 ns one, and the model puts it in as a
step of 2 ``q_e`` at zero, spread over 0.1 ns. The slopes on either side of
zero nearly agree. The Gm cell gives 0.8 % more current for +Va than for -Va
at tt and 1.35 to 1.57 % at the other corners into held outputs, but in the
loop ``k_+`` is lower than ``k_-`` by about as much, so ``k_+ G_+`` and
``k_- G_-`` agree within 0.02 %.

The planted fault cdac_bit_short (tests/cases/cdac_bit_short.patch, d5 one
unit short on both sides) was applied to a copy of the project under
build/runs/fault_copy, made from commit db75cf5, and run there with
``signoff sim signoff/alctac.toml model --corner tt``. It read an INL of
5.57 LSB and a DNL of 8.21 LSB (model), so the inl row failed. The agreement
stayed at 0 LSB (model and transistors, codes 18 and 237 with trim codes 9
and -4), because the model reads the CDAC from the same netlist.

4 Monte Carlo
-------------

``make model-mc`` runs alctac/model_mc.py on the dies that the four model
bench runs of section 3 fitted (build/model/CORNER links to
build/runs/model4_CORNER, the folders that ``make model-corners`` writes).
It was run once, in 105 s on four cores. Each die gets an offset, a CDAC draw
and the noise of equation (5), and the same draw is used for its 27 C die,
which the production trim trims, and for its corner die, which converts.

The offset is drawn from the spread of the blocks that can be simulated
cheaply with the kit's mismatch: benches/model_gm.sp and
benches/model_comparator.sp at 27 C and 1.8 V on the tt process, seeds 1 to
20 (369 CPU s). The Gm cell's static current over the window gave a mean of
+0.79 LSB and a sigma of 2.90 LSB (-3.45 to +5.75 LSB), and the comparator
threshold a sigma of 0.23 LSB. The OTA, CMFB, bias and level shifters are
not drawn, and 0.5 LSB sigma from the budget of the architecture stands in
for them. Note that this understates the offset: the trim offsets of
doc/mismatch.rst, over ten samples of the whole circuit on transistors, span
-12 to +10 LSB. The CDAC units get the kit's MIM mismatch (0.235 % for one
2 um unit). The seed of the die draws is 20261222, and 1000 dies were drawn
at each corner. The table below gives the results (model).

=========  ==============  ========  =======  ===============  ============
Corner     Offset before   Rejected  Clipped  Trimmed LSB      Precision at
           trim, sigma     by trim   at       error (%)        2 ns, worst
           (LSB)                     2.4 ns                    (LSB rms)
=========  ==============  ========  =======  ===============  ============
tt         2.81            0         0        -1.21 to +1.09   0.423
slow_hot   2.26            0         0        +5.94 to +6.14   0.498
slow_cold  2.26            0         0        -0.08 to +0.11   0.488
fast_cold  3.57            0         0        -3.75 to -2.17   0.360
=========  ==============  ========  =======  ===============  ============

The offset is given in codes at trim code 16 before the trim, so it scales
with the pre-trim LSB of each process. Every die of every corner trims
within the 5-bit offset range and converts -2.4 and +2.4 ns without
clipping, a clipping yield of 100 % over 1000 dies. The precision excludes
quantization. It rests on the noise budget of the architecture for the Gm
cell, the OTA and the comparator, with the kT/C of the level-shifter
presets and of the CDAC computed from the netlist's capacitors, and it
meets the 0.6 LSB of the specification at every corner. The trimmed LSB
error at slow_hot misses the 4 % of the stretch row on every die, as the
transistor runs of doc/mismatch.rst do.
