cp bench: pump currents and UP/DN mismatch over the filter window
.include build/models/tt.spice
.include build/netlist/cp.spice

.param code=30
.param bit0='floor(code/1)-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)-2*floor(code/16)'
.param bit4='floor(code/16)-2*floor(code/32)' bit5='floor(code/32)-2*floor(code/64)'

* SUPPLIES AND BIAS
Vdd vdd 0 'vdd'
Vss vss 0 0
Ibias_up vdd ibias_up 10u
Ibias_dn vdd ibias_dn 10u

* CODE AND CONTROL
Vhigh high 0 'vdd'
Vlow low 0 0
V0 icp0 0 'bit0*vdd'
V1 icp1 0 'bit1*vdd'
V2 icp2 0 'bit2*vdd'
V3 icp3 0 'bit3*vdd'
V4 icp4 0 'bit4*vdd'
V5 icp5 0 'bit5*vdd'

* FILTER NODE
* vf runs from 1.0 V to vdd - 0.25 V as the sweep variable goes from 0 to 1.
Vsweep sweep 0 0
Evf vf_src 0 vol='1.0 + v(sweep)*(vdd - 1.25)'
Vmeter_up vf_src vf_up 0
Vmeter_dn vf_src vf_dn 0
Edum_up vdum_up 0 vf_src 0 1
Edum_dn vdum_dn 0 vf_src 0 1

* one pump held in UP, one held in DN
Xup vdd vss high low low high icp0 icp1 icp2 icp3 icp4 icp5 high vf_up vdum_up ibias_up cp
Xdn vdd vss low high high low icp0 icp1 icp2 icp3 icp4 icp5 high vf_dn vdum_dn ibias_dn cp

.control
set width=200
foreach code 0 30 63
  alterparam code=$code
  reset
  dc Vsweep 0 1 0.1
  let vf = v(vf_src)
  let i_up = -i(Vmeter_up)*1e6
  let i_dn = i(Vmeter_dn)*1e6
  let mismatch = 200*(i_up - i_dn)/(i_up + i_dn)
  print vf i_up i_dn mismatch
  let up_low = i_up[0]
  let up_high = i_up[10]
  let dn_low = i_dn[0]
  let dn_high = i_dn[10]
  meas dc mis_max max mismatch
  meas dc mis_min min mismatch
  echo "DC code $code up_uA $&up_low .. $&up_high dn_uA $&dn_low .. $&dn_high"
  echo "MIS code $code mismatch_pct $&mis_min .. $&mis_max"
end

* power at code 30 and vf = 1.0 V, one pump with its bias, plus the DN current that the buffer sources
alterparam code=30
reset
op
let supply_uA = -i(Vdd)*1e6/2
let power_uW = (supply_uA + i(Vmeter_dn)*1e6)*v(vdd)
echo "POWER code 30 vdd_uA_per_pump $&supply_uA total_uW $&power_uW"
.endc
.end
