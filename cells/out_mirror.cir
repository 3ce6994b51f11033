* out_mirror: holds S at VCM and copies the net current at S to IOUT
.subckt out_mirror S IOUT VCM FB VBN VBP VBPC VDD VSS

* tail
XMT TAIL VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; eight 10 uA units, 80 uA tail

* input pair, VCM against S
XM1 G VCM TAIL TAIL sg13_lv_pmos w=24u l=0.5u ng=6 ; as in ccii_do
XM2 D2 FB TAIL TAIL sg13_lv_pmos w=24u l=0.5u ng=6 ; matches XM1

* cascoded pair load, first-stage output at G
XML1 S1 D2 VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; same density as the sinks
XMLC1 G VBN S1 VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode, takes the compensation current
XML2 S2 D2 VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; matches XML1
XMLC2 D2 VBN S2 VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; matches XMLC1

* cascode compensation
XCC S S1 cap_cmim w=40u l=40u ; 2.4 pF puts the crossover near 40 MHz, as in ccii_do

* S sink and its DC bias
XMSN SS G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; 40 uA sink
XMSC S VBN SS VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode
XMSP SP VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; 40 uA bias, so the sink never starves
XMSPC S VBPC SP VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; cascode

* IOUT copy
XMON OS G VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; copy of XMSN
XMOC IOUT VBN OS VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode for output resistance
XMOP OP VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; matches XMSP, cancels the DC bias at IOUT
XMOPC IOUT VBPC OP VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; cascode for output resistance

* wire loads
CW1 TAIL VSS 4f ; 20 um route
CW2 G VSS 4f ; 20 um route to three gates
CW3 D2 VSS 3f ; 10 um route
CW4 S1 VSS 2.5f ; 5 um route
CW5 S2 VSS 2.5f ; 5 um route
CW6 SS VSS 2.5f ; 5 um route
CW7 OS VSS 2.5f ; 5 um route
CW8 SP VSS 2.5f ; 5 um route
CW9 OP VSS 2.5f ; 5 um route
CW10 S VSS 4f ; 20 um route to the FB gate
CW11 IOUT VSS 6f ; 40 um route to the pin
.ends out_mirror
