Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan (cases 1 to 12), and again on the first cut's
netlist before the core was drawn (cases 13 to 24). Our own reading of the
plan added case 25. Each row gives the failing case, its severity, what the
design does about it and the test or run that covers it. Each figure says
whether it comes from the schematic or the extracted core, and the runs are
listed under "Runs" below.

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
     - The quad runs at 250 uA a side into a 1 kohm load, with the stack at
       1.4 mA. On the first cut (200 uA) the cg bench at -40 dBm and
       -50 dBm gave 22.57 and 22.60 dB at tt, and 26.43 and 26.49 dB at
       ss_cold (schematic), within 0.2 dB. The transistor two-tone at
       -45 dBm a tone gives -17.10 dBm at ss_cold, the worst corner
       (extracted).
     - Runs cg and cg_small (``make review``); row iip3_schematic from the
       two_tone bench; row iip3 from the model (bench model_iip3), worst
       -17.16 dBm at ss_cold. The two-tone level sweep is ``make
       two-tone-sweep`` (Characterisation).
   * - 2
     - With a sine LO and PMOS thresholds near 1 V, both devices of a pair
       can be off at each LO crossing, which cuts the commutation gain. A
       model made from a static-LO .ac misses it.
     - high
     - Kept, after a comparison. Cc ties each quad source node to the low
       common-mode impedance of T2, so the node cannot follow the LO at
       twice its frequency and the quad conducts in pulses (0.21 to
       9.1 uA at the crossing over the corners, schematic). A copy with a
       trap at 2 fLO in T2's centre tap frees the sources and conducts at
       the crossing, but loses gain and intercept at the worst corners
       (Corners and margins, section Quad comparison).
     - ``make quad-compare``; bench quad_lo (``make review``, schematic)
       prints quad_crossover_min_ua. Row model_agreement at every corner:
       the model's commutation block comes from a transient of T2, Cc, M5,
       M6, the quad and the IF load, and the worst gain error is 0.08 dB at
       ff_hot (extracted).
   * - 3
     - The Miller capacitance of M1 follows the T1 tuning and moves the
       input conductance, so S11 degrades at the fast corners and at codes
       0 and 1.
     - high
     - Cn (MIM, equal to Cgd of M1 at the operating point, 65 fF) from T1
       end b to the gate. S11 is below -11 dB at every code and corner. The
       spread over codes is still 2.5 dB at tt (-13.8 to -16.3 dB),
       against the 1 dB the review asked for.
     - Bench s11 prints the worst S11 of each code at every corner (row s11).
   * - 4
     - The gain falls about 4.4 dB from typical to ff_hot, below the 16 dB
       row.
     - high
     - Typical target 22 dB, Cint over a shunt MIM Csh so the divider is
       MIM over MIM, T2 tuned with its loads. The gain is 22.58 dB at tt
       and 18.33 dB at ff_hot, the worst corner (extracted).
     - Rows conversion_gain and function at every corner; ``make stages``
       gives the gain of each stage at tt, ss_cold and ff_hot.
   * - 5
     - A one-finger replica of M1 gives sigma(I)/I near 8 %, so one of eight
       mismatch samples can pass 2.5 mA.
     - high
     - The replica branch is 40 um of M1 width under 24 um of M3 width at
       0.2 mA, and the stack runs at 1.4 mA. The kit's mismatch model gave
       about 7.5 % for a 20 um replica, more than the plan's estimate, so the
       replica is larger than planned. The bias units are W = 8 um,
       L = 1 um (PMOS) and W = 4 um, L = 2 um (NMOS).
     - Row supply_current over eight samples. ``make mismatch`` gives
       2.18 mA mean, 0.086 mA sigma and 2.36 mA largest over 30 samples at
       tt (extracted).
   * - 6
     - With dominant-pole compensation sized for 65 degrees at typical, the
       pole ratio rises at -40 C and the margin drops below 60 degrees at
       the cold corners.
     - high
     - Miller capacitors (0.98 pF each) from if_p and if_n to the sinks'
       gate node. The worst margin is at ff_hot, where the low MIM corner
       shrinks them.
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
     - The M1 gate bias has a time constant near 0.15 us (40.8 kohm with
       the gate capacitance), and the quad gate bias corner is 3.7 MHz
       (20.9 kohm). The enable bench also prints the M1 gate error 1.2 us
       after the edge. The worst settling is 1.36 us at ss_cold
       (extracted).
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
     - A 5 ps maximum step in every mixing deck. A mixing run takes about
       40 s on one thread.
     - .ci/run prints its wall time. ``make step`` gave 22.591 dB at a
       5 ps and 22.587 dB at a 2.5 ps maximum step at tt (extracted,
       Characterisation).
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
       the fundamental's own compression.
     - Bench model_iip3 at every corner; tests/test_model.py fits cubics of
       known a3 of both signs.
   * - 13
     - The gain falls about 4 dB from -40 C to 85 C at each process, NF at
       ff_hot has 0.6 dB of margin and the transistor IIP3 at ss_cold
       1.0 dB, before the drawn core takes its share.
     - high
     - Per-stage runs show that the current division at the quad sources
       sets the intercept at every corner (the IM3 rises by 10 dB from the
       M3, M4 drain current to the quad current at ss_cold), and that at
       ff_hot the gain is lost in T1 and the M3, M4 gates (2.7 dB against
       tt), the quad division (1.3 dB) and the IF load (0.8 dB). The quad
       runs at 250 uA a side (was 200 uA), which moved the worst IIP3
       from -17.79 to -17.04 dBm and the worst gain from 18.10 to
       18.60 dB (extracted). A stack current that rises with temperature
       put the ff_hot supply at 2.49 to 2.62 mA and was not kept. After the
       replica fix of case 17 the worst figures are 18.33 dB and
       -17.10 dBm. The aims missed are listed with their attempts in
       Corners and margins, section Aims.
     - ``make stages``; row iip3_schematic (two_tone bench) and rows
       conversion_gain and nf_lna_gm at every corner.
   * - 14
     - M5 and M6 have 0.308 V of VSD against 0.338 V of VDSAT at ff_hot.
     - high
     - The vb_lo replica's source resistor is 46 kohm (was 30 kohm), so M5
       and M6 sit near 0.65 V of VSD and keep at least 0.30 V over
       VDSAT at every corner with the LO running (schematic). The vb_p
       reference is a plain diode, since its cascode went into triode at
       ff_hot.
     - ``make headroom``.
   * - 15
     - The seven trim steps span 14.4 % against a 12 % corner spread, so the
       fast corners use code 7 and the drawn core's loads push it past
       1.5 %.
     - high
     - A unit of 5.6 um on a side (a step near 2.3 %) and CT1 re-sized on
       the extracted core (11.0 um). tt picks code 3, the slow corners
       codes 1 and 2 and the fast corners code 6, so each keeps a spare code
       at the end that it uses. The worst residual is 1.23 % at tt
       (extracted).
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
     - The replica stops tracking at ff_hot. Its reference cascode is in
       triode, and M3 at 1.36 V of VDS has a lower threshold than the
       diode M3r, so the stack runs about 12 % high.
     - medium
     - The irep reference closes through a common-gate loop (xrcg on a new
       node rsum) instead of a diode through its cascode, so the cascode
       keeps at least 0.51 V over VDSAT at every corner and the replica
       current stays within -1.7 % and +0.7 % of tt (it was 4.9 % high at
       ff_hot). M1 over the replica is still 7.46 at ff_hot against 6.96 at
       tt, from the DIBL of M3. Lengthening M3, M4 and M3r would change the
       drawn core and the Cint, Csh divider, so it is left. The supply
       current at ff_hot is 2.32 mA with the 8 % of extra stack current
       (schematic ratios, extracted supply). The stack current that the
       old reference added at ff_hot had been worth 0.27 dB of gain and
       0.11 dB of NF there.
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
       would take about 34 minutes.
     - medium
     - Two model benches: model_iip3 (one two-tone, .ac runs and the
       Verilator run), where the fault is aimed, and model for the
       agreement row. model_iip3 takes about 3 minutes a corner at tt.
       .ci/run took 1577 s on a clean clone of 6f44e61, where both
       configurations gave SIGNOFF PASS.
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
     - The trim switches have a Q near 26, not above 40 as written.
     - low
     - The switches are 16, 32 and 64 um wide (4 um fingers), about 12 ohm
       on for bit 2, a Q near 40 by that estimate, and their off
       capacitance is counted in the span that the trim bench measures.
     - trim and cg at the fast corners.
   * - 22
     - Several written reasons disagree with the kit (Csh, rg1, the M1 gate
       time constant, the LO bias corner).
     - low
     - Corrected in the netlist comments and in case 8 above. Csh is about
       four times the gate capacitance of M3, rg1 is 40.8 kohm (time
       constant near 0.15 us), rg3, rg4 and the LO bias resistors are
       20.9 kohm (3.7 MHz).
     - Row enable_settling (worst 1.36 us at ss_cold, extracted).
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
   * - 25
     - The CMFB margin was measured with 1 pF between the IF pins, which the
       common-mode loop does not see. 2 pF from each pin to vss is also an
       allowed load and lowers the loop's output pole about fourfold.
     - medium
     - The Miller capacitors are sized for both loads, and the port table
       states both. cmfb_loop runs both load cases and reports the lower
       margin (the grounded load is the lower at every corner).
     - Row cmfb_stability, through the cmfb_loop bench.

Review of the vb_r loop
-----------------------

The common-gate loop of case 17 was read by a reviewer with no part in it,
on commit 0b35628, with decks of rxfe_bias alone (the
core's replica devices as its load) and copies of the benches' decks. The
figures below come from those decks, which are not part of the project;
``make bias-loop`` is the project's own record of the loop's margin and
start-up.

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
     - irep peaked 31 to 54 % high (ss_cold the worst) and settled in 74 to
       97 ns, against 3 to 13 % before the loop. The whole circuit's supply
       current peaked 17.4 % high at ss_cold.
     - xcr returns to vdd (commit 0e54e79), so the irep gates move with
       their sources. The reviewer's deck with that change gave 1.6 to
       14.9 % and at most 21 ns.
   * - Supply to irep at 10 MHz
     - low
     - -63.0 dB at ss_cold with xcr to vss, -69.6 dB with xcr to vdd. No row
       covers it.
     - The same change.
   * - Margin and start-up records of the loop
     - medium
     - The loop's own margin and start-up were not recorded with the change.
     - ``make bias-loop``, at every corner and at the two supply crossings.
   * - Where to break the loop
     - low
     - Breaking only the gate of xrref leaves a local path through the irep
       units, xrsh and xrcas closed and reads as positive feedback.
     - The bench breaks vb_r ahead of all eleven gates.
   * - Recovery from vb_r near vss
     - low
     - Only xrload's 1.1 uA pulls vb_r up, so from vb_r at 0 irep takes
       0.30 to 0.88 us to settle. Neither enable nor a supply ramp reaches
       that state.
     - None.
   * - Enable settling, ss_cold
     - low
     - 1.338 us, against 1.27 us before the loop and the 1.5 us aim.
     - None.
   * - Power-down leakage, ff_hot, LO stopped
     - none
     - 0.374 uA, 5 nA more than before.
     - None.
   * - Headroom of the new devices, five corners and both supply crossings
     - none
     - At least 0.198 V over VDSAT (xnr3 at ff, 85 C, 1.62 V).
     - None.
   * - Supply current, extracted core
     - none
     - 2.323 mA at ff_hot, 2.139 to 2.360 mA over eight samples at tt.
     - None.

The loop had at least 70.6 degrees of phase margin and 21.1 dB of gain
margin, with its unity-gain frequency from 12 to 23 MHz, at the five
corners and both crossings. A supply ramp from 0 in 10 us and the pd edge
started it at every corner, and forced bad states (vb_r at vdd, or at
vss) recovered.

Runs
----

- The rows are judged by ``signoff run`` on signoff/rxfe.toml (every
  bench on the extracted core) and signoff/rxfe_core.toml (DRC, LVS,
  extraction and the core's tank) in CI. The figures named extracted are
  from that run on a clean clone of commit 49b24e2 unless a row names
  another run.
- ``make stages`` and ``make headroom`` (schematic) and ``make mismatch``
  and ``make crossings`` (extracted) ran on commit 0b35628, ``make
  quad-compare`` on commit 2cd9f1e and ``make bias-loop`` on the circuits
  of 0e54e79. Their tables are in Corners and margins.
- ``make review`` runs quad_lo at every corner on the schematic and cg and
  cg_small at tt and ss_cold.
