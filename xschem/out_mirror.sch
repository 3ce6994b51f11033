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
T {output hold-off: until EN rises, XMOP and XMON run into dump cascodes and IOUT carries nothing} 1600 -60 0 0 0.3 0.3 {}
T {as XMOPC, so net8
keeps its level} 2040 196 0 1 0.2 0.2 {}
T {as XMOC} 2040 426 0 1 0.2 0.2 {}
T {wide switches, so the output
cascodes turn on within 3 ns
while the dump cascodes
still hold net8 and net9} 2240 606 0 1 0.2 0.2 {}
T {about 0.9 uA, no switching
charge on the dump gate} 2990 96 0 0 0.2 0.2 {}
T {weak sink} 2960 666 0 0 0.2 0.2 {}
T {weak, so the
capacitor falls
in about 40 ns} 3420 626 0 0 0.2 0.2 {}
T {0.15 pF} 3520 506 0 0 0.2 0.2 {}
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
N 1670 0 3760 0 {}
N 1670 680 3760 680 {}
N 1720 150 2100 150 {}
N 2100 150 2100 220 {}
N 2100 280 2100 300 {}
N 2100 350 2100 370 {}
N 2100 430 2100 455 {}
N 1720 455 2100 455 {}
N 2300 0 2300 110 {}
N 2300 140 2300 220 {}
N 2300 170 2480 170 {}
N 2480 170 2480 220 {}
N 2480 170 2540 170 {}
N 2390 170 2390 190 {}
N 2300 280 2300 300 {}
N 2480 280 2480 300 {}
N 2300 300 2480 300 {}
N 2390 300 2390 320 {}
N 2300 400 2300 420 {}
N 2480 400 2480 420 {}
N 2300 400 2480 400 {}
N 2390 400 2390 380 {}
N 2300 480 2300 510 {}
N 2480 480 2480 560 {}
N 2300 510 2480 510 {}
N 2280 510 2300 510 {}
N 2390 510 2390 530 {}
N 2480 590 2480 680 {}
N 2260 110 2260 450 {}
N 2520 250 2520 590 {}
N 2200 330 2260 330 {}
N 2640 0 2640 110 {}
N 2640 140 2640 610 {}
N 2640 640 2640 680 {}
N 2520 350 2640 350 {}
N 2640 200 2700 200 {}
N 2700 200 2700 210 {}
N 2900 0 2900 110 {}
N 2900 140 2900 170 {}
N 2900 230 2900 260 {}
N 2900 245 3080 245 {}
N 3080 245 3080 260 {}
N 3080 245 3240 245 {}
N 3200 245 3200 250 {}
N 2900 320 2900 340 {}
N 3080 320 3080 340 {}
N 2900 340 3080 340 {}
N 2990 340 2990 360 {}
N 2900 400 2900 420 {}
N 3080 400 3080 420 {}
N 2900 400 3080 400 {}
N 2990 400 2990 380 {}
N 2900 480 2900 510 {}
N 3080 480 3080 495 {}
N 2900 495 3080 495 {}
N 3080 495 3240 495 {}
N 3200 495 3200 500 {}
N 2900 570 2900 600 {}
N 2900 660 2900 680 {}
N 2860 290 2860 450 {}
N 3120 290 3120 450 {}
N 2860 370 2820 370 {}
N 3360 110 3360 590 {}
N 3400 0 3400 110 {}
N 3400 140 3400 560 {}
N 3400 590 3400 680 {}
N 3400 350 3500 350 {}
N 3500 350 3500 420 {}
N 3500 480 3500 680 {}
N 3500 350 3560 350 {}
N 3560 110 3560 590 {}
N 3600 0 3600 110 {}
N 3600 140 3600 560 {}
N 3600 590 3600 680 {}
N 3600 350 3720 350 {}
N 3600 250 3660 250 {}
N 3720 110 3720 590 {}
N 3760 0 3760 110 {}
N 3760 140 3760 560 {}
N 3760 590 3760 680 {}
N 3760 250 3820 250 {}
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
C {devices/lab_pin.sym} 1630 400 0 0 {name=l3 sig_type=std_logic lab=VBNO}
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
C {devices/lab_pin.sym} 1710 250 0 1 {name=l5 sig_type=std_logic lab=VBPCO}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 250 0 0 {name=MOPD
w=24u
l=0.5u
ng=6
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2060 250 0 0 {name=l6 sig_type=std_logic lab=VBPCD}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MOND
w=24u
l=0.5u
ng=6
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l10 sig_type=std_logic lab=VBND}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 110 0 0 {name=MHP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l12 sig_type=std_logic lab=VBPCO}
C {devices/capa.sym} 2390 220 0 0 {name=CW12
value=5f}
C {devices/lab_pin.sym} 2390 250 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 250 0 0 {name=MGPN
w=2u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 250 0 1 {name=MGPP
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2300 250 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2390 320 0 1 {name=l16 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 450 0 0 {name=MGNN
w=2u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 450 0 1 {name=MGNP
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2390 380 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2280 510 0 0 {name=l20 sig_type=std_logic lab=VBNO}
C {devices/capa.sym} 2390 560 0 0 {name=CW13
value=5f}
C {devices/lab_pin.sym} 2390 590 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 590 0 1 {name=MHN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/ipin.sym} 2200 330 0 0 {name=p11 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 110 0 0 {name=MEP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 640 0 0 {name=MEN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2600 110 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2600 640 0 0 {name=l23 sig_type=std_logic lab=EN}
C {devices/capa.sym} 2700 240 0 0 {name=CW14
value=4f}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 110 0 0 {name=MHQS
w=1u
l=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2860 110 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 200 0 1 {name=MHQ
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 200 0 1 {name=l26 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 2900 200 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 245 0 1 {name=l28 sig_type=std_logic lab=VBPCD}
C {devices/capa.sym} 3200 280 0 0 {name=CW15
value=5f}
C {devices/lab_pin.sym} 3200 310 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 290 0 0 {name=MGQN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 290 0 1 {name=MGQP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2900 290 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 290 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2990 360 0 1 {name=l32 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 450 0 0 {name=MGDN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 450 0 1 {name=MGDP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2900 450 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 450 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2990 380 0 1 {name=l35 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3240 495 0 1 {name=l36 sig_type=std_logic lab=VBND}
C {devices/capa.sym} 3200 530 0 0 {name=CW16
value=5f}
C {devices/lab_pin.sym} 3200 560 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 540 0 0 {name=MHD
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2860 540 0 0 {name=l38 sig_type=std_logic lab=DUMPB}
C {devices/lab_pin.sym} 2900 540 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 630 0 1 {name=MHDS
w=0.3u
l=8u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2940 630 0 1 {name=l40 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2900 630 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l42 sig_type=std_logic lab=DUMPB}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l43 sig_type=std_logic lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 110 0 0 {name=MSLP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 590 0 0 {name=MSLN
w=0.3u
l=8u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3360 350 0 0 {name=l44 sig_type=std_logic lab=EN}
C {sg13g2_pr/cap_cmim.sym} 3500 450 0 0 {name=CSL
w=10e-6
l=10e-6
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 110 0 0 {name=MDBP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 590 0 0 {name=MDBN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3660 250 0 1 {name=l45 sig_type=std_logic lab=DUMPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 110 0 0 {name=MDP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 590 0 0 {name=MDN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3820 250 0 1 {name=l46 sig_type=std_logic lab=DUMP}
