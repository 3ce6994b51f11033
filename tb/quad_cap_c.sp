* quad_cap capacitance at 5 MHz
xdut a 0 quad_cap

* node A held at VCM, its current read as the voltage at sense
VA a 0 dc 0.4 ac 1
HSENSE sense 0 VA 1

* three points, because a measure at one point finds no interval
.ac lin 3 4meg 6meg
.save v(sense)
.meas ac current_imag find vi(sense) at=5meg
.meas ac c_pf param='-current_imag / (2 * 3.14159265 * 5e6) * 1e12'
.end
