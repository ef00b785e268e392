* atten window, output pole and supply current
.include build/models/tt.spice
.include build/netlist/atten.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* LOOP FILTER NODE
Vf vf 0 dc 1.2 ac 1
Xatt vdd 0 vf vc ibias atten

* RING V-TO-I INPUT
Xvi vx vc vsi 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
Rvi vx vvi 1k
Vvi vvi 0 {vdd}
Xrs vsi 0 0 sky130_fd_pr__res_high_po_0p35 L=13

.control
dc Vf 0.6 1.9 0.002
let offset = v(xatt.vs) - v(xatt.voff)
meas dc floor when offset=0.05
let ceiling = v(vdd)[0] - 0.25
let window = ceiling - floor
meas dc vc_floor find v(vc) at=floor
meas dc vc_ceiling find v(vc) at=ceiling
meas dc voff_ceiling find v(xatt.voff) at=ceiling
meas dc idd_ceiling find i(Vdd) at=ceiling
let power = -idd_ceiling*v(vdd)[0]
let slope = deriv(v(vc))
meas dc gain_mid find slope at=1.25
print floor ceiling window vc_floor vc_ceiling voff_ceiling power gain_mid

alter Vf dc = 1.25
ac dec 20 1meg 1g
let mag = abs(v(vc))
let half = mag[0]/sqrt(2)
meas ac pole when mag=half fall=1
print pole
.endc
.end
