# kazlowiffrontend

kazlowiffrontend is a 2.4 GHz low-IF receiver front-end hard macro in SKY130 for IEEE 802.15.4 and Bluetooth Low Energy radio chips. It converts a single-ended 50 ohm antenna signal with a differential 2.442 GHz LO to a differential IF at 2 MHz, from one supply of 1.62 to 1.98 V. An inductively degenerated LNA is stacked on the mixer transconductor so that both draw one current, transformer tanks serve as chokes and loads, and a folded PMOS quad drives a resistive IF load with common-mode feedback. A 3-bit MIM array trims the load tank, and a power-down pin turns every branch off.

Every block is hand-written SPICE on the kit's devices. The core (rxfe_core) is drawn in Magic from the kit's device generators and simulated extracted (capacitance only) in every bench. The coils, the bias block and the IF load stay schematic, with wire-load estimates. A real-number SystemVerilog model, run in Verilator, takes its parameters from block simulations at each corner and carries the IIP3 row. The datasheet is doc/datasheet.md.

## Block diagram

```
              LG (coil)         rxfe_core                                        rxfe_ifload
 rf_in --+--- 8 nH ---- Cin --+-- M1 ---- T1 tank ==Cint/Csh==> M3, M4 -- T2 --Cc--> PMOS quad --+--> if_p
         |                    |   |       |  + CT1  + trim[2:0]   |  (X)         |     ^    ^     +--> if_n
        pad                   C'  LS      Cn back to the gate    Cbyp        M5, M6  lo_p lo_n   1 kohm, sinks, CMFB
                                  (coil)
 iref, pd --> rxfe_bias: irep (replica branch), vb_p (M5, M6), vb_lo (quad gates), vref (vdd/2), vb_n, pdb
```

T1 (2 x 2 nH, k = 0.7) and T2 (2 x 5 nH, k = 0.7) are centre-tapped transformers. T1's centre tap is the node X, which carries the sources of M3 and M4 and is held at RF ground by Cbyp, so M1 and the pair M3, M4 share one DC current. T2's centre tap is vdd. The coils LG, LS, T1 and T2 are lumped models with Q = 10 at 2.44 GHz and stay outside the core.

## Results

Figures from `signoff run signoff/rxfe.toml` in `.ci/run` on a clean clone of commit 18d8839, at the five corners of the specification (worst corner shown), with the core extracted from its layout (capacitance only) and the bias block, IF load and coils from their schematics. The verdict of that run was `SIGNOFF PASS` on both configurations, with the three planted faults of rxfe.toml and the layout fault of rxfe_core.toml caught. Gain is the IF differential amplitude over the incident RF amplitude at -40 dBm. The supply current at the nominal sample is from `signoff sim signoff/rxfe.toml idd --samples 0` at the five corners on 18d8839 (extracted core).

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Conversion gain, 20 MHz IF, after trim | at least 16 dB | 18.90 dB (21.74 dB at tt, 23.80 dB at ss_cold) | ff_hot | met (extracted core) |
| Conversion gain, 2 MHz product IF, typical | at least 16 dB | 21.80 dB | tt | met (extracted core) |
| Conversion gain, 2 MHz product IF, after trim | at least 16 dB | 19.01 dB | ff_hot | met (extracted core) |
| Noise figure, LNA and transconductor (.noise) | at most 5.5 dB | 5.23 dB (4.19 dB at tt, 4.85 dB at ff_hot) | ss_hot | met (extracted core) |
| Noise figure, stretch | at most 4 dB | 5.23 dB | ss_hot | missed (stretch, gates nothing) |
| Overall noise figure, estimate with the quad | reported | 7.20 to 9.84 dB | all | estimate (extracted core) |
| S11, 2.40 to 2.48 GHz, every trim code | at most -8 dB | -9.01 dB | ss_hot | met, stretch -10 dB missed at ss_hot and ss_cold (extracted core) |
| Tank resonance error after trim | at most 1.5 % | 0.45 % | ss_cold | met (extracted core) |
| Untrimmed resonance error (code 4) | reported | 1.89 to 6.54 % | all | reported (extracted core) |
| Power-down current, vdd and iref, 100 to 202 ns after entry, not settled | at most 2 uA | 0.35 uA | ff_hot | met (extracted core) |
| Enable settling to 2 % | at most 2 us | 1.28 us | ss_cold | met (extracted core) |
| Supply current at the end of the enable run | at least 1.2 mA | 1.74 mA | ss_cold | met (extracted core) |
| Supply current, nominal sample | at most 2.5 mA at tt | 2.153 mA at tt; 1.756 to 2.677 mA over the corners | ff_hot | met at tt (extracted core, idd 18d8839) |
| Supply current, 8 mismatch samples at tt | at most 2.5 mA | 2.375 mA | tt sample 6 | met (extracted core) |
| CMFB phase margin, worse of the two IF loads | at least 60 deg | 65.6 deg | ff_hot | met (extracted core) |
| CMFB phase margin, 2 pF from each IF pin to vss | at least 60 deg | 65.6 deg | ff_hot | met (extracted core) |
| vb_r loop phase margin (bias block) | at least 60 deg | 65.9 deg | ff_hot | met (bias block schematic) |
| Bias start-up after a 10 us and a 1 ms supply ramp | at most 10 us | 0 us | every corner | met (bias block schematic) |
| Temperature reference, sigma(I)/I over 30 samples (project row) | at most 1 % | 0.43 % | tt | met (bias block schematic) |
| Its share at the replica reference, sigma(I)/I over 30 samples (project row) | at most 1.5 % | 1.26 % | tt | met (bias block schematic) |
| Transistor IIP3, tones at 20 and 30 MHz IF, -45 dBm each (project row) | at least -20 dBm | -15.44 dBm (-14.28 dBm at tt) | ss_cold | met (extracted core) |
| IF DC offset, 8 mismatch samples at tt | reported | -1.51 to 2.13 mV | tt | reported (extracted core) |
| IIP3, tones at 2.444 and 2.445 GHz (behavioural model) | at least -20 dBm | -15.49 dBm (-14.34 dBm at tt) | ss_cold | met (model, from the extracted core) |
| Model against transistor gain at 20 MHz IF | at most 1 dB | 0.05 dB | tt | met (model against the extracted core) |
| Model against transistor gain at 2 MHz IF (project row) | at most 1 dB | 0.07 dB | ss_hot | met (model against the extracted core) |
| Model against transistor gain at the band edges (project row) | at most 1 dB | 0.35 dB | ss_cold | met (model against the extracted core) |
| Sign of the model's a3, \|cos\| of the product angle (project row) | at least 0.5 | 0.961 | ss_cold | met (extracted core) |

The signoff tool labels the rows "on the schematic" because the bias block, the IF load and the coils are not drawn; its netlist of rxfe_core is the one extracted by Magic. `.ci/run` took 1174 s of wall time on 8 cores, with the tests and both configurations side by side. Part of the stack current follows absolute temperature (a delta-VGS reference in rxfe_bias), so the supply current rises at the hot corners, to 2.677 mA at ff_hot, within the 2.8 mA that the architecture allows the hot corners; the specification holds it at typical.

The trim search picks code 3 at tt, code 1 at the slow corners and code 6 at the fast corners, so every corner keeps a spare code at the end that it uses. The reference design that the technique comes from, described in the journal paper "A 2.4 GHz fully integrated low-power current-reused receiver front-end in 0.18 um CMOS", measured 28.5 dB of conversion gain and 6.6 dB of noise figure at a 250 kHz IF while dissipating 1.74 mW from 1.2 V (its Section 3 and Table 1).

The margins over corners, the repairs toward the design aims and the runs outside CI are in doc/corners.rst.

## Drawn core

![rxfe_core layout](doc/rxfe_core_layout.png)

layout/rxfe_core.tcl draws the core with Magic from the kit's device generators, with its placement, matching and wires written out and every port a labelled pin at the edge. `make layout` writes build/layout/rxfe_core.gds and the table of drawn gate fingers, and `make layout-png` redraws the picture above with KLayout in batch mode. Its own configuration, signoff/rxfe_core.toml, holds the DRC (Magic and the kit's KLayout deck), LVS, extraction, the core's tank resonance on the extracted netlist, and the planted layout fault.

The core is drawn for its resistance as well as its capacitance. M1 (70 fingers of 4 um) and M3, M4 (28 fingers of 3 um each) are contacted at both ends, for 2.6 and 5.6 ohm of gate resistance. Their sources and drains leave on stacked bars of met2 to met4 with the cut counts written beside them, Cbyp sits beside the vss and t1_c pins, and vdd reaches M5 and M6 on a met5 strap. The rows of M3, M4, the quad and M5, M6 end in dummy fingers. Sign-off extracts capacitance only, so `make paths` and `make rc` extract the core with wire resistance and show what it leaves (doc/corners.rst, section Resistive paths). The stack paths stay above their 1 ohm budgets, mostly in the devices' own diffusion contacts, and the noise figure still rises by 0.7 dB at tt and 1.0 dB at ff_hot with wire and gate resistance (`make rc` on the drawing of 3b0b765, before the stack bias followed temperature), against a 0.2 dB budget (signoff/pending).

Figures from `signoff run signoff/rxfe_core.toml` in `.ci/run` on a clean clone of commit 18d8839, verdict `SIGNOFF PASS`:

| Check | Figure | Status |
|---|---|---|
| Area | 49087 um2 (about 217 x 226 um) | reported |
| DRC, Magic and the kit's KLayout deck | 0 errors | passed |
| LVS against circuits/rxfe_core.sp | netlists match | passed |
| Tank resonance after trim, extracted core | 0.45 % at ss_cold, 0.34 % at tt (limit 1.5 %) | met |
| Planted fault: deep n-well of M3, M4 left out | caught by LVS | passed |

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, 2.40 to 2.48 GHz, DC-blocked inside |
| lo_p, lo_n | input | LO, 2.442 GHz, 0.6 V peak per side, AC-coupled inside |
| if_p, if_n | output | IF, differential, common mode vdd/2. Load up to 1 pF between the pins, or up to 2 pF from each pin to vss |
| iref | input | 10 uA bias current, sunk by the macro, at least 0.35 V below vdd; opened in power-down |
| pd | input | power-down, active high |
| trim[2:0] | input | load-tank trim code, trim[2] the MSB; code 0 is the highest frequency |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

## Blocks

| File | Subcircuit | Contents |
|---|---|---|
| circuits/rxfe.sp | rxfe, rxfe_frontend | top level, coils and wire-load estimates; rxfe_frontend brings the CMFB sense and amplifier input out separately for the loop-gain bench |
| circuits/rxfe_core.sp | rxfe_core | M1 with Cn and C', T1 capacitors, trim array with its drivers, Cint and Csh, M3 and M4, the replica branch, Cbyp, CT2, Cc, M5 and M6, the quad and its LO coupling |
| circuits/rxfe_bias.sp | rxfe_bias | iref switch and reference, the irep reference with its common-gate loop, the temperature reference (delta-VGS across a kit resistor, with a start-up detector and injector gated by pd) that sets part of the stack current, mirrors for the replica and M5, M6, the vb_lo replica, the vdd/2 reference, the pd inverter |
| circuits/rxfe_ifload.sp | rxfe_ifload | IF load resistors, NMOS sinks, CMFB amplifier with an lvt input pair, Miller capacitors |
| circuits/coils.sp | coil_q10, xfmr_ct_q10 | lumped coil and transformer models |
| layout/rxfe_core.tcl | rxfe_core | the drawn core, as a Magic script |
| layout/png.py | | the layout picture, with KLayout |
| model/rxfe_model.sv, model/rxfe_model_tb.sv | rxfe_model | the behavioural model and its stimulus |

The datasheet is doc/datasheet.md. Design notes are in doc/design_review.rst (the review cases and how each is covered), doc/corners.rst (margins over corners and the runs outside CI), doc/model.rst (the behavioural model), doc/characterisation.rst (the long sweeps) and doc/failures.rst (design failures met on the way).

## Getting started

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 kit under PDK_ROOT, Verilator 5 with a C++ compiler, Python 3 with numpy, pytest and matplotlib, GNU make, and the sign-off tool `signoff`, which judges every row of the specification at every corner and the drawn core's DRC, LVS and extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything that failed is on the pending list (signoff/pending).

On a fresh machine these two commands do all set-up:

```
make gain         # draws the core, then the whole circuit at typical: trim search and the conversion gain at 2 MHz IF
bash .ci/run      # what CI runs: set-up, the tests, the drawn core and `signoff run` on every configuration
```

`make check` is the test target that .ci/run calls. It builds the model, then runs the tests beside `signoff run` on both configurations, the two configurations side by side with twice as many jobs as cores (their logs in build/signoff_logs), and prints signoff/pending. `make times` tables the seconds of every bench at every corner from the last sign-off run. Other targets are `make model` (the behavioural model, built with Verilator into build/model), `make trim` (the trim code and residual at every corner and crossing), `make paths` and `make rc` (the drawn core's resistive paths, and the shift of noise, supply current and gain that wire and gate resistance leave, outside CI), `make review` (the extra runs of the design review), `make layout-png`, `make plots` and `make pins` (the datasheet's plots and pin table), `make datasheet` (its tables, from finished runs), the margin records of doc/corners.rst (`make stages`, `make headroom`, `make mismatch`, `make crossings`, `make quad-compare` and `make bias-loop`), `make ref-noise` (the NF at tt with and without the noise of xtres, the bias block's temperature reference resistor, and every device's share of the output noise) and the long sweeps of doc/characterisation.rst (`make step`, `make two-tone-sweep`, `make compression`, `make gain-if`, `make band` and `make nf-band`).

## Testbenches

Every bench is a plain ngspice deck in benches/, around a common harness (benches/harness.sp): a 50 ohm RF source with 200 fF of pad capacitance, the LO behind 50 ohm, iref from a PMOS mirror on vdd, and 1 pF between the IF pins. Mixing runs use a 10 ps maximum step and measure over whole IF periods after 100 ns: two periods at 20 MHz, one at 2 MHz, and 500 ns for the two-tone runs (doc/corners.rst, section CI time, compares them with the 5 ps step and the 500 ns window of earlier runs). Python scripts turn each deck's output into figures (benches/post.py, benches/loopgain.py), benches/conversion.py runs the trim search before the gain and noise runs, and benches/model.py runs the model's block simulations and the model itself (doc/model.rst). The scripts have their tests in tests/.

## Open items

Every row of the specification is built. signoff/pending lists what gates nothing and is still missed: the design aims still missed at the corners (the gain at ff_hot and the NF of 4.5 dB, worst at ss_hot), the NF stretch goal of 4 dB and the S11 stretch goal of -10 dB, and the resistance budgets of the drawn core and the shift that make rc shows. The bias block and the IF load are not drawn.
