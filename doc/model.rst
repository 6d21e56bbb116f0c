Behavioural model
=================

model/rxfe_model.sv is a real-number SystemVerilog model of the front-end,
run in Verilator at a fixed 10 ps step. It stands for the whole macro from
the source EMF to the differential IF voltage, one corner at a time, and is
what we use for records too long for the transistors. model/rxfe_model_tb.sv
drives it with one or two RF tones and the LO and writes the IF to a file.
``make model`` builds both into build/model/rxfe_model.

Equations
---------

Each clock the model computes, from the source EMF ``v_rf`` and the unit LO
``cos(w_LO t)``:

- ``x = v_rf + n``, where ``n`` is white Gaussian noise of one-sided density
  ``noise_v2_hz`` up to 50 GHz, from a seeded xorshift generator;
- ``i_d = a1 x + a3 x^3``, the differential drain current of M3 and M4;
- ``i_if = 2 commutation i_d cos(w_LO t)``, so that an IF tone carries
  ``commutation`` times the drain current's amplitude;
- ``v_if`` from ``i_if`` through ``if_ohms`` and one pole at ``if_pole_hz``,
  discretised exactly for the step.

The quad is kept to the LO's fundamental. The tanks ahead of it leave nothing
near the LO harmonics to fold down, and white input noise folds from both
sides of the LO as the circuit's does.

Parameters
----------

The parameter file holds one ``name value`` line for each of these, and the
model stops with an error on a missing, unknown or malformed line.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Name
     - Unit
     - Source
   * - a1
     - A/V
     - .ac of the whole circuit with both ends of T2 shorted to ground
       through ammeters (benches/stack.sp), at the tone frequency
   * - a3
     - A/V^3
     - the whole circuit's two-tone at -45 dBm a tone, tones at 20 and
       30 MHz IF, product at 10 MHz, fitted as a ratio to a1
   * - commutation
     - A/A
     - transient of the whole circuit with the LNA silent and a
       differential test current into T2 (benches/commutation.sp), over the
       IF load's value at 20 MHz
   * - if_ohms, if_pole_hz
     - ohm, Hz
     - .ac of the differential impedance at the IF pins with the LO static
       (benches/if_load.sp), one pole fitted from 0.5 to 60 MHz
   * - noise_v2_hz
     - V^2/Hz
     - .noise of the LNA and transconductor (the noise bench's figure),
       as ``4kTR_s(F - 1)`` at 290 K
   * - seed
     -
     - fixed at 1

The drain current is taken with T2 shorted, so the current that M3 and M4
deliver is measured apart from what T2, Cc and the quad make of it. The
commutation run puts exactly that current (a1 times the -40 dBm EMF) back
into T2 beside M3 and M4, which keep their bias and output impedance. The
whole circuit's gain is never used to set a1 or the commutation, because
that would make the comparison with it true by construction.

The fit for a3 takes the complex amplitudes of the lower tone, the upper
tone and the product. A delay, a gain of either sign and the mixer shift the
product by exactly twice the lower tone's phase less the upper one's, and
the tanks, which are nearly linear in phase over 20 MHz, nearly so. The
product's phase against that combination therefore gives the sign of a3/a1
where it lies within 60 degrees of 0 or 180. The runs on 06c91d6 below did
not print the angle. ``signoff sim signoff/rxfe.toml model_iip3 --corner
tt,ss_cold,ff_hot`` on 4eca0fa, whose circuits are those of 06c91d6, gave
-171.8, -165.4 and -174.3 degrees (8, 15 and 6 degrees from 180) at tt,
ss_cold and ff_hot on the extracted core, with the intercepts of the table
below to 0.01 dB. A product nearer
quadrature fits no memoryless cubic and gives a3 no sign. The bench then
prints product_angle_deg and im3_angle_cos (the absolute cosine of the
angle) but no intercept, and the row im3_angle_cos (at least 0.5) fails
that corner, where a default sign once let the starved-quad fault pass. With ``r`` the signed product over the lower tone, ``(a3/a1) A^2 = r / (3/4 - 9/4 r)``, which
includes the fundamental's own compression.

Benches
-------

Three command benches of signoff/rxfe.toml carry the model. Each runs its own
trim search and block simulations at the corner it is given, writes its
parameter file (model.par) in its run folder and runs the model there.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - Runs
     - Figures
   * - model_iip3
     - trim, stack .ac and .noise, IF load .ac, the whole circuit's
       two-tone, then the model with tones at 2.444 and 2.445 GHz and
       -40 dBm each, over four periods of the 1 MHz spacing
     - iip3_dbm (row iip3), two_tone_iip3_dbm (row iip3_schematic, a
       transistor figure), im3_angle_cos (row im3_angle_cos), a3_over_a1
   * - model
     - trim, stack .ac and .noise, IF load .ac, the commutation transient,
       the whole circuit's gain at 20 MHz IF and -40 dBm, then the model
       with the same tone
     - gain_error_db (row model_agreement), cg_db, model_cg_db
   * - product_if
     - the same blocks, then the whole circuit and the model at the 2 MHz
       product IF on the calibration LO. The circuit's gain here is the one
       that rows function and function_typical read, so the 600 ns run is
       made once (since commit 18d8839; the model bench ran it again before)
     - cg_db (rows function, function_typical), gain_error_db (row
       model_agreement_2mhz), model_cg_db
   * - model_band
     - the same blocks, then the whole circuit and the model at 20 MHz IF
       with the RF at 2.402 and 2.480 GHz and the LO 20 MHz below each
     - gain_error_db (row model_agreement_band, the worse edge)

The model is calibrated at 2.462 GHz with the LO at 2.442 GHz. a1 is read
off the stack's .ac (2.40 to 2.48 GHz) at each tone's frequency, and the IF
dependence is carried by the one pole fitted from 0.5 to 60 MHz. The
commutation is measured once, at the calibration point, and held for every
RF and LO, so the model does not carry how the split of the RF current
between T2, Cc and the quad sources, or the quad's LO drive, changes across
the band. On the first drawing that part is at most 0.29 dB, at 2.402 GHz at
ss_cold. With a1 held at its 2.462 GHz value the model would read 0.73 dB
high at 2.402 GHz at tt (1.03 dB at ss_hot), because the stack's
transconductance falls from 43.8 to 39.9 mS there. These figures are from
``signoff sim signoff/rxfe.toml model model_band model_iip3`` at the five
corners on 4eca0fa with the benches of e0cf25e (extracted first drawing).
The commutation transient runs 200 ns and is read over 100 to 200 ns, which
at tt reads within 0.0015 dB of the 600 ns record. Since commit 18d8839 the
gain runs at 20 MHz IF stop after the same two IF periods, and every
transient runs at a 10 ps maximum step (Corners and margins, section CI
time, gives the figures before and after).

In model_iip3 the commutation comes from the two-tone's own fundamental,
which the intercept does not depend on. The model runs at -40 dBm a tone,
where the product stands about 25 dB above the model's noise in the
250 kHz bin and the fundamental compresses by about 0.1 dB. On the tt
parameters of the run below, seeds 1 to 3 gave -15.15, -15.22 and
-15.34 dBm, and the model without noise -15.13 dBm (benches/model.py
run_model from Python on commit 6775bb3). The gain bench
sets a3 to zero and so compares the small-signal gain, while the circuit
at -40 dBm is already compressed by about 0.1 dB at ss_cold.

The planted fault tests/faults/quad_mirror_tenth.patch writes the quad's
PMOS reference in rxfe_bias at w=64 in place of w=6.4. The quad then carries
about a tenth of its current, and the model's intercept falls below the
specification's -20 dBm.

Results
-------

The model's parameters and figures at the five corners, from ``signoff sim
signoff/rxfe.toml model model_iip3`` on commit 06c91d6 (every block
simulation on the extracted core). a1 is the gain bench's, at 2.462 GHz,
and the intercepts are in dBm.

.. list-table::
   :header-rows: 1
   :widths: 12 9 10 9 9 8 10 10 10 13

   * - Corner
     - a1 (mS)
     - commu- tation
     - if_ohms
     - pole (MHz)
     - NF (dB)
     - a3/a1 (1/V^2)
     - IIP3, model
     - IIP3, two-tone
     - gain error (dB)
   * - tt
     - 43.82
     - 0.172
     - 903
     - 115.8
     - 3.99
     - -107.5
     - -15.15
     - -15.10
     - 0.057
   * - ss_hot
     - 38.23
     - 0.173
     - 1000
     - 100.4
     - 5.01
     - -68.6
     - -13.21
     - -13.14
     - 0.031
   * - ss_cold
     - 58.14
     - 0.173
     - 967
     - 103.9
     - 2.79
     - -170.3
     - -17.16
     - -17.10
     - 0.003
   * - ff_hot
     - 33.41
     - 0.152
     - 816
     - 133.3
     - 5.20
     - -51.1
     - -11.94
     - -11.87
     - 0.081
   * - ff_cold
     - 53.68
     - 0.157
     - 773
     - 140.8
     - 2.86
     - -138.0
     - -16.24
     - -16.19
     - 0.070

The model meets the specification's IIP3 of at least -20 dBm with 2.8 dB
to spare at ss_cold, and agrees with the transistors' 20 MHz gain within
0.08 dB at every corner. Its intercept lies 0.05 to 0.17 dB under the
transistor two-tone's, because it runs at -40 dBm a tone against the fit's
-45 dBm and so compresses its fundamental a little more. The commutation
gain is near 0.17 against 1/pi for a lossless quad (a drain current of
amplitude I per side is 2I differential, and an ideal quad passes 2I/pi of
it to the IF), since part of the RF current stays in T2 and in the
capacitance at the quad sources.

With the planted fault the model's intercept falls to -22.72 dBm at ss_cold
on the extracted core and to -22.71 dBm at tt on the schematic core
(``signoff sim`` of model_iip3 on a patched copy of 06c91d6). At ss_hot the
starved bias also takes the stack's transconductance down to 20.1 mS, about
half the a1 of the table above, and the product lies at 112 degrees from
2 f1 - f2 (im3_angle_cos 0.379). The bench then gives no intercept, so the
row iip3 is not measured there and the row im3_angle_cos fails, where the
old compressive default passed it at -15.49 dBm (``signoff sim
signoff/rxfe.toml model_iip3 --corner ss_hot`` on a patched copy of 4eca0fa
with the benches of e0cf25e, extracted). The quad averages 12.9 uA a device at tt (bench quad_lo, schematic), a tenth of
half the design's 250 uA a side.

Limits
------

- The model is memoryless up to the quad. a1 follows the stack's .ac at the
  tone, but the commutation is held at its calibration value, so across the
  band the model leaves out up to 0.29 dB (rows model_agreement_2mhz and
  model_agreement_band).
- a3 lumps every third-order term of the chain into the front cubic. Most of
  it comes from the current division at the quad sources (Corners and
  margins, section Per-stage runs), so the model's compression and
  blocking at large signals are estimates beyond the -45 dBm fit.
- The noise is that of the LNA and transconductor only. The quad and IF
  stage add to it (the noise bench's overall estimate), and ngspice has no
  periodic noise analysis to give their share exactly.
- The IF load is fitted with the LO static, so the quad's output impedance
  is that of its static point, not an average over the LO cycle.
