v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=div}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=clr}
C {opin.sym} -600 -400 0 0 {name=p6 lab=up}
C {opin.sym} -600 -380 0 0 {name=p7 lab=upb}
C {opin.sym} -600 -360 0 0 {name=p8 lab=dn}
C {opin.sym} -600 -340 0 0 {name=p9 lab=dnb}
T {PHASE DETECTOR CORE} -200 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xfu VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=p10 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=p12 lab=rstb}
C {lab_pin.sym} 90 -20 0 1 {name=p13 lab=qu}
T {kit flop, D high, set by ref} -60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xfd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 180 0 0 {name=p14 lab=div}
C {lab_pin.sym} -90 200 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=p16 lab=rstb}
C {lab_pin.sym} 90 180 0 1 {name=p17 lab=qd}
T {kit flop, D high, set by div} -60 240 0 0 0.2 0.2 {}
T {RESET PATH} 240 20 0 0 0.3 0.3 {}
T {two buf_1 set the 250 ps reset delay} 440 140 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 300 100 0 0 {name=xand VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 80 0 0 {name=p18 lab=qu}
C {lab_pin.sym} 240 120 0 0 {name=p19 lab=qd}
C {lab_pin.sym} 360 100 0 1 {name=p20 lab=both}
C {sky130_stdcells/buf_1.sym} 500 100 0 0 {name=xdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 100 0 0 {name=p21 lab=both}
C {lab_pin.sym} 540 100 0 1 {name=p22 lab=delay1}
C {sky130_stdcells/buf_1.sym} 650 100 0 0 {name=xdelay2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 610 100 0 0 {name=p23 lab=delay1}
C {lab_pin.sym} 690 100 0 1 {name=p24 lab=delay2}
C {sky130_stdcells/nor2_1.sym} 850 100 0 0 {name=xreset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 790 80 0 0 {name=p25 lab=delay2}
C {lab_pin.sym} 790 120 0 0 {name=p26 lab=clr}
C {lab_pin.sym} 910 100 0 1 {name=p27 lab=rstb}
T {UP OUTPUT STAGE} 200 -520 0 0 0.3 0.3 {}
T {pass gate stands in for one inverter delay, W=0.64 trimmed for crossing skew} 160 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 -460 0 0 {name=xupi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -460 0 0 {name=p28 lab=qu}
C {lab_pin.sym} 340 -460 0 1 {name=p29 lab=upi}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=M1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=p30 lab=qu}
C {lab_pin.sym} 280 -280 0 0 {name=p31 lab=vdd}
C {lab_pin.sym} 320 -250 0 1 {name=p32 lab=upp}
C {lab_pin.sym} 320 -280 0 1 {name=p33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=p34 lab=qu}
C {lab_pin.sym} 280 -180 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=p36 lab=upp}
C {lab_pin.sym} 320 -180 0 1 {name=p37 lab=vdd}
C {sky130_stdcells/inv_4.sym} 600 -460 0 0 {name=xupdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -460 0 0 {name=p38 lab=upi}
C {lab_pin.sym} 640 -460 0 1 {name=p39 lab=up}
T {inv_4 for the pump switch gates} 540 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 600 -260 0 0 {name=xupbdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -260 0 0 {name=p40 lab=upp}
C {lab_pin.sym} 640 -260 0 1 {name=p41 lab=upb}
T {weak cross-coupled pair aligns up and upb crossings} 760 -520 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 850 -460 0 0 {name=xupk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 -460 0 0 {name=p42 lab=up}
C {lab_pin.sym} 890 -460 0 1 {name=p43 lab=upb}
C {sky130_stdcells/inv_1.sym} 850 -260 0 0 {name=xupk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 -260 0 0 {name=p44 lab=upb}
C {lab_pin.sym} 890 -260 0 1 {name=p45 lab=up}
T {DN OUTPUT STAGE} 200 380 0 0 0.3 0.3 {}
T {same as the up stage for matched delay} 160 760 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 440 0 0 {name=xdni VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 440 0 0 {name=p46 lab=qd}
C {lab_pin.sym} 340 440 0 1 {name=p47 lab=dni}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=M3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=p48 lab=qd}
C {lab_pin.sym} 280 620 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} 320 650 0 1 {name=p50 lab=dnp}
C {lab_pin.sym} 320 620 0 1 {name=p51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=p52 lab=qd}
C {lab_pin.sym} 280 720 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=p54 lab=dnp}
C {lab_pin.sym} 320 720 0 1 {name=p55 lab=vdd}
C {sky130_stdcells/inv_4.sym} 600 440 0 0 {name=xdndrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 440 0 0 {name=p56 lab=dni}
C {lab_pin.sym} 640 440 0 1 {name=p57 lab=dn}
T {inv_4 for the pump switch gates} 540 480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 600 640 0 0 {name=xdnbdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 640 0 0 {name=p58 lab=dnp}
C {lab_pin.sym} 640 640 0 1 {name=p59 lab=dnb}
C {sky130_stdcells/inv_1.sym} 850 440 0 0 {name=xdnk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 440 0 0 {name=p60 lab=dn}
C {lab_pin.sym} 890 440 0 1 {name=p61 lab=dnb}
C {sky130_stdcells/inv_1.sym} 850 640 0 0 {name=xdnk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 640 0 0 {name=p62 lab=dnb}
C {lab_pin.sym} 890 640 0 1 {name=p63 lab=dn}
C {capa.sym} -1400 -400 0 0 {name=Cw_up m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_up_a lab=up}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_up_b lab=vss}
C {capa.sym} -1400 -280 0 0 {name=Cw_upb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -310 0 0 {name=lw_upb_a lab=upb}
C {lab_pin.sym} -1400 -250 0 0 {name=lw_upb_b lab=vss}
C {capa.sym} -1400 -160 0 0 {name=Cw_dn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -190 0 0 {name=lw_dn_a lab=dn}
C {lab_pin.sym} -1400 -130 0 0 {name=lw_dn_b lab=vss}
C {capa.sym} -1400 -40 0 0 {name=Cw_dnb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -70 0 0 {name=lw_dnb_a lab=dnb}
C {lab_pin.sym} -1400 -10 0 0 {name=lw_dnb_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
