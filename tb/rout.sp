* output resistance at IOUT at 1 MHz, code 16
.include spice/morrow_quad.spice
.include tb/surroundings.spice
.param code=16

VPD pd_drive 0 0

* The test source is the load ammeter VIOUT, so its current is exactly the pin current and the
* 1 kOhm load needs no correction. The real part of the pin admittance leaves out the pin capacitance.
.control
alter iexc acmag = 0
alter viout acmag = 1
ac lin 1 1meg 1meg
let admittance = i(viout)/v(iout)
let rout_kohm = 1e-3/real(admittance)
let zout_kohm = 1e-3/mag(admittance)
echo "rout_kohm = $&rout_kohm"
echo "zout_kohm = $&zout_kohm"
.endc
