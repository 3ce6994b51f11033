* schematic_example: one of each device for the schematic generator
.subckt schematic_example IN OUT BIAS VDD VSS

* input pair
XM1 D1 IN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2 ; weak inversion for gm at 10 uA
XM2 OUT BIAS TAIL VSS sg13_lv_nmos
+ w=2e-6 l=500n ng=2 ; matches XM1
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=4

* load
XMP1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 ; diode side
XMP2 OUT D1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2

* passives
XR1 OUT VSS VSS rppd w=0.5u l=4u b=0 ; bleed {about 2.2 kOhm}
XC1 OUT VSS cap_cmim w=5u l=5u ; output pole

* wire loads
C1 D1 VSS 3f ; 10 um route
C2 OUT VSS 2.5f
.ends schematic_example
