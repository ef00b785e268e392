v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vf}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
T {series resistor, four equal segments} 0 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=R1 L=19.42 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=p3 lab=vf}
C {lab_pin.sym} 0 -270 0 0 {name=p4 lab=r1}
C {lab_pin.sym} -20 -300 0 0 {name=p5 lab=vss}
T {4.75 kOhm, W=1.41 for matching, 19 kOhm places the phase lead on the crossover} 30 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -200 0 0 {name=R2 L=19.42 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=p6 lab=r1}
C {lab_pin.sym} 0 -170 0 0 {name=p7 lab=r2}
C {lab_pin.sym} -20 -200 0 0 {name=p8 lab=vss}
T {4.75 kOhm segment} 30 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -100 0 0 {name=R3 L=19.42 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=p9 lab=r2}
C {lab_pin.sym} 0 -70 0 0 {name=p10 lab=r3}
C {lab_pin.sym} -20 -100 0 0 {name=p11 lab=vss}
T {4.75 kOhm segment} 30 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R4 L=19.42 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=p12 lab=r3}
C {lab_pin.sym} 0 30 0 0 {name=p13 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=p14 lab=vss}
T {4.75 kOhm segment} 30 -10 0 0 0.2 0.2 {}
T {integrating capacitor} 300 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=25.7 L=25.7 MF=24 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=p15 lab=mid}
C {lab_pin.sym} 300 -270 0 0 {name=p16 lab=vss}
T {24 x 1.34 pF = 32 pF, zero 0.26 MHz, more C1 slows relock} 330 -310 0 0 0.2 0.2 {}
T {ripple capacitor} 300 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=p17 lab=vf}
C {lab_pin.sym} 300 -70 0 0 {name=p18 lab=vss}
T {0.10 pF for the margin at ss, the other cells add 0.4 pF on vf} 330 -110 0 0 0.2 0.2 {}
