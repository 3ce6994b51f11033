* morrow_quad: current-mode quadrature phase shifter, hand-written macro netlist
.subckt morrow_quad VDD VSS IREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IIN IOUT

* bias and VCM, the power-down ties of IIN and node A, and the output enable
XBIAS IREF PD VBN VBP VBPC VBPL VCM VCM VDD VSS IIN A EN quad_bias

* first conveyor: Iin into X1, Z11 to S, Z12 to node A
XCCII1 VCM IIN IIN S A VBN VBP VBPC VBPL VDD VSS ccii_do

* R from node A to X2, C from node A to VSS, and the lead capacitor across R
XTRIM A X2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS trim_bank
XCAP A VSS X2 quad_cap

* second conveyor: X2 held at VCM, both Z outputs to S
XCCII2 VCM X2 X2 S S VBN VBP VBPC VBPL VDD VSS ccii_do

* output mirror, its output stage held off until EN rises
XOUT S IOUT VCM S VBN VBP VBPC VBPL VDD VSS EN out_mirror
.ends morrow_quad
