* ccii_do copy ratio |Iz1/Ix| at 5 MHz, X fed by the excitation and both Z outputs held at VCM

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* bias lines at the bias block's typical values, the PMOS gates taken from VDD
VVBN vbn 0 0.56
VVBP vdd vbp 0.60
VVBPC vdd vbpc 0.77
VVBPL vbpl 0 0.10
VVCM vcm 0 0.40

* excitation into X, which is joined to FB as in the macro
IEXC 0 exc 0 AC 1
REXC exc 0 1meg
CEXC exc 0 1p
VIX exc x 0
XDUT vcm x x z1 z2 vbn vbp vbpc vbpl vdd vss ccii_do

* Z1 into the sum node and Z2 into node A, both held by the neighbours at VCM
VZ1 z1 vcm 0
VZ2 z2 vcm 0

* currents read as voltages
HIX ix 0 VIX 1
HIZ1 iz1 0 VZ1 1

* three points, because a measure at one point finds no interval
.ac lin 3 4meg 6meg
.save v(ix) v(iz1)
.meas ac ix_mag find vm(ix) at=5meg
.meas ac iz1_mag find vm(iz1) at=5meg
.meas ac iz_ix param='iz1_mag / ix_mag'
.end
