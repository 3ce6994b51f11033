v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_cap: the all-pass capacitor C at node A, and the lead capacitor from A to X2} 40 -260 0 0 0.5 0.5 {}
T {four equal MIM units, 5.1 pF in all, so R stays near 6.4 kOhm
and node A swings about 90 mV at 20 uA} 40 -200 0 0 0.3 0.3 {}
T {1.27 pF unit} 215 -20 0 0 0.2 0.2 {layer=8}
T {1.27 pF unit} 375 -20 0 0 0.2 0.2 {layer=8}
T {1.27 pF unit} 535 -20 0 0 0.2 0.2 {layer=8}
T {1.27 pF unit} 695 -20 0 0 0.2 0.2 {layer=8}
T {0.26 pF lead across R, the same MIM
as C so that R Cp stays 1/19 of RC once
trimmed; it cancels the R path's lag,
bottom plate on X2} 935 -20 0 0 0.2 0.2 {layer=8}
N 80 -80 680 -80 {lab=A}
N 200 -80 200 -30 {lab=A}
N 360 -80 360 -30 {lab=A}
N 520 -80 520 -30 {lab=A}
N 680 -80 680 -30 {lab=A}
N 80 80 680 80 {lab=VSS}
N 200 30 200 80 {lab=VSS}
N 360 30 360 80 {lab=VSS}
N 520 30 520 80 {lab=VSS}
N 680 30 680 80 {lab=VSS}
N 680 -80 920 -80 {lab=A}
N 920 -80 920 -30 {lab=A}
N 920 30 920 80 {lab=B}
N 920 80 1040 80 {lab=B}
C {devices/iopin.sym} 80 -80 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 80 80 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1040 80 0 0 {name=p3 lab=B}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
w=29u
l=29u
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2
w=29u
l=29u
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C3
w=29u
l=29u
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=C4
w=29u
l=29u
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CL
w=13.2u
l=13.2u
model=cap_cmim
spiceprefix=X}
