* supply current after entering power-down
.include spice/morrow_quad.spice
.include tb/surroundings.spice

* active for 1 us, then PD rises as between two bursts
VPD pd_drive 0 PWL(0 0 1u 0 1.001u {vdd})

.tran 2n 6u 0 5n
.save i(vvdd)

* mean over the last 2 us, 3 us after PD rose
.meas tran idd_mean avg i(vvdd) from=4u to=6u
.meas tran idd_ua param='-idd_mean*1e6'
.end
