* ring with atten, one band and one vf point
.include build/models/tt.spice
.include build/netlist/atten.spice
.include build/netlist/ring.spice
.option method=trap

* OPERATING POINT
.param band=15 vfset=1.25 cload=5f

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iba vdd iba 10u
Ibr vdd ibr 10u

* CONTROL
Vf vf 0 {vfset}
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Rb0 b0 band0 50
Rb1 b1 band1 50
Rb2 b2 band2 50
Rb3 b3 band3 50

* DEVICES UNDER TEST
Xatt vdd 0 vf vc iba atten
Xring vdd 0 vc band0 band1 band2 band3 en ibr p0 p1 p2 p3 n0 n1 n2 n3 ring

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
tran 10p 42n 0 12p
let d = v(p0) - v(n0)
meas tran tfirst when d=0 rise=1 td=10n
meas tran tlast when d=0 rise=11 td=10n
let freq = 10/(tlast - tfirst)
meas tran vhigh max v(p0) from=20n to=42n
meas tran vlow min v(p0) from=20n to=42n
meas tran iring avg i(Vdd) from=20n to=42n
let pring = -iring*v(vdd)[0]
print freq vhigh vlow pring v(vc)[0]
.endc
.end
