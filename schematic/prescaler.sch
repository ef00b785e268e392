v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -840 0 0 {name=p3 lab=clk}
C {ipin.sym} -700 -810 0 0 {name=p4 lab=mc}
C {ipin.sym} -700 -780 0 0 {name=p5 lab=fix4}
C {opin.sym} -700 -750 0 0 {name=p6 lab=out}
C {ipin.sym} -700 -720 0 0 {name=p7 lab=rst}
C {opin.sym} -700 -690 0 0 {name=p8 lab=rstn}
T {CLOCK BUFFER} -20 -740 0 0 0.3 0.3 {}
T {FF1 (q1b), first stage nand(q2b, q3b)} -20 -140 0 0 0.3 0.3 {}
T {FF2 (q2), first stage q1 or (not rstn and not fix4)} -20 460 0 0 0.3 0.3 {}
T {FF3 (q3b), first stage nand(q2, mc, fix4b)} -20 1060 0 0 0.3 0.3 {}
T {STATIC INVERTERS AND OUTPUT} -20 1660 0 0 0.3 0.3 {}
T {The flip-flops sample on the rising edge of clk. mc only counts at the third clk edge after the one
that raises out. Each TSPC output equals its first-stage function, registered.} -20 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M2 L=0.15 W=1.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5x pull-down keeps clk load small} 80 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -630 0 1 {name=l2s lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2g lab=clk}
C {lab_pin.sym} 20 -570 0 1 {name=l2d lab=clkb}
C {lab_pin.sym} 20 -600 0 1 {name=l2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sets the clock input load} 80 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1d lab=clkb}
C {lab_pin.sym} -20 -400 0 0 {name=l1g lab=clk}
C {lab_pin.sym} 20 -370 0 1 {name=l1s lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 -600 0 0 {name=M4 L=0.15 W=2.52 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x pull-down for equal edges} 530 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -630 0 1 {name=l4s lab=vdd}
C {lab_pin.sym} 430 -600 0 0 {name=l4g lab=clkb}
C {lab_pin.sym} 470 -570 0 1 {name=l4d lab=ck}
C {lab_pin.sym} 470 -600 0 1 {name=l4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=M3 L=0.15 W=1.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives twelve clock gates} 530 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -430 0 1 {name=l3d lab=ck}
C {lab_pin.sym} 430 -400 0 0 {name=l3g lab=clkb}
C {lab_pin.sym} 470 -370 0 1 {name=l3s lab=vss}
C {lab_pin.sym} 470 -400 0 1 {name=l3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {next to x, isolates it while clk high} 80 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5s lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l5g lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l5d lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half a cycle to settle} 530 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -30 0 1 {name=l6s lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l6g lab=q2b}
C {lab_pin.sym} 470 30 0 1 {name=l6d lab=a1}
C {lab_pin.sym} 470 0 0 1 {name=l6b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half a cycle to settle} 980 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l7s lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l7g lab=q3b}
C {lab_pin.sym} 920 30 0 1 {name=l7d lab=a1}
C {lab_pin.sym} 920 0 0 1 {name=l7b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, half a cycle} 1430 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 -30 0 1 {name=l10s lab=vdd}
C {lab_pin.sym} 1330 0 0 0 {name=l10g lab=ck}
C {lab_pin.sym} 1370 30 0 1 {name=l10d lab=y1}
C {lab_pin.sym} 1370 0 0 1 {name=l10b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M13 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives out buffer and FF2} 1880 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l13s lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l13g lab=y1}
C {lab_pin.sym} 1820 30 0 1 {name=l13d lab=q1b}
C {lab_pin.sym} 1820 0 0 1 {name=l13b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, half a cycle} 80 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l8d lab=x1}
C {lab_pin.sym} -20 200 0 0 {name=l8g lab=q2b}
C {lab_pin.sym} 20 230 0 1 {name=l8s lab=s1}
C {lab_pin.sym} 20 200 0 1 {name=l8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, half a cycle} 530 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 170 0 1 {name=l9d lab=s1}
C {lab_pin.sym} 430 200 0 0 {name=l9g lab=q3b}
C {lab_pin.sym} 470 230 0 1 {name=l9s lab=vss}
C {lab_pin.sym} 470 200 0 1 {name=l9b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M11 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate limits output dip} 980 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l11d lab=y1}
C {lab_pin.sym} 880 200 0 0 {name=l11g lab=x1}
C {lab_pin.sym} 920 230 0 1 {name=l11s lab=m1}
C {lab_pin.sym} 920 200 0 1 {name=l11b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=M12 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate limits output dip} 1430 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 170 0 1 {name=l12d lab=m1}
C {lab_pin.sym} 1330 200 0 0 {name=l12g lab=ck}
C {lab_pin.sym} 1370 230 0 1 {name=l12s lab=vss}
C {lab_pin.sym} 1370 200 0 1 {name=l12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, limits precharge dip} 1880 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 1 {name=l14d lab=q1b}
C {lab_pin.sym} 1780 200 0 0 {name=l14g lab=y1}
C {lab_pin.sym} 1820 230 0 1 {name=l14s lab=k1}
C {lab_pin.sym} 1820 200 0 1 {name=l14b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, limits precharge dip} 2330 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 170 0 1 {name=l15d lab=k1}
C {lab_pin.sym} 2230 200 0 0 {name=l15g lab=ck}
C {lab_pin.sym} 2270 230 0 1 {name=l15s lab=vss}
C {lab_pin.sym} 2270 200 0 1 {name=l15b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M16 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {next to x, isolates it while clk high} 80 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l16s lab=a2}
C {lab_pin.sym} -20 600 0 0 {name=l16g lab=ck}
C {lab_pin.sym} 20 630 0 1 {name=l16d lab=x2}
C {lab_pin.sym} 20 600 0 1 {name=l16b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 600 0 0 {name=M17 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half a cycle to settle} 530 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 570 0 1 {name=l17s lab=vdd}
C {lab_pin.sym} 430 600 0 0 {name=l17g lab=q1b}
C {lab_pin.sym} 470 630 0 1 {name=l17d lab=a2}
C {lab_pin.sym} 470 600 0 1 {name=l17b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, half a cycle} 980 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l19s lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l19g lab=ck}
C {lab_pin.sym} 920 630 0 1 {name=l19d lab=y2}
C {lab_pin.sym} 920 600 0 1 {name=l19b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives FF3 and q2b inverter} 1430 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 570 0 1 {name=l22s lab=vdd}
C {lab_pin.sym} 1330 600 0 0 {name=l22g lab=y2}
C {lab_pin.sym} 1370 630 0 1 {name=l22d lab=q2}
C {lab_pin.sym} 1370 600 0 1 {name=l22b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, half a cycle} 80 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l18d lab=x2}
C {lab_pin.sym} -20 800 0 0 {name=l18g lab=q1b}
C {lab_pin.sym} 20 830 0 1 {name=l18s lab=s2}
C {lab_pin.sym} 20 800 0 1 {name=l18b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=M20 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate limits output dip} 530 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 770 0 1 {name=l20d lab=y2}
C {lab_pin.sym} 430 800 0 0 {name=l20g lab=x2}
C {lab_pin.sym} 470 830 0 1 {name=l20s lab=m2}
C {lab_pin.sym} 470 800 0 1 {name=l20b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M21 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate limits output dip} 980 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 770 0 1 {name=l21d lab=m2}
C {lab_pin.sym} 880 800 0 0 {name=l21g lab=ck}
C {lab_pin.sym} 920 830 0 1 {name=l21s lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l21b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 800 0 0 {name=M23 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, limits precharge dip} 1430 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 770 0 1 {name=l23d lab=q2}
C {lab_pin.sym} 1330 800 0 0 {name=l23g lab=y2}
C {lab_pin.sym} 1370 830 0 1 {name=l23s lab=k2}
C {lab_pin.sym} 1370 800 0 1 {name=l23b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, limits precharge dip} 1880 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 770 0 1 {name=l24d lab=k2}
C {lab_pin.sym} 1780 800 0 0 {name=l24g lab=ck}
C {lab_pin.sym} 1820 830 0 1 {name=l24s lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l24b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {next to x, isolates it while clk high} 80 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l25s lab=a3}
C {lab_pin.sym} -20 1200 0 0 {name=l25g lab=ck}
C {lab_pin.sym} 20 1230 0 1 {name=l25d lab=x3}
C {lab_pin.sym} 20 1200 0 1 {name=l25b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1200 0 0 {name=M26 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half a cycle to settle} 530 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 1170 0 1 {name=l26s lab=vdd}
C {lab_pin.sym} 430 1200 0 0 {name=l26g lab=q2}
C {lab_pin.sym} 470 1230 0 1 {name=l26d lab=a3}
C {lab_pin.sym} 470 1200 0 1 {name=l26b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M27 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half a cycle to settle} 980 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 1 {name=l27s lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l27g lab=mc}
C {lab_pin.sym} 920 1230 0 1 {name=l27d lab=a3}
C {lab_pin.sym} 920 1200 0 1 {name=l27b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1200 0 0 {name=M28 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half a cycle to settle} 1430 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 1170 0 1 {name=l28s lab=vdd}
C {lab_pin.sym} 1330 1200 0 0 {name=l28g lab=fix4b}
C {lab_pin.sym} 1370 1230 0 1 {name=l28d lab=a3}
C {lab_pin.sym} 1370 1200 0 1 {name=l28b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M32 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, half a cycle} 1880 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 1 {name=l32s lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l32g lab=ck}
C {lab_pin.sym} 1820 1230 0 1 {name=l32d lab=y3}
C {lab_pin.sym} 1820 1200 0 1 {name=l32b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1200 0 0 {name=M35 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand input load} 2330 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 1170 0 1 {name=l35s lab=vdd}
C {lab_pin.sym} 2230 1200 0 0 {name=l35g lab=y3}
C {lab_pin.sym} 2270 1230 0 1 {name=l35d lab=q3b}
C {lab_pin.sym} 2270 1200 0 1 {name=l35b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M29 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, half a cycle} 80 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l29d lab=x3}
C {lab_pin.sym} -20 1400 0 0 {name=l29g lab=q2}
C {lab_pin.sym} 20 1430 0 1 {name=l29s lab=s3a}
C {lab_pin.sym} 20 1400 0 1 {name=l29b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1400 0 0 {name=M30 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, half a cycle} 530 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 1370 0 1 {name=l30d lab=s3a}
C {lab_pin.sym} 430 1400 0 0 {name=l30g lab=mc}
C {lab_pin.sym} 470 1430 0 1 {name=l30s lab=s3b}
C {lab_pin.sym} 470 1400 0 1 {name=l30b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=M31 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, half a cycle} 980 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1370 0 1 {name=l31d lab=s3b}
C {lab_pin.sym} 880 1400 0 0 {name=l31g lab=fix4b}
C {lab_pin.sym} 920 1430 0 1 {name=l31s lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l31b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1400 0 0 {name=M33 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate limits output dip} 1430 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 1370 0 1 {name=l33d lab=y3}
C {lab_pin.sym} 1330 1400 0 0 {name=l33g lab=x3}
C {lab_pin.sym} 1370 1430 0 1 {name=l33s lab=m3}
C {lab_pin.sym} 1370 1400 0 1 {name=l33b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M34 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate limits output dip} 1880 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1370 0 1 {name=l34d lab=m3}
C {lab_pin.sym} 1780 1400 0 0 {name=l34g lab=ck}
C {lab_pin.sym} 1820 1430 0 1 {name=l34s lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l34b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1400 0 0 {name=M36 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, limits precharge dip} 2330 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 1370 0 1 {name=l36d lab=q3b}
C {lab_pin.sym} 2230 1400 0 0 {name=l36g lab=y3}
C {lab_pin.sym} 2270 1430 0 1 {name=l36s lab=k3}
C {lab_pin.sym} 2270 1400 0 1 {name=l36b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=M37 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, limits precharge dip} 2780 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 1370 0 1 {name=l37d lab=k3}
C {lab_pin.sym} 2680 1400 0 0 {name=l37g lab=ck}
C {lab_pin.sym} 2720 1430 0 1 {name=l37s lab=vss}
C {lab_pin.sym} 2720 1400 0 1 {name=l37b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M38 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x pull-down for equal edges} 80 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l38s lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l38g lab=q2}
C {lab_pin.sym} 20 1830 0 1 {name=l38d lab=q2b}
C {lab_pin.sym} 20 1800 0 1 {name=l38b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M39 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nand input load} 80 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 1 {name=l39d lab=q2b}
C {lab_pin.sym} -20 2000 0 0 {name=l39g lab=q2}
C {lab_pin.sym} 20 2030 0 1 {name=l39s lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l39b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 1800 0 0 {name=M40 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static control, minimum} 530 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 1770 0 1 {name=l40s lab=vdd}
C {lab_pin.sym} 430 1800 0 0 {name=l40g lab=fix4}
C {lab_pin.sym} 470 1830 0 1 {name=l40d lab=fix4b}
C {lab_pin.sym} 470 1800 0 1 {name=l40b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 2000 0 0 {name=M41 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static control, minimum} 530 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 1970 0 1 {name=l41d lab=fix4b}
C {lab_pin.sym} 430 2000 0 0 {name=l41g lab=fix4}
C {lab_pin.sym} 470 2030 0 1 {name=l41s lab=vss}
C {lab_pin.sym} 470 2000 0 1 {name=l41b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=M42 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x pull-down for equal edges} 980 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1770 0 1 {name=l42s lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l42g lab=q1b}
C {lab_pin.sym} 920 1830 0 1 {name=l42d lab=out}
C {lab_pin.sym} 920 1800 0 1 {name=l42b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M43 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives two flip-flop clock pins} 980 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1970 0 1 {name=l43d lab=out}
C {lab_pin.sym} 880 2000 0 0 {name=l43g lab=q1b}
C {lab_pin.sym} 920 2030 0 1 {name=l43s lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l43b lab=vss}
T {RESET HOLD IN FF2 (held state q1 q2 q3 = 0 1 mc)} 2250 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 600 0 0 {name=M44 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds x high in reset, off in lock} 2330 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 570 0 1 {name=lm44s lab=r2}
C {lab_pin.sym} 2230 600 0 0 {name=lm44g lab=rstn}
C {lab_pin.sym} 2270 630 0 1 {name=lm44d lab=x2}
C {lab_pin.sym} 2270 600 0 1 {name=lm44b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=M45 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fix4 keeps the prescaler free in counts} 2780 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 570 0 1 {name=lm45s lab=vdd}
C {lab_pin.sym} 2680 600 0 0 {name=lm45g lab=fix4}
C {lab_pin.sym} 2720 630 0 1 {name=lm45d lab=r2}
C {lab_pin.sym} 2720 600 0 1 {name=lm45b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 800 0 0 {name=M46 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in series with M18, keeps its pull-down} 2330 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 770 0 1 {name=lm46d lab=s2}
C {lab_pin.sym} 2230 800 0 0 {name=lm46g lab=rstn}
C {lab_pin.sym} 2270 830 0 1 {name=lm46s lab=vss}
C {lab_pin.sym} 2270 800 0 1 {name=lm46b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=M47 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in series with M18 during counts} 2780 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 770 0 1 {name=lm47d lab=s2}
C {lab_pin.sym} 2680 800 0 0 {name=lm47g lab=fix4}
C {lab_pin.sym} 2720 830 0 1 {name=lm47s lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=lm47b lab=vss}
T {SYNCHRONIZER CLOCK} -20 2060 0 0 0.3 0.3 {}
T {The synchronizer takes its own buffer from clk so that its flop clocks add no load to ck and no delay to out.
Phases 1 to 7 carry a copy of M48 and M49 beside the copy of M1 and M2.} -20 2100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M48 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, adds little clk load} 80 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2230 0 1 {name=lm48d lab=sckb}
C {lab_pin.sym} -20 2200 0 0 {name=lm48g lab=clk}
C {lab_pin.sym} 20 2170 0 1 {name=lm48s lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=lm48b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=M49 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, adds little clk load} 80 2370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2350 0 1 {name=lm49d lab=sckb}
C {lab_pin.sym} -20 2380 0 0 {name=lm49g lab=clk}
C {lab_pin.sym} 20 2410 0 1 {name=lm49s lab=vss}
C {lab_pin.sym} 20 2380 0 1 {name=lm49b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 2200 0 0 {name=M50 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives two flop clocks} 530 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 2230 0 1 {name=lm50d lab=sck}
C {lab_pin.sym} 430 2200 0 0 {name=lm50g lab=sckb}
C {lab_pin.sym} 470 2170 0 1 {name=lm50s lab=vdd}
C {lab_pin.sym} 470 2200 0 1 {name=lm50b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 2380 0 0 {name=M51 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives two flop clocks} 530 2370 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 2350 0 1 {name=lm51d lab=sck}
C {lab_pin.sym} 430 2380 0 0 {name=lm51g lab=sckb}
C {lab_pin.sym} 470 2410 0 1 {name=lm51s lab=vss}
C {lab_pin.sym} 470 2380 0 1 {name=lm51b lab=vss}
T {RESET SYNCHRONIZER (ring domain)} -20 2260 0 0 0.3 0.3 {}
T {rst comes from the reference domain. Two flops on sck bring its release into the ring's domain, so the
prescaler and the swallow leave reset on one ring edge, and a late first flop only moves that edge by a ring period.} -20 2300 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 2500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {static input, unit size} -40 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 2500 0 0 {name=lx1a lab=rst}
C {lab_pin.sym} 40 2500 0 1 {name=lx1y lab=rstb}
C {sky130_stdcells/dfxtp_1.sym} 400 2500 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {unit flop, may go metastable} 340 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 310 2490 0 0 {name=lx2c lab=sck}
C {lab_pin.sym} 310 2510 0 0 {name=lx2d lab=rstb}
C {lab_pin.sym} 490 2490 0 1 {name=lx2q lab=sync1}
C {sky130_stdcells/dfxtp_1.sym} 900 2500 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {unit flop, a ring period to resolve} 840 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 810 2490 0 0 {name=lx3c lab=sck}
C {lab_pin.sym} 810 2510 0 0 {name=lx3d lab=sync1}
C {lab_pin.sym} 990 2490 0 1 {name=lx3q lab=rstn}
C {capa.sym} -1400 -400 0 0 {name=Cw_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -430 0 0 {name=lw_out_a lab=out}
C {lab_pin.sym} -1400 -370 0 0 {name=lw_out_b lab=vss}
C {capa.sym} -1400 -280 0 0 {name=Cw_rstn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -310 0 0 {name=lw_rstn_a lab=rstn}
C {lab_pin.sym} -1400 -250 0 0 {name=lw_rstn_b lab=vss}
T {wire-load estimates} -1480 -480 0 0 0.3 0.3 {}
