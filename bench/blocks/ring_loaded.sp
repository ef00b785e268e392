* ring in the oscillator path with its real loads, started by en
.include build/models/tt.spice
.include build/netlist/bias.spice
.include build/netlist/atten.spice
.include build/netlist/ring.spice
.include build/netlist/phasebuf.spice
.include build/netlist/prescaler.spice
.include spice/ankiro.spice
.option method=trap klu

* OPERATING POINT
.param band=15 vfset=1.55

* SUPPLY AND BIAS
* The ring has its own supply source so that its power can be read alone.
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Xbias vdd 0 vdd i_cp i_amp i_atten i_ring i_buf i_cal bias
Xsink_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
Xsink_amp i_amp i_amp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
Xsink_cal i_cal i_cal 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* CONTROL
Vf vf 0 {vfset}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 50
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Rb0 b0 band0 50
Rb1 b1 band1 50
Rb2 b2 band2 50
Rb3 b3 band3 50

* OSCILLATOR PATH
Xatten vdd 0 vf vc i_atten atten
Xring vddr 0 vc band0 band1 band2 band3 en i_ring p0 p1 p2 p3 n0 n1 n2 n3 ring
Xbuffer0 vdd 0 p0 n0 i_buf en phase0 phasebuf
Xbuffer1 vdd 0 p1 n1 i_buf en phase1 phasebuf
Xbuffer2 vdd 0 p2 n2 i_buf en phase2 phasebuf
Xbuffer3 vdd 0 p3 n3 i_buf en phase3 phasebuf
Xbuffer4 vdd 0 n0 p0 i_buf en phase4 phasebuf
Xbuffer5 vdd 0 n1 p1 i_buf en phase5 phasebuf
Xbuffer6 vdd 0 n2 p2 i_buf en phase6 phasebuf
Xbuffer7 vdd 0 n3 p3 i_buf en phase7 phasebuf
Xprescaler vdd 0 phase0 0 vdd meas_clk 0 meas_rstn prescaler
Xload1 vdd 0 phase1 clock_load
Xload2 vdd 0 phase2 clock_load
Xload3 vdd 0 phase3 clock_load
Xload4 vdd 0 phase4 clock_load
Xload5 vdd 0 phase5 clock_load
Xload6 vdd 0 phase6 clock_load
Xload7 vdd 0 phase7 clock_load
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
tran 20p 30n 0 20p
meas tran tstart when v(phase0)=0.9 rise=1 td=1n
meas tran tfirst when v(phase0)=0.9 rise=1 td=10n
meas tran tlast when v(phase0)=0.9 rise=11 td=10n
let freq = 10/(tlast - tfirst)
meas tran vhigh max v(p0) from=20n to=30n
meas tran vlow min v(p0) from=20n to=30n
meas tran iring avg i(Vring) from=10n to=30n
meas tran istandby avg i(Vring) from=0.5n to=1n
meas tran vkick find v(p0) at=1n
let pring = -iring*v(vddr)[length(v(vddr))-1]
print tstart freq vhigh vlow pring istandby vkick v(vc)[length(v(vc))-1]
.endc
.end
