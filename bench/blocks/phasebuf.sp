phasebuf development bench, 800 MHz ring pair into 50 fF
.include build/models/tt.spice
.include build/netlist/phasebuf.spice
.param f=800e6 cload=50f
.option method=trap

* SUPPLY AND SHARED BIAS LINE
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
* the seven other phasebuf bias diodes on the same line
XMd1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd5 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd6 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd7 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1

* RING NODES
* 1 kOhm source resistance so the input capacitance shows up as delay
Vp sp 0 sin(0.3 0.25 {f} 0 0 0)
Vn sn 0 sin(0.3 0.25 {f} 0 0 180)
Rp sp inp 1k
Rn sn inn 1k
Ediff vd 0 inp inn 1

* DEVICE AND LOAD
X1 vdd 0 inp inn ibias out phasebuf
Cload out 0 {cload}

.tran {1/f/50} {14/f}

.control
run

* cycle 10 is measured, well after the start-up edges
meas tran tin_rise when v(vd)=0 rise=10
meas tran tin_fall when v(vd)=0 fall=10
meas tran tout_rise when v(out)=0.9 rise=1 td=$&tin_rise
meas tran tout_fall when v(out)=0.9 fall=1 td=$&tin_fall
meas tran tout_next when v(out)=0.9 rise=1 td=$&tout_fall
meas tran tfall_out when v(out)=0.9 fall=1 td=$&tout_rise
let delay_rise = tout_rise - tin_rise
let delay_fall = tout_fall - tin_fall
let period = tout_next - tout_rise
let duty = 100 * (tfall_out - tout_rise) / period

* output edges, 10 to 90 percent of the supply
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]
meas tran t10r when v(out)=$&v10 rise=1 td=$&tin_rise
meas tran t90r when v(out)=$&v90 rise=1 td=$&tin_rise
meas tran t90f when v(out)=$&v90 fall=1 td=$&tin_fall
meas tran t10f when v(out)=$&v10 fall=1 td=$&tin_fall
let trise = t90r - t10r
let tfall = t10f - t90f

* supply power over four whole cycles
let tstart = tin_rise
let tstop = tin_rise + 4 * period
meas tran ivdd avg i(Vdd) from=$&tstart to=$&tstop
let power = -ivdd * v(vdd)[0]

print delay_rise delay_fall period duty trise tfall power
.endc
.end
