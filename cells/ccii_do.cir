* ccii_do: dual-output plus-type current conveyor
.subckt ccii_do Y X FB Z1 Z2 VBN VBP VBPC VDD VSS

* tail
XMT TAIL VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; eight 10 uA units, 80 uA tail

* input pair
XM1 G Y TAIL TAIL sg13_lv_pmos w=24u l=0.5u ng=6 ; near weak inversion for gm, bulk at source for headroom
XM2 D2 FB TAIL TAIL sg13_lv_pmos w=24u l=0.5u ng=6 ; matches XM1

* cascoded pair load, first-stage output at G
XML1 S1 D2 VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; same density as the sinks, so G sits at their gate voltage
XMLC1 G VBN S1 VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode, its source takes the compensation current
XML2 S2 D2 VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; matches XML1
XMLC2 D2 VBN S2 VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; matches XMLC1

* cascode compensation
XCC X S1 cap_cmim w=40u l=40u ; 2.4 pF to a low-impedance node, so X loses no signal current to a moving plate

* X and Z sinks
XMXN XS G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; same density as XML1, 40 uA
XMXC X VBN XS VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode, X and Z sinks see the same drain voltage
XMZ1N Z1S G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; copy of XMXN
XMZ1C Z1 VBN Z1S VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode for output resistance
XMZ2N Z2S G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; copy of XMXN
XMZ2C Z2 VBN Z2S VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode for output resistance

* X and Z sources
XMXP XP VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; four 10 uA units, class-A bias at twice the 20 uA peak
XMXPC X VBPC XP VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; cascode
XMZ1P Z1P VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; matches XMXP
XMZ1PC Z1 VBPC Z1P VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; cascode for output resistance
XMZ2P Z2P VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; matches XMXP
XMZ2PC Z2 VBPC Z2P VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; cascode for output resistance

* wire loads
CW1 TAIL VSS 4f ; 20 um route
CW2 G VSS 5f ; 30 um route to four gates
CW3 D2 VSS 3f ; 10 um route
CW12 S1 VSS 2.5f ; 5 um route
CW13 S2 VSS 2.5f ; 5 um route
CW4 XS VSS 2.5f ; 5 um route
CW5 Z1S VSS 2.5f ; 5 um route
CW6 Z2S VSS 2.5f ; 5 um route
CW7 XP VSS 2.5f ; 5 um route
CW8 Z1P VSS 2.5f ; 5 um route
CW9 Z2P VSS 2.5f ; 5 um route
CW10 X VSS 4f ; 20 um route to the FB gate
.ends ccii_do
