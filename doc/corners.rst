Corners and margins
===================

The front-end meets every transistor row of the specification at the five
corners with its core drawn and extracted. This note records where the
margins stand, which stage sets each of them, the repairs made toward the
aims of the architecture's section Margins over corners, the stack bias
that follows temperature, the runs outside CI (per-stage, headroom,
mismatch, crossings, the quad comparison and the reference resistor's
noise) and the time that CI takes. Each table names the command and the commit it was run on,
and whether the core was the schematic or the extracted layout
(capacitance only).

Where the margins stand
-----------------------

``signoff run signoff/rxfe.toml`` in .ci/run on a clean clone of commit
18d8839 (CI 18d8839), with the extracted core in every bench (the bias
block, the IF load and the coils stay schematic; the tool labels these rows
"on the schematic" because those blocks are not drawn). The last column is
the CI run of 3b0b765, the circuits that 592663f signs off, before the
stack bias followed temperature, where that run's figure is recorded.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (CI 18d8839)
     - Corner
     - Margin
     - CI 3b0b765
   * - Conversion gain, 20 MHz IF
     - 16 dB
     - 18.90 dB (23.80 dB at ss_cold)
     - ff_hot
     - 2.9 dB
     - 17.69 dB, ff_hot (25.89 dB at ss_cold)
   * - NF of LNA and transconductor
     - 5.5 dB
     - 5.23 dB (4.85 dB at ff_hot)
     - ss_hot
     - 0.27 dB
     - 5.34 dB, ff_hot (5.10 dB at ss_hot)
   * - Transistor IIP3, tones at 20 and 30 MHz IF (iip3_schematic)
     - -20 dBm
     - -15.44 dBm (-15.49 dBm from the model, row iip3)
     - ss_cold
     - 4.6 dB
     - -17.92 dBm, ss_cold
   * - S11
     - -8 dB
     - -9.01 dB (code 2)
     - ss_hot
     - 1.0 dB
     - -9.17 dB, ss_hot
   * - Tank resonance after trim
     - 1.5 %
     - 0.45 % (code 1)
     - ss_cold
     - 1.05 %
     - within 0.90 %
   * - Enable settling
     - 2 us
     - 1.28 us
     - ss_cold
     - 0.72 us
     -
   * - Supply at the end of the enable run
     - at least 1.2 mA
     - 1.74 mA
     - ss_cold
     - 0.54 mA
     - (new row)
   * - Supply current, eight samples at tt
     - 2.5 mA
     - 2.375 mA
     - tt sample 6
     - 0.125 mA
     - 2.44 mA
   * - Power-down current
     - 2 uA
     - 0.35 uA
     - ff_hot
     - 1.65 uA
     -
   * - CMFB phase margin
     - 60 deg
     - 65.6 deg
     - ff_hot
     - 5.6 deg
     -
   * - vb_r loop phase margin
     - 60 deg
     - 65.9 deg
     - ff_hot
     - 5.9 deg
     - (new row)
   * - Bias start-up after a 10 us and a 1 ms ramp
     - 10 us
     - 0 us
     - every corner
     - 10 us
     - (new row)
   * - Temperature reference, sigma(I)/I of 30 samples
     - 1 %
     - 0.43 %
     - tt
     - 0.57 %
     - (new row)
   * - Its share at rsum, sigma(I)/I of 30 samples
     - 1.5 %
     - 1.26 %
     - tt
     - 0.24 %
     - (new row)

The stack current that follows temperature (section Stack bias over
temperature) moves the gain toward the middle from both ends: 1.2 dB more
at ff_hot and 2.1 dB less at ss_cold, so the five corners lie 4.90 dB
apart (8.20 dB before). The NF at ff_hot falls by 0.49 dB. The intercept
at ss_cold rises by 2.5 dB, about the gain lost ahead of the quad, whose
current division sets the intercept there (section Per-stage runs). The
NF at ss_hot rises by 0.13 dB and is now the worst: the resistor's high
corner holds the temperature share flat there, and the stack at tt was set
a little lower to hold the tt supply with the reference's own current, so
the ss_hot stack runs at 1.313 mA against 1.377 mA before (headroom
18d8839 and 0b35628, schematic). M5 carries 237 to 255 uA over the five
corners, so the IF figures move with the stack. The labels of the runs
are listed in Design review, section Runs.

Per-stage runs
--------------

``make stages`` on commit 0b35628, schematic (the bench probes device
currents, which only the schematic keeps). One two-tone record at -45 dBm
a tone, with tones at 20 and 30 MHz IF, gives the gain to each point and the
third-order product there. The schematic lacks the drawn core's T1
capacitance, so its trim search runs out of range at ff_hot (code 7,
4.4 % high), which exaggerates the T1 loss at that corner. The extracted
core is trimmed to 0.31 % there.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ff_hot
     - IIP3 at tt, ss_cold, ff_hot
   * - M1 gate
     - 8.15 dB
     - 8.32 dB
     - 8.68 dB
     - -1.2, -5.0, 2.3 dBm
   * - M3, M4 gates, differential
     - 17.59 dB
     - 19.11 dB
     - 15.31 dB
     - -5.9, -9.4, -2.9 dBm
   * - M3, M4 drain current, differential
     - 73.5 mS
     - 96.7 mS
     - 52.1 mS
     - -10.6, -14.6, -6.3 dBm
   * - Quad current, side p
     - 19.1 mS
     - 29.6 mS
     - 11.7 mS
     - -16.6, -19.7, -12.0 dBm
   * - IF, differential
     - 22.58 dB
     - 26.61 dB
     - 17.50 dB
     - -16.1, -18.8, -11.9 dBm

The intercept at ss_cold is set by the current division at the quad
sources. From the M3, M4 drain current to the quad current the IM3 rises
by 10.2 dB at ss_cold (-60.9 to -50.7 dBc) and by 12.0 dB at tt, while
the transconductors themselves leave the intercept at -14.6 dBm. The quad
takes its current in pulses, so the share of the RF current that it takes
from T2 and M5, M6 depends on the signal.

The gain and noise at ff_hot are lost along the whole chain, not in one
stage. Against tt, the T1 tank and the M3, M4 gates lose 2.8 dB (partly the
schematic's detuning), the transconductors 0.7 dB, the quad division
1.3 dB and the IF load 0.8 dB, whose resistors are at their low corner. The
M1 gate gains 0.5 dB. The NF follows the gain to the M3, M4 gates.

Aims
----

The aims are not locked rows. The figures below are from the extracted
core, which is what the sign-off simulates (CI 18d8839 unless named).

.. list-table::
   :header-rows: 1

   * - Aim
     - Best figure
     - Corner
     - Status
   * - Conversion gain at least 19.5 dB
     - 18.90 dB (18.03 dB at ff, 85 C, 1.62 V, crossings 18d8839)
     - ff_hot
     - missed
   * - Five corners within 5 dB
     - 4.90 dB
     - ss_cold against ff_hot
     - met
   * - NF of LNA and transconductor at most 5.0 dB at ff_hot, capacitance
       only
     - 4.85 dB
     - ff_hot
     - met
   * - NF of LNA and transconductor at most 4.5 dB
     - 5.23 dB (4.85 dB at ff_hot)
     - ss_hot
     - missed
   * - Transistor IIP3 at least -17 dBm
     - -15.44 dBm
     - ss_cold
     - met
   * - Enable settling at most 1.5 us
     - 1.28 us
     - ss_cold
     - met
   * - Supply current at tt within 0.1 mA of 2.08 mA
     - 2.153 mA, 0.073 mA more (idd 18d8839)
     - tt
     - met
   * - Eight mismatch samples below 2.4 mA
     - 2.375 mA
     - tt
     - met

The gain aim is also given at its worst crossing (section Crossings). The
NF and IIP3 aims have figures at the five corners only, because NF and
IIP3 were not run at the crossings.

Four attempts are recorded, each with ``signoff sim`` at the corners named,
on the extracted core unless a figure is marked schematic. The starting
point of the first three is commit 4538055: gain 18.10 dB at ff_hot and
25.28 dB at ss_cold, NF 5.08 dB at ff_hot and 4.99 dB at ss_hot, IIP3
-17.79 dBm at ss_cold and -17.37 dBm at ff_cold, supply 2.08 mA at tt and
2.29 mA at ff_hot.

1. A stack current that rises with temperature. The two NMOS units that
   set the replica reference were replaced by 16 weak-inversion NMOS units
   degenerated by a res_high_po resistor against two diodes fed from vb_p,
   with the resistor sized for an unchanged tt supply. The supply at
   ff_hot rose to 2.62 mA (schematic), because the resistor's low corner
   adds to the temperature rise there. The corners were then held under
   the 2.5 mA of the typical row, so this was rejected.
2. Half of that reference kept fixed and half rising with temperature.
   Gain 18.79 dB at ff_hot and 24.49 dB at ss_cold (5.7 dB apart), NF
   4.81 dB at ff_hot and 4.99 dB at ss_hot, IIP3 -16.72 dBm at ss_cold and
   -17.46 dBm at ff_cold. The ff_hot supply was 2.49 mA (schematic),
   with no margin left under 2.5 mA, the NF at ss_hot did not move
   (the resistor is at its high corner there) and the ff_cold intercept
   fell. Rejected.
3. The quad at 250 uA a side (was 200 uA), from a vb_p reference at 0.8 of
   the unit width. Gain 18.60 dB at ff_hot, IIP3 -17.04 dBm at ss_cold and
   -16.27 dBm at ff_cold, supply 2.18 mA at tt (0.09 mA more) and 2.38 mA
   at ff_hot. Kept (commit e6c104f). The replica loop that followed
   (0b35628) took the ff_hot stack back by 3.5 %, to 18.33 dB and
   5.20 dB NF there, and the redrawn core (3b0b765) to 17.69 dB and
   5.34 dB.
4. The architecture now lets the hot corners draw up to 2.8 mA, so
   attempt 2 came back in a form that holds its own mismatch: a delta-VGS
   reference across res_high_po sets 0.60 of the replica's reference
   current at tt (commits c2c7cd8 to ba0bc63, section Stack bias over
   temperature). Against CI 3b0b765 the gain is 18.90 dB at ff_hot
   (17.69) and 23.80 dB at ss_cold (25.89), 4.90 dB apart, the NF
   4.85 dB at ff_hot (5.34) and 5.23 dB at ss_hot (5.10), the IIP3
   -15.44 dBm at ss_cold (-17.92), and the supply 2.153 mA at tt
   (2.166 mA) and 2.677 mA at ff_hot (idd 18d8839). Kept.

The spread, the NF at ff_hot and the intercept are met. Two aims stay
missed:

- The gain of 19.5 dB at ff_hot. The ff_hot stack rose from 1.509 mA
  (headroom 0b35628) to 1.781 mA (headroom 18d8839), 18 %, for 1.2 dB of
  gain. The 0.6 dB still missing would take about 9 % more, some 0.16 mA,
  and ff_hot already draws 2.677 mA of the 2.8 mA it may draw.
- The NF of 4.5 dB at ss_hot. A delta-VGS/R current cannot rise at
  ss_hot, where the resistor's high corner cancels the temperature
  (design review, case 39). What is left there is in the stack's devices
  and the input match, which the drawn core keeps fixed; the NF with
  wire resistance at ss_hot comes with ``make rc`` at the resistance
  corners.

Stack bias over temperature
---------------------------

The stack runs near weak inversion, where gm follows the current over the
thermal voltage, so a fixed current loses gm of M1 and of M3, M4 as the
temperature rises. Since commit c2c7cd8 part of the replica's reference
current follows absolute temperature (circuits/rxfe_bias.sp, section Stack
current that follows temperature):

- A delta-VGS reference. xta and the eight units xtb1 to xtb8 (each
  32/4 um) run in weak inversion at equal current, set by the PMOS mirror
  xtpa, xtpb (32/8 um lvt), so the drop across xtres (res_high_po,
  2.85 um by 110 um, 12.7 k) is n kT/q ln 8, about 80 mV at tt, and the
  branch carries 6.3 uA that goes as T/R.
- Its copy. xtpo (64/8 um) gives twice the branch current into the diode
  xtn (16/4 um), and xnr2 (16/4 um) sinks its copy at rsum beside the fixed
  share xnr1 from iref. At tt the temperature share is 0.60 of what rsum
  sinks; the vb_r loop sets the ten irep units to about ten times that sum.
- Start-up. The reference also has a state with no current. The detector
  xtsd senses xta's gate, and while it is low the long pull-up xtsp1,
  xtsp2 lifts tst and the injector xtsi draws current out of tb, which
  turns the PMOS mirror on. Once the branch runs, xtsd holds tst near vss.
  pd cuts the detector's pull-up and holds the injector's gate low, so
  neither conducts in power-down, where xtpd and xtpu hold the reference in
  its zero state.

A current that goes as T/R does not rise alike at every corner, because
the res_high_po resistor has its own corners:

- tt and ff: the resistor is at or below its typical value, so the
  temperature share rises from cold to hot, and with it the stack
  current, which holds gm at the hot corners (ff_hot most).
- ss_hot: the resistor is at its high corner, which cancels the
  temperature rise, so irep is within 2 % of tt and the bias does nothing
  for the NF there (design review, case 39).
- ss_cold: both the cold and the resistor's high corner lower the share,
  so irep runs 21 % under tt, and the gain there, the highest of the five
  corners, falls toward the others.

``make headroom`` (schematic, LO running) and ``make bias-loop``
(schematic) on 18d8839 give the currents, ``signoff sim signoff/rxfe.toml
idd --samples 0`` on 18d8839 the supply current, and the CI run of 18d8839
(extracted core) the gain and NF:

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - irep (uA)
     - Stack, M1 (mA)
     - M5 (uA)
     - Supply (mA)
     - Gain, 20 MHz IF (dB)
     - NF (dB)
   * - tt
     - 195.8
     - 1.348
     - 246.8
     - 2.153
     - 21.74
     - 4.19
   * - ss_hot
     - 192.4
     - 1.313
     - 242.0
     - 2.091
     - 21.64
     - 5.23
   * - ss_cold
     - 155.1
     - 1.041
     - 236.5
     - 1.756
     - 23.80
     - 3.37
   * - ff_hot
     - 242.8
     - 1.781
     - 254.5
     - 2.677
     - 18.90
     - 4.85
   * - ff_cold
     - 198.5
     - 1.429
     - 250.7
     - 2.264
     - 21.17
     - 3.07
   * - ff, 85 C, 1.62 V
     - 240.1
     - 1.692
     - 246.0
     - 2.565
     - 18.03
     - -
   * - ss, -40 C, 1.98 V
     - 161.9
     - 1.106
     - 247.0
     - 1.855
     - 25.04
     - -
   * - ff, 85 C, high R and C
     - 197.5
     - 1.468
     - 257.2
     - 2.308
     - 20.98
     - -
   * - ss, -40 C, low R and C
     - 188.6
     - 1.257
     - 234.4
     - 2.012
     - 21.85
     - -
   * - ss, 85 C, low R and C
     - 242.8
     - 1.643
     - 239.8
     - 2.484
     - 20.05
     - -
   * - tt, -40 C
     - -
     - -
     - -
     - 1.963
     - 23.00
     - -
   * - tt, 85 C
     - -
     - -
     - -
     - 2.312
     - 20.71
     - -

At the five corners the currents are from headroom 18d8839, the supply
from idd 18d8839 and the gain and NF from CI 18d8839. At the crossings the
currents are from the same run (its passive and supply crossings) and the gain and supply from crossings 18d8839 (section
Crossings). The headroom run does not cover tt at -40 C and 85 C, and the
NF was not run at the crossings.

Against tt, irep rises 24 % at ff_hot and falls 21 % at ss_cold, and stays
within 2 % at ss_hot and ff_cold. The low passives at ss and 85 C take it
to 242.8 uA, as much as ff_hot: the resistor's low corner adds to the
temperature there. The stack follows irep through the replica, and its
ratio to irep rises at the fast corners (section Headroom). M5 and M6
stay within 234 and 258 uA everywhere, since vb_p comes from iref and not
from the temperature share. The supply current is highest at ff_hot,
2.677 mA, and at most 2.565 mA over the crossings, within the 2.8 mA that
the architecture allows the hot corners.

The spread of the conversion gain over the five corners narrows from
8.2 dB (CI 3b0b765) to 4.90 dB, and the NF at ff_hot falls from 5.34
to 4.85 dB. The NF at ss_hot, where the resistor's high corner holds
the current flat, moves from 5.10 to 5.23 dB.

Budgets, against the limits that the architecture sets for this bias:

.. list-table::
   :header-rows: 1

   * - Budget
     - Figure
     - Run
     - Status
   * - Supply at tt, nominal sample, not above 592663f's 2.166 mA
     - 2.153 mA
     - idd 18d8839
     - met
   * - Largest of eight samples at tt at most 2.45 mA
     - 2.375 mA
     - CI 18d8839
     - met
   * - Mean plus three sigma of 30 samples at most 2.45 mA
     - 2.436 mA
     - mismatch 18d8839 (section Mismatch)
     - met
   * - At most 2.8 mA at every corner and crossing
     - 2.677 mA at ff_hot, 2.565 mA at ff, 85 C, 1.62 V
     - idd 18d8839, crossings 18d8839
     - met
   * - sigma(I)/I of the reference at most 1 %
     - 0.43 % (branch); 1.26 % for its share at rsum, held to 1.5 %
     - CI 18d8839, 30 samples each
     - met
   * - Power-down current under 2 uA at ff_hot
     - 0.35 uA
     - CI 18d8839
     - met
   * - Enable settling within 2 us
     - 1.28 us at ss_cold
     - CI 18d8839
     - met

The reference's mismatch is held by its units: each delta-VGS unit is
128 um2, sixteen times the bias block's 8 um2 NMOS mirror unit, the PMOS
mirrors 256 um2, xtn and xnr2 64 um2, and xtres 2.85 um wide. The rows
temperature_reference_mismatch and temperature_share_mismatch read the
bench bias_ref, 30 fixed-seed samples of the bias block alone, and hold
the branch to 1 % and the share at rsum, which adds the two mirrors
xtpo and xtn, xnr2, to 1.5 %.

The reference resistor's noise is in .noise, since res_high_po carries
its thermal noise in the kit's model: section Reference resistor noise
gives the NF at tt with xtres and with a noiseless copy, 0.0003 dB apart
(on 981f177, before the reference's mirrors were enlarged).
Its share of the output noise power at 2.442 GHz is 1.4e-12 % there, so
the reference costs no NF.

Start-up and the bias loop are rows at every corner (section vb_r loop):
bias_loop_stability (at least 60 degrees), bias_startup (at most 10 us
after a 10 us and a 1 ms supply ramp) and enable_final_current (the
supply current at the end of the enable run at least 1.2 mA, which a
stack that never started cannot give). In CI 18d8839 the least phase
margin is 65.9 degrees (ff_hot), every start-up time is 0, and the
least final supply 1.74 mA (ss_cold). Tying off the injector
is a planted fault (tests/faults) that bias_startup catches.

Headroom
--------

``make headroom`` on the circuits and benches of commit 18d8839,
schematic, with the LO running, at the five corners, at the three passive
crossings of benches/crossings.toml and at the two supply crossings. Every
current source and stacked device keeps at least 0.1 V of VDS over VDSAT.
The least margins are 0.106 V (xnr3, a sink of the vb_r loop, at ss,
85 C, low R and C), 0.108 V (CMFB tail, ss_cold), 0.116 V (quad, LO
static, ss_hot), 0.117 V (the irep units, ff, 85 C, 1.62 V), 0.141 V
(xnr2, the temperature share's sink, at ss, 85 C, low R and C) and
0.158 V (vb_lo replica, ff_hot). These are listed and not held to the
0.1 V:

- The quad devices at the LO peak (-0.33 V at ss_hot to -0.02 V at
  ff_cold, -0.27 V at ff, 85 C, 1.62 V), where the on switch is in triode
  as a switch should be.
- The irep units and their reference xrref at the slow corners (-0.008 V
  at ss_cold, -0.006 V at ss_hot), by design. The reference sits at the
  same drain voltage, so the copy holds.
- The iref switch, the vref divider switch, the CMFB header, the lower
  four units of the level-shift sink, and the start-up detector's pull-up
  xtsp1 and sense device xtsd, which are switches, parts of one long
  device or logic levels.

The stack, replica and quad currents from the same run are in section
Stack bias over temperature. The ratio of M1 to the replica still rises at
the fast corners (6.88 at tt, 7.33 at ff_hot), because M3 at about 1.2 V
of VDS over VDSAT has a lower threshold than the diode M3r (DIBL at
L = 0.15 um). Lengthening M3, M4 and M3r would remove it but changes the
drawn core and the M3 gate capacitance that the Cint, Csh divider is sized
for, so it is left.

vb_r loop
---------

``make bias-loop`` on the circuits and benches of commit 18d8839,
schematic. The bench runs rxfe_bias alone with the core's replica devices
on irep. Its loop gain comes from double injection at vb_r, ahead of all
eleven gates, on an open copy of the cell that the post script compares
with the cell simulated. Start-up is timed after a 10 us and after a 1 ms
supply ramp from 0 V with pd low, from the end of the ramp until irep
stays within 2 % of its value in the enable run (0 when it is there before
the ramp ends), and a run counts as started only when the temperature
reference is live too (V(tr) at least 20 mV). Enable settling is from the
pd edge with the supply up. The locked rows bias_loop_stability (at least
60 degrees) and bias_startup (at most 10 us) read the same bench at the
five corners in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM (deg)
     - GM (dB)
     - Unity gain (MHz)
     - Start-up, 10 us and 1 ms ramps (us)
     - Enable settling (us)
     - irep (uA)
   * - tt
     - 68.1
     - 21.3
     - 19.1
     - 0, 0
     - 0.906
     - 195.8
   * - ss_hot
     - 73.3
     - 23.8
     - 12.6
     - 0, 0
     - 1.010
     - 192.3
   * - ss_cold
     - 74.4
     - 24.7
     - 15.6
     - 0, 0
     - 0.898
     - 155.5
   * - ff_hot
     - 65.9
     - 20.3
     - 19.8
     - 0, 0
     - 0.878
     - 242.8
   * - ff_cold
     - 67.9
     - 21.6
     - 23.5
     - 0, 0
     - 0.813
     - 198.5
   * - ff, 85 C, 1.62 V
     - 66.6
     - 20.8
     - 17.9
     - 0, 0
     - 0.902
     - 239.9
   * - ss, -40 C, 1.98 V
     - 69.7
     - 22.9
     - 20.6
     - 0, 0
     - 0.875
     - 161.9

Against the loop before the temperature reference (commit 0e54e79, 70.7
to 79.2 degrees) the margin is 2.6 to 4.8 degrees lower, and the slow
corners keep the most. Enable settling of irep to 2 % takes 0.8 to 1.0 us,
against 0.10 to 0.14 us on 0e54e79; the whole front-end's enable row still
settles within its 2 us (section Stack bias over temperature).

Mismatch
--------

``make mismatch`` on the circuits and benches of commit 18d8839, extracted
core, 30 fixed-seed samples at tt (idd bench, LO running, no RF).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Extremes
   * - Supply current
     - 2.197 mA
     - 0.080 mA
     - 2.065 (sample 26) and 2.375 mA (sample 6)
   * - IF differential DC offset
     - 0.34 mV
     - 1.13 mV
     - -1.91 (sample 16) and 2.45 mV (sample 10)
   * - IF common mode
     - 0.902 V
     - 3.0 mV
     - 0.896 and 0.908 V

The mean plus three sigma of the supply current is 2.436 mA, within the
2.45 mA that the stack bias over temperature is held to, and the largest
sample is 0.125 mA under the 2.5 mA row. Against commit 0b35628 (mean
2.181 mA, sigma 0.086 mA) the temperature reference adds 16 uA to the mean
and no spread: its own mismatch is held by the rows
temperature_reference_mismatch and temperature_share_mismatch. The eight
samples of the sign-off rows if_offset and if_common_mode (stretch, no
limit) are printed by every sign-off run.

Crossings
---------

``make crossings`` on the circuits and benches of commit 18d8839,
extracted core, each block's shortest bench once at each crossing
(mismatch samples left out). The passive crossings take their corners
from benches/crossings.toml. The benches are trim, s11, idd, pd, enable,
cmfb_loop and cg, and neither the noise bench nor the two-tone bench was
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.62 V
     - ss, -40 C, 1.98 V
     - tt, -40 C
     - tt, 85 C
     - ss, -40 C, low R and C
     - ff, 85 C, high R and C
     - ss, 85 C, low R and C
   * - Conversion gain (dB)
     - 18.03
     - 25.04
     - 23.00
     - 20.71
     - 21.85
     - 20.98
     - 20.05
   * - Trim code, residual (%)
     - 6, -0.44
     - 1, 0.55
     - 3, 0.42
     - 3, 0.28
     - 6, -0.71
     - 1, 0.89
     - 6, -0.81
   * - T2 peak error (%)
     - 2.51
     - -0.90
     - 0.94
     - 0.18
     - 1.72
     - -0.39
     - 0.90
   * - Worst S11 over codes (dB)
     - -11.14
     - -9.74
     - -11.55
     - -10.91
     - -12.81
     - -9.04
     - -12.36
   * - Supply current (mA)
     - 2.565
     - 1.855
     - 1.963
     - 2.312
     - 2.012
     - 2.308
     - 2.484
   * - Power-down current (uA)
     - 0.21
     - 0.28
     - 0.01
     - 0.03
     - 0.16
     - 0.35
     - 0.00
   * - Enable settling (us)
     - 0.94
     - 1.02
     - 1.11
     - 0.80
     - 0.91
     - 1.12
     - 1.04
   * - Supply at the end of the enable run (mA)
     - 2.54
     - 1.84
     - 1.94
     - 2.30
     - 1.99
     - 2.30
     - 2.46
   * - CMFB phase margin (deg)
     - 66.1
     - 70.2
     - 68.7
     - 67.7
     - 66.5
     - 69.4
     - 65.6

Every block works and meets its rows at every crossing, and the supply
current stays under the 2.8 mA that the hot corners may draw, 2.565 mA
at most (ff, 85 C, 1.62 V). The current now follows temperature, so the
hot crossings draw more than before (2.220 mA at ff, 85 C, 1.62 V on
0b35628) and the cold ones less. The gain at ff, 85 C and 1.62 V is
18.03 dB (row 16 dB, aim 19.5 dB, 17.40 dB on 0b35628), and the worst S11
at ff with high passives is -9.04 dB at code 2 (row -8 dB, stretch
-10 dB). Every crossing ends off codes 0 and 7, within 0.89 % after trim.

Quad comparison
---------------

``make quad-compare`` on commit 2cd9f1e. The free copy has a trap (1 nH
with an ideal 1.062 pF, resonant at twice the LO frequency) between T2's
centre tap and vdd, from benches/quad_free_sources.patch, so the quad
source nodes can follow the LO at 2 fLO. Gain and IIP3 are on the extracted
core, and the crossover current (the least current of a quad device at
the LO crossing) is from quad_lo on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - Sources free
   * - Conversion gain, worst (ff_hot)
     - 18.60 dB
     - 18.42 dB
   * - Conversion gain, tt
     - 22.58 dB
     - 22.44 dB
   * - Transistor IIP3, worst (ss_cold)
     - -17.04 dBm
     - -17.38 dBm
   * - Transistor IIP3, ff_cold
     - -16.27 dBm
     - -16.38 dBm
   * - Transistor IIP3, ff_hot
     - -12.22 dBm
     - -11.85 dBm
   * - Crossover current, least over corners
     - 0.21 uA (ff_cold)
     - 2.78 uA (ff_cold)
   * - Crossover current, tt
     - 1.71 uA
     - 12.2 uA

Freeing the sources lets the quad conduct at the crossing, but it costs
0.1 to 0.2 dB of gain at every corner and 0.34 dB of intercept at the worst
corner. The run does not separate the causes, and the trap's own loss (a
coil Q of 10) is one of them. The design keeps Cc direct to T2.

Reference resistor noise
------------------------

``make ref-noise`` on commit 981f177, tt, extracted core. The noise bench
runs on the design and on a copy where benches/ref_resistor_noiseless.patch
puts a noiseless 12.67 k resistor in place of xtres, the temperature
reference's resistor in rxfe_bias. The noise_sources bench gives every
device's share of the output noise power at 2.442 GHz, differential at the
quad sources with the LO static, as the NF row measures it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - NF, design
     - 4.1812 dB
   * - NF, xtres noiseless
     - 4.1809 dB
   * - Difference
     - 0.0003 dB
   * - Share of xtres in the output noise power
     - 1.4e-12 %

The resistor xtres gives 1.2e-15 V/sqrt(Hz) at the quad sources against 1.03e-8
V/sqrt(Hz) in all, which is worth about 4e-14 dB of NF. The 0.0003 dB that
the copy gains is therefore not the noise of xtres. The plain resistor
moves the bias a little, and the gain at the quad sources rises by 0.012 %
while the output noise rises by 0.006 %.

The device shares add up to 100.0 % of onoise_spectrum. The extracted core
lists every finger as a device, so the table in the run folder ranks
fingers (after Lg and T1 come seven of the 28 equal M4 fingers, in name order).
Grouped by device, the output noise power is shared as follows.

.. list-table::
   :header-rows: 1

   * - Device
     - Entries
     - Share
   * - M1
     - 70 fingers
     - 35.0 %
   * - M4
     - 28 fingers
     - 23.6 %
   * - Lg series resistance (xlg)
     - 1
     - 16.3 %
   * - M3
     - 28 fingers
     - 11.8 %
   * - T1 series resistances (xt1)
     - 2
     - 6.9 %
   * - Quad
     - 32 fingers
     - 2.1 %
   * - M5, M6
     - 20 fingers
     - 1.6 %
   * - T2 series resistances (xt2)
     - 2
     - 1.2 %
   * - Ls series resistance (xls)
     - 1
     - 0.7 %

The bias block and the IF load together give 0.0003 %.

Resistive paths
---------------

Sign-off extracts the core with capacitance only, and the kit's MOSFET
model has no gate resistance. ``make paths`` extracts the drawn core with
wire resistance (benches/rc.toml) into build/rc and solves each budgeted
path from its pin, with equal currents into every terminal that the pin
feeds, and the worst terminal held to the budget. ``make rc`` then runs
noise, idd and cg at tt and ff_hot on that netlist against the
capacitance-only benches of signoff/rxfe.toml, each at its nominal
sample. Magic's rc extraction reaches each finger's gate terminal at
mid-channel through the poly contacts and half the finger's poly, so make
rc scales that lumped poly out of the wires at the terminal and puts the
distributed figure of the drawn fingers (build/layout/rxfe_core.gates,
benches/gates.py) in series with every finger.

The first drawing (commit 4eca0fa, extracted, ``make rc
GATES=benches/rc_first_drawing.gates``, runs build/rc/rc_run and
build/rc/c_run) failed every budget:

.. list-table::
   :header-rows: 1

   * - Path
     - 4eca0fa worst (ohm)
     - aae1a80 worst (ohm)
     - aae1a80 mean (ohm)
     - Budget (ohm)
   * - t2_a to M3 drains, t2_b to M4 drains
     - 12.7, 12.5
     - 4.48, 4.16
     - 4.45, 4.12
     - 1
   * - t1_c to M3, M4 sources
     - 10.3
     - 2.68
     - 2.53
     - 1
   * - t1_a to M1 drains
     - 1.96
     - 1.89
     - 1.77
     - 1
   * - m1_s to M1 sources
     - 1.14
     - 1.02
     - 0.89
     - 1
   * - vss to M1r sources
     - 57.4
     - 4.97
     - 4.51
     - 1
   * - vss to each Cbyp bottom plate
     - 25.1, 82.4
     - 0.37, 0.42
     - 0.37, 0.42
     - 1
   * - vdd to M5, M6 sources
     - 112
     - 3.71
     - 3.47
     - 2
   * - vdd, vss to every other source, drain or plate
     - 128, 172 (bodies included)
     - 82.9, 31.1
     - 62.1, 25.5
     - 5

The redrawn core (commit aae1a80, ``make paths``, extracted) meets the Cbyp
budget, and most of what is left on the other paths lies inside the
devices. Magic's extraction joins each source or drain strip to its metal
through the diffusion contacts of that strip (185 ohm a contact on n
diffusion, 585 ohm on p diffusion in the kit's tech file), about 67 ohm for
a 3 um strip of M3. The 14 drain strips of M3 then set 4.3 of its 4.45 ohm
before any wiring, and the same floor holds the other stack paths, M1r,
M5 and M6, and the minimum-size trim drivers and pulls, which carry no DC
current. Meeting 1 ohm on the stack would take several times the device
widths. The budgets stay in signoff/pending with these figures.

Gate resistance from the drawn fingers (benches/gates.py on the gates
table of aae1a80): M1 2.6 ohm (1.5 ohm of poly in 70 fingers of 4 um
contacted at both ends and 1.1 ohm of contacts), M3 and M4 5.6 ohm each,
each quad device 16.7 ohm, against the budgets of 3, 10 and 20 ohm. The
first drawing's were 43.7, 56.8 and 16.7 ohm.

Trim centring
-------------

The trim's frequency steps from ``make trim`` on commit aae1a80 (extracted),
with the code picked at each corner and crossing and its residual:

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps from code 0 to 7 (%)
     - Code
     - Residual (%)
   * - tt
     - 2.34, 2.34, 2.12, 2.27, 1.76, 1.97, 1.63
     - 3
     - 0.34
   * - ss_hot
     - 2.49, 2.49, 2.25, 2.38, 1.90, 2.09, 1.76
     - 1
     - 0.29
   * - ss_cold
     - 2.49, 2.49, 2.26, 2.38, 1.90, 2.11, 1.76
     - 1
     - 0.56
   * - ff_hot
     - 2.19, 2.20, 1.98, 2.17, 1.63, 1.85, 1.51
     - 6
     - 0.41
   * - ff_cold
     - 2.19, 2.20, 1.98, 2.17, 1.63, 1.85, 1.51
     - 6
     - 0.30
   * - ff, 85 C, 1.62 V
     -
     - 6
     - 0.45
   * - ss, -40 C, 1.98 V
     -
     - 1
     - 0.64
   * - tt, -40 C and 85 C
     -
     - 3, 3
     - 0.45, 0.27
   * - ss, -40 C, low R and C
     -
     - 6
     - 0.71
   * - ff, 85 C, high R and C
     -
     - 1
     - 0.90

Every corner and crossing ends within 0.90 % and off codes 0 and 7, so
each keeps a spare code at the end it uses. Bit 2 is drawn in 5.5 um units
(5.6 um before), which takes the MSB step at tt from 2.59 % on the first
drawing to 2.27 %, between its neighbours. CT2 is 5.3 um, so the T2 peak
lies 0.37 % high at tt.

The aim of every step within 2.0 to 2.4 % is out of reach of a binary
array, and the architecture has dropped it: each corner is held within
half its local step (at most 1.25 %) and off codes 0 and 7 instead. The steps from code 0 to 1, 2 to 3, 4 to
5 and 6 to 7 all add the same bit-0 capacitance, while the tank
capacitance grows by about 1.3 from code 0 to code 6, so the last step is
about 0.75 of the first: 2.34 % against 1.63 % at tt here. Three drawings
record it (at tt): 4eca0fa with 2.33 to 1.62 % and a 2.59 % MSB step,
58096fb with 2.36 to 1.63 %, and aae1a80 with 2.34 to 1.63 %. Equal
frequency steps need a thermometer-coded array with units graded over the
code range, which is a new decoder in the core and is left for a later
review.

``make rc`` on the redrawn core ran at tt and ff_hot with the CI run of
3b0b765 sharing the machine. Its .noise part, on the drawing of 3b0b765
with the gates table of that drawing, gives the noise figure below
against the capacitance-only figures of the CI run of 3b0b765 (extracted
both):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Capacitance only
     - With wire and gate resistance
     - Shift
     - Budget
   * - NF of LNA and transconductor
     - tt
     - 4.13 dB
     - 4.84 dB
     - +0.71 dB
     - 0.2 dB
   * - NF of LNA and transconductor
     - ff_hot
     - 5.34 dB
     - 6.32 dB
     - +0.98 dB
     - 0.2 dB

The first drawing's shifts were +3.16 and +3.76 dB. The gain and supply
current of the redrawn core with resistance were not obtained: its cg runs
passed the 60-minute limit that benches/rc.toml then set (now 120 minutes)
while CI shared the machine, and the rerun did not finish in the time
available. The NF shift stays over its budget and in signoff/pending.

Shorting the extracted resistors of one net at a time in the .noise run of
e028f05 (an earlier drawing with the same devices, tt, a scratch copy of
the make rc netlist) split its +0.97 dB: the g1 wiring 0.39 dB, the T1
side (t1_a, t1_b) 0.18 dB, m1_s 0.12 dB, the M3, M4 gates 0.10 dB, vdd and
the quad sources 0.08 dB, vss 0.08 dB and X 0.04 dB. The in-finger gate
resistance of M1 alone was 0.05 dB. The g1 feed was then rebuilt with a
wide via field and met3 straps (aae1a80), which took 0.27 dB off the
shift at tt. What is left is spread over many nets, and part of it is the
devices' own diffusion contacts.

CI time
-------

.ci/run on a clean clone took 2,359 s on 592663f. The sign-off run of
e7a8b71 (``signoff run signoff/rxfe.toml`` with 8 jobs, a 5 ps step; label
sign-off e7a8b71) took 3,609 s for rxfe.toml alone: 2,482 s of spec rows and
1,126 s of planted faults, 16,528 s of bench time in all. The table gives
each bench's seconds at each corner, from ``python3 benches/runs.py times``
on that run and on the run folder of CI 18d8839. A command bench now prints
the CPU seconds of its ngspice runs (cpu); the others are timed from the
times their files were written (wall), which in CI 18d8839 counts the wait
for a core, since 18 jobs and the tests shared eight cores there. The
e7a8b71 figures are all wall times, with 8 jobs on the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - e7a8b71, s a corner
     - 18d8839, s a corner
     - 18d8839, total s
     - Measured as
   * - product_if
     - 338 to 387
     - 315 to 333
     - 1,605
     - cpu
   * - pd
     - 117 to 135
     - 314 to 322
     - 1,595
     - wall
   * - model_iip3
     - 368 to 398
     - 220 to 229
     - 1,121
     - cpu
   * - idd, eight samples at tt
     - 878 in all
     - 1,039 in all
     - 1,039
     - wall
   * - model_band
     - 855 to 887
     - 191 to 204
     - 985
     - cpu
   * - model
     - 870 to 897
     - 158 to 164
     - 805
     - cpu
   * - cg
     - 371 to 392
     - 98 to 101
     - 494
     - cpu
   * - noise
     - 85 to 92
     - 70 to 74
     - 361
     - cpu
   * - bias_loop
     - 9 to 12
     - 21 to 31
     - 128
     - wall
   * - trim
     - 6 to 9
     - 19 to 23
     - 103
     - wall
   * - s11
     - 7 to 8
     - 15 to 18
     - 82
     - wall
   * - enable
     - 4 to 5
     - 10 to 14
     - 58
     - wall
   * - cmfb_loop
     - 2 to 3
     - 4 to 7
     - 26
     - wall
   * - bias_ref, 30 samples at tt
     - 14 in all
     - 25 in all
     - 25
     - wall
   * - All spec benches
     - 16,528
     -
     - 8,427
     -

The planted faults of CI 18d8839 took 1,028 s (quad_mirror_tenth, five
model_iip3 runs, cpu), 80 s (startup_injector_off) and 22 s
(cmfb_inputs_swapped). In CI 18d8839 the configurations ran side by side
with the tests beside them: rxfe.toml 934 s of spec rows and 220 s of
faults, rxfe_core.toml 54 s of spec rows, 28 s of DRC and 14 s of faults,
and the tests 250 s, so rxfe.toml sets the wall time. .ci/run took 1,174 s
in all, under the 22 minutes (1,320 s) that leave room for the I/Q
variant's configuration within 30 minutes.

What was changed, each at its cause (commit 18d8839):

- The model bench ran the 2 MHz product comparison that product_if also
  ran, and the 20 MHz gain. product_if now prints the model's 2 MHz
  figure beside its own, and the model bench runs the 20 MHz gain alone
  (benches/model.py, modes product and gain).
- The gain of every mixing run was read from 100 to 600 ns. It is now
  read over whole periods of the IF from 100 ns, at least 100 ns long
  (benches/conversion.py, gain_window), and the transient stops at the end
  of that window: at 200 ns for a 20 MHz IF, still at 600 ns for 2 MHz.
- The mixing, two-tone and noise-trim transients stepped at 5 ps. They
  step at 10 ps, about 40 points an LO period. The long
  characterisation sweeps keep 5 ps (Characterisation sweeps).
- idd ran to 210 ns. It reads its average over 100 LO periods from
  50 ns and stops at 91 ns.
- The two configurations ran one after the other, and the tests before
  them. ``make check`` now runs the tests and both configurations side
  by side (``-j2 --output-sync=target``), rxfe.toml with 16 jobs and
  rxfe_core.toml with 2.

Each change was compared at tt once, before against after (``runs.py
compare`` on the run folders, extracted core). The window and the step
were first changed one at a time on the same benches:

- Window from 100 to 600 ns down to two IF periods, read from the same
  records at the five corners: the conversion gain moves by at most
  0.004 dB.
- Step 5 to 10 ps at tt: cg -0.009 dB, product_if +0.016 dB, two-tone
  IIP3 +0.013 dB, and cg's run takes 190 s against about 375 s.
- idd's window of 100 LO periods from 50 ns: supply current -0.002 %, IF
  offset within 2 uV.

Then e7a8b71 (label sign-off e7a8b71) against CI 18d8839, at tt, all
changes together:

.. list-table::
   :header-rows: 1

   * - Figure
     - e7a8b71
     - 18d8839
     - Difference
   * - Conversion gain at 20 MHz (cg)
     - 21.751 dB
     - 21.737 dB
     - -0.014 dB
   * - Gain at 2 MHz (product_if)
     - 21.796 dB
     - 21.803 dB
     - +0.007 dB
   * - NF of LNA and transconductor
     - 4.1922 dB
     - 4.1922 dB
     - 0
   * - Two-tone IIP3
     - -14.293 dBm
     - -14.281 dBm
     - +0.012 dB
   * - IIP3 from a1 and a3 (model_iip3)
     - -14.348 dBm
     - -14.336 dBm
     - +0.012 dB
   * - Model against transistors, 20 MHz
     - 0.0611 dB
     - 0.0496 dB
     - -0.012 dB
   * - Model against transistors, 2 MHz
     - 0.0068 dB
     - 0.0206 dB
     - +0.014 dB
   * - Model against transistors, band edges
     - 0.077 dB
     - 0.142 dB
     - +0.065 dB

The transistor figures move by 0.014 dB at most. The model's band error
moves most, by 0.065 dB; that comparison was not split into window and
step. Over the five corners the model rows stay within 0.071 dB at 2 MHz
and 0.351 dB over the band (CI 18d8839), against their 1 dB limits.
The power-down bench keeps its window: its current still drifts until
after 200 ns. ngspice's KLU solver gave no speed-up on the mixing decks.
