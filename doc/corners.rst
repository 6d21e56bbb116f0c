Corners and margins
===================

The front-end meets every transistor row of the specification at the five
corners with its core drawn and extracted. This note records where the
margins stand, which stage sets each of them, the repairs made toward the
aims of the architecture's section Margins over corners, and the runs
outside CI (per-stage, headroom, mismatch, crossings, the quad
comparison and the reference resistor's noise). Each table names the command and the commit it was run on,
and whether the core was the schematic or the extracted layout
(capacitance only).

Where the margins stand
-----------------------

The core redrawn for its resistance (commit 3b0b765) keeps every row, with
less margin: in the clean-clone CI run of 3b0b765 the gain at ff_hot is
17.69 dB (2.0 dB of margin), the NF at ff_hot 5.34 dB (0.16 dB), S11
-9.17 dB at ss_hot (1.2 dB), the transistor IIP3 -17.92 dBm at ss_cold
(2.1 dB) and the largest of eight supply-current samples 2.44 mA at tt
(0.06 mA). The both-end gate wiring adds capacitance at M1's gate and
between the M3, M4 gates, which C', Cn and Csh were re-sized for (Design
failures, section Layout). The table below and the sections after it
record the first drawing. The crossings, the per-stage, headroom and
mismatch runs and the long sweeps were not rerun on the redrawn core.

``signoff run signoff/rxfe.toml`` in .ci/run on a clean clone of commit
49b24e2, with the extracted core in every bench (the bias block, the IF
load and the coils stay schematic). The tool labels these rows "on the
schematic" because those blocks are not drawn. The first cut's figures are
from its schematic sign-off runs on commits 2a07480 and 49cd987.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst now
     - Corner
     - Margin
     - First cut
   * - Conversion gain, 20 MHz IF
     - 16 dB
     - 18.33 dB (25.64 dB at ss_cold)
     - ff_hot
     - 2.3 dB
     - 18.93 dB, ff_hot
   * - NF of LNA and transconductor
     - 5.5 dB
     - 5.20 dB (5.01 dB at ss_hot)
     - ff_hot
     - 0.3 dB
     - 4.91 dB, ff_hot
   * - Transistor IIP3, tones at 20 and 30 MHz IF (iip3_schematic)
     - -20 dBm
     - -17.10 dBm (-15.10 dBm at tt)
     - ss_cold
     - 2.9 dB
     - -18.9 dBm, ss_cold
   * - S11
     - -8 dB
     - -10.42 dB
     - ss_hot
     - 2.4 dB
     - -11.2 dB, ff_hot
   * - Tank resonance after trim
     - 1.5 %
     - 1.23 %
     - tt
     - 0.27 %
     - 0.77 %, ss_cold
   * - Enable settling
     - 2 us
     - 1.36 us
     - ss_cold
     - 0.64 us
     - 1.25 us, ss_cold
   * - Supply current, eight samples at tt
     - 2.5 mA
     - 2.36 mA
     - tt sample 2
     - 0.14 mA
     - 2.27 mA
   * - Power-down current
     - 2 uA
     - 0.35 uA
     - ff_hot
     - 1.6 uA
     - 0.71 uA, ss_cold
   * - CMFB phase margin
     - 60 deg
     - 65.6 deg
     - ff_hot
     - 5.6 deg
     - 67.3 deg, ff_hot

The drawn core costs most of the gain and noise margin that went. Against
the first cut the quad runs at 250 uA a side, and the replica now tracks at
the fast corners, which takes back the 5 % of extra stack current that the
old reference gave at ff_hot (0.27 dB of gain and 0.11 dB of NF there,
between commits e6c104f and 49b24e2).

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
core, which is what the sign-off simulates (the sign-off run above unless named).

.. list-table::
   :header-rows: 1

   * - Aim
     - Best figure
     - Corner
     - Status
   * - Conversion gain at least 19.5 dB
     - 18.33 dB (17.40 dB at ff, 85 C, 1.62 V)
     - ff_hot
     - missed
   * - Five corners within 5 dB
     - 7.31 dB
     - ss_cold against ff_hot
     - missed
   * - NF of LNA and transconductor at most 4.5 dB
     - 5.20 dB (5.01 dB at ss_hot)
     - ff_hot
     - missed
   * - Transistor IIP3 at least -17 dBm
     - -17.10 dBm
     - ss_cold
     - missed
   * - Enable settling at most 1.5 us
     - 1.36 us
     - ss_cold
     - met
   * - Supply current at tt within 0.1 mA of 2.08 mA
     - 2.18 mA, 0.10 mA more (``signoff sim ... idd --samples 0`` on 49b24e2)
     - tt
     - met
   * - Eight mismatch samples below 2.4 mA
     - 2.36 mA
     - tt
     - met

The gain aim is also given at its worst crossing (section Crossings). The
NF and IIP3 aims have figures at the five corners only, because NF and
IIP3 were not run at the crossings.

Three attempts were made, each with ``signoff sim`` at the corners named,
on the extracted core unless a figure is marked schematic. The starting point is commit 4538055: gain 18.10 dB at
ff_hot and 25.28 dB at ss_cold, NF 5.08 dB at ff_hot and 4.99 dB at
ss_hot, IIP3 -17.79 dBm at ss_cold and -17.37 dBm at ff_cold, supply
2.08 mA at tt and 2.29 mA at ff_hot.

1. A stack current that rises with temperature. The two NMOS units that
   set the replica reference were replaced by 16 weak-inversion NMOS units
   degenerated by a res_high_po resistor against two diodes fed from vb_p,
   with the resistor sized for an unchanged tt supply. The supply at
   ff_hot rose to 2.62 mA (schematic), because the resistor's low corner
   adds to the temperature rise there. The specification holds the supply
   only at typical, but we keep every corner under the 2.5 mA that the
   product is specified for, so this was rejected.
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
   5.20 dB NF there.

The aims stay missed for these reasons. The stack runs near weak
inversion, where gm follows the current over the thermal voltage, so
holding the hot gain and noise needs more current at the hot corners, and
ff_hot already draws the most supply current (2.32 mA, ``signoff sim``
idd on 49b24e2). A current that rises with temperature was the only repair
in the bias block that moved the hot gain, and it took the ff_hot supply
to 2.5 mA and past it. A current that falls at the cold corners instead
narrows the spread from the other end but leaves the hot gain and NF where they are. The intercept at
the cold corners is set by the current division at the quad sources. More
quad current helps it, but beyond 250 uA the tt supply moves by more than
the 0.1 mA allowed. A larger share for the quad at the same total, or wider
M3 and M4 for a higher gm/Id at the hot corners, changes the core's devices
and its drawing, which this step kept fixed.

Headroom
--------

``make headroom`` on commit 0b35628, schematic, with the LO running. Every
current source and stacked device keeps at least 0.1 V of VDS over VDSAT at
every corner. The least margins are 0.108 V (CMFB tail, ss_cold), 0.116 V
(quad, LO static, ss_hot), 0.158 V (vb_lo replica, ff_hot), 0.209 V (the
vb_r loop's common-gate device, ss_cold) and 0.303 V (M5 and M6, ff_hot).
The headroom bench was run at the five corners only, not at the supply
crossings; the blocks' own benches at the crossings are in the section
Crossings.
These are listed and not held to the 0.1 V:

- The quad devices at the LO peak (-0.33 V at ss_hot to -0.02 V at
  ff_cold), where the on switch is in triode as a switch should be.
- The irep units and their reference xrref at the slow corners (-0.05 V at
  ss_cold, -0.02 V at ss_hot), by design. The reference sits at the same
  drain voltage, so the copy holds.
- The iref switch, the vref divider switch, the CMFB header and the lower
  four units of the level-shift sink, which are switches or parts of one
  long device.

The stack and replica currents from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Replica current (uA)
     - 200.7
     - 200.6
     - 197.3
     - 202.2
     - 201.4
   * - Stack current (mA)
     - 1.396
     - 1.377
     - 1.336
     - 1.509
     - 1.510
   * - M1 over replica
     - 6.96
     - 6.86
     - 6.77
     - 7.46
     - 7.50

Before the vb_r loop (commit 2cd9f1e) the irep reference cascode was in
triode at ff_hot (-0.37 V) and ff_cold (-0.09 V), and the replica current
was 210.2 uA at ff_hot. The ratio of M1 to the replica still rises at the
fast corners, because M3 at 1.24 V of VDS over VDSAT has a lower threshold
than the diode M3r (DIBL at L = 0.15 um). Lengthening M3, M4 and M3r would
remove it but changes the drawn core and the M3 gate capacitance that the
Cint, Csh divider is sized for, so it is left. The stack runs 8 % high at
ff_hot, where the supply current is 2.32 mA (``signoff sim`` idd on
49b24e2, extracted).

vb_r loop
---------

``make bias-loop`` on the circuits of commit 0e54e79, schematic, repeated
with the bench's M5, M6 drains at 0.65 V below vdd, which moved no figure
in the table. The bench
runs rxfe_bias alone with the core's replica devices on irep. Its loop
gain comes from double injection at vb_r, ahead of all eleven gates, on an
open copy of the cell that the post script compares with the cell
simulated. Settling is to 2 % of the final irep, from the start of a 10 us
supply ramp with pd low and from the pd edge with the supply up.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM (deg)
     - GM (dB)
     - Unity gain (MHz)
     - Ramp settling (us)
     - Enable settling (us)
     - irep (uA)
   * - tt
     - 70.9
     - 21.7
     - 19.0
     - 8.13
     - 0.128
     - 200.8
   * - ss_hot
     - 75.9
     - 24.5
     - 12.1
     - 9.39
     - 0.139
     - 200.6
   * - ss_cold
     - 79.2
     - 26.7
     - 13.0
     - 9.53
     - 0.135
     - 197.3
   * - ff_hot
     - 70.7
     - 21.1
     - 18.0
     - 6.71
     - 0.131
     - 202.2
   * - ff_cold
     - 70.8
     - 21.9
     - 23.2
     - 6.86
     - 0.104
     - 201.4
   * - ff, 85 C, 1.62 V
     - 70.5
     - 21.2
     - 16.8
     - 8.32
     - 0.131
     - 200.1
   * - ss, -40 C, 1.98 V
     - 71.1
     - 22.7
     - 22.1
     - 7.78
     - 0.121
     - 200.7

At the slow corners irep reaches 2 % only near the end of the ramp, when
the supply itself is within a few percent of its final value.

Mismatch
--------

``make mismatch`` on commit 0b35628, extracted core, 30 fixed-seed samples
at tt (idd bench, LO running, no RF).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Extremes
   * - Supply current
     - 2.181 mA
     - 0.086 mA
     - 2.360 mA (sample 2)
   * - IF differential DC offset
     - 0.01 mV
     - 0.81 mV
     - -1.35 and 1.60 mV
   * - IF common mode
     - 0.902 V
     - 2.7 mV
     - 0.897 and 0.907 V

The largest supply current is 0.14 mA under the 2.5 mA row, and the mean
plus three sigma is 2.44 mA. The eight samples of the sign-off rows
if_offset and if_common_mode (stretch, no limit) are printed by every
sign-off run.

Crossings
---------

``make crossings`` on commit 0b35628, extracted core, each block's
shortest bench once at each crossing (mismatch samples left out). The
passive crossings take their corners from benches/crossings.toml. The
benches are trim, s11, idd, pd, enable, cmfb_loop and cg, and neither the
noise bench nor the two-tone bench was run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.62 V
     - ss, -40 C, 1.98 V
     - tt, -40 C
     - tt, 85 C
     - ss, -40 C, low R and C
     - ff, 85 C, high R and C
   * - Conversion gain (dB)
     - 17.40
     - 26.67
     - 24.26
     - 20.80
     - 22.99
     - 21.00
   * - Trim code, residual (%)
     - 6, 0.27
     - 2, -1.05
     - 4, -1.27
     - 3, 1.14
     - 6, -0.19
     - 2, -0.69
   * - T2 peak error (%)
     - 2.30
     - -2.90
     - -0.28
     - -0.70
     - 1.87
     - -2.66
   * - Worst S11 over codes (dB)
     - -10.72
     - -12.76
     - -13.70
     - -11.53
     - -13.43
     - -9.57
   * - Supply current (mA)
     - 2.220
     - 2.157
     - 2.162
     - 2.196
     - 2.057
     - 2.344
   * - Power-down current (uA)
     - 0.21
     - 0.28
     - 0.01
     - 0.03
     - 0.16
     - 0.34
   * - Enable settling (us)
     - 0.89
     - 1.37
     - 1.12
     - 1.10
     - 0.90
     - 1.35
   * - CMFB phase margin (deg)
     - 66.1
     - 70.2
     - 68.7
     - 67.7
     - 66.6
     - 69.4

Every block works and meets its rows at every crossing. Two figures miss
only the aims and stretch goals. The gain at ff, 85 C and 1.62 V is
17.40 dB (row 16 dB, aim 19.5 dB), and the worst S11 at ff with high
passives is -9.57 dB at code 2 (row -8 dB, stretch -10 dB). Both stand in
the pending list with the other missed aims.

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
array, and we record it as missed. The steps from code 0 to 1, 2 to 3, 4 to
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
