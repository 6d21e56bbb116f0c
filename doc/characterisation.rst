Characterisation sweeps
=======================

The sign-off benches measure the front-end at one input level and one
frequency each. The sweeps in this note carry the conversion gain, the
intercept and the noise figure over input level, IF, RF band and simulator
step. They take too long for CI, so each is a make target that runs a
command bench of benches/sweeps.toml, and its results are recorded here
with the command and the commit.

Every mixing sweep runs the whole circuit as the cg bench does: the trim
search over the eight codes, then a transient with the picked code, a 5 ps
maximum step and a measurement window of whole IF periods after 100 ns.
The sweeps keep the 5 ps step at which they were recorded. The sign-off
benches moved to a 10 ps step on commit 18d8839, and ``make step`` now
compares that step with 5 ps (Corners and margins, section CI time).
The core is extracted from its layout (capacitance only), and the bias
block, the IF load and the coils come from their schematics. The quad
currents of the two-tone sweep are the only exception. They are read by
device name, which the extracted core renumbers, so they come from the
schematic.

Gain is the IF differential amplitude over the incident RF amplitude.
Output levels are that IF amplitude expressed in dBm into 50 ohm, the
reference of the input, so an output level minus the input level is the
conversion gain.

Runs
----

The figures in this note come from two commits. ``make step``,
``make compression``, ``make gain-if``, ``make band`` and ``make nf-band``
ran on commit 1f5a18f, and ``make two-tone-sweep`` on commit 04f0660. We
ran each target from the root of an export of its commit
(``git archive``), so that no uncommitted change in the working tree could
enter. On the extracted core the trim search picked code 3 at tt, 2 at
ss_cold, 1 at ss_hot and 6 at both fast corners in every run, which are
the codes of the CI run.

The first ``make two-tone-sweep``, on commit 1f5a18f, completed, but its
quad column was wrong. It negated the ngspice [id] of the kit's PMOS,
which is positive while the device conducts, so it reported the negative of the peak
current. Commit 04f0660 reads the currents as they are and takes the
lowest current of each quad source node (two devices), because each device
alone is off for half of every LO cycle. The rerun on 04f0660 gave the
same extracted-core figures to every printed digit, and only its figures
are kept here.

.. list-table::
   :header-rows: 1

   * - Command
     - Corners
     - Netlist
     - CPU time
     - Table
   * - ``make step``
     - tt
     - extracted
     - 8.6 min
     - build/sweeps/step.csv
   * - ``make two-tone-sweep``
     - tt, ss_cold
     - extracted; quad currents from the schematic
     - 48.8 min
     - build/sweeps/two_tone_CORNER.csv, two_tone_quad_CORNER.csv
   * - ``make compression``
     - tt, ss_cold, ff_hot
     - extracted
     - 63.3 min
     - build/sweeps/compression_CORNER.csv
   * - ``make gain-if``
     - tt
     - extracted
     - 36.1 min
     - build/sweeps/gain_if.csv
   * - ``make band``
     - tt
     - extracted
     - 8.6 min
     - build/sweeps/band.csv
   * - ``make nf-band``
     - all five
     - extracted
     - 0.7 min
     - build/sweeps/nf_band.csv (tt), nf_band_CORNER.csv

CPU time is the user and system time of the whole make run, trim searches
included. No run used more than three cores at a time. One 600 ns mixing
transient at a 5 ps step takes about 170 s on the extracted core and
about 63 s on the schematic.

Simulator step
--------------

``make step``. Conversion gain at tt with the tone at 2.462 GHz and
-40 dBm (20 MHz IF), once at the 5 ps maximum step of every mixing bench
and once at 2.5 ps.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Conversion gain
     - CPU time
   * - 5 ps
     - 22.591 dB
     - 174 s
   * - 2.5 ps
     - 22.587 dB
     - 326 s

Halving the step moves the gain by -0.004 dB, so the 5 ps step of the
benches was kept. That run is the record of commit 1f5a18f, when the
benches ran at 5 ps. The benches have run at 10 ps since commit 18d8839,
where ``make step`` runs 10 ps against 5 ps; it was not rerun, and the
comparison of the two steps at tt on the redrawn core is in Corners and
margins, section CI time.

Two-tone level sweep
--------------------

``make two-tone-sweep``. Tones at 2.462 and 2.472 GHz with the LO at
2.442 GHz, so the lower tone lands at 20 MHz IF and its third-order
product at 10 MHz, as in the two_tone bench. The level is that of each
tone. The IM3 slope is the least-squares fit over -55 to -40 dBm, where
the cubic term should rule.

.. list-table:: Extracted core, tt (code 3)
   :header-rows: 1

   * - Level
     - Fundamental
     - IM3
     - IIP3
   * - -55 dBm
     - -32.38 dBm
     - -111.08 dBm
     - -15.65 dBm
   * - -50 dBm
     - -27.39 dBm
     - -96.92 dBm
     - -15.23 dBm
   * - -45 dBm
     - -22.41 dBm
     - -82.21 dBm
     - -15.10 dBm
   * - -40 dBm
     - -17.46 dBm
     - -67.05 dBm
     - -15.21 dBm
   * - -35 dBm
     - -12.65 dBm
     - -51.86 dBm
     - -15.39 dBm
   * - -30 dBm
     - -8.36 dBm
     - -35.53 dBm
     - -16.41 dBm

.. list-table:: Extracted core, ss_cold (code 2)
   :header-rows: 1

   * - Level
     - Fundamental
     - IM3
     - IIP3
   * - -55 dBm
     - -29.32 dBm
     - -105.19 dBm
     - -17.07 dBm
   * - -50 dBm
     - -24.33 dBm
     - -90.58 dBm
     - -16.87 dBm
   * - -45 dBm
     - -19.36 dBm
     - -75.15 dBm
     - -17.10 dBm
   * - -40 dBm
     - -14.44 dBm
     - -60.13 dBm
     - -17.16 dBm
   * - -35 dBm
     - -9.73 dBm
     - -44.95 dBm
     - -17.39 dBm
   * - -30 dBm
     - -5.95 dBm
     - -28.09 dBm
     - -18.93 dBm

.. list-table:: Slopes from -55 to -40 dBm, extracted core
   :header-rows: 1

   * - Corner
     - IM3 slope
     - Fundamental slope
   * - tt
     - 2.94 dB/dB
     - 0.995 dB/dB
   * - ss_cold
     - 3.01 dB/dB
     - 0.992 dB/dB

The intercept at -45 dBm is the figure of the iip3_schematic row in CI
(-15.10 dBm at tt, -17.10 dBm at ss_cold), and it holds within 0.6 dB from
-55 to -35 dBm at both corners. The product follows a slope close to 3
there, so the bench's figure at one level reads the third-order intercept.

At tt the lowest step (-55 to -50 dBm) rises by only 2.83 dB/dB. This is
most likely the simulator's accuracy at a product 79 dB below the
fundamental, but it was not checked with tighter tolerances. At -30 dBm a
tone the fundamental lies 0.9 dB (tt) and 1.4 dB (ss_cold) below the line
fitted to the low levels, and the product rises by 3.3 dB/dB from
-35 dBm, so the intercept read there is 1.3 dB (tt) and 1.8 dB (ss_cold)
below its value at -45 dBm.

The same sweep on the schematic core also reads the four quad device
currents (build/sweeps/two_tone_quad_CORNER.csv). The lowest current is
the least, over the window, of the two source-node currents (M7 plus M8 on
qs_p, M9 plus M10 on qs_n). Without the drawn core's T1 capacitance the
trim search picks other codes on the schematic (6 at tt, 4 at ss_cold),
and its intercepts at -45 dBm lie 1.0 dB (tt) and 1.7 dB (ss_cold) below
those of the extracted core.

.. list-table:: Schematic core, quad source-node current and intercept
   :header-rows: 1

   * - Level
     - Lowest current, tt
     - IIP3, tt
     - Lowest current, ss_cold
     - IIP3, ss_cold
   * - -55 dBm
     - 2.36 uA
     - -16.39 dBm
     - 0.46 uA
     - -19.65 dBm
   * - -50 dBm
     - 1.65 uA
     - -16.07 dBm
     - 0.23 uA
     - -18.96 dBm
   * - -45 dBm
     - 0.85 uA
     - -16.11 dBm
     - 0.053 uA
     - -18.81 dBm
   * - -40 dBm
     - 0.21 uA
     - -16.15 dBm
     - below 0.001 uA
     - -18.86 dBm
   * - -35 dBm
     - 0.007 uA
     - -16.30 dBm
     - below 0.001 uA
     - -19.33 dBm
   * - -30 dBm
     - below 0.001 uA
     - -16.94 dBm
     - below 0.001 uA
     - -20.37 dBm

The IM3 slope from -55 to -40 dBm is 2.97 dB/dB at tt and 2.89 dB/dB at
ss_cold on the schematic. Each quad source node already comes close to
cut-off once an LO cycle at small signal, and its lowest current falls
below 0.01 uA from -40 dBm a tone at ss_cold and from -35 dBm at tt. The
intercept does not step where that happens. It bends down only from
-35 dBm, together with the compression of the fundamental, so at these
levels the cut-off shows no effect of its own on the intercept.

Compression
-----------

``make compression``. One tone at 2.462 GHz (20 MHz IF), first at
-50 dBm for the small-signal gain, then in steps of 5 and 3 dB until the
gain has fallen by more than 1 dB, with one more point halfway back. The
input 1 dB compression point is interpolated linearly in dB between the
two levels around it.

.. list-table:: Conversion gain against level, extracted core
   :header-rows: 1

   * - Level
     - tt (code 3)
     - ss_cold (code 2)
     - ff_hot (code 6)
   * - -50 dBm
     - 22.62 dB
     - 25.68 dB
     - 18.35 dB
   * - -40 dBm
     - 22.59 dB
     - 25.64 dB
     - 18.33 dB
   * - -35 dBm
     - 22.53 dB
     - 25.54 dB
     - 18.31 dB
   * - -30 dBm
     - 22.34 dB
     - 25.23 dB
     - 18.22 dB
   * - -27 dBm
     - 22.04 dB
     - 24.68 dB
     - 18.09 dB
   * - -25.5 dBm
     - 21.75 dB
     - 24.12 dB
     - not run
   * - -24 dBm
     - 21.28 dB
     - 23.33 dB
     - 17.79 dB
   * - -22.5 dBm
     - not run
     - not run
     - 17.53 dB
   * - -21 dBm
     - not run
     - not run
     - 17.10 dB

.. list-table:: Input 1 dB compression point, extracted core
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Input P1dB
     - IIP3 at -45 dBm
   * - tt
     - 22.62 dB
     - -25.1 dBm
     - -15.10 dBm
   * - ss_cold
     - 25.68 dB
     - -27.0 dBm
     - -17.10 dBm
   * - ff_hot
     - 18.35 dB
     - -21.9 dBm
     - not run

The compression point lies 10.0 dB (tt) and 9.9 dB (ss_cold) below the
two-tone intercept, close to the 9.6 dB of a pure cubic, which is
consistent with one third-order term up to compression at both corners. The corner with the most gain compresses first, as the intercept
predicts.

Gain against IF
---------------

``make gain-if``. One tone at -40 dBm, LO at 2.442 GHz and RF at the LO
plus the IF, one run per IF point. The window is the shortest whole number
of IF periods that is at least 500 ns long, so 0.5 MHz needs a record of
2.1 us.

.. list-table:: Extracted core, tt (code 3)
   :header-rows: 1

   * - IF
     - Conversion gain
     - Record
     - CPU time
   * - 0.5 MHz
     - 22.508 dB
     - 2100 ns
     - 575 s
   * - 1 MHz
     - 22.515 dB
     - 1100 ns
     - 307 s
   * - 2 MHz
     - 22.529 dB
     - 600 ns
     - 167 s
   * - 5 MHz
     - 22.561 dB
     - 700 ns
     - 195 s
   * - 10 MHz
     - 22.595 dB
     - 600 ns
     - 167 s
   * - 15 MHz
     - 22.605 dB
     - 633 ns
     - 180 s
   * - 20 MHz
     - 22.591 dB
     - 600 ns
     - 170 s
   * - 25 MHz
     - 22.555 dB
     - 620 ns
     - 180 s
   * - 30 MHz
     - 22.496 dB
     - 600 ns
     - 173 s

The gain stays within 0.11 dB from 0.5 to 30 MHz, with its highest value
at 15 MHz. The 20 MHz and 2 MHz points repeat the cg and product_if
benches and give their CI figures at tt (22.59 dB and 22.53 dB).

Every point ran on transistors. The longest, at 0.5 MHz, took under
10 minutes of one core, so no point was left to the behavioural model. A
point would pass 30 minutes only below about 0.16 MHz, which is outside
this sweep.

Band
----

``make band``. One tone at -40 dBm with the LO 2 MHz below it, so every
point has a 2 MHz IF and a 500 ns window.

.. list-table:: Extracted core, tt (code 3)
   :header-rows: 1

   * - RF
     - LO
     - Conversion gain
   * - 2.402 GHz
     - 2.400 GHz
     - 21.86 dB
   * - 2.442 GHz
     - 2.440 GHz
     - 22.51 dB
   * - 2.480 GHz
     - 2.478 GHz
     - 22.67 dB

The gain falls by 0.81 dB from the top of the band to the bottom. At tt
the trimmed T1 tank (code 3) resonates at 2.470 GHz, 1.2 % above its
target, and T2 at 2.427 GHz, so the lower band edge loses most.

Noise figure across the band
----------------------------

``make nf-band``. The .noise analysis of the noise bench, LNA and
transconductor with the LO static and the output at the quad source nodes,
swept from 2.40 to 2.48 GHz in 2 MHz steps at every corner.

.. list-table:: Extracted core
   :header-rows: 1

   * - Corner
     - 2.40 GHz
     - 2.442 GHz
     - 2.48 GHz
     - Worst in the band
   * - tt
     - 4.12 dB
     - 3.99 dB
     - 3.98 dB
     - 4.12 dB at 2.40 GHz
   * - ss_hot
     - 5.20 dB
     - 5.01 dB
     - 5.00 dB
     - 5.20 dB at 2.40 GHz
   * - ss_cold
     - 2.76 dB
     - 2.79 dB
     - 2.90 dB
     - 2.90 dB at 2.48 GHz
   * - ff_hot
     - 5.30 dB
     - 5.20 dB
     - 5.23 dB
     - 5.30 dB at 2.40 GHz
   * - ff_cold
     - 2.90 dB
     - 2.86 dB
     - 2.88 dB
     - 2.90 dB at 2.40 GHz

The 2.442 GHz column matches the noise bench of the CI run wherever that
run is recorded (3.99 dB at tt, 5.01 dB at ss_hot, 5.20 dB at ff_hot).
The specification's 5.5 dB is held at 2.442 GHz. Across the band the
margin at ff_hot shrinks from 0.30 dB there to 0.20 dB at the lower band
edge.

Not run
-------

- The two-tone sweep ran at tt and ss_cold only, the compression sweep at
  tt, ss_cold and ff_hot, and the step, IF and band sweeps at tt only.
- The 2.5 ps step was checked for the single-tone gain only, not for the
  two-tone product.
- No sweep ran on the behavioural model.
