v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vf}
C {opin.sym} -400 -340 0 0 {name=p4 lab=vc}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ibias}
T {follower} -20 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=Mf L=0.5 W=40 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {wide lvt for a low floor} 50 -300 0 0 0.2 0.2 {}
T {deep n-well, body B tied to its own source vs} 50 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=vf}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=vs}
C {lab_pin.sym} 20 -220 0 0 {name=l4 lab=vs}
T {extra follower current} 180 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=Mb L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {bias diode, L=1 for matching} 450 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -80 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 380 -50 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -20 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=Ms L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {1:1, 10 uA sink} 250 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -80 0 0 {name=l9 lab=vs}
C {lab_pin.sym} 180 -50 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 220 -50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -20 0 0 {name=l12 lab=vss}
T {divider, ratio 2} -20 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -50 0 0 {name=Rd1 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
T {4.4k, 50 uA at the ceiling} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -80 0 0 {name=l13 lab=vs}
C {lab_pin.sym} 0 -20 0 0 {name=l14 lab=vc}
C {lab_pin.sym} -20 -50 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=Rd2 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
T {equal to Rd1 for A_t = 2} 30 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l16 lab=vc}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=voff}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=vss}
T {threshold offset} -20 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=Mo L=0.5 W=40 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {4x the ring V-to-I device, same L} 50 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l19 lab=voff}
C {lab_pin.sym} -20 250 0 0 {name=l20 lab=voff}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l22 lab=vss}
T {output pole} 180 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=Cp2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {1.9 pF, pole 37 MHz on Rd1 || Rd2} 230 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 220 0 0 {name=l23 lab=vc}
C {lab_pin.sym} 200 280 0 0 {name=l24 lab=vss}
C {capa.sym} -1400 -400 0 0 {name=Cw_vc m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_vc_a lab=vc}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_vc_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
