* RC divider for the wrdata reader
* Generates tests/cases/ac_rc.txt and tests/cases/tran_rc.txt: run
* "ngspice -b rc.sp" in this folder.
v1 a 0 dc 0 ac 1 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 50
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
ac lin 4 1e9 4e9
wrdata ac_rc.txt v(a) v(b)
tran 20p 100p
wrdata tran_rc.txt v(a) v(b)
.endc
.end
