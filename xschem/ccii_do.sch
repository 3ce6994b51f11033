v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_do, dual-output plus-type current conveyor} 20 -100 0 0 0.5 0.5 {}
T {eight 10 uA units,
80 uA tail} 565 86 0 0 0.2 0.2 {}
T {matches XM1} 332 290 0 0 0.2 0.2 {}
T {near weak inversion for gm,
bulk at source for headroom} 720 236 0 0 0.2 0.2 {}
T {matches XMPC1} 160 376 0 1 0.2 0.2 {}
T {matches XML1} 160 526 0 1 0.2 0.2 {}
T {pair cascode in the TAIL well;
wide and short for gm, so P1
stays a low-impedance node and
the loop shows no resonance
near 100 MHz} 740 376 0 0 0.2 0.2 {}
T {plain mirror at the sinks' density,
so D2 sits at G's level with no
device stacked under G} 740 526 0 0 0.2 0.2 {}
T {1.7 pF into P1: a smaller one
costs X1 margin at fast, a larger
one raises the gain at 20 MHz} 965 372 0 0 0.2 0.2 {}
T {four 10 uA units, class-A
bias at twice the 20 uA peak} 1145 86 0 1 0.2 0.2 {}
T {cascode} 1145 226 0 1 0.2 0.2 {}
T {cascode, X and Z sinks see
the same drain voltage} 1405 376 0 0 0.2 0.2 {}
T {same density as XML1, 40 uA} 1405 526 0 0 0.2 0.2 {}
T {matches XMXP} 1565 86 0 1 0.2 0.2 {}
T {cascode for
output resistance} 1565 226 0 1 0.2 0.2 {}
T {cascode for
output resistance} 1825 376 0 0 0.2 0.2 {}
T {copy of XMXN} 1825 526 0 0 0.2 0.2 {}
T {matches XMXP} 1985 86 0 1 0.2 0.2 {}
T {cascode for
output resistance} 1985 226 0 1 0.2 0.2 {}
T {cascode for
output resistance} 2245 376 0 0 0.2 0.2 {}
T {copy of XMXN} 2245 526 0 0 0.2 0.2 {}
N 20 0 2090 0 {}
N 20 680 2090 680 {}
N 470 0 470 80 {}
N 470 80 470 110 {}
N 470 140 470 200 {}
N 320 200 470 200 {}
N 470 200 490 200 {}
N 490 200 620 200 {}
N 320 200 320 220 {}
N 320 220 320 250 {}
N 620 200 620 220 {}
N 620 220 620 250 {}
N 260 250 280 250 {}
N 660 250 680 250 {}
N 490 200 490 440 {}
N 320 280 320 370 {}
N 620 280 620 360 {}
N 620 360 620 370 {}
N 620 360 950 360 {}
N 320 400 329 400 {}
N 329 400 329 440 {}
N 329 440 490 440 {}
N 620 400 611 400 {}
N 611 400 611 440 {}
N 611 440 490 440 {}
N 320 430 320 490 {}
N 320 490 320 520 {}
N 320 490 400 490 {}
N 400 490 400 550 {}
N 360 550 400 550 {}
N 400 550 580 550 {}
N 620 430 620 470 {}
N 620 470 620 520 {}
N 620 470 1130 470 {}
N 320 550 320 580 {}
N 320 580 320 680 {}
N 620 550 620 580 {}
N 620 580 620 680 {}
N 900 300 950 300 {}
N 950 300 1250 300 {}
N 1130 470 1130 620 {}
N 1130 620 1210 620 {}
N 1210 620 1630 620 {}
N 1630 620 2050 620 {}
N 1250 0 1250 80 {}
N 1250 80 1250 110 {}
N 1250 140 1250 220 {}
N 1250 250 1241 250 {}
N 1241 250 1241 212 {}
N 1241 212 1155 212 {}
N 1155 212 1155 0 {}
N 1250 280 1250 300 {}
N 1250 300 1250 370 {}
N 1250 400 1258 400 {}
N 1258 400 1258 440 {}
N 1258 440 1390 440 {}
N 1250 430 1250 520 {}
N 1250 550 1250 580 {}
N 1250 580 1250 590 {}
N 1250 590 1250 680 {}
N 1390 590 1250 590 {}
N 1210 550 1210 620 {}
N 1390 440 1390 590 {}
N 1670 0 1670 80 {}
N 1670 80 1670 110 {}
N 1670 140 1670 220 {}
N 1670 250 1661 250 {}
N 1661 250 1661 212 {}
N 1661 212 1575 212 {}
N 1575 212 1575 0 {}
N 1670 280 1670 320 {}
N 1670 320 1670 370 {}
N 1630 320 1670 320 {}
N 1670 400 1678 400 {}
N 1678 400 1678 440 {}
N 1678 440 1810 440 {}
N 1670 430 1670 520 {}
N 1670 550 1670 580 {}
N 1670 580 1670 590 {}
N 1670 590 1670 680 {}
N 1810 590 1670 590 {}
N 1630 550 1630 620 {}
N 1810 440 1810 590 {}
N 2090 0 2090 80 {}
N 2090 80 2090 110 {}
N 2090 140 2090 220 {}
N 2090 250 2081 250 {}
N 2081 250 2081 212 {}
N 2081 212 1995 212 {}
N 1995 212 1995 0 {}
N 2090 280 2090 320 {}
N 2090 320 2090 370 {}
N 2050 320 2090 320 {}
N 2090 400 2098 400 {}
N 2098 400 2098 440 {}
N 2098 440 2230 440 {}
N 2090 430 2090 520 {}
N 2090 550 2090 580 {}
N 2090 580 2090 590 {}
N 2090 590 2090 680 {}
N 2230 590 2090 590 {}
N 2050 550 2050 620 {}
N 2230 440 2230 590 {}
C {devices/ipin.sym} 680 250 0 1 {name=p1 lab=Y}
C {devices/iopin.sym} 900 300 0 1 {name=p2 lab=X}
C {devices/ipin.sym} 260 250 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} 1630 320 0 1 {name=p4 lab=Z1}
C {devices/iopin.sym} 2050 320 0 1 {name=p5 lab=Z2}
C {devices/ipin.sym} 1210 400 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} 430 110 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} 1290 250 0 1 {name=p8 lab=VBPC}
C {devices/ipin.sym} 660 400 0 1 {name=p9 lab=VBPL}
C {devices/iopin.sym} 20 0 0 1 {name=p10 lab=VDD}
C {devices/iopin.sym} 20 680 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 110 0 0 {name=MT
w=32u
l=1u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 250 0 1 {name=M1
w=24u
l=0.5u
ng=6
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M2
w=24u
l=0.5u
ng=6
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 1 {name=MPC1
w=32u
l=0.3u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPC2
w=32u
l=0.3u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l1 sig_type=std_logic lab=VBPL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=ML1
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 550 0 1 {name=ML2
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 950 330 0 0 {name=CC
w=3.4e-05
l=3.4e-05
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 550 0 0 {name=MXN
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 400 0 0 {name=MXC
w=16u
l=0.5u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 550 0 0 {name=MZ1N
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 400 0 0 {name=MZ1C
w=16u
l=0.5u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 550 0 0 {name=MZ2N
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 400 0 0 {name=MZ2C
w=16u
l=0.5u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2050 400 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 110 0 1 {name=MXP
w=16u
l=1u
ng=4
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1290 110 0 1 {name=l4 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 250 0 1 {name=MXPC
w=16u
l=0.5u
ng=4
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 110 0 1 {name=MZ1P
w=16u
l=1u
ng=4
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1710 110 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 250 0 1 {name=MZ1PC
w=16u
l=0.5u
ng=4
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1710 250 0 1 {name=l6 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2110 110 0 1 {name=MZ2P
w=16u
l=1u
ng=4
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2130 110 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2110 250 0 1 {name=MZ2PC
w=16u
l=0.5u
ng=4
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2130 250 0 1 {name=l8 sig_type=std_logic lab=VBPC}
