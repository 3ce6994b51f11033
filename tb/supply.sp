* supply current while active
.include spice/morrow_quad.spice
.include tb/surroundings.spice

VPD pd_drive 0 0

.tran 2n 3u
.save i(vvdd)

* mean over ten whole periods after 1 us of settling
.meas tran idd_mean avg i(vvdd) from=1u to=3u
.meas tran idd_ua param='-idd_mean*1e6'
.end
