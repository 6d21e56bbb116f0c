wrdata samples for the reader tests

v1 in 0 dc 0 ac 1 sin(0 1 1e6)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1

* plain format, two complex vectors
ac dec 1 1e4 1e6
wrdata wrdata_ac_rc.txt v(out) v(in)

* one scale column and a line of names
tran 50n 300n
set wr_singlescale
set wr_vecnames
wrdata wrdata_tran_rc.txt v(in) v(out)
.endc

.end
