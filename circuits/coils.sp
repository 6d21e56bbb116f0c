* Lumped coil models, Q = 10 at 2.44 GHz by series resistance

.subckt coil_q10 a b l=8n
.param rs={6.283185*2.44e9*l/10}
l1 a m {l}
r1 m b {rs}
.ends coil_q10

* Centre-tapped transformer. Each half carries wL(1+k)/10, so the
* differential inductance 2L(1+k) has Q = 10 at 2.44 GHz.
.subckt xfmr_ct_q10 a ct b l=2n k=0.7
.param rs={6.283185*2.44e9*l*(1+k)/10}
l1 a ma {l}
r1 ma ct {rs}
l2 ct mb {l}
r2 mb b {rs}
kab l1 l2 {k}
.ends xfmr_ct_q10
