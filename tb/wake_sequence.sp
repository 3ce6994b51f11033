* morrow_quad wake_sequence: when each step of the wake-up happens, in us after PD falls
.include spice/morrow_quad.spice
.include tb/surroundings.spice

* asleep for 1 us with the excitation running, then PD falls
VPD pd_drive 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

.tran 1n 3.001u 0 1n
.save v(xdut.xbias.vbnup) v(xdut.xbias.tie) v(xdut.en) v(x1_off) v(x2_off)

* X1 and X2 off VCM
BX1 x1_off 0 V=abs(v(iin) - v(xdut.vcm))
BX2 x2_off 0 V=abs(v(xdut.x2) - v(xdut.vcm))

* VBPC's clamp lets go once VBN is up, and EN releases IOUT last
.meas tran vbnup_rise when v(xdut.xbias.vbnup)='0.5*vdd' rise=1
.meas tran en_rise when v(xdut.en)='0.5*vdd' rise=1
.meas tran vbpc_release_us param='(vbnup_rise - 1.001u)*1e6'
.meas tran iout_release_us param='(en_rise - 1.001u)*1e6'

* the ties open, with X1 and X2 within 20 mV of VCM by then
.meas tran tie_fall when v(xdut.xbias.tie)='0.5*vdd' fall=1
.meas tran ties_open_us param='(tie_fall - 1.001u)*1e6'
.meas tran x1_at_ties find v(x1_off) when v(xdut.xbias.tie)='0.5*vdd' fall=1
.meas tran x2_at_ties find v(x2_off) when v(xdut.xbias.tie)='0.5*vdd' fall=1
.meas tran x1_off_at_ties_mv param='x1_at_ties*1e3'
.meas tran x2_off_at_ties_mv param='x2_at_ties*1e3'
.end
