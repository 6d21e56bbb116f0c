Q of the lumped coil models at 2.44 GHz

.include ../../circuits/coils.sp

* 1 A into each port, so V equals Z
i_coil 0 n_coil dc 0 ac 1
x_coil n_coil 0 coil_q10 l=8n

* differential port, b grounded and ct open
i_small 0 a_small dc 0 ac 1
x_small a_small ct_small 0 xfmr_ct_q10 l=2n k=0.7

i_large 0 a_large dc 0 ac 1
x_large a_large ct_large 0 xfmr_ct_q10 l=5n k=0.7

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9

let w = 2*pi*real(frequency)
let q_coil_8n = imag(v(n_coil))/real(v(n_coil))
let q_xfmr_2n = imag(v(a_small))/real(v(a_small))
let q_xfmr_5n = imag(v(a_large))/real(v(a_large))
let ldiff_xfmr_2n = imag(v(a_small))/w
let ldiff_xfmr_5n = imag(v(a_large))/w

print q_coil_8n q_xfmr_2n q_xfmr_5n
print ldiff_xfmr_2n ldiff_xfmr_5n
.endc

.end
