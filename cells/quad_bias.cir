* quad_bias: reference mirror, bias lines, VCM and power-down clamps
.subckt quad_bias IREF PD VBN VBP VBPC VCM VCMFB VDD VSS

* power-down control
XMPDN PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; static inverter
XMPDP PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; static inverter

* reference input, opened in power-down
XMSW IREF PDB NREF VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; series switch, 10 uA with little drop
XMREF NREF NREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; reference diode, long for matching to the mirrors

* PMOS bias line VBP, 10 uA per unit
XMN1 VBP NREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; copies IREF
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; diode, the 10 uA PMOS unit of every cell

* PMOS cascode line VBPC
XMN2 VBPC NREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; copies IREF
XMP2 VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ; weak diode, leaves the PMOS sources 0.25 V

* NMOS cascode line VBN
XMP3 VBN VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit
XMN3 VBN VBN VSS VSS sg13_lv_nmos w=1u l=1.5u ng=1 ; weak diode, splits the node A headroom between sink and cascode for the least distortion

* VCM reference, 10 uA through 40 kOhm
XMP4 VB1 VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit
XMR VB1 VB1 RT VSS sg13_lv_nmos w=4u l=1u ng=1 ; replica of XMF1, cancels its gate-source drop
XRCM1 RT RC1 VSS rppd w=1u l=38u b=0 ; 10 kOhm
XRCM2 RC1 RC2 VSS rppd w=1u l=38u b=0 ; 10 kOhm
XRCM3 RC2 RC3 VSS rppd w=1u l=38u b=0 ; 10 kOhm
XRCM4 RC3 VSS VSS rppd w=1u l=38u b=0 ; 10 kOhm

* flipped-voltage follower, loop leaves at VCMFB and returns at VCM
XMP5 FD VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit into the follower
XMF1 FD VB1 VCMFB VSS sg13_lv_nmos w=4u l=1u ng=1 ; follower, VCM one gate-source drop below VB1
XMF2 VCM FD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ; shunt device, sources what the sink and load need
XMF3 VCM NREF VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ; 40 uA sink, so XMF2 carries 30 uA and its gm splits the poles
XCF FD FDZ cap_cmim w=30u l=30u ; 1.35 pF Miller capacitor across XMF2
XRF FDZ VCM VSS rppd w=1u l=16u b=0 ; 4.2 kOhm nulling resistor, moves the zero into the left half-plane

* bias line decoupling
XCDN VBN VSS cap_cmim w=36u l=36u ; 2 pF, the load cascodes carry compensation current into this line
XCDP VBP VDD cap_cmim w=36u l=36u ; 2 pF against coupling from the tails
XCDPC VBPC VDD cap_cmim w=36u l=36u ; 2 pF against coupling from the sources

* power-down clamps
XMC1 NREF PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; NMOS mirror line to VSS
XMC2 VBP PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; PMOS source line to VDD
XMC3 VBPC PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS cascode line to VDD
XMC4 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; NMOS cascode line to VSS
XMC5 FD PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; shunt device off
XMC6 VCM PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; VCM to VSS
XMC7 VB1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; follower gate to VSS

* wire loads
CW1 NREF VSS 6f ; 40 um route to five gates
CW2 PDB VSS 4f ; 20 um route
CW3 VB1 VSS 3f ; 10 um route
CW4 RT VSS 2.5f ; 5 um route
CW5 FD VSS 3f ; 10 um route
CW10 FDZ VSS 2.5f ; 5 um route
CW6 VBP VSS 10f ; 80 um route to every cell
CW7 VBPC VSS 10f ; 80 um route to every cell
CW8 VBN VSS 10f ; 80 um route to every cell
CW9 VCM VSS 10f ; 80 um route to every cell
.ends quad_bias
