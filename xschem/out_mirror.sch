v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_mirror, holds S at VCM and copies its current to IOUT} 20 -100 0 0 0.5 0.5 {}
T {eight 10 uA units,
80 uA tail} 565 86 0 0 0.2 0.2 {}
T {matches XM1} 332 290 0 0 0.2 0.2 {}
T {as in ccii_do} 760 236 0 0 0.2 0.2 {}
T {matches XMPC1} 160 376 0 1 0.2 0.2 {}
T {matches XML1} 160 526 0 1 0.2 0.2 {}
T {pair cascode in the TAIL well;
wide and short for gm, so P1
stays a low-impedance node
and the loop shows no
resonance near 100 MHz} 840 376 0 0 0.2 0.2 {}
T {plain mirror at the sinks' density,
so D2 sits at G's level with no
device stacked under G} 775 526 0 0 0.2 0.2 {}
T {1.1 pF, for less gain
peaking at 20 MHz with
the 60 uA branches} 1045 306 0 0 0.2 0.2 {}
T {60 uA bias, so the
sink never starves} 1145 86 0 1 0.2 0.2 {}
T {cascode} 1145 226 0 1 0.2 0.2 {}
T {cascode} 1405 376 0 0 0.2 0.2 {}
T {60 uA sink, more gm
against the 20 MHz peak} 1405 526 0 0 0.2 0.2 {}
T {matches XMSP, cancels
the DC bias at IOUT} 1565 86 0 1 0.2 0.2 {}
T {cascode for
output resistance} 1565 226 0 1 0.2 0.2 {}
T {cascode for
output resistance} 1825 376 0 0 0.2 0.2 {}
T {copy of XMSN} 1825 526 0 0 0.2 0.2 {}
T {20 um route} 115 199 0 1 0.2 0.2 {}
T {20 um to three gates} 1055 619 0 1 0.2 0.2 {}
T {5 um route} 255 289 0 1 0.2 0.2 {}
T {10 um route} 255 454 0 1 0.2 0.2 {}
T {5 um route} 745 424 0 1 0.2 0.2 {}
T {5 um route} 1315 454 0 0 0.2 0.2 {}
T {5 um route} 1735 454 0 0 0.2 0.2 {}
T {5 um route} 1315 149 0 0 0.2 0.2 {}
T {5 um route} 1735 149 0 0 0.2 0.2 {}
T {20 um to FB} 1315 289 0 0 0.2 0.2 {}
T {40 um to pin} 1735 289 0 0 0.2 0.2 {}
N 20 0 1670 0 {}
N 20 680 1670 680 {}
N 470 0 470 80 {}
N 470 80 470 110 {}
N 470 140 470 200 {}
N 130 200 320 200 {}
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
N 320 280 320 290 {}
N 320 290 320 370 {}
N 320 290 270 290 {}
N 620 280 620 360 {}
N 620 360 620 370 {}
N 620 360 760 360 {}
N 760 360 950 360 {}
N 320 400 329 400 {}
N 329 400 329 440 {}
N 329 440 490 440 {}
N 620 400 611 400 {}
N 611 400 611 440 {}
N 611 440 490 440 {}
N 320 430 320 455 {}
N 320 455 320 490 {}
N 320 490 320 520 {}
N 320 455 270 455 {}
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
N 130 260 170 260 {}
N 170 260 170 350 {}
N 170 350 170 515 {}
N 170 515 170 680 {}
N 270 350 170 350 {}
N 270 515 170 515 {}
N 760 420 760 680 {}
N 900 300 950 300 {}
N 950 300 1250 300 {}
N 1070 620 1130 620 {}
N 1130 470 1130 620 {}
N 1130 620 1210 620 {}
N 1210 620 1630 620 {}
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
N 1250 290 1250 300 {}
N 1250 300 1250 370 {}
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
N 1720 210 1950 210 {}
N 1670 250 1661 250 {}
N 1661 250 1661 212 {}
N 1661 212 1575 212 {}
N 1575 212 1575 0 {}
N 1670 280 1670 290 {}
N 1670 290 1670 320 {}
N 1670 320 1670 370 {}
N 1630 320 1670 320 {}
N 1670 290 1720 290 {}
N 1720 350 1950 350 {}
N 1670 400 1678 400 {}
N 1678 400 1678 440 {}
N 1678 440 1950 440 {}
N 1670 430 1670 455 {}
N 1670 455 1670 520 {}
N 1670 455 1720 455 {}
N 1720 515 1950 515 {}
N 1670 550 1670 580 {}
N 1670 580 1670 590 {}
N 1670 590 1670 680 {}
N 1950 590 1670 590 {}
N 1630 550 1630 620 {}
N 1950 210 1950 350 {}
N 1950 350 1950 440 {}
N 1950 440 1950 515 {}
N 1950 515 1950 590 {}
C {devices/iopin.sym} 900 300 0 1 {name=p1 lab=S}
C {devices/iopin.sym} 1630 320 0 1 {name=p2 lab=IOUT}
C {devices/ipin.sym} 680 250 0 1 {name=p3 lab=VCM}
C {devices/ipin.sym} 260 250 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} 1210 400 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 430 110 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} 1290 250 0 1 {name=p7 lab=VBPC}
C {devices/ipin.sym} 660 400 0 1 {name=p8 lab=VBPL}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 1 {name=MPC1
w=32u
l=0.3u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 550 0 1 {name=ML2
w=16u
l=1u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPC2
w=32u
l=0.3u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l1 sig_type=std_logic lab=VBPL}
C {sg13g2_pr/cap_cmim.sym} 950 330 0 0 {name=CC
w=2.7e-05
l=2.7e-05
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 550 0 0 {name=MSN
w=24u
l=1u
ng=6
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 400 0 0 {name=MSC
w=24u
l=0.5u
ng=6
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 110 0 1 {name=MSP
w=24u
l=1u
ng=6
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1290 110 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 250 0 1 {name=MSPC
w=24u
l=0.5u
ng=6
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 550 0 0 {name=MON
w=24u
l=1u
ng=6
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 400 0 0 {name=MOC
w=24u
l=0.5u
ng=6
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 110 0 1 {name=MOP
w=24u
l=1u
ng=6
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1710 110 0 1 {name=l4 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 250 0 1 {name=MOPC
w=24u
l=0.5u
ng=6
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1710 250 0 1 {name=l5 sig_type=std_logic lab=VBPC}
C {devices/capa.sym} 130 230 0 1 {name=CW1
value=4f}
C {devices/capa.sym} 1070 650 0 1 {name=CW2
value=4f}
C {devices/capa.sym} 270 485 0 1 {name=CW3
value=3f}
C {devices/capa.sym} 760 390 0 0 {name=CW4
value=2.5f}
C {devices/capa.sym} 270 320 0 1 {name=CW5
value=2.5f}
C {devices/capa.sym} 1300 485 0 0 {name=CW6
value=2.5f}
C {devices/capa.sym} 1720 485 0 0 {name=CW7
value=2.5f}
C {devices/capa.sym} 1300 180 0 0 {name=CW8
value=2.5f}
C {devices/capa.sym} 1720 180 0 0 {name=CW9
value=2.5f}
C {devices/capa.sym} 1300 320 0 0 {name=CW10
value=4f}
C {devices/capa.sym} 1720 320 0 0 {name=CW11
value=6f}
