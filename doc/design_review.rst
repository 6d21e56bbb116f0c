Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second reading of the plan added one more
case (13). Each row gives the failing case, its severity, what the design
does about it and the test or run that covers it. Figures are from the
schematic, at the corner named, in the runs listed under "Runs" below.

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
     - The quad runs at 200 uA a side into a 1 kohm load, with the stack at
       1.4 mA. The cg bench at -40 dBm and -50 dBm gives 22.57 and
       22.60 dB at tt, and 26.43 and 26.49 dB at ss_cold, within 0.2 dB.
     - Runs cg and cg_small at tt. The iip3 row and the two-tone level sweep
       are not built yet (they come with the model) and stand in
       signoff/pending.
   * - 2
     - With a sine LO and PMOS thresholds near 1 V, both devices of a pair
       can be off at each LO crossing, which cuts the commutation gain. A
       model made from a static-LO .ac misses it.
     - high
     - Still open. The quad is pfet_01v8_lvt with vb_lo from a replica, but
       Cc ties each quad source node to the low common-mode impedance of
       T2, so the node cannot follow the LO at twice its frequency and the
       quad conducts in pulses. The lowest device current at the crossing
       is 0.52 uA at tt and 0.06 to 2.3 uA over the corners. The
       conversion gain still meets its row at every corner with this
       behaviour.
     - Bench quad_lo (``make review``, all five corners) prints
       quad_crossover_min_ua. model_agreement is pending with the model.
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
       MIM over MIM, T2 tuned with its loads. The gain is 22.6 dB at tt
       and 18.9 dB at ff_hot, the worst corner.
     - Rows conversion_gain and function at every corner. A per-stage gain
       print at ff_hot is not built yet.
   * - 5
     - A one-finger replica of M1 gives sigma(I)/I near 8 %, so one of eight
       mismatch samples can pass 2.5 mA.
     - high
     - The replica branch is 40 um of M1 width under 24 um of M3 width at
       0.2 mA, and the stack runs at 1.4 mA. The kit's mismatch model gave
       about 7.5 % for a 20 um replica, more than the plan's estimate, so the
       replica is larger than planned. The bias units are W = 8 um,
       L = 1 um (PMOS) and W = 4 um, L = 2 um (NMOS).
     - Row supply_current over eight samples. The 30-sample run outside CI
       has not been run.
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
     - Bias time constants under 0.1 us on the M1 and replica path and
       0.15 us elsewhere. The enable bench also prints the M1 gate error
       1.2 us after the edge.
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
     - .ci/run prints its wall time. The 5 ps against 2.5 ps comparison is
       not built yet.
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
     - Not built yet. The fit will be made at -45 dBm per tone.
     - Comes with the model (pending).
   * - 13
     - The CMFB margin was measured with 1 pF between the IF pins, which the
       common-mode loop does not see. 2 pF from each pin to vss is also an
       allowed load and lowers the loop's output pole about fourfold.
     - medium
     - The Miller capacitors are sized for both loads, and the port table
       states both. cmfb_loop runs both load cases and reports the lower
       margin (the grounded load is the lower at every corner).
     - Row cmfb_stability, through the cmfb_loop bench.

Runs
----

- The rows are judged by ``signoff run signoff/rxfe.toml`` in CI.
- The extra review runs are ``make review``, which runs quad_lo at every
  corner and cg and cg_small at tt and ss_cold through ``signoff sim``.
  The figures above are from that target and from the sign-off run, on
  the circuits of commit f3b9a5f.
