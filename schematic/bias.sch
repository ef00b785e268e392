v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=i_cp}
C {opin.sym} -400 -320 0 0 {name=p5 lab=i_amp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=i_atten}
C {opin.sym} -400 -280 0 0 {name=p7 lab=i_ring}
C {opin.sym} -400 -260 0 0 {name=p8 lab=i_buf}
C {opin.sym} -400 -240 0 0 {name=p9 lab=i_cal}
T {CORE} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide for headroom at 1.71 V, -40 C} 40 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M2 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M1, L=4 for output resistance} 240 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 220 -270 0 0 {name=l8 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {moderate inversion at 10 uA} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M4 L=4 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4x M3 sets the gm ratio} 240 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 220 -100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -70 0 0 {name=l16 lab=rs}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 100 0 0 {name=R1 L=17.2 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 8.6 k, trimmed for 10 uA at tt} 220 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 70 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 200 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l19 lab=vss}
T {OUTPUT MIRRORS} 360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of M2} 430 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 420 -270 0 0 {name=l23 lab=i_cp}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of M2} 630 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 620 -270 0 0 {name=l27 lab=i_amp}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M7 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of M2} 830 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 820 -270 0 0 {name=l31 lab=i_atten}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M8 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of M2} 1030 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -330 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1020 -270 0 0 {name=l35 lab=i_ring}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M9 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of M2} 1230 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1220 -270 0 0 {name=l39 lab=i_buf}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M10 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of M2} 1430 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -330 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1420 -300 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1420 -270 0 0 {name=l43 lab=i_cal}
T {ENABLE} -40 220 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {smallest kit inverter, static only} -40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 300 0 0 {name=l44 lab=en}
C {lab_pin.sym} 40 300 0 0 {name=l45 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, holds pb at vdd when off} 430 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l48 lab=en}
C {lab_pin.sym} 420 130 0 0 {name=l49 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, holds nb at vss when off} 730 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 680 100 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} 720 100 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 720 130 0 0 {name=l53 lab=vss}
T {START-UP} 360 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M13 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, sub-uA static} 430 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l56 lab=en_b}
C {lab_pin.sym} 420 330 0 0 {name=l57 lab=st}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M14 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sense, outpulls M13 when running} 730 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 270 0 0 {name=l58 lab=st}
C {lab_pin.sym} 680 300 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 720 300 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 720 330 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, clamps st when off} 1030 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 0 {name=l62 lab=st}
C {lab_pin.sym} 980 300 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 1020 300 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M16 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {kick, tens of uA into pb} 1330 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 270 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 1280 300 0 0 {name=l67 lab=st}
C {lab_pin.sym} 1320 300 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1320 330 0 0 {name=l69 lab=vss}
C {capa.sym} -1400 -400 0 0 {name=Cw_i_cp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_i_cp_a lab=i_cp}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_i_cp_b lab=vss}
C {capa.sym} -1400 -280 0 0 {name=Cw_i_amp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -310 0 0 {name=lw_i_amp_a lab=i_amp}
C {lab_pin.sym} -1400 -250 0 0 {name=lw_i_amp_b lab=vss}
C {capa.sym} -1400 -160 0 0 {name=Cw_i_atten m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -190 0 0 {name=lw_i_atten_a lab=i_atten}
C {lab_pin.sym} -1400 -130 0 0 {name=lw_i_atten_b lab=vss}
C {capa.sym} -1400 -40 0 0 {name=Cw_i_ring m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -70 0 0 {name=lw_i_ring_a lab=i_ring}
C {lab_pin.sym} -1400 -10 0 0 {name=lw_i_ring_b lab=vss}
C {capa.sym} -1400 80 0 0 {name=Cw_i_buf m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 50 0 0 {name=lw_i_buf_a lab=i_buf}
C {lab_pin.sym} -1400 110 0 0 {name=lw_i_buf_b lab=vss}
C {capa.sym} -1400 200 0 0 {name=Cw_i_cal m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 170 0 0 {name=lw_i_cal_a lab=i_cal}
C {lab_pin.sym} -1400 230 0 0 {name=lw_i_cal_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
