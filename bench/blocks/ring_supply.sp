* ring frequency against supply, band 10, vf at the middle of the tt window
.include build/models/tt.spice
.include build/netlist/bias.spice
.include build/netlist/atten.spice
.include build/netlist/ring.spice
.include build/netlist/phasebuf.spice
.include build/netlist/prescaler.spice
.include spice/ankiro.spice
.option method=trap klu

* SUPPLY AND BIAS
* One source feeds every cell, so the bias, the attenuator and the ring all see the step.
Vdd vdd 0 1.8
Xbias vdd 0 vdd i_cp i_amp i_atten i_ring i_buf i_cal bias
Xsink_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
Xsink_amp i_amp i_amp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
Xsink_cal i_cal i_cal 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* CONTROL
* band 10 from the rails; vf from an ideal source, since the filter holds it in the loop
Vf vf 0 1.264
Ven en_drive 0 pwl(0 0 1n 0 1.1n 1.8)
Ren en_drive en 50
Rb0 0 band0 50
Rb1 vdd band1 50
Rb2 0 band2 50
Rb3 vdd band3 50

* OSCILLATOR PATH
Xoscillator vdd 0 vf band0 band1 band2 band3 en i_atten i_ring i_buf 0 vdd 0 meas_rstn
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 meas_clk ankiro_oscillator
Cload0 phase0 0 50f
Cload1 phase1 0 50f
Cload2 phase2 0 50f
Cload3 phase3 0 50f
Cload4 phase4 0 50f
Cload5 phase5 0 50f
Cload6 phase6 0 50f
Cload7 phase7 0 50f
Cmeas meas_clk 0 10f

.control
set num_threads=1
* Counts start 100 ns after en, as in the tuning bench. A ring with L=1 tails read 8 % fast from 30 ns, because
* en rising moves the tails' channel charge onto vbp and vbp takes tens of ns to recover.
alter Vdd dc=1.71
alter Ven pwl=[ 0 0 1n 0 1.1n 1.71 ]
tran 20p 130n 0 20p
meas tran first_low when v(phase0)=0.855 rise=1 td=100n
meas tran last_low when v(phase0)=0.855 rise=21 td=100n
let f_low = 20/(last_low - first_low)
alter Vdd dc=1.8
alter Ven pwl=[ 0 0 1n 0 1.1n 1.8 ]
tran 20p 130n 0 20p
meas tran first_mid when v(phase0)=0.9 rise=1 td=100n
meas tran last_mid when v(phase0)=0.9 rise=21 td=100n
let f_mid = 20/(last_mid - first_mid)
alter Vdd dc=1.89
alter Ven pwl=[ 0 0 1n 0 1.1n 1.89 ]
tran 20p 130n 0 20p
meas tran first_high when v(phase0)=0.945 rise=1 td=100n
meas tran last_high when v(phase0)=0.945 rise=21 td=100n
let f_high = 20/(last_high - first_high)
let sensitivity = (tran3.f_high - tran1.f_low)/0.18
print tran1.f_low tran2.f_mid tran3.f_high sensitivity
.endc
.end
