v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vf}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vdum}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ibias}
T {bias} -200 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=p6 lab=ibias}
C {lab_pin.sym} -220 0 0 0 {name=p7 lab=ibias}
C {lab_pin.sym} -180 30 0 0 {name=p8 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=p9 lab=vss}
T {unit mirror device, L=2 for matching} -160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p10 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=p12 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p13 lab=vss}
T {1x unit, 10 uA tail} 40 20 0 0 0.2 0.2 {}
T {input pair and mirror} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=p14 lab=d1}
C {lab_pin.sym} -20 -150 0 0 {name=p15 lab=vdum}
C {lab_pin.sym} 20 -120 0 0 {name=p16 lab=tail}
C {lab_pin.sym} 20 -150 0 0 {name=p17 lab=vss}
T {weak inversion, L=1 for gain} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=p18 lab=x}
C {lab_pin.sym} 280 -150 0 0 {name=p19 lab=vf}
C {lab_pin.sym} 320 -120 0 0 {name=p20 lab=tail}
C {lab_pin.sym} 320 -150 0 0 {name=p21 lab=vss}
T {matches M1} 340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p23 lab=d1}
C {lab_pin.sym} 20 -270 0 0 {name=p24 lab=d1}
C {lab_pin.sym} 20 -300 0 0 {name=p25 lab=vdd}
T {wide for low Vsg, input headroom} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=p26 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=p27 lab=d1}
C {lab_pin.sym} 320 -270 0 0 {name=p28 lab=x}
C {lab_pin.sym} 320 -300 0 0 {name=p29 lab=vdd}
T {matches M3} 340 -290 0 0 0.2 0.2 {}
T {output stage} 600 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M6 L=0.5 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=p30 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=p31 lab=x}
C {lab_pin.sym} 620 -270 0 0 {name=p32 lab=vdum}
C {lab_pin.sym} 620 -300 0 0 {name=p33 lab=vdd}
T {12x M4 for 60 uA, zero offset} 640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 L=2 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p34 lab=vdum}
C {lab_pin.sym} 580 0 0 0 {name=p35 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=p36 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=p37 lab=vss}
T {6x unit, 60 uA sink} 640 20 0 0 0.2 0.2 {}
T {compensation} 900 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CC model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=p38 lab=x}
C {lab_pin.sym} 900 -270 0 0 {name=p39 lab=cz}
T {1.5 pF Miller} 930 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -150 0 0 {name=RZ L=8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -180 0 0 {name=p40 lab=cz}
C {lab_pin.sym} 900 -120 0 0 {name=p41 lab=vdum}
C {lab_pin.sym} 880 -150 0 0 {name=p42 lab=vss}
T {2 kOhm, zero to left half plane} 930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CD model=cap_mim_m3_1 W=29.7 L=29.7 MF=3 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=p43 lab=vdum}
C {lab_pin.sym} 900 30 0 0 {name=p44 lab=vss}
T {5.4 pF, absorbs pump dumps} 930 -10 0 0 0.2 0.2 {}
C {capa.sym} -1400 -400 0 0 {name=Cw_vdum m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_vdum_a lab=vdum}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_vdum_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
