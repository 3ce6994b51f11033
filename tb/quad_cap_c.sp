* quad_cap capacitance at 5 MHz
xdut a vss_sense b quad_cap

* node A held at VCM and driven, B (X2) held at VCM; C is read from the current out of VSS and
* the lead capacitor from the current into B, each as the voltage of a sensing source
VA a 0 dc 0.4 ac 1
VB b 0 dc 0.4
VSS_SENSE vss_sense 0 0
HSENSE sense 0 VSS_SENSE 1
HLEAD lead 0 VB 1

* three points, because a measure at one point finds no interval
.ac lin 3 4meg 6meg
.save v(sense) v(lead)
.meas ac current_imag find vi(sense) at=5meg
.meas ac lead_imag find vi(lead) at=5meg
.meas ac c_pf param='current_imag / (2 * 3.14159265 * 5e6) * 1e12'
.meas ac lead_pf param='lead_imag / (2 * 3.14159265 * 5e6) * 1e12'
.end
