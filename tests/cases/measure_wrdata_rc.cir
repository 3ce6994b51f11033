RC low-pass for the wrdata reader test
* Run in a folder that holds the PDK .spiceinit: ngspice -b measure_wrdata_rc.cir
V1 in 0 SIN(0 1 5MEG)
R1 in out 1k
C1 out 0 20p
.control
set wr_singlescale
set wr_vecnames
tran 2n 1u
wrdata measure_wrdata_rc.txt v(in) v(out) i(V1)
quit
.endc
.end
