Design failures
===============

Each entry is a failure met while building the design, with its cause and
the fix. Figures are from ``signoff sim`` runs at the state of the design
when the failure was met, on the schematic unless the entry names the
extracted core, so later changes move some of them.

Departures from the budget
--------------------------

- The stack runs at 1.4 mA (budget 1.6 mA) and the replica branch at
  0.2 mA (budget 0.1 mA), for the supply-current matching below. The gain
  budget of 22 dB at tt still holds (22.6 dB).
- M1 and M3, M4 are lvt devices with gm near 27 mS and 12 mS (budget 21 mS
  and 9 mS), for headroom.
- The bias block draws about 64 uA of its own (budget 40 uA), because irep
  has its own reference, level shift and regulation loop to hold its
  current at 0.19 V of headroom at ss_cold and at the high supply.
- The quad takes about 250 uA a side (budget 200 uA), which raised the
  transistor IIP3 at ss_cold by 0.75 dB for 0.09 mA of supply at tt.

Core
----

Stack out of headroom with regular-threshold devices
   With nfet_01v8 for M1 and M3 at the budget's sizes, the replica top node
   vb_gm sat at 1.52 V at tt and would have passed vdd at ss_cold with
   1.62 V. The VGS of both devices was 0.1 V above the plan's estimate. M1
   and M3, M4 are now nfet_01v8_lvt, and wider (320 um and 96 um), which
   puts vb_gm at 1.27 V at tt and 1.43 V at ss_cold. This departs from the
   budget's 21 mS and 9 mS: gm is now about 30 mS and 14 mS, and the
   input capacitance budget is kept by a smaller C'.

Load tank far above 2.44 GHz
   The first cut resonated at 2.76 GHz at code 4, because the drain and
   divider loads on T1 were smaller than estimated. CT1 grew from 10 um to
   12.95 um plates, which put the typical resonance between codes 3 and 4.

Input match centred at 2.32 GHz
   C' was sized before the 200 fF pad and the Cn path were counted. It
   went from 11 um to 9.6 um plates.

Quad too narrow for the RF current
   With 10 um quad devices the conversion gain was 17 dB at tt. The on
   switch presented about 900 ohm to Cc, so most of the RF current of M3
   and M4 stayed in T2. The quad devices are now 40 um wide with 1.9 pF LO
   coupling capacitors, which gave 20.4 dB. A larger Cint then raised the
   gain to 22 dB.

T2 detuned by the wider quad
   The larger quad source capacitance moved the T2 peak to 2.37 GHz. CT2
   went from 9 um to 8.6 um plates.

Supply current over its row in mismatch
   The first sign-off run put one of the eight mismatch samples at 2.60 mA.
   The ratio of M1 to a 20 um replica varied by about 7.6 % (one sigma),
   and the small bias units (W = 4 um, L = 0.5 um PMOS and W = 2 um,
   L = 1 um NMOS) added about 5 % on irep. The bias units are now
   W = 8 um, L = 1 um and W = 4 um, L = 2 um, the replica is 40 um of M1
   width at 0.2 mA, and the stack runs at 1.4 mA to keep the total near
   2.1 mA. M1 to replica now varies by about 5 % and irep by about 2.6 %.

Quad conducts in pulses (kept)
   Cc ties each quad source node to the common-mode impedance of T2, which
   is a few ohms at twice the LO frequency. The source node therefore
   cannot follow the LO, the on device takes its current in pulses near
   each LO peak, and both devices of a pair are nearly off at the crossing
   (0.52 uA at tt). A copy with the source nodes freed at twice the LO
   frequency conducts at the crossing but gives less gain and a lower
   intercept at the worst corners, so the pulsed quad is kept (Corners and
   margins, section Quad comparison).

Quad current sources in triode at ff_hot
   M5 and M6 had 0.308 V of VSD against 0.338 V of VDSAT at ff_hot, so the
   quad current followed the source voltage and M5, M6 shunted RF current
   at the quad sources. The vb_lo replica's source resistor set the quad
   sources 0.3 V below vdd. It is 45.7 kohm at tt now (was 30 kohm), which gives
   M5 and M6 about 0.44 V of VSD and at least 0.12 V over VDSAT at every
   corner.

Tanks pulled low by the drawn core
   The extracted core loads both tanks more than the 25 fF wire estimates
   did. At tt the T1 tank fell about 5.8 % and the T2 peak about 9 %. CT1
   went from the schematic value to 11.0 um and CT2 to 6.7 um on a side,
   sized on the extracted core, so tt picks code 3 and every corner keeps
   a spare code at the end that it uses.

Trim code out of the sweep
   With the wider trim step, code 0 resonated near the top of the first
   sweep (2.1 to 2.8 GHz) at the fast corners, and less capacitance took
   it outside. The resonance finder raised an error and trim, cg,
   product_if and noise lost their figures. The sweep is 2.0 to 3.0 GHz
   now, and a code with no resonance inside it is reported and left out of
   the pick. The search still fails when no code has one.

Input match moved by the drawn core
   The gate-side capacitance of the drawn core moved the input match down
   in frequency, and the worst S11 over the band passed the -10 dB stretch
   goal at the slow corners. C' is 8.3 um on a side now (was 9.6 um), which
   puts the worst at -10.42 dB at ss_hot on the extracted core.

Noise figure over its limit at ss_hot
   The noise bench first ran at the untrimmed code 4, where the tank sits
   6 % low at ss_hot and the gain to M3 and M4 drops, and read 5.84 dB. The
   bench now runs the trim search first, as the product does, and reads
   4.70 dB there (4.78 dB in the sign-off run on commit f3b9a5f).

IF load and CMFB
----------------

Compensation too small for the grounded load
   0.46 pF Miller capacitors gave 58 degrees at tt with 2 pF from each pin
   to vss, while the differential load alone showed 75 degrees. The
   grounded load puts the second pole near 80 MHz. The capacitors are now
   0.98 pF each.

Current in power-down through the amplifier
   With the sink gate pulled to vss, the input pair conducted backwards and
   drew 0.24 mA through the diode-connected load. A PMOS header on the load,
   gated by pd, cuts the path. At L = 0.15 um the header leaked 64 nA at
   ff_hot, so it is 1 um long and 8 um wide.

Swapped inputs not scored as zero
   With the inputs swapped the loop latched at four corners and showed no
   unity crossing, so the first loop-gain script failed with an error
   instead of printing 0. The sign, gain and sense checks now come first.

CMFB tail near triode at the slow corners
   With a 40 um input pair the tail had less than 0.1 V over VDSAT at
   ss_cold, because the pair needed a large VGS at the IF common mode. The
   pair is 64 um wide now, which leaves 0.108 V at ss_cold, and the CMFB
   phase margin is still lowest at ff_hot.

Slow IF common-mode start-up
   The IF pins sit near vdd in power-down, so the 20 uA tail must move
   about 3.5 pC through the Miller capacitors at enable (0.13 to 0.19 us).
   Pulling the IF pins low in power-down was faster but opened a leakage
   path through the quad sources, so it was not kept.

Bias
----

NMOS iref switch starved iref at ss_cold
   It passed 8.5 uA with 0.21 V left for the chip's mirror. The switch is a
   pfet_01v8_lvt with its gate on pd, which leaves 0.64 V.

Plain mirror for irep out of saturation
   At ss_cold the replica top leaves 0.19 V across the irep devices, and a
   plain mirror of the fixed unit gave 66 % of its current. irep now has
   its own reference whose drain is held at V(irep) by a cascode and a
   level-shift copy.

Plain diode for vb_p
   The quad sources got 169 uA at tt because the diode sat at 0.70 V of VSD
   against 0.32 V on M5 and M6, and a cascode gated from vb_lo then held
   the reference drain at the quad source level. Once M5 and M6 moved to
   0.44 V of VSD, that cascode went into triode at ff_hot and one of eight
   mismatch samples drew 2.44 mA. The reference is a plain diode again,
   and the VSD difference now costs only channel-length modulation at
   L = 1 um (eight samples at most 2.29 mA).

Replica reference cascode in triode at the high supply
   xrcas held the drain of the irep reference at V(irep) while xrref was
   closed as a diode through it. At 1.98 V, V(irep) sits up to 0.86 V below
   vdd and under the gate of xrref, so xrcas went into triode (-0.37 V
   over VDSAT at ff_hot) and the replica ran 4.9 % high. xrcas now feeds a
   node that a common-gate device holds near 0.44 V, and that device
   closes the loop to vb_r.

Supply step through the loop capacitor
   The vb_r loop's 0.5 pF first went from vb_r to vss, so a fast supply
   step appeared across the gates of the irep units and moved irep. The
   capacitor returns to vdd now, so the gates move with their sources. No
   bench in the project applies a supply step, so the size of the peak
   before and after is not recorded.

Integration noise in a settling figure
   With trapezoidal integration the irep current alternated by 1 % from
   step to step, a settling measure failed and kept an old value. The
   block bench uses Gear integration and clears each figure before it is
   measured.

vb_lo decoupling too slow
   1.8 pF on vb_lo gave 0.149 us at ss_hot, because the 10 uA sink slews it
   from vdd at enable. It is 1 pF now.

Power-down with the LO running (open)
   In power-down vb_lo is pulled to vdd, so a running LO swings the quad
   gates 0.6 V above and below vdd. At ss_cold the quad then conducts at
   each LO trough, and the power-down current rises from under 1 nA with
   the LO stopped to 0.71 uA with it running (limit 2 uA). The gate also
   reaches 0.6 V above vdd, which needs an oxide-stress check. A power-down
   level for vb_lo near vdd/2 is the likely fix.

Start-up detector overpowered by its pull-up
   The first detector of the temperature reference sensed ta with a
   2/0.5 um device against one 0.42/8 um pull-up. At ss_cold the pull-up
   won and tst sat at 0.80 V while the reference ran, so the injector kept
   pulling on tb and the reference current came out 39 % high. A 4/1 um
   sense device left tst at 0.57 V at ff_cold. The pull-up is now two
   0.42/8 um devices in series and the sense device 8/1 um, which hold tst
   within 20 mV of vss at the five corners. These figures are from a deck
   of the reference alone, which is not kept.

No model for a 20 um pfet_01v8 at ss
   A single 0.42/20 um pull-up stopped ngspice at the ss corner with
   "Pclm is not positive". The longest pfet_01v8 in the block is now 8 um,
   and the pull-up is two of them in series.

Reference mismatch over its budget
   With 16/2 um delta-VGS units and 8/2 um PMOS mirrors the reference's
   own current varied by 1.65 % over 30 samples at tt, and the share that
   reached rsum by 3.5 % (deck of the reference alone). Units of 32/4 um
   and PMOS mirrors of 16/4 um brought the branch to 0.83 %, but the review
   of the new bias found the mirrored branch at 1.85 % and the share at
   rsum at 1.84 %. The PMOS mirrors are now 32/8 um and xtn, xnr2 16/4 um:
   0.43 % for the branch and 1.26 % for the share (bias_ref, 30 samples).
   Larger xtn, xnr2 (32/8 um) loaded rsum and took the vb_r loop's margin
   at ff_hot from 67.8 to 62.1 degrees, so they stay at 64 um2.

Start-up judged on irep alone
   With the injector tied off, the fixed share still carried irep at
   78 uA in the enable run and after both supply ramps at ss_cold, so the
   ramps matched the enable run and bias_loop printed a start-up time of
   0 us. A run now counts as started only when the reference's resistor
   carries at least 20 mV as well, and the planted fault
   startup_injector_off fails bias_startup at every corner.

Stronger injector slowed the start at ss_cold
   A 1/0.5 um injector in place of 0.42/1 um overshot the reference at
   enable, and irep took 2.70 us to settle at ss_cold in bias_loop against
   0.90 us. The injector stays at 0.42/1 um.

Model
-----

Sign of a3 undecided under the quad fault
   The first fit of a3 failed when the two-tone product lay more than 60
   degrees from either sign of a cubic. With the quad mirror fault at
   ss_hot the product came out at 112 degrees, so model_iip3 exited with
   an error there and the fault counted as not caught, although the other
   corners failed the row. A starved quad's product fits no memoryless
   cubic, but its size still sets the intercept. The fit now reads the sign
   where the angle gives it and otherwise takes a3 compressive, and the
   bench prints the angle (product_angle_deg).

Layout
------

Contact cuts lost off grid
   Magic writes no cut for a contact that lies off the 0.01 um grid, and it
   gives no warning, which left an open in an early drawing. Every contact in
   layout/rxfe_core.tcl is snapped to the grid now.

Supplies, returns and gates drawn for capacitance only
   The first drawing (4eca0fa) fed vdd and vss on single 0.32 um met2
   lines and reached X and the T2 drains through one cut. M1, M3 and M4
   were contacted at one end of 10 and 6 um fingers. None of this showed
   in sign-off, which extracts capacitance only. The core was redrawn with
   gates contacted at both ends, stacked source and drain bars, Cbyp beside
   the vss and t1_c pins and an m5 strap from the vdd pin to M5 and M6
   (Corners and margins, section Resistive paths).

Heads too close with both ends contacted
   Turning off the generator's interleaved gate contacts put the poly heads
   of neighbouring fingers 0.21 um apart at the 0.52 um pitch, against the
   poly spacing rule. The M3, M4 row, whose neighbouring fingers belong to
   different gates, runs at a 0.54 um pitch. The heads of M1, all on one
   gate, are joined into poly, li and met1 bars at the 0.48 um pitch.

A vss wire through the wider M1
   The power-down switch's vss wire ran down on met2 at x = 87.8 um, which
   the first drawing's M1 did not reach. The 70-finger M1 did, and every
   terminal of M1 was shorted to vss. LVS caught it, and the wire now goes
   round the row.

Gate wiring of the redrawn M1
   The gate straps on met2 and met3 next to the drain bar, and the t1_a
   strap laid over them, raised the g1 to t1_a capacitance from 5.4 to
   16.8 fF and g1 to vss from 18 to 37 fF. Cn no longer matched, and the
   NF at ff_hot rose from 5.20 to 5.72 dB, over its 5.5 dB row, with the
   gain at 16.74 dB. The straps are on met2 alone and further from the
   drain bar, the t1_a strap covers the drain bar only, Cn is 5.8 um and
   C' 7.7 um, and Csh is 13.5 um for the extra M3, M4 gate capacitance.
   NF at ff_hot is 5.24 dB and the gain 17.88 dB (``signoff sim
   signoff/rxfe.toml noise cg`` at tt and ff_hot on e028f05, extracted).

T2 detuned by the new M3, M4 row
   Fifty-six fingers of 3 um with their drain risers put the T2 peak 6.2 %
   low at tt. CT2 is 5.3 um now, and the peak lies 0.4 % high at tt
   (trim bench on e028f05, extracted).
