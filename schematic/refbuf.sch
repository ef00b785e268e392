v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=in}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out}
T {COUPLING} -240 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, far above the stage input} -180 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -130 0 0 {name=l1 lab=in}
C {lab_pin.sym} -200 -70 0 0 {name=l2 lab=x}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 100 k, RC 100 ns with C1} 20 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=y}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=x}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=vss}
T {SELF-BIASED INVERTER} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt for gain with 0.6 V sine at 1.71 V} 40 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l8 lab=x}
C {lab_pin.sym} 20 -220 0 0 {name=l9 lab=y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {L=1 limits idle crowbar} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l10 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=x}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=vss}
T {SQUARING CHAIN} 300 -360 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 400 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 -200 0 0 {name=l14 lab=y}
C {lab_pin.sym} 440 -200 0 0 {name=l15 lab=y1}
C {sky130_stdcells/inv_1.sym} 600 -200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {inv_2 here makes the ff fall too fast} 560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -200 0 0 {name=l16 lab=y1}
C {lab_pin.sym} 640 -200 0 0 {name=l17 lab=y2}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M3 L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sized for 50-100 ps into 20 fF} 840 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -280 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -250 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=l20 lab=y2}
C {lab_pin.sym} 820 -220 0 0 {name=l21 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M4 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fall matched to M3 rise} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l22 lab=out}
C {lab_pin.sym} 780 -100 0 0 {name=l23 lab=y2}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 820 -70 0 0 {name=l25 lab=vss}
C {capa.sym} -1400 -400 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_out_a lab=out}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_out_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
