* trim_bank resistance at code 0 and code 31 between its real neighbours
xlow a0 b0 tlow tlow tlow tlow tlow vdd 0 trim_bank
xhigh a31 b31 thigh0 thigh1 thigh2 thigh3 thigh4 vdd 0 trim_bank

VDD vdd 0 {vdd}
VCM vcm 0 0.4

* node A as a small AC source on VCM, X2 as a 0 V source whose current is read
VA0 a0 vcm dc 0 ac 1
VX0 b0 vcm 0
HI0 sense0 0 VX0 1
VA31 a31 vcm dc 0 ac 1
VX31 b31 vcm 0
HI31 sense31 0 VX31 1

* TRIM pins through 500 Ohm, code 0 from VSS and code 31 from VDD
RT0 tlow 0 500
RT31_0 thigh0 vdd 500
RT31_1 thigh1 vdd 500
RT31_2 thigh2 vdd 500
RT31_3 thigh3 vdd 500
RT31_4 thigh4 vdd 500

* three points, because a measure at one point finds no interval
.ac lin 3 4meg 6meg
.save v(sense0) v(sense31)
.meas ac i0 find vr(sense0) at=5meg
.meas ac i31 find vr(sense31) at=5meg
.meas ac r0_kohm param='1e-3 / i0'
.meas ac r31_kohm param='1e-3 / i31'
.meas ac ratio param='r31_kohm / r0_kohm'
.end
