* Common testbench around rxfe. The including deck places the DUT and sets
* the parameters code, rf_amp, rf_freq, rf_ac, rs_noisy, lo_amp, lo_freq,
* pd_start, pd_end and pd_time.

* SUPPLY
* Separate ammeters on vdd and iref, so the supply figure counts the
* macro's own pins and not the reference mirror.
vsupply vdd 0 {vdd}
vmeas_vdd vdd vdd_pin 0
vmeas_iref iref_src iref 0

* RF SOURCE
vrf rf_src 0 dc 0 ac {rf_ac} sin(0 {rf_amp} {rf_freq})
rrf rf_src rf_in 50 noisy={rs_noisy}
cpad rf_in 0 200f

* LO
* 0.6 V peak per side behind 50 ohm, common mode at vdd/2.
vlo_p lo_p_src 0 dc {vdd/2} sin({vdd/2} {lo_amp} {lo_freq})
vlo_n lo_n_src 0 dc {vdd/2} sin({vdd/2} {-lo_amp} {lo_freq})
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

* IREF
* The chip's reference as a PMOS mirror on vdd, so the pin sees real
* compliance.
iref_set ref_gate 0 dc 10u
xref_diode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref_src ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROLS
* Static levels from the register bank with 1 ns edges.
vpd pd 0 pwl(0 {pd_start*vdd} {pd_time} {pd_start*vdd} {pd_time+1n} {pd_end*vdd})
vtrim2 trim2 0 dc {vdd*floor(code/4)}
vtrim1 trim1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 dc {vdd*(code-2*floor(code/2))}

* IF LOAD
cload if_p if_n 1p
