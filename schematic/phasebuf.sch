v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 -400 0 0 {name=p6 lab=out}
T {BIAS TERMINATION} -400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=Mb0 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {loads the shared line, 1.25 uA} -260 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -280 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -320 -250 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -280 -220 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -280 -250 0 0 {name=l4 lab=vss}
T {INPUT PAIR AND MIRROR} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M1 L=1.2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.4 um2 for offset, input cap} 40 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=d1}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M2 L=1.2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M1} 240 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -220 0 0 {name=l11 lab=a}
C {lab_pin.sym} 220 -250 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mn1 L=1 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long L, high overdrive for matching} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=d1}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mn2 L=1 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unity mirror of Mn1} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l17 lab=a}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 220 -70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l20 lab=vss}
T {TRANSIMPEDANCE STAGE} 400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=Mk2 L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt keeps gain at ss -40 C} 440 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -280 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l22 lab=a}
C {lab_pin.sym} 420 -220 0 0 {name=l23 lab=k}
C {lab_pin.sym} 420 -250 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Mk1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, limits crowbar current} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l25 lab=k}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=a}
C {lab_pin.sym} 420 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -180 0 0 {name=R1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {feedback, sets k swing} 620 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -210 0 0 {name=l29 lab=k}
C {lab_pin.sym} 600 -150 0 0 {name=l30 lab=a}
C {lab_pin.sym} 580 -180 0 0 {name=l31 lab=vss}
T {RESTORING INVERTER} 800 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -250 0 0 {name=Mm2 L=0.35 W=1.75 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {ratio to Mm1 centres duty} 840 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -280 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=l33 lab=k}
C {lab_pin.sym} 820 -220 0 0 {name=l34 lab=m}
C {lab_pin.sym} 820 -250 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=Mm1 L=0.15 W=1.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for partial k swing} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l36 lab=m}
C {lab_pin.sym} 780 -100 0 0 {name=l37 lab=k}
C {lab_pin.sym} 820 -70 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l39 lab=vss}
T {OUTPUT DRIVER} 1200 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=Mp3 L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fan-out 4 into Mo2} 1240 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -280 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l41 lab=m}
C {lab_pin.sym} 1220 -220 0 0 {name=l42 lab=n}
C {lab_pin.sym} 1220 -250 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=Mn3 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fan-out 4 into Mo1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l44 lab=n}
C {lab_pin.sym} 1180 -100 0 0 {name=l45 lab=m}
C {lab_pin.sym} 1220 -70 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=Mo2 L=0.15 W=22 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {rise under 80 ps at ss, 60 fF} 1640 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -280 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1580 -250 0 0 {name=l49 lab=n}
C {lab_pin.sym} 1620 -220 0 0 {name=l50 lab=out}
C {lab_pin.sym} 1620 -250 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=Mo1 L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fall near 80 ps at ss, 60 fF} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 0 {name=l52 lab=out}
C {lab_pin.sym} 1580 -100 0 0 {name=l53 lab=n}
C {lab_pin.sym} 1620 -70 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l55 lab=vss}
C {capa.sym} -1400 -400 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_out_a lab=out}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_out_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
