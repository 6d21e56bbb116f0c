Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan (cases 1 to 12), and again on the first cut's
netlist before the core was drawn (cases 13 to 24), and a third time on
the drawn core and the plan beyond the specification (cases 25 to 35, of
which 32 to 35 belong to the I/Q variant and get their rows with it),
and a fourth time on the redrawn core and the plan for the stack bias over
temperature (cases 36 to 45, of which 40 and 44 come with ``make rc`` at
the kit's resistance corners). Our
own reading of the plan added case P1. Each row gives the failing case, its severity, what the
design does about it and the test or run that covers it.

The first review worked by reading and hand calculation, so the figures of
the failing cases 1 to 12 are hand calculations. The second review
simulated the first cut (commit 49cd987) with decks of its own, which are
not part of the project, so the failing cases 13 to 24 give a figure only
where a run of the project made it. Every other figure names its run by
one of the labels under "Runs" below and says whether it comes from the
schematic or the extracted core, or it is marked as a hand calculation.
The resistances and MIM capacitances given as the kit's are its models at
tt and 27 C, read from an .op or .ac of one device alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A quad at 100 uA a side with a 400 ohm IF load clips near 40 mV and
       puts IIP3 near -24 dBm. The -40 dBm gain tone would already reach
       quad cut-off.
     - high
     - The quad runs at 250 uA a side into two 491 ohm load resistors (the
       kit's value at tt), with the stack at 1.396 mA at tt (headroom
       0b35628, schematic). On the first cut (200 uA) the cg bench at
       -40 dBm and -50 dBm gave 22.57 and 22.60 dB at tt, and 26.43 and
       26.49 dB at ss_cold (review f3b9a5f, schematic), within 0.2 dB. The
       transistor two-tone at -45 dBm a tone gives -17.10 dBm at ss_cold,
       the worst corner (CI 49b24e2, extracted).
     - Runs cg and cg_small (``make review``); row iip3_schematic from the
       two_tone bench; row iip3 from the model (bench model_iip3), worst
       -17.16 dBm at ss_cold (CI a376d48). The two-tone level sweep is
       ``make two-tone-sweep`` (Characterisation).
   * - 2
     - With a sine LO and PMOS thresholds near 1 V, both devices of a pair
       can be off at each LO crossing, which cuts the commutation gain. A
       model made from a static-LO .ac misses it.
     - high
     - Kept, after a comparison. Cc ties each quad source node to the low
       common-mode impedance of T2, so the node cannot follow the LO at
       twice its frequency and the quad conducts in pulses (0.21 to
       9.1 uA at the crossing over the corners, quad_lo in quad-compare
       2cd9f1e, schematic). A copy with a trap at 2 fLO in T2's centre tap
       frees the sources and conducts at the crossing, but loses gain and
       intercept at the worst corners (Corners and margins, section Quad
       comparison).
     - ``make quad-compare``; bench quad_lo (``make review``, schematic)
       prints quad_crossover_min_ua. Row model_agreement at every corner:
       the model's commutation block comes from a transient of T2, Cc, M5,
       M6, the quad and the IF load, and the worst gain error is 0.08 dB at
       ff_hot (CI a376d48, model against the extracted core).
   * - 3
     - The Miller capacitance of M1 follows the T1 tuning and moves the
       input conductance, so S11 degrades at the fast corners and at codes
       0 and 1.
     - high
     - Cn (MIM, 5.5 um on a side, 64 fF in the kit's model at tt) from T1
       end b to the gate, sized to the Cgd of M1 at the operating point.
       The operating-point run that gave that Cgd is not recorded. On the first cut S11 was below -11 dB at every
       code and corner, with a spread over codes of 2.5 dB at tt (-13.8 to
       -16.3 dB) against the 1 dB the review asked for (sign-off f3b9a5f,
       schematic). On the extracted core the worst is -10.42 dB at ss_hot
       (CI 49b24e2), and the spread over codes at tt is not recorded.
     - Bench s11 prints the worst S11 of each code at every corner (row s11).
   * - 4
     - The gain falls about 4.4 dB from typical to ff_hot, below the 16 dB
       row.
     - high
     - Typical target 22 dB, Cint over a shunt MIM Csh so the divider is
       MIM over MIM, T2 tuned with its loads. The gain is 22.59 dB at tt
       and 18.33 dB at ff_hot, the worst corner (CI 49b24e2, extracted).
     - Rows conversion_gain and function at every corner; ``make stages``
       gives the gain of each stage at tt, ss_cold and ff_hot.
   * - 5
     - A one-finger replica of M1 gives sigma(I)/I near 8 %, so one of eight
       mismatch samples can pass 2.5 mA.
     - high
     - The replica branch is 40 um of M1 width under 24 um of M3 width at
       0.2 mA, and the stack runs at 1.4 mA. The replica is twice the
       20 um of the first netlist, because a mismatch run of that replica
       spread more than the plan's estimate. That run is not recorded, so its
       figure is not given. The bias units are W = 8 um, L = 1 um (PMOS)
       and W = 4 um, L = 2 um (NMOS).
     - Row supply_current over eight samples. ``make mismatch`` gives
       2.181 mA mean, 0.086 mA sigma and 2.360 mA largest over 30 samples
       at tt (mismatch 0b35628, extracted).
   * - 6
     - With dominant-pole compensation sized for 65 degrees at typical, the
       pole ratio rises at -40 C and the margin drops below 60 degrees at
       the cold corners.
     - high
     - Miller capacitors (MIM, 22 um on a side, 0.98 pF each in the kit's
       model at tt) from if_p and if_n to the sinks' gate node. The worst
       margin is at ff_hot, where the low MIM corner shrinks them.
     - Row cmfb_stability at all five corners.
   * - 7
     - With the DC point kept through the loop break, a loop with swapped
       amplifier inputs shows the same magnitude with its phase moved by
       180 degrees and can pass.
     - medium
     - The loop-gain script prints pm_deg = 0 unless the loop has the
       negative-feedback sign at 1 kHz, more than 20 dB of gain there and
       the sense node within 20 mV of vref.
     - The planted fault tests/faults/cmfb_inputs_swapped.patch must fail
       cmfb_stability, and the clean copy passes. tests/test_loopgain.py.
   * - 8
     - Four time constants of enable budget are too few for 2 % of the
       current, so two cascaded 0.3 us poles take 2.6 us.
     - medium
     - The M1 gate bias has a time constant near 0.15 us (rg1 with the gate
       capacitance), and the quad gate bias corner is near 3.8 MHz (rlo_p
       and rlo_n), both hand calculations from the resistances of case 22.
       The enable bench also prints the M1 gate error 1.2 us after the
       edge. The worst settling is 1.36 us at ss_cold (CI 49b24e2,
       extracted).
     - Row enable_settling at every corner.
   * - 9
     - Shorting iref to vss in power-down keeps the chip's 10 uA flowing,
       or hides it if the bench feeds iref from its own supply.
     - medium
     - A series switch opens iref in power-down and a second device pulls
       the mirror gate to vss. The benches feed iref from a PMOS mirror on
       vdd and count the current into the vdd and iref pins.
     - Row pd_current at every corner, ff_hot the specified worst.
   * - 10
     - At ngspice's default step a 600 ns transient takes about 13 minutes,
       and CI would run for hours.
     - medium
     - A 5 ps maximum step in every mixing deck. A 600 ns mixing run then
       takes 174 s of one core at tt on the extracted core (step 1f5a18f).
     - .ci/run prints its wall time. ``make step`` gave 22.591 dB at a
       5 ps and 22.587 dB at a 2.5 ps maximum step at tt (step 1f5a18f,
       extracted, Characterisation).
   * - 11
     - "Q of 10" for a transformer was undefined, and a per-winding Q of 10
       gives a differential Q of 17.
     - medium
     - xfmr_ct_q10 gives each half a series resistance of wL(1+k)/10.
     - tests/test_coils.py fails outside 9.9 to 10.1.
   * - 12
     - A two-tone fit at -20 dBm reads compression, not the third-order
       term.
     - low
     - The fit is made at -45 dBm a tone, where the product lies 56 to
       66 dB under the fundamental over the corners, and it divides out
       the fundamental's own compression. The product lies twice as far
       under the fundamental as the intercept lies above the tone level,
       which gives the range from the two-tone intercepts (model 06c91d6,
       extracted).
     - Bench model_iip3 at every corner; tests/test_model.py fits cubics of
       known a3 of both signs.
   * - 13
     - The gain falls steeply with temperature at each process. Before the
       drawn core took its share, NF at ff_hot had 0.6 dB of margin
       (4.91 dB) and the transistor IIP3 at ss_cold 1.1 dB (-18.9 dBm), in
       the first cut's sign-off runs on 2a07480 and 49cd987 (schematic).
     - high
     - Per-stage runs show that the current division at the quad sources
       sets the intercept at every corner (the IM3 rises by 10.2 dB from
       the M3, M4 drain current to the quad current at ss_cold), and that
       at ff_hot the gain is lost in T1 and the M3, M4 gates (2.8 dB
       against tt), the quad division (1.3 dB) and the IF load (0.8 dB)
       (stages 0b35628, schematic). The quad runs at 250 uA a side (was
       200 uA), which moved the worst IIP3 from -17.79 to -17.04 dBm and
       the worst gain from 18.10 to 18.60 dB (``signoff sim`` on 4538055
       and e6c104f, extracted). A stack current that rises with
       temperature put the ff_hot supply at 2.49 to 2.62 mA and was not
       kept. Those two variants ran in ``signoff sim`` on working copies of
       4538055 (schematic) and were never committed. After the replica fix
       of case 17 the worst figures are 18.33 dB and -17.10 dBm (CI
       49b24e2, extracted). The aims missed are listed with their attempts
       in Corners and margins, section Aims.
     - ``make stages``; row iip3_schematic (two_tone bench) and rows
       conversion_gain and nf_lna_gm at every corner.
   * - 14
     - M5 and M6 had less VSD than VDSAT at ff_hot.
     - high
     - The vb_lo replica's source resistor is 46 um long (was 30 um),
       45.7 kohm at tt, so M5 and M6 keep at least 0.303 V over VDSAT at
       every corner with the LO running (headroom 0b35628, schematic). The
       vb_p reference is a plain diode, since its cascode went into triode
       at ff_hot.
     - ``make headroom``.
   * - 15
     - The seven trim steps spanned little more than the corner spread, so
       the fast corners used code 7, and the drawn core's loads would push
       them past 1.5 %.
     - high
     - A unit of 5.6 um on a side and CT1 re-sized on the extracted core
       (11.0 um). The step is near 2.3 %, tt picks code 3, the slow corners
       codes 1 and 2 and the fast corners code 6, so each keeps a spare code
       at the end that it uses (bench trim in CI a376d48, extracted). The
       worst residual is 1.23 % at tt (CI 49b24e2, extracted).
     - trim, cg at every corner; core_tank_resonance in the drawn core's
       own configuration.
   * - 16
     - Code 0 resonates near the top of the 2.1 to 2.8 GHz sweep at the fast
       corners, and a little less capacitance takes four benches down.
     - medium
     - The sweep is 2.0 to 3.0 GHz. A code with no resonance inside it is
       reported (codes_outside_sweep) and left out of the pick, and the
       search fails when no code has one.
     - Bench trim; tests/test_post.py and tests/test_meas.py with a code
       outside the sweep.
   * - 17
     - The replica stopped tracking at ff_hot. Its reference cascode was in
       triode (-0.37 V over VDSAT, headroom 2cd9f1e, schematic), and M3 at
       its higher VDS has a lower threshold than the diode M3r, so the
       stack ran high.
     - medium
     - The irep reference closes through a common-gate loop (xrcg on a new
       node rsum) instead of a diode through its cascode, so the cascode
       keeps at least 0.51 V over VDSAT at every corner and the replica
       current stays within -1.7 % and +0.7 % of tt (headroom 0b35628,
       schematic). It was 4.9 % high at ff_hot (headroom 2cd9f1e). M1
       over the replica is still 7.46 at ff_hot against 6.96 at tt
       (headroom 0b35628), from the DIBL of M3. Lengthening M3, M4 and M3r
       would change the drawn core and the Cint, Csh divider, so it is
       left. The supply current at ff_hot is 2.32 mA with the 8 % of extra
       stack current (idd 49b24e2, extracted). The stack current that the
       old reference added at ff_hot had been worth 0.27 dB of gain and
       0.11 dB of NF there (``signoff sim`` on e6c104f against CI 49b24e2,
       extracted).
     - ``make headroom`` prints the stack and replica currents at every
       corner.
   * - 18
     - The kit's MIM generator clamps anything over 30 um with only a
       warning.
     - medium
     - Cin and Cbyp are two instances of 28.3 um each and the LO coupling
       four of 22 um, in the schematic and the layout. LVS matches.
     - lvs in the drawn core's configuration.
   * - 19
     - With the model's fault on a bench that holds three transients, CI
       would take about 34 minutes (a hand estimate of the review).
     - medium
     - Two model benches: model_iip3 (one two-tone, .ac runs and the
       Verilator run), where the fault is aimed, and model for the
       agreement row. model_iip3 took 3.4 to 3.8 minutes of wall time a
       corner at tt, ss_cold and ff_hot, one corner at a time (``signoff
       sim`` on 4eca0fa, extracted). .ci/run took 1577 s on a clean clone of
       6f44e61, where both configurations gave SIGNOFF PASS.
     - .ci/run prints its wall time.
   * - 20
     - Wire loads are missing on many inner nets, and the kit's MIM model
       has no bottom-plate capacitance.
     - medium
     - 5 fF on every inner net of rxfe_bias and rxfe_ifload, which stay
       schematic. The drawn core is extracted in every bench, and each MIM
       has its bottom plate on the quieter node (Cin on lna_in, Cn on t1_b,
       Cint on t1_a, Cc on T2, the LO coupling on the LO pins).
     - Every bench of signoff/rxfe.toml on the extracted core.
   * - 21
     - The trim switches had a lower Q than the 40 written for them.
     - low
     - The switches are 16, 32 and 64 um wide (4 um fingers), about 12 ohm
       on for bit 2 and a Q near 40 (hand calculations), and their off
       capacitance is counted in the span that the trim bench measures.
     - trim and cg at the fast corners.
   * - 22
     - Several written reasons disagreed with the kit (Csh, rg1, the M1
       gate time constant, the LO bias corner).
     - low
     - Restated here and in case 8 from the kit. Csh is about four times
       the gate capacitance of M3 (a hand calculation). At tt and 27 C the
       kit's res_high_po gives 39.8 kohm for rg1 (0.35 by 40 um) and
       20.4 kohm for rg3, rg4 and the LO bias resistors (0.35 by 20 um),
       from an .op of each resistor alone. They put the time constant near
       0.15 us and the corner near 3.8 MHz (hand calculations).
     - Row enable_settling (worst 1.36 us at ss_cold, CI 49b24e2,
       extracted).
   * - 23
     - Extracted devices are renumbered, so benches that probe @m...[id]
       fail once the core's layout is in.
     - low
     - quad_lo, stages and headroom run with --schematic and their figures
       are stated as schematic ones. The rows read only nets outside the
       core.
     - ``make review``, ``make stages``, ``make headroom``.
   * - 24
     - M3r drawn in the M3, M4 well would have X as its body.
     - low
     - M3r has a deep n-well of its own. Leaving out the deep n-well of M3
       and M4 is the planted layout fault, which LVS must catch.
     - lvs and the fault dnw_missing in the drawn core's configuration.
   * - P1
     - The CMFB margin was measured with 1 pF between the IF pins, which the
       common-mode loop does not see. 2 pF from each pin to vss is also an
       allowed load and lowers the loop's output pole about fourfold (a
       hand calculation).
     - medium
     - The Miller capacitors are sized for both loads, and the port table
       states both. cmfb_loop runs both load cases and reports the lower
       margin. The grounded load gives the lower margin at every corner,
       65.6 to 70.3 degrees against 75.9 to 77.9 degrees for 1 pF between
       the pins (``signoff sim signoff/rxfe.toml cmfb_loop`` at the five
       corners on 4eca0fa, extracted).
     - Row cmfb_stability, through the cmfb_loop bench.

Review of the drawn core
------------------------

The drawn core of 4eca0fa was extracted with wire resistance and read as a
layout. The cases below are that review's, and the record of the first
drawing is ``make rc GATES=benches/rc_first_drawing.gates`` on 4eca0fa
(extracted, Corners and margins, section Resistive paths). The redrawn
core's figures are from ``make paths`` and ``make rc`` on aae1a80.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 25
     - vdd and vss entered on single 0.32 um met2 lines: 112 ohm from vdd
       to the M5, M6 sources, 56 ohm from vss to the M1r sources, 25 and
       82 ohm to the two Cbyp plates.
     - high
     - vdd reaches M5 and M6 on an m5 strap through five via4 stacks
       (3.5 ohm). M1r has its own m4 strap to the vss pin (4.5 ohm), and
       Cbyp sits beside the vss and t1_c pins (0.37 and 0.42 ohm). Most of
       what is left lies in the devices' own diffusion contacts (section
       Resistive paths), so the 1 and 2 ohm budgets are not met and stand
       in signoff/pending.
     - ``make paths`` and ``make rc``.
   * - 26
     - M1, M3 and M4 were contacted at one end of 10 and 6 um fingers,
       about 44 and 57 ohm of gate resistance.
     - high
     - M1 is 70 fingers of 4 um and M3, M4 are 28 fingers of 3 um, all
       contacted at both ends: 2.6 ohm for M1 and 5.6 ohm for M3 and M4
       (benches/gates.py), written beside the devices in
       circuits/rxfe_core.sp. Magic's extraction does carry the poly to
       mid-channel, so make rc replaces that lumped poly with the
       distributed figure.
     - ``make rc`` (build/rc/gates.txt).
   * - 27
     - X reached M3 and M4 through one via2 and one via3 cut at 1.44 mA,
       and each T2 drain through one cut at 0.7 mA.
     - medium
     - The source and drain bars of M3, M4 carry 68 to 85 cuts a level,
       X leaves through one via4 cut at each row end (2.49 mA a cut at
       85 C), M1 through seven via4 cuts and M5, M6 through five. The
       counts are written beside them in layout/rxfe_core.tcl, from the
       GDS.
     - Read in the layout script, and ``make paths``.
   * - 28
     - The rows of M3, M4, the quad and M5, M6 ended on active fingers.
     - low
     - A dummy finger at each end of those rows, with every terminal on
       the row's source net, which LVS drops.
     - lvs of the drawn core, and the IF offset over eight samples (row
       if_offset).
   * - 29
     - The heavy MSB step (2.59 %) set the worst trim residual, where tt
       landed.
     - medium
     - Bit 2 uses 5.5 um units. The MSB step is 2.27 % at tt and every
       corner and crossing ends within 0.91 % on codes 1 to 6. A
       binary array repeats the bit-0 step at codes 0 to 1 and 6 to 7 over
       a capacitance ratio of about 1.3, so steps within 2.0 to 2.4 % at
       every code are out of its reach (signoff/pending).
     - ``make trim`` on aae1a80 (Corners and margins, section Trim centring).
   * - 30
     - model_agreement compared the model only where its blocks were
       measured.
     - medium
     - Rows model_agreement_2mhz and model_agreement_band, the model driven
       from its calibration parameters at 2 MHz IF and at the band edges.
     - Both rows at every corner (benches product_if and model_band).
   * - 31
     - An undecided sign of a3 was taken compressive, which let the
       starved-quad fault pass at ss_hot.
     - medium
     - The bench gives no intercept where the product lies within 60
       degrees of quadrature, and row im3_angle_cos fails that corner.
     - im3_angle_cos at every corner, and the fault quad_mirror_tenth.

Review of the vb_r loop
-----------------------

The common-gate loop of case 17 was reviewed on commit 0b35628 by a
reviewer with no part in it, with decks of rxfe_bias alone (the core's
replica devices as its load) and copies of the benches' decks. Those decks
are not part of the project, so their figures are not given here. Each
case names the project run that covers it, or says that none does.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Figure
     - Action
   * - A supply step of 0.1 V in 5 ns, with the loop capacitor xcr from
       vb_r to vss
     - medium
     - irep peaked well above its final value, most at ss_cold. No bench of
       the project applies a supply step, so the peak is not recorded,
       before the change or after it.
     - xcr returns to vdd (commit 0e54e79), so the irep gates move with
       their sources.
   * - Supply to irep at 10 MHz
     - low
     - Not recorded by a project run. No row covers it.
     - The same change.
   * - Margin and start-up records of the loop
     - medium
     - The loop's own margin and start-up had no record.
     - ``make bias-loop``, at every corner and at the two supply crossings
       (Corners and margins, section vb_r loop).
   * - Where to break the loop
     - low
     - Breaking only the gate of xrref leaves a local path through the irep
       units, xrsh and xrcas closed and reads as positive feedback.
     - The bench breaks vb_r ahead of all eleven gates.
   * - Recovery from vb_r near vss
     - low
     - Only xrload's 1.1 uA pulls vb_r up, so irep recovers slowly from
       vb_r at 0. No project run records the time. Neither enable nor a
       supply ramp reaches that state.
     - None.
   * - Enable settling, ss_cold
     - low
     - 1.36 us (CI 49b24e2, extracted), against the 1.5 us aim.
     - None.
   * - Power-down leakage, ff_hot
     - none
     - 0.35 uA with the LO running (CI 49b24e2, extracted). The project
       does not run the LO stopped.
     - None.
   * - Headroom of the new devices
     - none
     - More than 0.1 V over VDSAT at the five corners, xrcg the least at
       0.209 V at ss_cold (headroom 0b35628, schematic). The headroom
       bench did not run at the supply crossings.
     - None.
   * - Supply current, extracted core
     - none
     - 2.32 mA at ff_hot (idd 49b24e2), 2.14 to 2.36 mA over eight samples
       at tt (CI a376d48).
     - None.

``make bias-loop`` gave at least 70.5 degrees of phase margin and 21.1 dB
of gain margin, with the unity-gain frequency from 12.1 to 23.2 MHz, at
the five corners and both supply crossings, and the loop started from a
supply ramp from 0 in 10 us and from the pd edge at each of them
(bias-loop 0e54e79, schematic). Forced bad states (vb_r at vdd or at vss)
are not simulated by any project run.

Review of the stack bias over temperature
-----------------------------------------

The delta-VGS reference that sets part of irep (commit c2c7cd8, the share
at 0.59) was reviewed by a reviewer with no part in it, with decks of
rxfe_bias alone and copies of the project's benches, at the five corners
and the crossings. Those decks are not part of the project, so a figure
below is the reviewer's unless it names a project run. Where the design
changed after the review, the last column says what the project run on
ba0bc63 gives.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Figure
     - Action
   * - Mismatch of the reference beyond its resistor branch
     - medium
     - Over 30 samples at tt the resistor branch (xtpb) varied by 0.74 %,
       but the mirrored branch xta by 1.85 % and the share at rsum (xnr2)
       by 1.84 %, 2.65 % at ss_cold. The project's row read xtpb alone.
     - PMOS mirrors at 32/8 um, xtn and xnr2 at 16/4 um. bias_ref over 30
       samples gives 0.43 % for the branch and 1.26 % for the share, each
       now a row (temperature_reference_mismatch at 1 %,
       temperature_share_mismatch at the 1.5 % of one mirror stage).
   * - NF at ff_hot and at ff, 85 C, 1.62 V
     - medium
     - 4.54 and 4.68 dB on the schematic, against 5.01 and 5.16 dB before,
       over the architecture's 4.5 dB schematic aim. The ff_hot supply was
       2.645 mA.
     - The share was raised to 0.64 (b460e05). The aim that this step
       judges is 5.0 dB at ff_hot on the extracted core (section Stack
       bias over temperature of Corners and margins).
   * - ss_hot gets less current than before
     - medium
     - irep 193.3 uA against 200.6 uA on 3ab87e9 (-3.7 %), NF from 4.30 to
       4.40 dB on the schematic. The temperature share itself holds within
       2 % of tt there, and tt lost 2 % to pay for the reference's own
       24 uA.
     - Kept. The ss_hot noise margin is left to the layout and the stack
       devices, as planned.
   * - xnr2 headroom at ss, 85 C, low passives
     - low
     - rsum at 0.342 V against 0.264 V of VDSAT, 78 mV over it, against the
       0.1 V rule.
     - xtn and xnr2 at W/L of 4. The crossing ss_hot_rc_low is in
       benches/crossings.toml and in ``make headroom``.
   * - Supply rejection of irep
     - low
     - irep moves 63 uA/V with vdd at 2 MHz against 6.8 uA/V before, through
       tb, xtpo and tn. No row or bench covers supply ripple.
     - None yet. The specification sets no ripple limit, and filtering tn
       must stay within the enable budget.
   * - Written reasons
     - low
     - The pull-up current, the detector's ratio, the ss_cold fall and the
       fixed share's current disagreed with the runs.
     - Restated from bias_ref and headroom on ba0bc63.

Checked and found sound by the reviewer: one operating point at every
corner (the reference's current forced from 1 pA to 60 uA crosses the
mirror once, and the injector covers everything below), start-up after
supply ramps of 0.1 us, 10 us and 1 ms and after dips of the supply to 0 to
1.3 V at ss_cold, ff_cold and the supply crossings, the injector below
10 nA while running, the reference's positive-feedback gain of 0.36 to 0.41
up to 5 MHz, the headroom of the new devices at ss_cold and ff_hot, 0.367 uA
of power-down current at ff_hot with 14 nA from the new devices, the
24.1 uA that the reference draws at tt, and lower intrinsic noise on irep
(58 against 70 pA/sqrt(Hz) at 2 MHz).

Review of the redrawn core and of the bias plan
-----------------------------------------------

The fourth review read the redrawn core of 592663f and the plan for a
stack bias that follows temperature (cases 36 to 45). Cases 40 and 44
belong to ``make rc`` at the kit's resistance corners and get their rows
with it. Where a case's run comes with that work, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 36
     - The path budgets counted the devices' own diffusion contacts (185 ohm
       a contact on n diffusion in Magic's tech file), which no wiring can
       meet.
     - medium
     - Budgets on the wiring, with the diffusion contacts shorted. Not
       built yet: ``make paths`` still reports the whole path only, and
       core_paths stays in signoff/pending with its figures from aae1a80.
     - ``make paths`` with both columns, to come with ``make rc`` at the
       resistance corners.
   * - 37
     - A window of 2.0 to 2.4 % for every trim step is out of a binary
       array's reach.
     - low
     - The window is dropped. Each corner ends within half its local step
       and off codes 0 and 7: within 0.45 % on codes 1 to 6 at the five corners (CI
       18d8839), within 0.89 % on codes 1 to 6 at the crossings
       (crossings 18d8839).
     - Row tank_resonance at every corner; ``make crossings``.
   * - 38
     - NF with wire and gate resistance 6.32 dB at ff_hot (make rc on
       592663f), 0.16 dB of margin on capacitance alone; a fixed stack
       current loses gm/Id at the hot corners.
     - high
     - A delta-VGS reference across a res_high_po resistor sets 0.60 of
       the replica's reference current at tt, mixed with the fixed copy of
       iref (circuits/rxfe_bias.sp). The NF on capacitance alone at ff_hot
       is 4.85 dB (CI 18d8839). The supply is 2.153 mA at tt against
       2.166 mA on 592663f, and at most 2.677 mA over the five corners
       (idd 18d8839) and 2.565 mA over the crossings (crossings 18d8839),
       under the 2.8 mA of the hot corners. The NF with resistance is not
       yet rerun, so rc_shift stays in signoff/pending.
     - idd at every corner and crossing; ``make rc`` at the five corners,
       to come with the resistance corners.
   * - 39
     - A delta-VGS/R current barely rises at ss_hot, where the resistor
       sits at its high corner, so the bias does not repair the NF there.
     - high
     - As planned, ss_hot is left to the layout and the stack devices:
       irep there is 192.4 uA against 195.8 uA at tt (headroom 18d8839,
       schematic) and the NF on capacitance alone 5.23 dB (CI
       18d8839), aim_nf in signoff/pending.
     - ``make rc`` at ss_hot, to come with the resistance corners.
   * - 41
     - The vb_r loop's stability and the bias start-up were in no CI row,
       and the enable row passed a stack that never started.
     - high
     - Locked rows bias_loop_stability, bias_startup and
       enable_final_current, each with tests of its measurement
       (tests/test_post.py). At the five
       corners the least phase margin is 65.9 degrees, the start-up
       time 0 after both ramps and the least final supply 1.74 mA
       (CI 18d8839).
     - Those rows at every corner.
   * - 42
     - A new reference adds its own mismatch, about 0.06 mA of sigma on the
       stack, which would take the largest of eight samples near 2.54 mA.
     - high
     - PMOS mirrors of 32/8 um, xtn and xnr2 at 16/4 um, xtres 2.85 um
       wide. Over 30 samples sigma(I)/I is 0.43 % for the branch and
       1.26 % for the share at rsum (CI 18d8839). The largest of
       eight samples at tt is 2.375 mA (CI 18d8839) and the mean
       plus three sigma of 30 samples 2.436 mA (mismatch 18d8839).
     - Rows temperature_reference_mismatch, temperature_share_mismatch and
       supply_current; ``make mismatch``.
   * - 43
     - The pd clamps hold the reference in the zero state that a start-up
       detector looks for, so an ungated injector would conduct into the
       pd pull-up.
     - medium
     - The detector's pull-up and the injector are both switched off by pd.
       The pd run reads 0.35 uA at ff_hot, its highest corner (CI 18d8839,
       extracted), averaged 100 to 202 ns after entry, before the current
       settles.
     - Row pd_current at every corner.
   * - 45
     - CI was to come under 30 minutes before rxfe_iq.toml adds about
       eight.
     - medium
     - The gain runs stop after whole IF periods, the mixing transients
       step at 10 ps, product_if carries the model's 2 MHz comparison, and
       the two configurations run side by side with the tests beside them
       (Corners and margins, section CI time). .ci/run took 1174 s on a
       clean clone of 18d8839.
     - .ci/run wall time, printed at its end.

Runs
----

The rows are judged by ``signoff run`` on signoff/rxfe.toml (every bench on
the extracted core) and signoff/rxfe_core.toml (DRC, LVS, extraction and
the core's tank) in CI. The labels above name these runs:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Label
     - Run
   * - CI 49b24e2
     - ``signoff run signoff/rxfe.toml`` in .ci/run on a clean clone of
       49b24e2, extracted core (the README of 2301514 and Corners and
       margins)
   * - CI a376d48
     - the same on a clean clone of a376d48, with the model rows
       (README and datasheet)
   * - idd 49b24e2
     - ``signoff sim signoff/rxfe.toml idd --samples 0`` at the five
       corners on 49b24e2, extracted core
   * - sign-off f3b9a5f
     - ``signoff run signoff/rxfe.toml`` on f3b9a5f, the first cut on its
       schematic
   * - review f3b9a5f
     - ``make review`` on f3b9a5f, schematic
   * - stages, headroom, mismatch 0b35628
     - ``make stages`` and ``make headroom`` (schematic) and ``make
       mismatch`` (extracted) on 0b35628 (Corners and margins)
   * - headroom 2cd9f1e
     - ``make headroom`` on 2cd9f1e, schematic, before the vb_r loop
   * - quad-compare 2cd9f1e
     - ``make quad-compare`` on 2cd9f1e
   * - bias-loop 0e54e79
     - ``make bias-loop`` on the circuits of 0e54e79, schematic
   * - step 1f5a18f
     - ``make step`` on 1f5a18f, extracted core (Characterisation sweeps)
   * - model 06c91d6
     - ``signoff sim signoff/rxfe.toml model model_iip3`` at the five
       corners on 06c91d6, extracted core (Behavioural model)
   * - CI 18d8839
     - ``signoff run`` on signoff/rxfe.toml and signoff/rxfe_core.toml in
       .ci/run on a clean clone of 18d8839, extracted core (README,
       datasheet and Corners and margins)
   * - sign-off e7a8b71
     - ``signoff run signoff/rxfe.toml`` on e7a8b71 at a 5 ps step, the run
       before the CI-time changes (Corners and margins, section CI time)
   * - idd 18d8839
     - ``signoff sim signoff/rxfe.toml idd --samples 0`` at the five
       corners on 18d8839, extracted core
   * - crossings, mismatch 18d8839
     - ``make crossings`` and ``make mismatch`` on 18d8839, extracted core
   * - headroom, bias-loop 18d8839
     - ``make headroom`` and ``make bias-loop`` on 18d8839, schematic

``make review`` runs quad_lo at every corner on the schematic and cg and
cg_small at tt and ss_cold. ``make crossings`` ran on 0b35628 and is
recorded in Corners and margins.
