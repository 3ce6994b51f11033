* quad_cap: the all-pass capacitor C at node A
.subckt quad_cap A VSS

* four equal MIM units, 5.1 pF, so R stays near 6.4 kOhm and node A swings about 90 mV
XC1 A VSS cap_cmim w=29u l=29u ; 1.27 pF unit
XC2 A VSS cap_cmim w=29u l=29u ; 1.27 pF unit
XC3 A VSS cap_cmim w=29u l=29u ; 1.27 pF unit
XC4 A VSS cap_cmim w=29u l=29u ; 1.27 pF unit

* wire loads
CW1 A VSS 6f ; 40 um route across the units
.ends quad_cap
