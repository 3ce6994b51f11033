* X1, X2 and S against VCM, averaged at the end of a quiet transient
.include spice/morrow_quad.spice
.include tb/surroundings.spice
.param iamp=0

VPD pd_drive 0 0

* A failed operating point would fall back silently to a transient one, so the levels are
* taken from the last 0.5 us of a run rather than from .op.
.tran 1n 2u
.save v(iin) v(xdut.x2) v(xdut.s) v(xdut.vcm)

* averages over the last 0.5 us
.meas tran vcm_mean avg v(xdut.vcm) from=1.5u to=2u
.meas tran x1_mean avg v(iin) from=1.5u to=2u
.meas tran x2_mean avg v(xdut.x2) from=1.5u to=2u
.meas tran s_mean avg v(xdut.s) from=1.5u to=2u

* offsets in mV
.meas tran x1_offset_mv param='abs(x1_mean - vcm_mean)*1e3'
.meas tran x2_offset_mv param='abs(x2_mean - vcm_mean)*1e3'
.meas tran s_offset_mv param='abs(s_mean - vcm_mean)*1e3'

* An oscillating loop can still average out near VCM, so the peak-to-peak ripple in the same
* window is printed too. It is built from max and min because signoff rejects a pp of exactly 0.
.meas tran x1_max max v(iin) from=1.5u to=2u
.meas tran x1_min min v(iin) from=1.5u to=2u
.meas tran x2_max max v(xdut.x2) from=1.5u to=2u
.meas tran x2_min min v(xdut.x2) from=1.5u to=2u
.meas tran s_max max v(xdut.s) from=1.5u to=2u
.meas tran s_min min v(xdut.s) from=1.5u to=2u
.meas tran x1_ripple_mv param='(x1_max - x1_min)*1e3'
.meas tran x2_ripple_mv param='(x2_max - x2_min)*1e3'
.meas tran s_ripple_mv param='(s_max - s_min)*1e3'
.end
