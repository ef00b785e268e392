* ring start-up from power-up with en tied high, then en held low and raised
.include build/models/tt.spice
.include build/netlist/atten.spice
.include build/netlist/ring.spice
.option method=trap

* OPERATING POINT
.param vfset=1.0 cload=5f

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 20n {vdd})
Iba vdd iba 10u
Ibr vdd ibr 10u

* CONTROL
Vf vf 0 {vfset}
Rb0 band0 0 50
Rb1 band1 0 50
Rb2 band2 0 50
Rb3 band3 0 50

* DEVICES UNDER TEST
Xatt vdd 0 vf vc iba atten
Xring vdd 0 vc band0 band1 band2 band3 vdd ibr p0 p1 p2 p3 n0 n1 n2 n3 ring

* PHASEBUF INPUTS
Cp0 p0 0 {cload}
Cp1 p1 0 {cload}
Cp2 p2 0 {cload}
Cp3 p3 0 {cload}
Cn0 n0 0 {cload}
Cn1 n1 0 {cload}
Cn2 n2 0 {cload}
Cn3 n3 0 {cload}

.control
tran 20p 150n 0 20p
let d = v(p0) - v(n0)
meas tran tfirst when d=0 rise=1 td=120n
meas tran tlast when d=0 rise=11 td=120n
let freq = 10/(tlast - tfirst)
meas tran swing pp d from=130n to=150n
print freq swing
.endc
.end
