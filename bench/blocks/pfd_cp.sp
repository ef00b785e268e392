pfd and cp together: charge per comparison against Icp x offset
.include build/models/tt.spice
.include build/netlist/pfd.spice
.include build/netlist/cp.spice

.param offset=0 edge=100p period=20n vf_level=1.3

* SUPPLIES AND BIAS
Vdd vdd 0 'vdd'
Vss vss 0 0
Ibias vdd ibias 10u

* CLOCKS THROUGH 50 OHM
Vref ref_src 0 pulse(0 'vdd' 6n edge edge '0.5*period-edge' period)
Vdiv div_src 0 pulse(0 'vdd' '6n+offset' edge edge '0.5*period-edge' period)
Rref ref_src ref 50
Rdiv div_src div 50
Vclr clr 0 0

* CODE 30
V0 icp0 0 0
V1 icp1 0 'vdd'
V2 icp2 0 'vdd'
V3 icp3 0 'vdd'
V4 icp4 0 'vdd'
V5 icp5 0 0
Ven en 0 'vdd'

* FILTER NODE HELD, vdum follows it
Vvf vf 0 'vf_level'
Edum vdum 0 vf 0 1

Xpfd vdd vss ref div clr up upb dn dnb pfd
Xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en vf vdum ibias cp

.option method=trap
.control
set width=200


foreach offset -1n 0 1n
  alterparam offset=$offset
  reset
  tran 2p 65n 0
  meas tran q_net integ i(Vvf) from=44n to=64n
  let q_fC = q_net*1e15
  let ideal_fC = 38e-6*$offset*1e15
  let error_fC = q_fC - ideal_fC
  echo "PAIR offset $offset charge_fC $&q_fC ideal_fC $&ideal_fC error_fC $&error_fC"
end
.endc
.end
