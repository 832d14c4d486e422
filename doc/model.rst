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
         C_e(c) = C_r n(c) / n(16)

``C_e`` is the effective Cint, which includes the finite gain of the OTA, ``C_r`` its
value at code 16, lambda the leakage per ns and ``V_x`` the integrator's own
output offset.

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
corner is not at 27 C and 1.8 V, the same decks run again there on the
corner's process for the model die that the trim uses. The sources are as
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
   * - ``C_r``, ``k_+``, ``k_-``, ``q_e``, ``q_x``, lambda, ``V_x``
     - benches/model_integrator.sp: bias, level shifters, Gm cell, OTA, CMFB and trim bank at code 16, intervals 0, -2, +0.4 and +2 ns, each from its own operating point, the charge read by ammeters between the Gm cell and the virtual grounds. The CDAC is connected 5 ns after the window, as in a conversion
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
corner with that ``trim_cint`` and trim_offset. model.agreement_lsb is the larger
of the two differences between the model codes and the transistor codes.
model.inl_lsb and model.dnl_lsb are the worst over the nominal CDAC and five
drawn ones, at the same trim.

3 Results
---------

``RESULTS_PLACEHOLDER``

4 Monte Carlo
-------------

``MC_PLACEHOLDER``
