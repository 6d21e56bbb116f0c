* rxfe_core: stacked LNA and transconductor, trim array, folded PMOS quad

.subckt rxfe_core lna_in m1_s t1_a t1_b t1_c t2_a t2_b lo_p lo_n if_p if_n
+ vb_gm vb_p vb_lo trim2 trim1 trim0 pd pdb vdd vss

* LNA INPUT
* Cin, 3.3 pF DC block (20 ohm at 2.44 GHz) in two plates, bottom plates on lna_in
xcin1 g1 lna_in sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcin2 g1 lna_in sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcgs g1 m1_s sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4                $ C', sets input Q near 1.4 with LG of 8 nH
xcn g1 t1_b sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05               $ Cn, Cgd of M1 plus its drawn gate-drain wiring
xrg1 rep_m g1 vss sky130_fd_pr__res_high_po w=0.35 l=40          $ 39.8 kohm, gate bias noise well below 50 ohm source

* M1, 1.4 mA: lvt and 280 um keep VGS low enough for the stack at 1.62 V.
* Gate 2.6 ohm: 70 fingers of 4 um contacted at both ends, 1.5 ohm of poly
* (48 ohm a square) and 1.1 ohm of poly contacts (150 ohm a head).
xm1 t1_a g1 m1_s vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=70
+ ad=46.2 as=47.2 pd=303.1 ps=303.6

* LOAD TANK T1
xct1 t1_a t1_b sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0        $ fixed part, plates over 10 um keep the edge term small
xcint_a g3 t1_a sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5         $ Cint, divider ratio about 1/3 with Csh
xcint_b g4 t1_b sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcsh_a g3 t1_c sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5              $ Csh, near four times the gate capacitance of M3
xcsh_b g4 t1_c sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

* TRIM ARRAY
* Each bit is a capacitor pair across the tank with an NMOS switch between
* them. The switch nodes sit at vdd when off, so the junctions stay reverse
* biased at full tank swing, and at vss when on for the lowest resistance.
xbit0 t1_a t1_b trim0 vdd vss rxfe_trim_bit0
xbit1 t1_a t1_b trim1 vdd vss rxfe_trim_bit1
xbit2 t1_a t1_b trim2 vdd vss rxfe_trim_bit2

* TRANSCONDUCTOR M3, M4
* Deep n-well devices with the p-well on X (t1_c), so the body terminal is X.
* Gate 5.6 ohm a device: 28 fingers of 3 um contacted at both ends, 2.9 ohm
* of poly and 2.7 ohm of poly contacts.
xrg3 vb_gm g3 vss sky130_fd_pr__res_high_po w=0.35 l=20          $ 20.4 kohm, gate bias behind Csh
xrg4 vb_gm g4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xm3 t2_a g3 t1_c t1_c sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=28   $ 0.7 mA, gm near 12 mS
+ ad=16.38 as=16.38 pd=94.92 ps=94.92
xm4 t2_b g4 t1_c t1_c sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=28
+ ad=16.38 as=16.38 pd=94.92 ps=94.92
* Cbyp, 3.3 pF holding X at RF ground, bottom plates on vss
xcbyp1 t1_c vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcbyp2 t1_c vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* REPLICA BRANCH
* One seventh of M1 under two sevenths of M3 at equal current density, fed
* with irep at vb_gm, so V(X) follows VGS of M1. The kit's mismatch model
* gives sigma(I)/I near 7.5 % for 20 um of replica width at this gm/Id, so
* the replica is 40 um at 0.2 mA.
xm1r rep_m rep_m vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10
+ ad=6.6 as=6.6 pd=43.3 ps=43.3
xm3r vb_gm vb_gm rep_m rep_m sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xcrep vb_gm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ holds vb_gm against the gate-bias ripple
xmpd_gm vb_gm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15         $ power-down, VGS of M3 and M4 to zero
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd_m rep_m pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15          $ power-down, VGS of M1 to zero
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* T2 LOAD AND COUPLING
xct2 t2_a t2_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3                $ tunes T2 to 2.44 GHz with the drain and Cc loads, +0.4 % at tt
xcc_p qs_p t2_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ Cc, 1.8 pF, 36 ohm at 2.44 GHz, bottom on T2
xcc_n qs_n t2_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* QUAD CURRENT SOURCES M5, M6
xm5 qs_p vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10   $ ten bias units on a reference of 0.8 unit, 250 uA
+ ad=11.6 as=11.6 pd=82.9 ps=82.9
xm6 qs_n vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10
+ ad=11.6 as=11.6 pd=82.9 ps=82.9

* SWITCHING QUAD
* Wide devices so the on switch presents about 200 ohm to Cc and takes most
* of the RF current from T2. Gate 16.7 ohm a device: 8 fingers of 5 um at
* 0.35 um, contacted at both ends, 7.2 ohm of poly and 9.5 ohm of contacts.
xm7 if_p gq_p qs_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 as=6.96 pd=44.64 ps=53.56
xm8 if_n gq_n qs_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 as=6.96 pd=44.64 ps=53.56
xm9 if_p gq_n qs_n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 as=6.96 pd=44.64 ps=53.56
xm10 if_n gq_p qs_n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 as=6.96 pd=44.64 ps=53.56

* LO COUPLING
* 1.9 pF a side, about 17 times the quad gate load, bottom plates on the LO pins
xclo_p1 gq_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xclo_p2 gq_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xclo_n1 gq_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xclo_n2 gq_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrlo_p vb_lo gq_p vss sky130_fd_pr__res_high_po w=0.35 l=20      $ 20.4 kohm, corner near 3.8 MHz
xrlo_n vb_lo gq_n vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends rxfe_core

* TRIM BITS
* Unit capacitor 5.6 um square (66 fF), so the seven steps are about 2.3 %
* of the resonance. Bit 2 uses 5.5 um units, because the switches' off
* capacitance made four full units step 2.6 % against 2.1 to 2.4 % for the
* codes beside it. Each switch is 4 um fingers, 16 um of width per unit pair,
* about 12 ohm for bit 2 and a Q near 40 at 2.44 GHz for every bit.
.subckt rxfe_trim_bit0 a b bit vdd vss
xca a na sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xcb b nb sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xsw na gate nb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=18.32 ps=27.48
xdrv bit gate vdd vss rxfe_trim_driver
xpull_a gate na vdd vss rxfe_trim_pull
xpull_b gate nb vdd vss rxfe_trim_pull
.ends rxfe_trim_bit0

.subckt rxfe_trim_bit1 a b bit vdd vss
xca1 a na sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xca2 a na sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xcb1 b nb sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xcb2 b nb sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xsw na gate nb vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=36.64 ps=45.8
xdrv bit gate vdd vss rxfe_trim_driver
xpull_a gate na vdd vss rxfe_trim_pull
xpull_b gate nb vdd vss rxfe_trim_pull
.ends rxfe_trim_bit1

.subckt rxfe_trim_bit2 a b bit vdd vss
xca1 a na sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xca2 a na sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xca3 a na sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xca4 a na sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb1 b nb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb2 b nb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb3 b nb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb4 b nb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xsw na gate nb vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
+ ad=9.28 as=10.44 pd=73.28 ps=82.44
xdrv bit gate vdd vss rxfe_trim_driver
xpull_a gate na vdd vss rxfe_trim_pull
xpull_b gate nb vdd vss rxfe_trim_pull
.ends rxfe_trim_bit2

* Static driver of one switch gate, minimum size since it only holds a level
.subckt rxfe_trim_driver bit gate vdd vss
xinv_p bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_p gate bitb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n gate bitb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rxfe_trim_driver

* Weak inverter from the switch gate to one switch node: vdd when the
* switch is off, vss when it is on.
.subckt rxfe_trim_pull gate node vdd vss
xpu node gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4         $ about 200 kohm, negligible tank load
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd node gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rxfe_trim_pull
