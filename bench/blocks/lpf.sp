lpf impedance and element values
.include build/models/tt.spice
.include build/netlist/lpf.spice

* CELL UNDER TEST
iin 0 vf dc 0 ac 1
x1 vf 0 lpf

* IDEAL REFERENCE
iref 0 vref dc 0 ac 1
rref vref mref 19k
c1ref mref 0 32p
c2ref vref 0 0.1p

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 100 1g
wrdata /tmp/ankiro-filter/lpf_z.txt vm(vf) vp(vf) vm(vref) vp(vref)

* impedance against the ideal network
foreach f 10k 250k 1.5meg 25meg
  meas ac zcell find vm(vf) at=$f
  meas ac zref find vm(vref) at=$f
  meas ac pcell find vp(vf) at=$f
  meas ac pref find vp(vref) at=$f
  let ratio = zcell/zref
  let dphase = (pcell-pref)*180/pi
  echo "f=$f |Z|=$&zcell ideal=$&zref ratio=$&ratio dphase_deg=$&dphase"
end

* element values
ac lin 1 100 100
let ctot = -1/(2*pi*100*imag(v(vf)))
set ctot = "$&ctot"
ac lin 1 1g 1g
let c2 = imag(1/v(vf))/(2*pi*1e9)
set c2 = "$&c2"
ac lin 1 250k 250k
let yb = 1/v(vf) - j(2*pi*250e3*$c2)
let rval = real(1/yb)
let c1 = -1/(2*pi*250e3*imag(1/yb))
echo "elements: R=$&rval C1=$&c1 C2=$c2 Ctot=$ctot"
.endc
.end
