v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_bias: reference mirror, bias lines and VCM follower} 0 -200 0 0 0.6 0.6 {}
T {power-down and reference} 40 -70 0 0 0.35 0.35 {}
T {bias lines} 660 -70 0 0 0.35 0.35 {}
T {VCM reference and follower} 2910 -70 0 0 0.35 0.35 {}
T {static inverter} 170 116 0 0 0.2 0.2 {layer=8}
T {static inverter} 170 736 0 0 0.2 0.2 {layer=8}
T {20 um route} 285 542 0 0 0.2 0.2 {layer=8}
T {series switch,
10 uA with little drop} 450 470 0 1 0.2 0.2 {layer=8}
T {clamps NREF
to VSS} 510 736 0 0 0.2 0.2 {layer=8}
T {long, to match
the mirrors} 730 736 0 0 0.2 0.2 {layer=8}
T {40 um route
to five gates} 875 742 0 0 0.2 0.2 {layer=8}
T {clamps VBPC to VDD
until VBN is up} 710 116 0 0 0.2 0.2 {layer=8}
T {replica of the PMOS sources,
in triode under the diode} 1045 26 0 0 0.2 0.2 {layer=8}
T {wide-swing diode at the
cascodes' length, sets the
sources at Vdsat plus about
60 mV at every corner} 1045 176 0 0 0.2 0.2 {layer=8}
T {2 pF against
coupling from
the sources} 875 182 0 0 0.2 0.2 {layer=8}
T {copies IREF} 1040 736 0 0 0.2 0.2 {layer=8}
T {80 um route
to every cell} 1165 742 0 0 0.2 0.2 {layer=8}
T {clamps VBP
to VDD} 1390 116 0 0 0.2 0.2 {layer=8}
T {diode, the 10 uA PMOS
unit of every cell} 1560 116 0 0 0.2 0.2 {layer=8}
T {2 pF against
coupling from
the tails} 1735 182 0 0 0.2 0.2 {layer=8}
T {copies IREF} 1560 736 0 0 0.2 0.2 {layer=8}
T {80 um route
to every cell} 1685 742 0 0 0.2 0.2 {layer=8}
T {one unit} 1910 116 0 0 0.2 0.2 {layer=8}
T {wide-swing diode at the
cascodes' length, sets the
sinks at Vdsat plus about
45 mV at every corner} 1830 606 0 1 0.2 0.2 {layer=8}
T {replica of the sinks,
in triode under the diode} 2035 716 0 0 0.2 0.2 {layer=8}
T {clamps VBN
to VSS} 2320 736 0 0 0.2 0.2 {layer=8}
T {2 pF against
coupling from
the sinks} 2515 732 0 0 0.2 0.2 {layer=8}
T {80 um route
to every cell} 2725 742 0 0 0.2 0.2 {layer=8}
T {10 um route} 2925 742 0 0 0.2 0.2 {layer=8}
T {clamps VB1
to VSS} 3100 736 0 0 0.2 0.2 {layer=8}
T {5 um route} 3215 462 0 0 0.2 0.2 {layer=8}
T {self-cascode, so the replica
current does not follow the
supply; two units wide, so the
follower's tail keeps 50 mV
at 85 C} 3200 56 0 1 0.2 0.2 {layer=8}
T {replica of XMF1,
cancels its VGS; 2u
long so that VCM stays
within 10 mV of it} 3232 338 0 1 0.2 0.2 {layer=8}
T {10 kOhm} 3365 421 0 0 0.2 0.2 {layer=8}
T {10 kOhm} 3365 511 0 0 0.2 0.2 {layer=8}
T {10 kOhm} 3365 601 0 0 0.2 0.2 {layer=8}
T {10 kOhm} 3365 691 0 0 0.2 0.2 {layer=8}
T {self-cascode as XMP4,
into the follower} 3630 116 0 0 0.2 0.2 {layer=8}
T {follower, VCM one
VGS below VB1} 3532 338 0 1 0.2 0.2 {layer=8}
T {turns XMF2 off} 3780 116 0 0 0.2 0.2 {layer=8}
T {10 um route} 3755 742 0 0 0.2 0.2 {layer=8}
T {5 um route} 3855 742 0 0 0.2 0.2 {layer=8}
T {1.35 pF Miller cap
across XMF2} 3905 382 0 0 0.2 0.2 {layer=8}
T {4.2 kOhm nulling,
zero to the LHP} 3935 431 0 0 0.2 0.2 {layer=8}
T {shunt device, sources what
sink and load need; wide, so
its VSG leaves XMF1 saturated
at 1.08 V and -40 C} 4060 306 0 0 0.2 0.2 {layer=8}
T {40 uA sink, XMF2 keeps
30 uA to split the poles} 4060 736 0 0 0.2 0.2 {layer=8}
T {clamps VCM
to VSS} 4280 736 0 0 0.2 0.2 {layer=8}
T {80 um route
to every cell} 4445 742 0 0 0.2 0.2 {layer=8}
T {a quarter of VCM, so the pair keeps
about 0.25 V across it at every
corner; 20 uA keeps the line stiff
against the cascodes' compensation
current} 4720 396 0 0 0.2 0.2 {layer=8}
T {5 kOhm,
lower leg} 4720 666 0 0 0.2 0.2 {layer=8}
T {2.9 pF decoupling} 4855 752 0 0 0.2 0.2 {layer=8}
T {80 um route
to every cell} 4995 742 0 0 0.2 0.2 {layer=8}
T {wake-up sequence and power-down ties} 5180 -70 0 0 0.35 0.35 {}
T {resets the detect
in power-down} 5140 116 0 1 0.2 0.2 {layer=8}
T {about 0.9 uA, long
so it copies VBP weakly} 5420 116 0 0 0.2 0.2 {layer=8}
T {wide, so it pulls down
once VBN nears the
cascodes' VGS} 5420 736 0 0 0.2 0.2 {layer=8}
T {5 um route} 5455 550 0 1 0.2 0.2 {layer=8}
T {releases VBPC
after VBN} 5660 116 0 0 0.2 0.2 {layer=8}
T {40 um route
to XMC3} 5695 290 0 1 0.2 0.2 {layer=8}
T {ramp current,
as XMDP} 5840 116 0 0 0.2 0.2 {layer=8}
T {holds the ramp at VSS
until VBN is up} 5840 736 0 0 0.2 0.2 {layer=8}
T {5 um route} 5865 290 0 1 0.2 0.2 {layer=8}
T {0.7 pF, about 0.4 us
to the inverter's
threshold} 5980 560 0 0 0.2 0.2 {layer=8}
T {long, so the slow ramp
costs little through
current} 6160 116 0 0 0.2 0.2 {layer=8}
T {30 um route
to the ties} 6195 550 0 1 0.2 0.2 {layer=8}
T {ties IIN to VCM,
under 0.5 kOhm} 6360 246 0 0 0.2 0.2 {layer=8}
T {ties node A to VCM} 6360 566 0 0 0.2 0.2 {layer=8}
T {20 um route} 6485 170 0 1 0.2 0.2 {layer=8}
T {20 um route} 6485 510 0 1 0.2 0.2 {layer=8}
T {ramp current,
as XMDP} 6620 116 0 0 0.2 0.2 {layer=8}
T {holds the ramp at VSS
while the ties are closed} 6620 736 0 0 0.2 0.2 {layer=8}
T {5 um route} 6645 290 0 1 0.2 0.2 {layer=8}
T {0.7 pF, about 0.4 us} 6760 560 0 0 0.2 0.2 {layer=8}
T {long, as XMI1P} 6940 116 0 0 0.2 0.2 {layer=8}
T {5 um route} 6965 290 0 1 0.2 0.2 {layer=8}
T {sharp edge
for EN} 7140 116 0 0 0.2 0.2 {layer=8}
T {100 um route
to out_mirror} 7175 550 0 1 0.2 0.2 {layer=8}
N 0 0 4050 0 {lab=VDD}
N 0 780 4980 780 {lab=VSS}
N 40 400 100 400 {lab=PD}
N 100 80 100 700 {lab=PD}
N 120 80 100 80 {lab=PD}
N 120 700 100 700 {lab=PD}
N 160 0 160 80 {lab=VDD}
N 160 700 160 780 {lab=VSS}
N 160 110 160 670 {}
N 160 230 3730 230 {}
N 160 460 460 460 {}
N 270 460 270 490 {}
N 270 550 270 780 {lab=VSS}
N 500 430 500 390 {lab=IREF}
N 500 390 420 390 {lab=IREF}
N 500 490 500 580 {lab=NREF}
N 500 460 506 460 {lab=VSS}
N 506 460 506 505 {lab=VSS}
N 506 505 600 505 {lab=VSS}
N 600 505 600 780 {lab=VSS}
N 500 670 500 580 {lab=NREF}
N 500 700 500 780 {lab=VSS}
N 460 700 440 700 {lab=PD}
N 500 580 1490 580 {lab=NREF}
N 680 700 660 700 {lab=NREF}
N 660 700 660 580 {lab=NREF}
N 720 580 720 670 {lab=NREF}
N 720 700 720 780 {lab=VSS}
N 860 580 860 690 {lab=NREF}
N 860 750 860 780 {lab=VSS}
N 700 0 700 80 {lab=VDD}
N 620 80 660 80 {}
N 700 110 700 170 {lab=VBPC}
N 700 170 860 170 {lab=VBPC}
N 860 170 1030 170 {lab=VBPC}
N 1030 0 1030 10 {lab=VDD}
N 1030 70 1030 90 {}
N 1030 120 1039 120 {lab=VDD}
N 1030 40 1039 40 {lab=VDD}
N 1039 40 1039 120 {lab=VDD}
N 990 40 990 120 {lab=VBPC}
N 1039 120 1039 160 {lab=VDD}
N 1039 160 1150 160 {lab=VDD}
N 1150 160 1150 0 {lab=VDD}
N 990 120 990 170 {lab=VBPC}
N 1030 150 1030 670 {lab=VBPC}
N 860 0 860 80 {lab=VDD}
N 860 140 860 170 {lab=VBPC}
N 990 700 970 700 {lab=NREF}
N 970 700 970 580 {lab=NREF}
N 1030 700 1030 780 {lab=VSS}
N 1030 470 1090 470 {lab=VBPC}
N 1030 630 1150 630 {lab=VBPC}
N 1150 630 1150 690 {lab=VBPC}
N 1150 750 1150 780 {lab=VSS}
N 1380 0 1380 80 {lab=VDD}
N 1340 80 1340 230 {}
N 1380 110 1380 170 {lab=VBP}
N 1380 170 1550 170 {lab=VBP}
N 1550 0 1550 80 {lab=VDD}
N 1510 80 1510 170 {lab=VBP}
N 1550 110 1550 670 {lab=VBP}
N 1550 170 1720 170 {lab=VBP}
N 1720 0 1720 80 {lab=VDD}
N 1720 140 1720 170 {lab=VBP}
N 1720 170 1860 170 {lab=VBP}
N 1510 700 1490 700 {lab=NREF}
N 1490 700 1490 580 {lab=NREF}
N 1550 700 1550 780 {lab=VSS}
N 1550 470 1610 470 {lab=VBP}
N 1550 630 1670 630 {lab=VBP}
N 1670 630 1670 690 {lab=VBP}
N 1670 750 1670 780 {lab=VSS}
N 1900 0 1900 80 {lab=VDD}
N 1860 80 1860 170 {lab=VBP}
N 1900 110 1900 620 {lab=VBN}
N 1860 650 1840 650 {lab=VBN}
N 1840 650 1840 610 {lab=VBN}
N 1840 610 1900 610 {lab=VBN}
N 1900 680 1900 700 {}
N 1900 760 1900 780 {lab=VSS}
N 1900 650 1908 650 {lab=VSS}
N 1908 650 1908 690 {lab=VSS}
N 1908 690 2020 690 {lab=VSS}
N 1860 730 1840 730 {lab=VBN}
N 1840 730 1840 650 {lab=VBN}
N 1900 730 1908 730 {lab=VSS}
N 1908 690 1908 730 {lab=VSS}
N 2020 690 2020 780 {lab=VSS}
N 1900 470 1960 470 {lab=VBN}
N 1900 600 2310 600 {lab=VBN}
N 2310 670 2310 600 {lab=VBN}
N 2310 700 2310 780 {lab=VSS}
N 2270 700 2250 700 {lab=PD}
N 2310 600 2500 600 {lab=VBN}
N 2500 600 2500 670 {lab=VBN}
N 2500 730 2500 780 {lab=VSS}
N 2500 600 2710 600 {lab=VBN}
N 2710 600 2710 690 {lab=VBN}
N 2710 750 2710 780 {lab=VSS}
N 2910 520 2910 690 {}
N 2910 520 3090 520 {}
N 2910 750 2910 780 {lab=VSS}
N 3090 670 3090 305 {}
N 3090 305 3240 305 {}
N 3090 700 3090 780 {lab=VSS}
N 3050 700 3030 700 {lab=PD}
N 3260 330 3240 330 {}
N 3240 330 3240 280 {}
N 3240 280 3300 280 {}
N 3300 0 3300 80 {lab=VDD}
N 3340 80 3340 170 {lab=VBV}
N 3300 110 3300 140 {}
N 3300 200 3300 300 {}
N 3300 170 3275 170 {lab=VDD}
N 3275 170 3275 0 {lab=VDD}
N 3300 330 3306 330 {lab=VSS}
N 3306 330 3306 395 {lab=VSS}
N 3306 395 3446 395 {lab=VSS}
N 3446 395 3446 780 {lab=VSS}
N 3300 360 3300 420 {}
N 3300 480 3300 510 {}
N 3300 570 3300 600 {}
N 3300 660 3300 690 {}
N 3300 750 3300 780 {lab=VSS}
N 3300 380 3200 380 {}
N 3200 380 3200 410 {}
N 3200 470 3200 780 {lab=VSS}
N 3300 250 3540 250 {}
N 3540 250 3540 330 {}
N 3540 330 3560 330 {}
N 3340 170 3560 170 {lab=VBV}
N 3600 0 3600 80 {lab=VDD}
N 3560 80 3560 170 {lab=VBV}
N 3600 110 3600 140 {}
N 3600 200 3600 300 {}
N 3600 170 3625 170 {lab=VDD}
N 3625 170 3625 0 {lab=VDD}
N 3600 330 3606 330 {lab=VSS}
N 3606 330 3606 395 {lab=VSS}
N 3606 395 3700 395 {lab=VSS}
N 3700 395 3700 780 {lab=VSS}
N 3600 360 3600 520 {lab=VCMFB}
N 3600 520 3560 520 {lab=VCMFB}
N 3770 0 3770 80 {lab=VDD}
N 3730 80 3730 230 {}
N 3770 110 3770 270 {}
N 3600 270 4010 270 {}
N 3740 270 3740 690 {}
N 3740 750 3740 780 {lab=VSS}
N 3840 405 3840 690 {}
N 3840 405 3890 405 {}
N 3840 750 3840 780 {lab=VSS}
N 3890 270 3890 320 {}
N 3890 380 3890 430 {}
N 3890 490 3890 560 {lab=VCM}
N 3890 560 4050 560 {lab=VCM}
N 4050 0 4050 270 {lab=VDD}
N 4050 300 4050 670 {lab=VCM}
N 4050 700 4050 780 {lab=VSS}
N 4010 700 3990 700 {lab=NREF}
N 4050 450 4130 450 {lab=VCM}
N 4050 620 4270 620 {lab=VCM}
N 4270 670 4270 620 {lab=VCM}
N 4270 700 4270 780 {lab=VSS}
N 4230 700 4210 700 {lab=PD}
N 4270 620 4430 620 {lab=VCM}
N 4430 620 4430 690 {lab=VCM}
N 4430 750 4430 780 {lab=VSS}
N 4050 360 4450 360 {lab=VCM}
N 4450 360 4600 360 {lab=VCM}
N 4450 360 4450 420 {lab=VCM}
N 4450 480 4450 510 {lab=VSS}
N 4600 360 4600 390 {lab=VCM}
N 4600 450 4600 490 {lab=VBPL}
N 4600 490 4600 600 {lab=VBPL}
N 4600 600 4600 660 {lab=VBPL}
N 4600 490 4660 490 {lab=VBPL}
N 4600 600 4840 600 {lab=VBPL}
N 4840 600 4980 600 {lab=VBPL}
N 4840 600 4840 690 {lab=VBPL}
N 4840 750 4840 780 {lab=VSS}
N 4980 600 4980 690 {lab=VBPL}
N 4980 750 4980 780 {lab=VSS}
N 4600 720 4600 780 {lab=VSS}
N 2640 0 2640 80 {lab=VDD}
N 2640 110 2640 140 {}
N 2640 170 2660 170 {lab=VDD}
N 2660 170 2660 0 {lab=VDD}
N 2600 80 2600 270 {lab=VBV}
N 2600 270 2640 270 {lab=VBV}
N 2640 200 2640 340 {lab=VBV}
N 2820 0 2820 80 {lab=VDD}
N 2860 80 2860 230 {}
N 2820 110 2820 270 {lab=VBV}
N 2820 270 2640 270 {lab=VBV}
N 2560 270 2600 270 {lab=VBV}
N 2640 400 2640 430 {}
N 2640 490 2640 520 {lab=VSS}
N 2640 370 2660 370 {lab=VSS}
N 2640 460 2660 460 {lab=VSS}
N 2660 370 2660 520 {lab=VSS}
N 2640 520 2660 520 {lab=VSS}
N 2600 370 2600 460 {lab=NREF}
N 2600 460 2580 460 {lab=NREF}
N 4050 0 7120 0 {lab=VDD}
N 4980 780 7120 780 {lab=VSS}
N 3730 230 5160 230 {}
N 5160 80 5160 230 {}
N 5200 0 5200 80 {lab=VDD}
N 5200 110 5200 170 {}
N 5200 170 5400 170 {}
N 5400 0 5400 80 {lab=VDD}
N 5400 110 5400 670 {}
N 5400 700 5400 780 {lab=VSS}
N 5400 500 5470 500 {}
N 5470 500 5470 530 {}
N 5400 400 5600 400 {}
N 5600 80 5600 700 {}
N 5640 0 5640 80 {lab=VDD}
N 5640 110 5640 670 {lab=VBNUP}
N 5640 700 5640 780 {lab=VSS}
N 5640 400 5700 400 {lab=VBNUP}
N 5640 240 5710 240 {lab=VBNUP}
N 5710 240 5710 270 {lab=VBNUP}
N 5600 620 5780 620 {}
N 5780 620 5780 700 {}
N 5820 0 5820 80 {lab=VDD}
N 5820 110 5820 670 {}
N 5820 700 5820 780 {lab=VSS}
N 5820 240 5880 240 {}
N 5880 240 5880 270 {}
N 5820 400 5960 400 {}
N 5960 400 5960 470 {}
N 5960 530 5960 780 {lab=VSS}
N 5960 400 6100 400 {}
N 6100 80 6100 700 {}
N 6140 0 6140 80 {lab=VDD}
N 6140 110 6140 670 {}
N 6140 700 6140 780 {lab=VSS}
N 6140 500 6210 500 {}
N 6210 500 6210 530 {}
N 6140 330 6300 330 {}
N 6300 200 6300 600 {}
N 6340 140 6340 170 {lab=IIN}
N 6340 230 6340 400 {lab=VCM}
N 6340 315 6400 315 {lab=VCM}
N 6340 460 6340 520 {lab=A}
N 6340 150 6500 150 {lab=IIN}
N 6340 490 6500 490 {lab=A}
N 6300 600 6560 600 {}
N 6560 600 6560 700 {}
N 6600 0 6600 80 {lab=VDD}
N 6600 110 6600 670 {}
N 6600 700 6600 780 {lab=VSS}
N 6600 240 6660 240 {}
N 6660 240 6660 270 {}
N 6600 400 6740 400 {}
N 6740 400 6740 470 {}
N 6740 530 6740 780 {lab=VSS}
N 6740 400 6880 400 {}
N 6880 80 6880 700 {}
N 6920 0 6920 80 {lab=VDD}
N 6920 110 6920 670 {}
N 6920 700 6920 780 {lab=VSS}
N 6920 240 6980 240 {}
N 6980 240 6980 270 {}
N 6920 400 7080 400 {}
N 7080 80 7080 700 {}
N 7120 0 7120 80 {lab=VDD}
N 7120 110 7120 670 {lab=EN}
N 7120 700 7120 780 {lab=VSS}
N 7120 400 7200 400 {lab=EN}
N 7120 500 7190 500 {lab=EN}
N 7190 500 7190 530 {lab=EN}
C {devices/ipin.sym} 420 390 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} 40 400 0 0 {name=p2 lab=PD}
C {devices/opin.sym} 1960 470 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} 1610 470 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 1090 470 0 0 {name=p5 lab=VBPC}
C {devices/opin.sym} 4660 490 0 0 {name=p6 lab=VBPL}
C {devices/opin.sym} 4130 450 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} 3560 520 0 0 {name=p8 lab=VCMFB}
C {devices/iopin.sym} 0 0 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} 0 780 0 1 {name=p10 lab=VSS}
C {devices/lab_wire.sym} 800 580 0 0 {name=l1 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 440 700 0 0 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2250 700 0 0 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3030 700 0 0 {name=l4 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 3450 170 0 0 {name=l5 sig_type=std_logic lab=VBV}
C {devices/lab_pin.sym} 3990 700 0 0 {name=l6 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 4210 700 0 0 {name=l7 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 700 0 0 {name=MPDN
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 80 0 0 {name=MPDP
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 460 0 0 {name=MSW
w=4u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MREF
w=4u
l=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 700 0 0 {name=MN1
w=4u
l=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 80 0 0 {name=MP1
w=4u
l=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 700 0 0 {name=MN2
w=4u
l=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 40 0 0 {name=MPSR
w=4u
l=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 120 0 0 {name=MPWD
w=0.5u
l=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 80 0 0 {name=MP3
w=4u
l=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 650 0 0 {name=MNWD
w=0.5u
l=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 730 0 0 {name=MNSR
w=4u
l=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 80 0 1 {name=MP4
w=8u
l=1u
ng=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 170 0 1 {name=MP4C
w=64u
l=0.5u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 80 0 0 {name=MPV
w=8u
l=1u
ng=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 170 0 0 {name=MPVC
w=64u
l=0.5u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 370 0 0 {name=MNVC
w=32u
l=0.5u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 460 0 0 {name=MNV
w=4.6u
l=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 80 0 1 {name=MC8
w=1u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/capa.sym} 2560 300 0 0 {name=CW21
value=8f}
C {devices/lab_pin.sym} 2560 330 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 520 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 460 0 0 {name=l22 sig_type=std_logic lab=NREF}
C {devices/lab_wire.sym} 2710 270 0 0 {name=l23 sig_type=std_logic lab=VBV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 330 0 0 {name=MR
w=8u
l=2u
ng=2
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3300 450 0 0 {name=RCM1
w=1e-06
l=3.8e-05
b=0
body=VSS
model=rppd
value=9.891k
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3300 540 0 0 {name=RCM2
w=1e-06
l=3.8e-05
b=0
body=VSS
model=rppd
value=9.891k
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3300 630 0 0 {name=RCM3
w=1e-06
l=3.8e-05
b=0
body=VSS
model=rppd
value=9.891k
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3300 720 0 0 {name=RCM4
w=1e-06
l=3.8e-05
b=0
body=VSS
model=rppd
value=9.891k
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 80 0 0 {name=MP5
w=8u
l=1u
ng=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 170 0 0 {name=MP5C
w=64u
l=0.5u
ng=8
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 330 0 0 {name=MF1
w=8u
l=2u
ng=2
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4030 270 0 0 {name=MF2
w=48u
l=0.5u
ng=12
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4030 700 0 0 {name=MF3
w=16u
l=2u
ng=4
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3890 350 0 0 {name=CF
w=3e-05
l=3e-05
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3890 460 0 0 {name=RF
w=1e-06
l=1.6e-05
b=0
body=VSS
model=rppd
value=4.205k
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 700 0 0 {name=CDN
w=3.6e-05
l=3.6e-05
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 110 2 1 {name=CDP
w=3.6e-05
l=3.6e-05
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 110 2 1 {name=CDPC
w=3.6e-05
l=3.6e-05
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=MC1
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 80 0 0 {name=MC2
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 80 0 0 {name=MC3
w=1u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2290 700 0 0 {name=MC4
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 80 0 0 {name=MC5
w=1u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 700 0 0 {name=MC6
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3070 700 0 0 {name=MC7
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/capa.sym} 860 720 0 0 {name=CW1
value=6f}
C {devices/capa.sym} 270 520 0 0 {name=CW2
value=4f}
C {devices/capa.sym} 2910 720 0 0 {name=CW3
value=3f}
C {devices/capa.sym} 3200 440 0 0 {name=CW4
value=2.5f}
C {devices/capa.sym} 3740 720 0 0 {name=CW5
value=3f}
C {devices/capa.sym} 3840 720 0 0 {name=CW10
value=2.5f}
C {devices/capa.sym} 1670 720 0 0 {name=CW6
value=10f}
C {devices/capa.sym} 1150 720 0 0 {name=CW7
value=10f}
C {devices/capa.sym} 2710 720 0 0 {name=CW8
value=10f}
C {devices/capa.sym} 4430 720 0 0 {name=CW9
value=10f}
C {sg13g2_pr/rppd.sym} 4600 420 0 0 {name=RPL1
w=1u
l=57u
b=0
body=VSS
model=rppd
value=14.80k
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4600 690 0 0 {name=RPL2
w=1u
l=19u
b=0
body=VSS
model=rppd
value=4.981k
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4840 720 0 0 {name=CDL
w=4.4e-05
l=4.4e-05
model=cap_cmim
spiceprefix=X}
C {devices/capa.sym} 4980 720 0 0 {name=CW11
value=10f}
C {sg13g2_pr/cap_cmim.sym} 4450 450 0 0 {name=CDV
w=3.6e-05
l=3.6e-05
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 4450 510 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {self-cascode NREF copy:
plain mirrors gain 25 %/V
from the supply; 4.6u gives
the plain diode's current} 2550 376 0 1 0.2 0.2 {layer=8}
T {self-cascode diode,
the follower's own line} 2560 60 0 1 0.2 0.2 {layer=8}
T {clamps VBV
to VDD} 2870 116 0 0 0.2 0.2 {layer=8}
T {60 um route} 2530 326 0 1 0.2 0.2 {layer=8}
T {2 pF on VCM, keeps the output
mirror's large swings at wake-up
off the shared reference} 4250 520 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 620 80 0 0 {name=l200 sig_type=std_logic lab=VBNUP}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 80 0 0 {name=MDR
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 80 0 0 {name=MDP
w=1u
l=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 5360 80 0 0 {name=l201 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5380 700 0 0 {name=MDN
w=2u
l=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 5360 700 0 0 {name=l202 sig_type=std_logic lab=VBN}
C {devices/capa.sym} 5470 560 0 0 {name=CW12
value=2.5f}
C {devices/lab_pin.sym} 5470 590 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5620 80 0 0 {name=MIDP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5620 700 0 0 {name=MIDN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 5700 400 0 1 {name=l25 sig_type=std_logic lab=VBNUP}
C {devices/capa.sym} 5710 300 0 0 {name=CW13
value=6f}
C {devices/lab_pin.sym} 5710 330 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 80 0 0 {name=MR1P
w=1u
l=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 5780 80 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 700 0 0 {name=MR1N
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/capa.sym} 5880 300 0 0 {name=CW14
value=2.5f}
C {devices/lab_pin.sym} 5880 330 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5960 500 0 0 {name=CR1
w=20e-6
l=20e-6
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 80 0 0 {name=MI1P
w=0.5u
l=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 700 0 0 {name=MI1N
w=0.5u
l=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/capa.sym} 6210 560 0 0 {name=CW15
value=5f}
C {devices/lab_pin.sym} 6210 590 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6300 330 0 1 {name=l250 sig_type=std_logic lab=TIE}
C {sg13g2_pr/sg13_lv_nmos.sym} 6320 200 0 0 {name=MTI
w=8u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6320 430 2 1 {name=MTA
w=8u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 6340 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6340 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 6340 140 0 0 {name=p11 lab=IIN}
C {devices/iopin.sym} 6340 520 0 0 {name=p12 lab=A}
C {devices/lab_pin.sym} 6400 315 0 1 {name=l32 sig_type=std_logic lab=VCM}
C {devices/capa.sym} 6500 180 0 0 {name=CW19
value=4f}
C {devices/lab_pin.sym} 6500 210 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6500 520 0 0 {name=CW20
value=4f}
C {devices/lab_pin.sym} 6500 550 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 80 0 0 {name=MR2P
w=1u
l=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 6560 80 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 6580 700 0 0 {name=MR2N
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/capa.sym} 6660 300 0 0 {name=CW16
value=2.5f}
C {devices/lab_pin.sym} 6660 330 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6740 500 0 0 {name=CR2
w=20e-6
l=20e-6
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 80 0 0 {name=MI2P
w=0.5u
l=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 700 0 0 {name=MI2N
w=0.5u
l=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/capa.sym} 6980 300 0 0 {name=CW17
value=2.5f}
C {devices/lab_pin.sym} 6980 330 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 80 0 0 {name=MI3P
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 700 0 0 {name=MI3N
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/opin.sym} 7200 400 0 0 {name=p13 lab=EN}
C {devices/capa.sym} 7190 560 0 0 {name=CW18
value=12f}
C {devices/lab_pin.sym} 7190 590 0 1 {name=l38 sig_type=std_logic lab=VSS}
