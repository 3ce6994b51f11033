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
T {matches XMLC1} 160 376 0 1 0.2 0.2 {}
T {matches XML1} 160 526 0 1 0.2 0.2 {}
T {cascode, its source takes
the compensation current} 775 376 0 0 0.2 0.2 {}
T {same density as the sinks,
so G sits at their gate voltage} 775 526 0 0 0.2 0.2 {}
T {2.4 pF into a low-impedance
node, so X loses no signal
current to a moving plate} 960 465 0 0 0.2 0.2 {}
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
T {20 um route} 115 199 0 1 0.2 0.2 {}
T {30 um to four gates} 1055 619 0 1 0.2 0.2 {}
T {10 um route} 255 289 0 1 0.2 0.2 {}
T {5 um route} 805 504 0 0 0.2 0.2 {}
T {5 um route} 255 454 0 1 0.2 0.2 {}
T {5 um route} 1315 454 0 0 0.2 0.2 {}
T {5 um route} 1735 454 0 0 0.2 0.2 {}
T {5 um route} 2155 454 0 0 0.2 0.2 {}
T {5 um route} 1315 149 0 0 0.2 0.2 {}
T {5 um route} 1735 149 0 0 0.2 0.2 {}
T {5 um route} 2155 149 0 0 0.2 0.2 {}
T {20 um to FB} 1315 289 0 0 0.2 0.2 {}
N 20 0 2090 0 {}
N 20 680 2090 680 {}
N 470 0 470 80 {}
N 470 80 470 110 {}
N 470 140 470 200 {}
N 130 200 320 200 {}
N 320 200 470 200 {}
N 470 200 620 200 {}
N 320 200 320 220 {}
N 620 200 620 220 {}
N 320 220 320 250 {}
N 260 250 280 250 {}
N 620 220 620 250 {}
N 660 250 680 250 {}
N 320 280 320 290 {}
N 320 290 320 330 {}
N 320 330 320 370 {}
N 320 290 270 290 {}
N 320 330 400 330 {}
N 400 330 400 550 {}
N 620 280 620 310 {}
N 620 310 620 370 {}
N 620 310 1130 310 {}
N 1130 310 1130 620 {}
N 360 400 490 400 {}
N 490 400 580 400 {}
N 490 400 490 370 {}
N 320 400 311 400 {}
N 311 400 311 440 {}
N 311 440 170 440 {}
N 620 400 628 400 {}
N 628 400 628 440 {}
N 628 440 760 440 {}
N 320 430 320 455 {}
N 320 455 320 520 {}
N 320 455 270 455 {}
N 270 515 170 515 {}
N 620 430 620 455 {}
N 620 455 620 520 {}
N 620 455 790 455 {}
N 790 455 950 455 {}
N 790 515 760 515 {}
N 360 550 400 550 {}
N 400 550 580 550 {}
N 320 550 320 580 {}
N 320 580 320 680 {}
N 620 550 620 580 {}
N 620 580 620 680 {}
N 170 260 170 350 {}
N 170 350 170 440 {}
N 170 440 170 515 {}
N 170 515 170 680 {}
N 130 260 170 260 {}
N 270 350 170 350 {}
N 760 440 760 515 {}
N 760 515 760 680 {}
N 950 395 950 340 {}
N 950 340 1250 340 {}
N 900 340 950 340 {}
N 1070 620 1130 620 {}
N 1130 620 1210 620 {}
N 1210 620 1630 620 {}
N 1630 620 2050 620 {}
N 1250 0 1250 80 {}
N 1250 80 1250 110 {}
N 1250 140 1250 150 {}
N 1250 150 1250 220 {}
N 1250 150 1300 150 {}
N 1300 210 1390 210 {}
N 1250 250 1241 250 {}
N 1241 250 1241 212 {}
N 1241 212 1155 212 {}
N 1155 212 1155 0 {}
N 1250 280 1250 290 {}
N 1250 290 1250 340 {}
N 1250 340 1250 370 {}
N 1250 290 1300 290 {}
N 1300 350 1390 350 {}
N 1250 400 1258 400 {}
N 1258 400 1258 440 {}
N 1258 440 1390 440 {}
N 1250 430 1250 455 {}
N 1250 455 1250 520 {}
N 1250 455 1300 455 {}
N 1300 515 1390 515 {}
N 1250 550 1250 580 {}
N 1250 580 1250 590 {}
N 1250 590 1250 680 {}
N 1390 590 1250 590 {}
N 1210 550 1210 620 {}
N 1390 210 1390 350 {}
N 1390 350 1390 440 {}
N 1390 440 1390 515 {}
N 1390 515 1390 590 {}
N 1670 0 1670 80 {}
N 1670 80 1670 110 {}
N 1670 140 1670 150 {}
N 1670 150 1670 220 {}
N 1670 150 1720 150 {}
N 1720 210 1810 210 {}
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
N 1670 430 1670 455 {}
N 1670 455 1670 520 {}
N 1670 455 1720 455 {}
N 1720 515 1810 515 {}
N 1670 550 1670 580 {}
N 1670 580 1670 590 {}
N 1670 590 1670 680 {}
N 1810 590 1670 590 {}
N 1630 550 1630 620 {}
N 1810 210 1810 440 {}
N 1810 440 1810 515 {}
N 1810 515 1810 590 {}
N 2090 0 2090 80 {}
N 2090 80 2090 110 {}
N 2090 140 2090 150 {}
N 2090 150 2090 220 {}
N 2090 150 2140 150 {}
N 2140 210 2370 210 {}
N 2090 250 2081 250 {}
N 2081 250 2081 212 {}
N 2081 212 1995 212 {}
N 1995 212 1995 0 {}
N 2090 280 2090 320 {}
N 2090 320 2090 370 {}
N 2050 320 2090 320 {}
N 2090 400 2098 400 {}
N 2098 400 2098 440 {}
N 2098 440 2370 440 {}
N 2090 430 2090 455 {}
N 2090 455 2090 520 {}
N 2090 455 2140 455 {}
N 2140 515 2370 515 {}
N 2090 550 2090 580 {}
N 2090 580 2090 590 {}
N 2090 590 2090 680 {}
N 2370 590 2090 590 {}
N 2050 550 2050 620 {}
N 2370 210 2370 440 {}
N 2370 440 2370 515 {}
N 2370 515 2370 590 {}
C {devices/ipin.sym} 680 250 0 1 {name=p1 lab=Y}
C {devices/iopin.sym} 900 340 0 1 {name=p2 lab=X}
C {devices/ipin.sym} 260 250 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} 1630 320 0 1 {name=p4 lab=Z1}
C {devices/iopin.sym} 2050 320 0 1 {name=p5 lab=Z2}
C {devices/ipin.sym} 1210 400 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} 430 110 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} 1290 250 0 1 {name=p8 lab=VBPC}
C {devices/iopin.sym} 20 0 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} 20 680 0 1 {name=p10 lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=ML1
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MLC1
w=16u
l=0.5u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 550 0 1 {name=ML2
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 1 {name=MLC2
w=16u
l=0.5u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 490 370 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 950 425 0 0 {name=CC
w=4e-05
l=4e-05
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
C {devices/capa.sym} 130 230 0 1 {name=CW1
value=4f}
C {devices/capa.sym} 1070 650 0 1 {name=CW2
value=5f}
C {devices/capa.sym} 270 320 0 1 {name=CW3
value=3f}
C {devices/capa.sym} 790 485 0 0 {name=CW12
value=2.5f}
C {devices/capa.sym} 270 485 0 1 {name=CW13
value=2.5f}
C {devices/capa.sym} 1300 485 0 0 {name=CW4
value=2.5f}
C {devices/capa.sym} 1720 485 0 0 {name=CW5
value=2.5f}
C {devices/capa.sym} 2140 485 0 0 {name=CW6
value=2.5f}
C {devices/capa.sym} 1300 180 0 0 {name=CW7
value=2.5f}
C {devices/capa.sym} 1720 180 0 0 {name=CW8
value=2.5f}
C {devices/capa.sym} 2140 180 0 0 {name=CW9
value=2.5f}
C {devices/capa.sym} 1300 320 0 0 {name=CW10
value=4f}
