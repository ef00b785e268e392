v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=ibias}
C {ipin.sym} -600 -400 0 0 {name=p7 lab=en}
C {opin.sym} -600 -380 0 0 {name=p6 lab=out}
T {BIAS FROM THE SHARED LINE} -600 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=Mb0 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one eighth of the 10 uA line} -560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -130 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -620 -100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -580 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -580 -100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=Mr1 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x Mb0, 10 uA} -360 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -130 0 0 {name=l5 lab=pm}
C {lab_pin.sym} -420 -100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -380 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -250 0 0 {name=Mr2 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode for the tail, 16 um2 for matching} -360 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -420 -250 0 0 {name=l10 lab=pb}
C {lab_pin.sym} -380 -220 0 0 {name=l11 lab=pb}
C {lab_pin.sym} -380 -250 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=Mt L=1 W=18 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {63 uA, L=1 keeps pb quick on exit} -160 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -220 -250 0 0 {name=l14 lab=pb}
C {lab_pin.sym} -180 -220 0 0 {name=l15 lab=s}
C {lab_pin.sym} -180 -250 0 0 {name=l16 lab=vdd}
T {INPUT PAIR} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M1 L=0.25 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um2, 12 fF, regular Vt halves the lvt mismatch} 40 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 0 {name=l17 lab=s}
C {lab_pin.sym} -20 -250 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 -220 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 20 -250 0 0 {name=l20 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M2 L=0.25 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M1} 240 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -280 0 0 {name=l21 lab=s}
C {lab_pin.sym} 180 -250 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 220 -220 0 0 {name=l23 lab=xp}
C {lab_pin.sym} 220 -250 0 0 {name=l24 lab=s}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 -100 0 0 {name=R1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
T {19 kOhm, gain 3.9, pole near 0.6 GHz} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 20 -70 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 0 -100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 -100 0 0 {name=R2 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
T {matched to R1} 240 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l28 lab=xp}
C {lab_pin.sym} 220 -70 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 200 -100 0 0 {name=l30 lab=vss}
T {AC COUPLED, SELF-BIASED CONVERTER} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -450 0 0 {name=Cp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF, six times the gate of Mi1 and Mi2} 420 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -480 0 0 {name=l31 lab=xp}
C {lab_pin.sym} 400 -420 0 0 {name=l32 lab=g}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -450 0 0 {name=Rf L=30 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {220 kOhm, holds g at the trip point} 620 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -480 0 0 {name=l33 lab=a}
C {lab_pin.sym} 600 -420 0 0 {name=l34 lab=g}
C {lab_pin.sym} 580 -450 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -450 0 0 {name=Cb model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
T {15 fF, loads xn about as Cp loads xp} 920 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -480 0 0 {name=l36 lab=xn}
C {lab_pin.sym} 900 -420 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Mi1 L=0.56 W=2.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt 1.27 um2, long for the rising edge's spread} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l38 lab=a}
C {lab_pin.sym} 380 -100 0 0 {name=l39 lab=g}
C {lab_pin.sym} 420 -70 0 0 {name=l40 lab=h}
C {lab_pin.sym} 420 -100 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=Mi2 L=0.4 W=3.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt 1.28 um2, twice Mi1 for a mid-supply trip} 440 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -280 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l43 lab=g}
C {lab_pin.sym} 420 -220 0 0 {name=l44 lab=a}
C {lab_pin.sym} 420 -250 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=Mj1 L=0.4 W=1.25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt 0.5 um2, scaled copy of Mi1, trips track} 740 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 0 {name=l46 lab=b}
C {lab_pin.sym} 680 -100 0 0 {name=l47 lab=a}
C {lab_pin.sym} 720 -70 0 0 {name=l48 lab=j}
C {lab_pin.sym} 720 -100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=Mj2 L=0.4 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same ratio as Mi2 to Mi1} 740 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -280 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 680 -250 0 0 {name=l51 lab=a}
C {lab_pin.sym} 720 -220 0 0 {name=l52 lab=b}
C {lab_pin.sym} 720 -250 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=Mk1 L=0.15 W=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {predriver} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l54 lab=c}
C {lab_pin.sym} 980 -100 0 0 {name=l55 lab=b}
C {lab_pin.sym} 1020 -70 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=Mk2 L=0.15 W=2.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fan-out 4 into Mo2} 1040 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -280 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 980 -250 0 0 {name=l59 lab=b}
C {lab_pin.sym} 1020 -220 0 0 {name=l60 lab=c}
C {lab_pin.sym} 1020 -250 0 0 {name=l61 lab=vdd}
T {OUTPUT DRIVER} 1300 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=Mo1 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {55 fF in about 90 ps} 1340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -130 0 0 {name=l62 lab=out}
C {lab_pin.sym} 1280 -100 0 0 {name=l63 lab=c}
C {lab_pin.sym} 1320 -70 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=Mo2 L=0.15 W=9 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {55 fF in about 90 ps} 1340 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -280 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1280 -250 0 0 {name=l67 lab=c}
C {lab_pin.sym} 1320 -220 0 0 {name=l68 lab=out}
C {lab_pin.sym} 1320 -250 0 0 {name=l69 lab=vdd}
T {STANDBY} 1600 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=Ms1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens the mirror, 20 mV at 10 uA at tt} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 1580 -100 0 0 {name=l77 lab=en}
C {lab_pin.sym} 1620 -70 0 0 {name=l78 lab=pm}
C {lab_pin.sym} 1620 -100 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=Ms2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, holds the tail off, no current} 1640 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -280 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1580 -250 0 0 {name=l81 lab=en}
C {lab_pin.sym} 1620 -220 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1620 -250 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=Mh L=0.15 W=12.8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x Mi1 wide, cuts Mi1 in standby} 1940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -130 0 0 {name=l84 lab=h}
C {lab_pin.sym} 1880 -100 0 0 {name=l85 lab=en}
C {lab_pin.sym} 1920 -70 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1920 -100 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=Mm L=0.15 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x Mj1 wide, keeps Mj1 a copy of Mi1} 2240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -130 0 0 {name=l88 lab=j}
C {lab_pin.sym} 2180 -100 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2220 -70 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2220 -100 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=Mg L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, the only new load on g} 2240 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -280 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2180 -250 0 0 {name=l93 lab=en}
C {lab_pin.sym} 2220 -220 0 0 {name=l94 lab=g}
C {lab_pin.sym} 2220 -250 0 0 {name=l95 lab=vdd}
T {WIRE-LOAD ESTIMATES} -600 100 0 0 0.3 0.3 {}
C {capa.sym} -600 200 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 170 0 0 {name=l70 lab=out}
C {lab_pin.sym} -600 230 0 0 {name=l71 lab=vss}
C {capa.sym} -400 200 0 0 {name=Cw_xp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 170 0 0 {name=l72 lab=xp}
C {lab_pin.sym} -400 230 0 0 {name=l73 lab=vss}
C {capa.sym} -200 200 0 0 {name=Cw_xn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 170 0 0 {name=l74 lab=xn}
C {lab_pin.sym} -200 230 0 0 {name=l75 lab=vss}
