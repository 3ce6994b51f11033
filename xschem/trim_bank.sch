v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p_A lab=A}
C {devices/iopin.sym} 8080 0 0 0 {name=p_B lab=B}
C {devices/ipin.sym} 7760 -480 0 0 {name=p_TRIM0 lab=TRIM0}
C {devices/ipin.sym} 7280 -480 0 0 {name=p_TRIM1 lab=TRIM1}
C {devices/ipin.sym} 6320 -480 0 0 {name=p_TRIM2 lab=TRIM2}
C {devices/ipin.sym} 4400 -480 0 0 {name=p_TRIM3 lab=TRIM3}
C {devices/ipin.sym} 560 -480 0 0 {name=p_TRIM4 lab=TRIM4}
C {devices/iopin.sym} 40 -620 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 40 -340 0 1 {name=p_VSS lab=VSS}
N 40 -620 8020 -620 {}
N 40 -340 8020 -340 {}
T {trim_bank: 5-bit binary rppd trim of R, switched segments at the X2 end} 40 -900 0 0 0.5 0.5 {}
T {Typed out by xschem/trim_bank.py from its size tables: edit the script, not this file.} 40 -840 0 0 0.3 0.3 {}
N 40 0 100 0 {}
C {sg13g2_pr/rppd.sym} 130 0 3 0 {name=RF1
w=4u
l=28.2u
b=0
body=VSS
model=rppd
value=1848
spiceprefix=X}
N 160 0 340 0 {}
C {sg13g2_pr/rppd.sym} 370 0 3 0 {name=RF2
w=4u
l=28.2u
b=0
body=VSS
model=rppd
value=1848
spiceprefix=X}
N 400 0 580 0 {}
T {fixed part in two halves, 3.7 kOhm, a little
under the switched units so that the span
with the on gates stays near 2:1} 120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 610 0 3 0 {name=R4_0
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 640 0 820 0 {}
C {sg13g2_pr/rppd.sym} 850 0 3 0 {name=R4_1
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 880 0 1060 0 {}
C {sg13g2_pr/rppd.sym} 1090 0 3 0 {name=R4_2
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 1120 0 1300 0 {}
C {sg13g2_pr/rppd.sym} 1330 0 3 0 {name=R4_3
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 1360 0 1540 0 {}
C {sg13g2_pr/rppd.sym} 1570 0 3 0 {name=R4_4
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 1600 0 1780 0 {}
C {sg13g2_pr/rppd.sym} 1810 0 3 0 {name=R4_5
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 1840 0 2020 0 {}
C {sg13g2_pr/rppd.sym} 2050 0 3 0 {name=R4_6
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 2080 0 2260 0 {}
C {sg13g2_pr/rppd.sym} 2290 0 3 0 {name=R4_7
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 2320 0 2500 0 {}
C {sg13g2_pr/rppd.sym} 2530 0 3 0 {name=R4_8
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 2560 0 2740 0 {}
C {sg13g2_pr/rppd.sym} 2770 0 3 0 {name=R4_9
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 2800 0 2980 0 {}
C {sg13g2_pr/rppd.sym} 3010 0 3 0 {name=R4_10
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 3040 0 3220 0 {}
C {sg13g2_pr/rppd.sym} 3250 0 3 0 {name=R4_11
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 3280 0 3460 0 {}
C {sg13g2_pr/rppd.sym} 3490 0 3 0 {name=R4_12
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 3520 0 3700 0 {}
C {sg13g2_pr/rppd.sym} 3730 0 3 0 {name=R4_13
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 3760 0 3940 0 {}
C {sg13g2_pr/rppd.sym} 3970 0 3 0 {name=R4_14
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 4000 0 4180 0 {}
C {sg13g2_pr/rppd.sym} 4210 0 3 0 {name=R4_15
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 4240 0 4420 0 {}
T {bit 4: 16 units of about 134 Ohm} 590 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=MN4
w=12u
l=0.13u
ng=3
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 2 0 {name=MP4
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
N 640 -230 800 -230 {}
N 640 -170 800 -170 {}
N 640 -230 580 -230 {}
N 580 -230 580 0 {}
N 800 -170 4420 -170 {}
N 4420 -170 4420 0 {}
N 640 -200 690 -200 {}
N 800 -200 750 -200 {}
C {devices/lab_pin.sym} 690 -200 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 750 -200 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l3 lab=TRIMB4}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l4 lab=TRIM4}
T {on near 6% of the segment at tt
and 16% at the slow corner} 870 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -520 0 0 {name=MIP4
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -440 0 0 {name=MIN4
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
N 640 -550 640 -620 {}
N 640 -520 640 -550 {}
N 640 -410 640 -340 {}
N 640 -440 640 -410 {}
N 640 -490 640 -480 {}
N 640 -480 640 -470 {}
N 640 -480 690 -480 {}
C {devices/lab_pin.sym} 690 -480 0 1 {name=l5 lab=TRIMB4}
N 600 -520 600 -480 {}
N 600 -480 600 -440 {}
N 600 -480 560 -480 {}
T {static logic} 660 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4450 0 3 0 {name=R3_0
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 4480 0 4660 0 {}
C {sg13g2_pr/rppd.sym} 4690 0 3 0 {name=R3_1
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 4720 0 4900 0 {}
C {sg13g2_pr/rppd.sym} 4930 0 3 0 {name=R3_2
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 4960 0 5140 0 {}
C {sg13g2_pr/rppd.sym} 5170 0 3 0 {name=R3_3
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 5200 0 5380 0 {}
C {sg13g2_pr/rppd.sym} 5410 0 3 0 {name=R3_4
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 5440 0 5620 0 {}
C {sg13g2_pr/rppd.sym} 5650 0 3 0 {name=R3_5
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 5680 0 5860 0 {}
C {sg13g2_pr/rppd.sym} 5890 0 3 0 {name=R3_6
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 5920 0 6100 0 {}
C {sg13g2_pr/rppd.sym} 6130 0 3 0 {name=R3_7
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 6160 0 6340 0 {}
T {bit 3: 8 units of about 134 Ohm} 4430 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -200 0 0 {name=MN3
w=24u
l=0.13u
ng=6
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -200 2 0 {name=MP3
w=4u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
N 4480 -230 4640 -230 {}
N 4480 -170 4640 -170 {}
N 4480 -230 4420 -230 {}
N 4420 -230 4420 0 {}
N 4640 -170 6340 -170 {}
N 6340 -170 6340 0 {}
N 4480 -200 4530 -200 {}
N 4640 -200 4590 -200 {}
C {devices/lab_pin.sym} 4530 -200 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 4590 -200 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 4440 -200 0 0 {name=l8 lab=TRIMB3}
C {devices/lab_pin.sym} 4680 -200 0 1 {name=l9 lab=TRIM3}
T {on near 6% of the segment at tt
and 16% at the slow corner} 4710 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -520 0 0 {name=MIP3
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -440 0 0 {name=MIN3
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
N 4480 -550 4480 -620 {}
N 4480 -520 4480 -550 {}
N 4480 -410 4480 -340 {}
N 4480 -440 4480 -410 {}
N 4480 -490 4480 -480 {}
N 4480 -480 4480 -470 {}
N 4480 -480 4530 -480 {}
C {devices/lab_pin.sym} 4530 -480 0 1 {name=l10 lab=TRIMB3}
N 4440 -520 4440 -480 {}
N 4440 -480 4440 -440 {}
N 4440 -480 4400 -480 {}
T {static logic} 4500 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6370 0 3 0 {name=R2_0
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 6400 0 6580 0 {}
C {sg13g2_pr/rppd.sym} 6610 0 3 0 {name=R2_1
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 6640 0 6820 0 {}
C {sg13g2_pr/rppd.sym} 6850 0 3 0 {name=R2_2
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 6880 0 7060 0 {}
C {sg13g2_pr/rppd.sym} 7090 0 3 0 {name=R2_3
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 7120 0 7300 0 {}
T {bit 2: 4 units of about 134 Ohm} 6350 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 -200 0 0 {name=MN2
w=48u
l=0.13u
ng=12
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 -200 2 0 {name=MP2
w=8u
l=0.13u
ng=2
model=sg13_lv_pmos
spiceprefix=X}
N 6400 -230 6560 -230 {}
N 6400 -170 6560 -170 {}
N 6400 -230 6340 -230 {}
N 6340 -230 6340 0 {}
N 6560 -170 7300 -170 {}
N 7300 -170 7300 0 {}
N 6400 -200 6450 -200 {}
N 6560 -200 6510 -200 {}
C {devices/lab_pin.sym} 6450 -200 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 6510 -200 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 6360 -200 0 0 {name=l13 lab=TRIMB2}
C {devices/lab_pin.sym} 6600 -200 0 1 {name=l14 lab=TRIM2}
T {on near 6% of the segment at tt
and 16% at the slow corner} 6630 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 -520 0 0 {name=MIP2
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 -440 0 0 {name=MIN2
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
N 6400 -550 6400 -620 {}
N 6400 -520 6400 -550 {}
N 6400 -410 6400 -340 {}
N 6400 -440 6400 -410 {}
N 6400 -490 6400 -480 {}
N 6400 -480 6400 -470 {}
N 6400 -480 6450 -480 {}
C {devices/lab_pin.sym} 6450 -480 0 1 {name=l15 lab=TRIMB2}
N 6360 -520 6360 -480 {}
N 6360 -480 6360 -440 {}
N 6360 -480 6320 -480 {}
T {static logic} 6420 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7330 0 3 0 {name=R1_0
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 7360 0 7540 0 {}
C {sg13g2_pr/rppd.sym} 7570 0 3 0 {name=R1_1
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 7600 0 7780 0 {}
T {bit 1: 2 units of about 134 Ohm} 7310 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 -200 0 0 {name=MN1
w=96u
l=0.13u
ng=24
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7540 -200 2 0 {name=MP1
w=16u
l=0.13u
ng=4
model=sg13_lv_pmos
spiceprefix=X}
N 7360 -230 7520 -230 {}
N 7360 -170 7520 -170 {}
N 7360 -230 7300 -230 {}
N 7300 -230 7300 0 {}
N 7520 -170 7780 -170 {}
N 7780 -170 7780 0 {}
N 7360 -200 7410 -200 {}
N 7520 -200 7470 -200 {}
C {devices/lab_pin.sym} 7410 -200 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 7470 -200 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 7320 -200 0 0 {name=l18 lab=TRIMB1}
C {devices/lab_pin.sym} 7560 -200 0 1 {name=l19 lab=TRIM1}
T {on near 6% of the segment at tt
and 16% at the slow corner} 7590 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7340 -520 0 0 {name=MIP1
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 -440 0 0 {name=MIN1
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
N 7360 -550 7360 -620 {}
N 7360 -520 7360 -550 {}
N 7360 -410 7360 -340 {}
N 7360 -440 7360 -410 {}
N 7360 -490 7360 -480 {}
N 7360 -480 7360 -470 {}
N 7360 -480 7410 -480 {}
C {devices/lab_pin.sym} 7410 -480 0 1 {name=l20 lab=TRIMB1}
N 7320 -520 7320 -480 {}
N 7320 -480 7320 -440 {}
N 7320 -480 7280 -480 {}
T {static logic} 7380 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7810 0 3 0 {name=R0_0
w=4u
l=1.8u
b=0
body=VSS
model=rppd
value=134
spiceprefix=X}
N 7840 0 8020 0 {}
T {bit 0: 1 unit of about 134 Ohm} 7790 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7820 -200 0 0 {name=MN0
w=192u
l=0.13u
ng=48
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8020 -200 2 0 {name=MP0
w=32u
l=0.13u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
N 7840 -230 8000 -230 {}
N 7840 -170 8000 -170 {}
N 7840 -230 7780 -230 {}
N 7780 -230 7780 0 {}
N 8000 -170 8020 -170 {}
N 8020 -170 8020 0 {}
N 7840 -200 7890 -200 {}
N 8000 -200 7950 -200 {}
C {devices/lab_pin.sym} 7890 -200 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 7950 -200 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 7800 -200 0 0 {name=l23 lab=TRIMB0}
C {devices/lab_pin.sym} 8040 -200 0 1 {name=l24 lab=TRIM0}
T {on near 6% of the segment at tt
and 16% at the slow corner} 8070 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7820 -520 0 0 {name=MIP0
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7820 -440 0 0 {name=MIN0
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
N 7840 -550 7840 -620 {}
N 7840 -520 7840 -550 {}
N 7840 -410 7840 -340 {}
N 7840 -440 7840 -410 {}
N 7840 -490 7840 -480 {}
N 7840 -480 7840 -470 {}
N 7840 -480 7890 -480 {}
C {devices/lab_pin.sym} 7890 -480 0 1 {name=l25 lab=TRIMB0}
N 7800 -520 7800 -480 {}
N 7800 -480 7800 -440 {}
N 7800 -480 7760 -480 {}
T {static logic} 7860 -590 0 0 0.2 0.2 {}
N 8020 0 8080 0 {}
