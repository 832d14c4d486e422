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

    (1)  Q(T) = Q_0 + k_+ G_+ T_e - q_e E(T_e) + R(T_e)      T_e >= 0
         Q(T) = Q_0 + k_- G_- T_e - q_e E(T_e) + R(T_e)      T_e <  0
         G_+  = I(+Va) - I_s        G_- = I_s - I(-Va)
         Q_0  = I_i g + I_s (W(c) - g) + q_x
         E(T) = sign(T) (1 - exp(-|T| / 0.1 ns))

``k_+`` and ``k_-`` are the shares of the Gm current that reach the integrator's
virtual grounds, ``q_e`` a charge lost at the edges of an interval, and ``q_x`` the
charge injected by the release and the steps. ``G_+`` differs from ``G_-`` by the Gm
cell's +Va/-Va asymmetry, ``k_+`` from ``k_-`` by that of the loop, and with ``q_e``
they form the sign-dependent error left around zero. The 0.1 ns of E is the
rise of a level-shifter step, typed and not measured. R is the rest of the
simulated charge, zero at zero and piecewise linear through its values at
the simulated intervals, extended along its end segments, so a front end
that bends over the range bends the model's transfer too.

The RC window follows the nominal Cint of the trim code,
n(c) = 0.673 + 0.0202 c, and is simulated at codes a = 4 and b = 28::

    (2)  W(c) = W_a + (W_b - W_a) (n(c) - n(a)) / (n(b) - n(a))

The held differential output at the sample, a hold time ``t_h`` = 30 ns after
the point where the integrator deck reads it (25 ns after the window, the
last 20 ns of them on the CDAC), is::

    (3)  V_h = H(Q(T) / C_e(c)) (1 - lambda t_h) + V_x

``C_e`` is the effective Cint, which includes the finite gain of the OTA at
small swing. It is simulated at trim codes 4, 16 and 28 and taken piecewise
linear in n(c) between them, because it does not follow n(c) in proportion
(at fast_cold it is 1.8 % above proportion at code 4 and 1.9 % below at code
28). H maps the ideal output swing to the held one. It is piecewise linear
through the simulated intervals at code 16 and extended along its end
segments, and it carries the OTA's gain over the output swing. lambda is the
leakage per ns and ``V_x`` the integrator's own output offset. The hold time
``t_h`` is typed from the conversion's timing, not measured.

The top plates sample ``V_h`` with gain ``g_s`` and offset v_s. The offset section
shifts them by O(t) when it returns from m + t to m units (t is
``trim_offset``, and m is minus its lowest value in the production trim, 32
for -32 to +31), and data bit k lowers them by ``w_k`` when it is set. Starting from
the sampling word S = 1000 0000, the SAR keeps bit k, from 7 down to 0, when::

    (4)  u - sum_j w_j (b_j - S_j) > 0
         u    = g_s V_h + v_s + O(t) - V_th + n
         O(t) = sum_j w_o,j (o_j(m + t) - o_j(m))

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
   * - ``C_e``, ``k_+``, ``k_-``, ``q_e``, ``q_x``, R, H, lambda, ``V_x``
     - benches/model_integrator.sp: bias, level shifters, Gm cell, OTA, CMFB and trim bank at code 16 with intervals 0, ±0.6, ±1.2, ±1.8, ±2 and ±2.4 ns, and at codes 4 and 28 with +1.6 ns, each from its own operating point, the charge read by ammeters between the Gm cell and the virtual grounds. The CDAC is connected 5 ns after the window, as in a conversion. The +2.4 ns run is held 20 ns longer for lambda
   * - ``w_k``, ``w_o,j``, ``g_s``, ``v_s``
     - benches/model_cdac.sp: the CDAC with the comparator as load, one bit changed every 4 ns after sampling, then a 0.4 V sample, at the ``v_cm`` of the bias deck
   * - ``V_th``
     - benches/model_comparator.sp: a 6 mV ramp over 40 strobes at 50 MHz, at the same ``v_cm``
   * - CDAC draws, ``C_top``, ``C_ls``
     - the MIM values of cdac and level_shifter in the netlist, listed by ngspice without and with the kit's mismatch (five copies of the CDAC on the header's seed)
   * - ``sigma_q``, ``sigma_cmp``
     - typed from the noise budget of the architecture: Gm cell 0.25 LSB and OTA 0.15 LSB, comparator 0.2 LSB

The integrator deck is read as follows. ``k_+`` ``G_+``, ``k_-`` ``G_-`` and ``q_e`` are
a least-squares fit of equation (1) to the charge at ±0.6 and ±1.2 ns
against the zero interval. R takes what that line leaves at 0, ±0.6, ±1.2,
±1.8 and ±2.4 ns. ``C_e`` at code 16 is the charge over the held output
between -1.2 and +1.2 ns, ``V_x`` follows from the zero interval, and H runs
through the held outputs of the same nine intervals. ``C_e`` at codes 4 and 28
is the charge of the +1.6 ns run over the ideal swing that H gives back for
its held output. The runs at -2 and +2 ns are not used by the fit. The bench
prints the model's held output there against the deck's, in LSB, and the
agreement row compares the model with the transistors at the same two
intervals, so both compare a prediction.

Four parameters are typed rather than measured, and the table below names
the figures that rest on each.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Parameter
     - Value
     - Figures that depend on it
   * - rise of E (``EDGE_NS``)
     - 0.1 ns
     - INL and DNL near zero. Refitted at 0.05 and 0.2 ns on the tt figures of section 3, the INL reads 0.222 and 0.181 LSB against 0.201 LSB (nominal CDAC, model), and the codes at ±2 ns do not move
   * - hold time ``t_h`` (``HOLD_NS``)
     - 30 ns
     - the held output through lambda. At tt, 20 or 40 ns move the INL by under 0.001 LSB and the offset by under 0.0001 LSB (model)
   * - ``sigma_q``
     - 0.29 LSB rms
     - the noise of equation (5), the noise line of the bench and the precision column of section 4
   * - ``sigma_cmp``
     - 0.2 LSB rms
     - the same as ``sigma_q``

The bench trims the model die at 27 C and 1.8 V with alctac/trim.py, then
runs one whole-circuit transient with conversions at -2 and +2 ns at the
corner with that ``trim_cint`` and ``trim_offset``. model.agreement_lsb is the larger
of the two differences between the model codes and the transistor codes.
model.inl_lsb and model.dnl_lsb are the worst over the nominal CDAC and five
drawn ones, at the same trim.

3 Results
---------

The model bench was run once at each corner on commit dffd9a3, with
``signoff sim signoff/alctac.toml model --corner CORNER -j 1``, one corner
after the other in a copy of the project whose bench ran at most two
ngspice runs at once (the bench itself runs four). The drawn blocks are
simulated from their extracted layout and the others from their
schematics, in the block decks and in the whole-circuit conversions alike.
The table below gives the trim that the model die chose at 27 C and 1.8 V,
the codes at -2 and +2 ns of the model and of the transistors with that
trim at the corner, and the figures of the run.

=========  ====  ======  ============  ============  =====  =====  =========  =========  ======  ======
Corner     Trim  Offset  Model codes   Transistor    Agree  INL    DNL        LSB error  Offset  CPU
                         (-2, +2 ns)   codes                (LSB)  (LSB)      (%)        (LSB)   (s)
=========  ====  ======  ============  ============  =====  =====  =========  =========  ======  ======
tt         13    0       28, 226       29, 226       1      0.23   0.13       +0.98      -0.14   126
slow_hot   4     0       33, 222       33, 222       0      0.36   0.11       +5.96      -0.12   192
slow_cold  4     0       27, 227       26, 228       1      0.56   0.11       -0.11      -0.12   242
fast_cold  26    0       25, 230       25, 230       0      0.26   0.14       -2.32      -0.17   218
=========  ====  ======  ============  ============  =====  =====  =========  =========  ======  ======

Agree is model.agreement_lsb (model and transistors), INL and DNL are
model.inl_lsb and model.dnl_lsb, the worst over the nominal CDAC and five
drawn ones (model), LSB error is the trimmed LSB at the corner against 20 ps
(model), and Offset is the offset before trim at 27 C on the nominal die
(model). CPU is the ngspice time of the run: the block decks and the
conversion deck, whose two conversions take 63 to 106 CPU s. Every row of
the bench is met at every corner. Away from tt the gm, integrator and CDAC
decks run a second time at 27 C and 1.8 V for the die that the trim uses,
which takes the timing and comparator of the corner, because they move the
offset by well under 0.2 LSB.

In the CI run of commit b420420, with the six-bit offset section, the
window-gated captures and the v_cm follower's capacitor, the model bench read
INL 0.26, 0.36, 0.61 and 0.25 LSB, DNL 0.12, 0.11, 0.12 and 0.14 LSB and an
agreement of 0, 0, 1 and 0 LSB at tt, slow_hot, slow_cold and fast_cold, with
trim codes 12, 4, 4 and 26 (model and transistors).

The integrator deck now runs thirteen transients where it ran six. At tt
the block decks took 62.6 CPU s against 40.3 CPU s before the change, and
the whole bench 126 CPU s against 113 CPU s (the same command on commit
1f53689, on the same host). Away from tt the integrator deck runs twice,
so the bench grows by about twice as much.

The model's held output at the two intervals that the fit leaves out
differs from that of the integrator deck by 0.001 to 0.009 LSB at every
corner (model against schematic and extracted blocks). R reaches 0.07 to
0.48 fC over the corners, at most 0.15 LSB of charge, and H departs from a
straight line by at most 0.27 % (slow_cold). The front end is that straight
over ±2.4 ns. The INL moved by at most 0.05 LSB from the earlier fit on
0, +0.4 and ±2 ns, mostly because ``q_e`` now comes from ±0.6 and ±1.2 ns.
The trim codes agree with those of the CI convert and trim
benches on the transistors (12 and 13 at tt, 4 and 5 on the slow dies, 26
and 27 on the fast dies), and the predicted trimmed LSB error with their
lsb_drift (-0.77, +6.07, -1.48 and -2.76 % at tt, slow_hot, slow_cold and
fast_cold), except that the model reads 1.37 points higher at slow_cold.
The INL comes mostly from the edge charge ``q_e`` (-0.88 to -2.20 fC, largest
at slow_cold), which the model puts in as a step of 2 ``q_e`` at zero, spread
over the typed 0.1 ns. The Gm cell gives 0.8 % more current for +Va than
for -Va at tt and 1.35 to 1.57 % at the other corners into held outputs,
but in the loop ``k_+`` is lower than ``k_-`` by about as much.

Two front ends that bend were fed to the fit as block figures
(tests/test_model.py). One loses 4 LSB between 2 and 2.4 ns on each side,
and its transfer has an INL of 3.18 LSB. The model prints 2.62 LSB. The
other is an odd cubic of the held output, 3.6 % short at 2 ns, whose
transfer has 2.49 LSB. The model prints 2.32 LSB, and its codes at ±2 ns,
which the fit does not see, are within 1 LSB of the true ones. The fit
read only 0, +0.4 and ±2 ns before, and printed 0.00 and 0.68 LSB.

The planted fault cdac_bit_short (tests/cases/cdac_bit_short.patch, d5 one
unit short on both sides) was applied with ``git apply`` to a copy of the
project at commit dffd9a3 and run there with ``signoff sim
signoff/alctac.toml model --corner tt``. It read an INL of 5.55 LSB and a
DNL of 8.20 LSB (model), so the inl row failed. The agreement stayed at
0 LSB (model and transistors, codes 18 and 237 with trim codes 9 and -4),
because the model reads the CDAC from the same netlist. The fault was not
run at the other three corners here.

4 Monte Carlo
-------------

``make model-mc`` runs alctac/model_mc.py on the dies that the four model
bench runs of section 3 fitted (build/model/CORNER, the folders that ``make
model-corners`` writes). Each die gets an offset, a CDAC draw and the noise
of equation (5), and the same draw is used for its 27 C die, which the
production trim trims, and for its corner die, which converts. The run below
was made by ``make model-corners`` and ``make model-mc`` on commit db0a9ac,
which has the six-bit offset section, the mismatch decks two at a time.

The offset is drawn from the kit's mismatch through the whole front end. At
27 C and 1.8 V on the tt process, with the header of the tt run,
benches/model_offset.sp (both edges at once through the timing block, the
level shifters, Gm cell, OTA, CMFB, trim bank and bias, with the CDAC and
comparator as load), the CDAC deck and the comparator deck are run once
without mismatch and once for each of seeds 1 to 20 (63 runs, 454 CPU s).
Each deck draws its own mismatch, so a seed is not one die across the
decks, and only the spread of each figure against the run without mismatch
is used. The table below gives those spreads (model, from schematic and
extracted blocks).

======================================================  ==============  ===========
Source                                                  Sigma           Sigma (LSB)
======================================================  ==============  ===========
Held output at the zero interval (whole front end)      31.4 mV         5.06
Comparator threshold less the CDAC's sampling offset                    0.23
======================================================  ==============  ===========

The LSB of the held output is taken at trim code 16 before the trim. Each
model die draws the two as independent normal figures with these sigmas and
zero mean, and nothing is typed for any block. The CDAC units get the kit's
MIM mismatch (0.235 % for one 2 um unit). The seed of the die draws is
20261222, and 1000 dies were drawn at each corner. The table below gives the
results (model), with the offset range of the production trim, -32 to +31.

=========  ==============  ===============  ========  =======  ===============  ============
Corner     Offset before   trim_offset      Rejected  Clipped  Trimmed LSB      Precision at
           trim, sigma     sigma, range     by trim   at       error (%)        2 ns, worst
           (LSB)                                      2.4 ns                    (LSB rms)
=========  ==============  ===============  ========  =======  ===============  ============
tt         5.29            5.30, -15 to 16  0         0        -1.15 to +1.15   0.425
slow_hot   5.16            5.17, -15 to 16  0         0        +5.98 to +6.18   0.500
slow_cold  5.16            5.17, -15 to 16  0         0        -0.07 to +0.12   0.489
fast_cold  5.43            5.44, -16 to 17  0         0        -3.76 to -2.17   0.361
=========  ==============  ===============  ========  =======  ===============  ============

The offset is given in codes at trim code 16 before the trim, so it scales
with the pre-trim LSB of each process. Every die trims and none clips at
-2.4 or +2.4 ns, a yield of 100 % at every corner (model). Twenty seeds
give the sigma within about 16 % (one standard error). The same deck on
commit 9051a3d, before the offset section grew and before the v_cm follower
gained its capacitor, gave 7.39 LSB over seeds 1 to 20. The added
capacitor changes the order of the mismatch draws, so the seeds there and
here are different dies, and the two sigmas differ by about what two sets
of twenty draws can. The trim offsets of the ten samples of the whole
circuit on transistors in Mismatch, section 1 (at ss), give 6.9 LSB, and
the whole circuit at tt over forty seeds 5.48 LSB (Mismatch, section 2).
On the 5-bit range of -16 to +15 the run of 9051a3d rejected 2.4 % of the
dies at tt and on the slow process and 4.2 % on the fast process.

The zero-interval run of the integrator deck, whose steps come from kit
buffers at the same instant, gave a held-output sigma of 24.2 mV (3.90 LSB)
over seeds 1 to 20 on commit 18009d0, about half of what the deck with the
timing block gave on the same commit. Mismatch switched on in one block at
a time through the whole macro (Mismatch, section 2) puts about 95 % of the
offset variance in the Gm cell and 1.13 LSB in the timing block, so the
difference lies in how the two decks drive the front end rather than in the
timing block's own mismatch. Which part of the drive it is has not been
isolated.

The precision excludes quantization. It rests on the typed noise of the Gm
cell, the OTA and the comparator (section 2), with the kT/C of the
level-shifter presets and of the CDAC computed from the netlist's
capacitors, and it meets the 0.6 LSB of the specification at every corner
(model). The trimmed LSB error at slow_hot misses the 4 % of the stretch row
on every die, as the transistor runs of Mismatch, section 1, do.
