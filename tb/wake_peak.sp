* morrow_quad wake_peak: largest IOUT current from PD falling to READY, excitation running
.include spice/morrow_quad.spice
.include tb/surroundings.spice

* asleep for 1 us with the excitation running, then PD falls; READY comes 2 us later
VPD pd_drive 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

.tran 1n 3.001u 0 1n
.save i(viout)

.meas tran iout_max max i(viout) from=1u to=3.001u
.meas tran iout_min min i(viout) from=1u to=3.001u
.meas tran iout_max_ua param='iout_max*1e6'
.meas tran iout_min_ua param='iout_min*1e6'
.meas tran iout_peak_ua param='max(abs(iout_max), abs(iout_min))*1e6'
.end
