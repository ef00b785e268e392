v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -760 0 0 {name=p3 lab=vf}
C {iopin.sym} -600 -740 0 0 {name=p4 lab=vdum}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=sel0}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=sel1}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=i_cal}
T {select decode, 01 V_lo, 11 V_mid, 10 V_hi} -400 -840 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -400 -780 0 0 {name=XI0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -780 0 0 {name=p8 lab=sel0}
C {lab_pin.sym} -360 -780 0 0 {name=p9 lab=sel0_b}
C {sky130_stdcells/inv_1.sym} -400 -700 0 0 {name=XI1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -700 0 0 {name=p10 lab=sel1}
C {lab_pin.sym} -360 -700 0 0 {name=p11 lab=sel1_b}
C {sky130_stdcells/nor2_1.sym} -200 -780 0 0 {name=XN0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 -800 0 0 {name=p12 lab=sel0_b}
C {lab_pin.sym} -260 -760 0 0 {name=p13 lab=sel1}
C {lab_pin.sym} -140 -780 0 0 {name=p14 lab=s_lo}
C {sky130_stdcells/nor2_1.sym} -200 -680 0 0 {name=XN1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 -700 0 0 {name=p15 lab=sel1_b}
C {lab_pin.sym} -260 -660 0 0 {name=p16 lab=sel0}
C {lab_pin.sym} -140 -680 0 0 {name=p17 lab=s_hi}
C {sky130_stdcells/nor2_1.sym} 0 -780 0 0 {name=XN2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -800 0 0 {name=p18 lab=sel0}
C {lab_pin.sym} -60 -760 0 0 {name=p19 lab=sel1}
C {lab_pin.sym} 60 -780 0 0 {name=p20 lab=en_b}
C {sky130_stdcells/inv_1.sym} 200 -780 0 0 {name=XI2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -780 0 0 {name=p21 lab=en_b}
C {lab_pin.sym} 240 -780 0 0 {name=p22 lab=en}
C {sky130_stdcells/inv_1.sym} 0 -680 0 0 {name=XI3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -680 0 0 {name=p23 lab=s_lo}
C {lab_pin.sym} 40 -680 0 0 {name=p24 lab=s_lo_b}
C {sky130_stdcells/inv_1.sym} 200 -680 0 0 {name=XI4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -680 0 0 {name=p25 lab=s_hi}
C {lab_pin.sym} 240 -680 0 0 {name=p26 lab=s_hi_b}
C {sky130_stdcells/nor2_1.sym} -200 -580 0 0 {name=XN3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 -600 0 0 {name=p147 lab=sel0_b}
C {lab_pin.sym} -260 -560 0 0 {name=p148 lab=sel1_b}
C {lab_pin.sym} -140 -580 0 0 {name=p149 lab=s_mid}
C {sky130_stdcells/inv_1.sym} 0 -580 0 0 {name=XI5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -580 0 0 {name=p150 lab=s_mid}
C {lab_pin.sym} 40 -580 0 0 {name=p151 lab=s_mid_b}
T {unit current} -400 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MB L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=p27 lab=i_cal}
C {lab_pin.sym} -420 -300 0 0 {name=p28 lab=i_cal}
C {lab_pin.sym} -380 -270 0 0 {name=p29 lab=vss}
C {lab_pin.sym} -380 -300 0 0 {name=p30 lab=vss}
T {2 units take 10 uA} -360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MR L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=p31 lab=pref}
C {lab_pin.sym} -220 -300 0 0 {name=p32 lab=i_cal}
C {lab_pin.sym} -180 -270 0 0 {name=p33 lab=vss}
C {lab_pin.sym} -180 -300 0 0 {name=p34 lab=vss}
T {1 unit, 5 uA} -160 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -480 0 0 {name=MP L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -510 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} -220 -480 0 0 {name=p36 lab=pref}
C {lab_pin.sym} -180 -450 0 0 {name=p37 lab=pref}
C {lab_pin.sym} -180 -480 0 0 {name=p38 lab=vdd}
T {L=2 for matching} -160 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MU L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=p40 lab=pref}
C {lab_pin.sym} 20 -450 0 0 {name=p41 lab=vhi}
C {lab_pin.sym} 20 -480 0 0 {name=p42 lab=vdd}
T {5 uA into the tap string} 40 -470 0 0 0.2 0.2 {}
T {tap string, 9.5 kOhm units, V_mid two units above V_lo} 200 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -480 0 0 {name=R7 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -510 0 0 {name=p43 lab=vhi}
C {lab_pin.sym} 200 -450 0 0 {name=p44 lab=r6}
C {lab_pin.sym} 180 -480 0 0 {name=p45 lab=vss}
T {step unit} 230 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -400 0 0 {name=R6 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 0 {name=p46 lab=r6}
C {lab_pin.sym} 200 -370 0 0 {name=p47 lab=vmid}
C {lab_pin.sym} 180 -400 0 0 {name=p48 lab=vss}
T {step unit} 230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -320 0 0 {name=R5 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -350 0 0 {name=p49 lab=vmid}
C {lab_pin.sym} 200 -290 0 0 {name=p50 lab=r4}
C {lab_pin.sym} 180 -320 0 0 {name=p51 lab=vss}
T {step unit} 230 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -240 0 0 {name=R4 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -270 0 0 {name=p52 lab=r4}
C {lab_pin.sym} 200 -210 0 0 {name=p53 lab=vlo}
C {lab_pin.sym} 180 -240 0 0 {name=p54 lab=vss}
T {step unit} 230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -160 0 0 {name=R3 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -190 0 0 {name=p55 lab=vlo}
C {lab_pin.sym} 200 -130 0 0 {name=p56 lab=r2}
C {lab_pin.sym} 180 -160 0 0 {name=p57 lab=vss}
T {0.45 unit, V_mid midway between the cold and hot extremes} 230 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -80 0 0 {name=R2 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -110 0 0 {name=p58 lab=r2}
C {lab_pin.sym} 200 -50 0 0 {name=p59 lab=r1}
C {lab_pin.sym} 180 -80 0 0 {name=p60 lab=vss}
T {offset unit} 230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R1 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=p61 lab=r1}
C {lab_pin.sym} 200 30 0 0 {name=p62 lab=nfl}
C {lab_pin.sym} 180 0 0 0 {name=p63 lab=vss}
T {offset unit} 230 -10 0 0 0.2 0.2 {}
T {floor replica at 1/10 of atten current} 400 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MF L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=p64 lab=nfl}
C {lab_pin.sym} 380 -80 0 0 {name=p65 lab=nfl}
C {lab_pin.sym} 420 -50 0 0 {name=p66 lab=nd}
C {lab_pin.sym} 420 -80 0 0 {name=p67 lab=nd}
T {follower density, body on source} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 40 0 0 {name=MD L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=p68 lab=nd}
C {lab_pin.sym} 380 40 0 0 {name=p69 lab=nd}
C {lab_pin.sym} 420 70 0 0 {name=p70 lab=vss}
C {lab_pin.sym} 420 40 0 0 {name=p71 lab=vss}
T {offset diode density} 440 50 0 0 0.2 0.2 {}
T {tap select} 400 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=SLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -510 0 0 {name=p72 lab=vlo}
C {lab_pin.sym} 380 -480 0 0 {name=p73 lab=s_lo}
C {lab_pin.sym} 420 -450 0 0 {name=p74 lab=inp}
C {lab_pin.sym} 420 -480 0 0 {name=p75 lab=vss}
T {minimum, gate load only} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=SLP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -510 0 0 {name=p76 lab=vlo}
C {lab_pin.sym} 580 -480 0 0 {name=p77 lab=s_lo_b}
C {lab_pin.sym} 620 -450 0 0 {name=p78 lab=inp}
C {lab_pin.sym} 620 -480 0 0 {name=p79 lab=vdd}
T {2x nmos} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=SHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -390 0 0 {name=p80 lab=vhi}
C {lab_pin.sym} 380 -360 0 0 {name=p81 lab=s_hi}
C {lab_pin.sym} 420 -330 0 0 {name=p82 lab=inp}
C {lab_pin.sym} 420 -360 0 0 {name=p83 lab=vss}
T {minimum, gate load only} 440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=SHP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -390 0 0 {name=p84 lab=vhi}
C {lab_pin.sym} 580 -360 0 0 {name=p85 lab=s_hi_b}
C {lab_pin.sym} 620 -330 0 0 {name=p86 lab=inp}
C {lab_pin.sym} 620 -360 0 0 {name=p87 lab=vdd}
T {2x nmos} 640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=SMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=p152 lab=vmid}
C {lab_pin.sym} 380 -240 0 0 {name=p153 lab=s_mid}
C {lab_pin.sym} 420 -210 0 0 {name=p154 lab=inp}
C {lab_pin.sym} 420 -240 0 0 {name=p155 lab=vss}
T {same as SLN} 440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=SMP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=p156 lab=vmid}
C {lab_pin.sym} 580 -240 0 0 {name=p157 lab=s_mid_b}
C {lab_pin.sym} 620 -210 0 0 {name=p158 lab=inp}
C {lab_pin.sym} 620 -240 0 0 {name=p159 lab=vdd}
T {same as SLP} 640 -230 0 0 0.2 0.2 {}
T {forcing buffer, off for sel 00} 800 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -480 0 0 {name=M3 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -510 0 0 {name=p88 lab=vdd}
C {lab_pin.sym} 780 -480 0 0 {name=p89 lab=d1}
C {lab_pin.sym} 820 -450 0 0 {name=p90 lab=dx}
C {lab_pin.sym} 820 -480 0 0 {name=p91 lab=vdd}
T {L=2 for output resistance} 840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -380 0 0 {name=RS L=14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -410 0 0 {name=p92 lab=dx}
C {lab_pin.sym} 800 -350 0 0 {name=p93 lab=d1}
C {lab_pin.sym} 780 -380 0 0 {name=p94 lab=vss}
T {lifts M3 drain to mid-tap level} 830 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -480 0 0 {name=M4 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 0 {name=p95 lab=vdd}
C {lab_pin.sym} 1080 -480 0 0 {name=p96 lab=d1}
C {lab_pin.sym} 1120 -450 0 0 {name=p97 lab=out}
C {lab_pin.sym} 1120 -480 0 0 {name=p98 lab=vdd}
T {matches M3} 1140 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=M1C L=0.5 W=48 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=p99 lab=d1}
C {lab_pin.sym} 780 -280 0 0 {name=p100 lab=en}
C {lab_pin.sym} 820 -250 0 0 {name=p101 lab=c1}
C {lab_pin.sym} 820 -280 0 0 {name=p102 lab=vss}
T {cascode, gate on en also disables} 840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=M2C L=0.5 W=48 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 0 {name=p103 lab=out}
C {lab_pin.sym} 1080 -280 0 0 {name=p104 lab=en}
C {lab_pin.sym} 1120 -250 0 0 {name=p105 lab=c2}
C {lab_pin.sym} 1120 -280 0 0 {name=p106 lab=vss}
T {matches M1C} 1140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -160 0 0 {name=M1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=p107 lab=c1}
C {lab_pin.sym} 780 -160 0 0 {name=p108 lab=inp}
C {lab_pin.sym} 820 -130 0 0 {name=p109 lab=tail}
C {lab_pin.sym} 820 -160 0 0 {name=p110 lab=vss}
T {wide for gm, L=1 for gain} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -160 0 0 {name=M2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 0 {name=p111 lab=c2}
C {lab_pin.sym} 1080 -160 0 0 {name=p112 lab=vf}
C {lab_pin.sym} 1120 -130 0 0 {name=p113 lab=tail}
C {lab_pin.sym} 1120 -160 0 0 {name=p114 lab=vss}
T {senses vf itself} 1140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -40 0 0 {name=MS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -70 0 0 {name=p115 lab=tail}
C {lab_pin.sym} 930 -40 0 0 {name=p116 lab=en}
C {lab_pin.sym} 970 -10 0 0 {name=p117 lab=tsw}
C {lab_pin.sym} 970 -40 0 0 {name=p118 lab=vss}
T {tail switch, small drop at 80 uA} 990 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 80 0 0 {name=MT L=2 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 50 0 0 {name=p119 lab=tsw}
C {lab_pin.sym} 930 80 0 0 {name=p120 lab=i_cal}
C {lab_pin.sym} 970 110 0 0 {name=p121 lab=vss}
C {lab_pin.sym} 970 80 0 0 {name=p122 lab=vss}
T {16 units, 80 uA slews 34 pF} 990 90 0 0 0.2 0.2 {}
T {T-switch onto vf, middle held at vdum when released} 1400 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -480 0 0 {name=T1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 0 {name=p123 lab=out}
C {lab_pin.sym} 1380 -480 0 0 {name=p124 lab=en}
C {lab_pin.sym} 1420 -450 0 0 {name=p125 lab=mid}
C {lab_pin.sym} 1420 -480 0 0 {name=p126 lab=vss}
T {1 kOhm class at 80 uA} 1440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=T1P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 0 {name=p127 lab=out}
C {lab_pin.sym} 1580 -480 0 0 {name=p128 lab=en_b}
C {lab_pin.sym} 1620 -450 0 0 {name=p129 lab=mid}
C {lab_pin.sym} 1620 -480 0 0 {name=p130 lab=vdd}
T {2x nmos} 1640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -360 0 0 {name=T2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 0 {name=p131 lab=mid}
C {lab_pin.sym} 1380 -360 0 0 {name=p132 lab=en}
C {lab_pin.sym} 1420 -330 0 0 {name=p133 lab=vf}
C {lab_pin.sym} 1420 -360 0 0 {name=p134 lab=vss}
T {same as T1N} 1440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -360 0 0 {name=T2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 0 {name=p135 lab=mid}
C {lab_pin.sym} 1580 -360 0 0 {name=p136 lab=en_b}
C {lab_pin.sym} 1620 -330 0 0 {name=p137 lab=vf}
C {lab_pin.sym} 1620 -360 0 0 {name=p138 lab=vdd}
T {same as T1P} 1640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -240 0 0 {name=TMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 0 {name=p139 lab=mid}
C {lab_pin.sym} 1380 -240 0 0 {name=p140 lab=en_b}
C {lab_pin.sym} 1420 -210 0 0 {name=p141 lab=vdum}
C {lab_pin.sym} 1420 -240 0 0 {name=p142 lab=vss}
T {minimum, carries leakage only} 1440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=TMP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=p143 lab=mid}
C {lab_pin.sym} 1580 -240 0 0 {name=p144 lab=en}
C {lab_pin.sym} 1620 -210 0 0 {name=p145 lab=vdum}
C {lab_pin.sym} 1620 -240 0 0 {name=p146 lab=vdd}
T {2x nmos} 1640 -230 0 0 0.2 0.2 {}
C {capa.sym} -1400 -400 0 0 {name=Cw_vf m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_vf_a lab=vf}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_vf_b lab=vss}
C {capa.sym} -1300 -400 0 0 {name=Cw_inp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1300 -430 0 0 {name=lw_inp_a lab=inp}
C {lab_pin.sym} -1300 -370 0 0 {name=lw_inp_b lab=vss}
C {capa.sym} -1200 -400 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1200 -430 0 0 {name=lw_out_a lab=out}
C {lab_pin.sym} -1200 -370 0 0 {name=lw_out_b lab=vss}
T {wire-load estimates: vf to the filter, tap bus across the string, buffer to the T-switch} -1480 -480 0 0 0.2 0.2 {}
