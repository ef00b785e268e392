cp leakage bench: standby current into vf with en low
.include build/models/tt.spice
.include build/netlist/cp.spice

.param buffer_offset=0

* SUPPLIES AND BIAS
Vdd vdd 0 'vdd'
Vss vss 0 0
Ibias vdd ibias 10u

* STANDBY, every leg selected, switches idle
Vup up 0 0
Vupb upb 0 'vdd'
Vdn dn 0 0
Vdnb dnb 0 'vdd'
V0 icp0 0 'vdd'
V1 icp1 0 'vdd'
V2 icp2 0 'vdd'
V3 icp3 0 'vdd'
V4 icp4 0 'vdd'
V5 icp5 0 'vdd'
Ven en 0 0

* FILTER NODE
* vf runs from 1.0 V to vdd - 0.25 V as the sweep variable goes from 0 to 1.
* buffer_offset models the cpamp input offset between vdum and vf.
Vsweep sweep 0 0
Evf vf 0 vol='1.0 + v(sweep)*(vdd - 1.25)'
Vmeter vf vf_pin 0
Edum vdum 0 vol='v(vf) + buffer_offset'

X1 vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en vf_pin vdum ibias cp

.control
set width=200
foreach offset 0 5m
  alterparam buffer_offset=$offset
  reset
  dc Vsweep 0 1 0.1
  let leak_nA = i(Vmeter)*1e9
  let worst_nA = vecmax(abs(leak_nA))
  print v(vf) leak_nA
  echo "LEAK offset $offset worst_nA $&worst_nA"
end
.endc
.end
