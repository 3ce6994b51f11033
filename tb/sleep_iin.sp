* morrow_quad sleep_iin: IIN's voltage range with PD high and the excitation running
.include spice/morrow_quad.spice
.include tb/surroundings.spice

VPD pd_drive 0 {vdd}

.tran 1n 3u 0 2n
.save v(iin)

* ten periods after 1 us, once the excitation's 1 pF and the source's shunt have settled
.meas tran iin_low_v min v(iin) from=1u to=3u
.meas tran iin_high_v max v(iin) from=1u to=3u
.end
