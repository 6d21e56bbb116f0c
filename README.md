# kazlowiffrontend

kazlowiffrontend is a 2.4 GHz low-IF receiver front-end hard macro in SKY130 for IEEE 802.15.4 and Bluetooth Low Energy radio chips. It converts a single-ended 50 ohm antenna signal with a differential 2.442 GHz LO to a differential IF at 2 MHz, from one supply of 1.62 to 1.98 V. An inductively degenerated LNA is stacked on the mixer transconductor so that both draw one current, transformer tanks serve as chokes and loads, and a folded PMOS quad drives a resistive IF load with common-mode feedback. A 3-bit MIM array trims the load tank, and a power-down pin turns every branch off.

This is the first cut at transistor level. Every block is hand-written SPICE on the kit's devices, and every figure below is from the schematic. The core is not drawn yet, and the behavioural model does not exist yet.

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

Schematic figures from `signoff run signoff/rxfe.toml` in `.ci/run` on a clean clone of commit 2a07480, at the five corners of the specification (worst corner shown). Gain is the IF differential amplitude over the incident RF amplitude at -40 dBm.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Conversion gain, 20 MHz IF, after trim | at least 16 dB | 18.93 dB (22.56 dB at tt) | ff_hot | met (schematic) |
| Conversion gain, 2 MHz product IF, typical | at least 16 dB | 22.74 dB | tt | met (schematic) |
| Conversion gain, 2 MHz product IF, after trim | at least 16 dB | 18.89 dB | ff_hot | met (schematic) |
| Noise figure, LNA and transconductor (.noise) | at most 5.5 dB | 4.91 dB (3.85 dB at tt) | ff_hot | met (schematic) |
| Noise figure, stretch | at most 4 dB | 4.91 dB | ff_hot | missed (stretch, gates nothing) |
| Overall noise figure, estimate with the quad | reported | 5.4 to 9.6 dB | all | estimate (schematic) |
| S11, 2.40 to 2.48 GHz, every trim code | at most -8 dB | -11.15 dB | ff_hot | met, stretch -10 dB met (schematic) |
| Tank resonance error after trim | at most 1.5 % | 0.77 % | ss_cold | met (schematic) |
| Untrimmed resonance error (code 4) | reported | 0.41 to 5.78 % | all | reported (schematic) |
| Power-down current, vdd and iref | at most 2 uA | 0.71 uA | ss_cold | met (schematic) |
| Enable settling to 2 % | at most 2 us | 1.25 us | ss_cold | met (schematic) |
| Supply current, 8 mismatch samples at tt | at most 2.5 mA | 2.27 mA | tt sample 6 | met (schematic) |
| CMFB phase margin, worse of the two IF loads | at least 60 deg | 67.3 deg | ff_hot | met (schematic) |
| CMFB phase margin, 2 pF from each IF pin to vss | at least 60 deg | 67.3 deg | ff_hot | met (schematic) |
| IIP3 (behavioural model) | at least -20 dBm | | | pending, model not built |
| Model against schematic gain at 20 MHz IF | at most 1 dB | | | pending, model not built |

The trim search picks code 4 at tt, code 1 at the slow corners and code 7 at the fast corners (`make trim`). The reference design that the technique comes from (the journal paper on a 2.4 GHz fully integrated low-power current-reused receiver front-end, Section 3 and Table 1) measured 28.5 dB of conversion gain and 6.6 dB of noise figure at 1.74 mW.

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
| circuits/rxfe_bias.sp | rxfe_bias | iref switch and reference, mirrors for the replica and M5, M6, the vb_lo replica, the vdd/2 reference, the pd inverter |
| circuits/rxfe_ifload.sp | rxfe_ifload | IF load resistors, NMOS sinks, CMFB amplifier with an lvt input pair, Miller capacitors |
| circuits/coils.sp | coil_q10, xfmr_ct_q10 | lumped coil and transformer models |

Design notes are in doc/design_review.rst (the review cases and how each is covered) and doc/failures.rst (design failures met on the way).

## Getting started

The project needs ngspice, Python 3 with numpy and pytest, GNU make, and the sign-off tool `signoff`, which judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), which is the state of this first cut.

On a fresh machine these two commands do all set-up:

```
make gain         # the whole circuit at typical: trim search, then the conversion gain at 2 MHz IF
bash .ci/run      # what CI runs: set-up, the tests and `signoff run` on every configuration
```

`make check` is the test target that .ci/run calls. Other targets are `make trim` (the trim code at every corner) and `make review` (the extra runs of the design review).

## Testbenches

Every bench is a plain ngspice deck in benches/, around a common harness (benches/harness.sp): a 50 ohm RF source with 200 fF of pad capacitance, the LO behind 50 ohm, iref from a PMOS mirror on vdd, and 1 pF between the IF pins. Mixing runs use a 5 ps maximum step and a 500 ns window after 100 ns. Python scripts turn each deck's output into figures (benches/post.py, benches/loopgain.py), and benches/conversion.py runs the trim search before the gain and noise runs. The scripts have their tests in tests/.

## Open items

signoff/pending lists what is not built or not met: the iip3 and model_agreement rows (the behavioural model), the drawn core, and the model's and the layout's planted faults. The quad still conducts in pulses at the LO crossover (doc/failures.rst).
