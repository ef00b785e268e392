v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=clk}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=nsel0}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=nsel1}
C {ipin.sym} -700 -350 0 0 {name=p6 lab=nsel2}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=rstn}
C {opin.sym} -700 -290 0 0 {name=p8 lab=mc}
C {opin.sym} -700 -260 0 0 {name=p9 lab=out}
T {M COUNTER (c1 c0 counts 0 to M-1, M = 3, or 4 when nsel2 = 1)} -100 -560 0 0 0.3 0.3 {}
T {SWALLOW DECODE (mc = 1 while c < S, S = nsel1 nsel0, S = 0 when nsel2 = 1)} -100 240 0 0 0.3 0.3 {}
T {OUTPUT} 1100 240 0 0 0.3 0.3 {}
T {rstn is asynchronous and holds c = 2 with out high, the state just after a divided edge.
It comes from the prescaler's ring-domain synchronizer. c1 is stored inverted so that a clearing flop and one
inverter drive out, no slower than a plain flop and buffer.} -100 -660 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {static select, unit size} -40 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -400 0 0 {name=l3a lab=nsel2}
C {lab_pin.sym} 40 -400 0 1 {name=l3y lab=nsel2b}
C {sky130_stdcells/a21oi_1.sym} 0 -200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {c0 next, unit size} -60 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -240 0 0 {name=l4a1 lab=c1}
C {lab_pin.sym} -80 -200 0 0 {name=l4a2 lab=nsel2b}
C {lab_pin.sym} -80 -160 0 0 {name=l4b1 lab=c0}
C {lab_pin.sym} 80 -200 0 1 {name=l4y lab=d0}
C {sky130_stdcells/and2_1.sym} 0 50 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {wrap term for M = 4} -40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 30 0 0 {name=l5a lab=c1}
C {lab_pin.sym} -60 70 0 0 {name=l5b lab=nsel2}
C {lab_pin.sym} 60 50 0 1 {name=l5x lab=carry}
C {sky130_stdcells/xnor2_1.sym} 400 50 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {c1 next inverted, unit size} 360 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 30 0 0 {name=l6a lab=c0}
C {lab_pin.sym} 340 70 0 0 {name=l6b lab=carry}
C {lab_pin.sym} 460 50 0 1 {name=l6y lab=d1b}
C {sky130_stdcells/dfrtp_1.sym} 500 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {unit flop, clears c0 in reset} 440 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 410 -320 0 0 {name=l1c lab=clk}
C {lab_pin.sym} 410 -300 0 0 {name=l1d lab=d0}
C {lab_pin.sym} 410 -280 0 0 {name=l1r lab=rstn}
C {lab_pin.sym} 590 -320 0 1 {name=l1q lab=c0}
C {sky130_stdcells/dfrtp_1.sym} 1000 -300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {unit flop, holds c1b low in reset} 940 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 910 -320 0 0 {name=l2c lab=clk}
C {lab_pin.sym} 910 -300 0 0 {name=l2d lab=d1b}
C {lab_pin.sym} 910 -280 0 0 {name=l2r lab=rstn}
C {lab_pin.sym} 1090 -320 0 1 {name=l2q lab=c1b}
C {sky130_stdcells/inv_1.sym} 0 350 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {c1 for the counter and decode, off the out path} -40 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 350 0 0 {name=l8a lab=c1b}
C {lab_pin.sym} 40 350 0 1 {name=l8y lab=c1}
C {sky130_stdcells/o21a_1.sym} 0 550 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {S >= 2 term, unit size} -60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 510 0 0 {name=l9a1 lab=nsel0}
C {lab_pin.sym} -80 550 0 0 {name=l9a2 lab=c1b}
C {lab_pin.sym} -80 590 0 0 {name=l9b1 lab=nsel1}
C {lab_pin.sym} 80 550 0 1 {name=l9x lab=upper}
C {sky130_stdcells/nor3b_1.sym} 0 800 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {c = 0 term for odd S} -40 860 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 760 0 0 {name=l10a lab=c1}
C {lab_pin.sym} -60 800 0 0 {name=l10b lab=c0}
C {lab_pin.sym} -60 840 0 0 {name=l10c lab=nsel0}
C {lab_pin.sym} 60 800 0 1 {name=l10y lab=lower}
C {sky130_stdcells/nor2_1.sym} 400 650 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {merge terms, unit size} 360 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 0 {name=l11a lab=upper}
C {lab_pin.sym} 340 670 0 0 {name=l11b lab=lower}
C {lab_pin.sym} 460 650 0 1 {name=l11y lab=mcb}
C {sky130_stdcells/nor2_1.sym} 800 650 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {no swallow for M = 4} 760 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 630 0 0 {name=l12a lab=nsel2}
C {lab_pin.sym} 740 670 0 0 {name=l12b lab=mcb}
C {lab_pin.sym} 860 650 0 1 {name=l12y lab=mc}
C {sky130_stdcells/inv_2.sym} 1200 350 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {isolates c1b from the 10 fF load} 1160 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 350 0 0 {name=l13a lab=c1b}
C {lab_pin.sym} 1240 350 0 1 {name=l13x lab=out}
C {capa.sym} -1400 -400 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_out_a lab=out}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_out_b lab=vss}
C {capa.sym} -1400 -280 0 0 {name=Cw_mc m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -310 0 0 {name=lw_mc_a lab=mc}
C {lab_pin.sym} -1400 -250 0 0 {name=lw_mc_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
