cp enable bench: UP and DN current after pump_en rises from standby
.include build/models/tt.spice
.include build/netlist/cp.spice
.include build/netlist/pfd.spice

.param code=30 code_before=30 vf_level=1.3 static=0 steer=1 entry=0
.param t_edge=100n t_code=60n edge=60p
.param bit0='floor(code/1)-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)-2*floor(code/16)'
.param bit4='floor(code/16)-2*floor(code/32)' bit5='floor(code/32)-2*floor(code/64)'
.param old0='floor(code_before/1)-2*floor(code_before/2)' old1='floor(code_before/2)-2*floor(code_before/4)'
.param old2='floor(code_before/4)-2*floor(code_before/8)' old3='floor(code_before/8)-2*floor(code_before/16)'
.param old4='floor(code_before/16)-2*floor(code_before/32)' old5='floor(code_before/32)-2*floor(code_before/64)'

* SUPPLIES AND BIAS
* Each pump has its own supply, so the standby power of one pump can be read.
Vdd vdd 0 'vdd'
Vdd_up vdd_up 0 'vdd'
Vdd_dn vdd_dn 0 'vdd'
Vss vss 0 0
Ibias_up vdd_up ibias_up 10u
Ibias_dn vdd_dn ibias_dn 10u

* ENABLE AND STEERING
* Before the edge every steering input has its standby level (up = dn = 0, as the pfd gives with clr high). On the
* edge pump_en rises and each pump is steered to its own side at once, which is harder than the pfd's first
* comparison one reference period later. static = 1 gives the settled state for an operating point, and steer = 0
* leaves the steering at its standby levels, so vf takes only what the enable itself puts on it. entry = 1 lowers
* en on the edge instead, for the charge of standby entry.
Ven en 0 pwl(0 'vdd*max(static,entry)' 't_edge' 'vdd*max(static,entry)' 't_edge+edge' 'vdd*(1-entry)')
Vup_on up_on 0 pwl(0 'vdd*static' 't_edge' 'vdd*static' 't_edge+edge' 'vdd*steer')
Vup_off up_off 0 pwl(0 'vdd*(1-static)' 't_edge' 'vdd*(1-static)' 't_edge+edge' 'vdd*(1-steer)')
Vlow low 0 0
Vhigh high 0 'vdd'

* CODE
* code_before is held until t_code, then code, for a code written in standby just before the edge.
V0 icp0 0 pwl(0 'old0*vdd' 't_code' 'old0*vdd' 't_code+edge' 'bit0*vdd')
V1 icp1 0 pwl(0 'old1*vdd' 't_code' 'old1*vdd' 't_code+edge' 'bit1*vdd')
V2 icp2 0 pwl(0 'old2*vdd' 't_code' 'old2*vdd' 't_code+edge' 'bit2*vdd')
V3 icp3 0 pwl(0 'old3*vdd' 't_code' 'old3*vdd' 't_code+edge' 'bit3*vdd')
V4 icp4 0 pwl(0 'old4*vdd' 't_code' 'old4*vdd' 't_code+edge' 'bit4*vdd')
V5 icp5 0 pwl(0 'old5*vdd' 't_code' 'old5*vdd' 't_code+edge' 'bit5*vdd')

* FILTER NODE HELD, vdum follows it
Vvf vf 0 'vf_level'
Vmeter_up vf vf_up 0
Vmeter_dn vf vf_dn 0
Edum vdum_src 0 vf 0 1
Vdum_meter vdum_src vdum 0

* one pump steered to UP on the edge, one to DN
Xup vdd_up vss up_on up_off low high icp0 icp1 icp2 icp3 icp4 icp5 en vf_up vdum ibias_up cp
Xdn vdd_dn vss low high up_on up_off icp0 icp1 icp2 icp3 icp4 icp5 en vf_dn vdum ibias_dn cp

* DETECTOR HELD CLEAR
* The pfd with clr high and both clocks running, outputs loaded as in its own bench, to read its standby levels.
Vclr clr 0 'vdd'
Vref ref 0 pulse(0 'vdd' 5n 100p 100p 9.9n 20n)
Vdiv div 0 pulse(0 'vdd' 12n 100p 100p 9.9n 20n)
Xpfd vdd vss ref div clr pfd_up pfd_upb pfd_dn pfd_dnb pfd
Cup pfd_up 0 18f
Cupb pfd_upb 0 18f
Cdn pfd_dn 0 18f
Cdnb pfd_dnb 0 18f

.control
set width=200
set num_threads=1
set failed = 0
setplot const
let t_edge = 100n
compose starts values 0 20n 0 100n 200n 400n 600n 800n
compose stops values 20n 40n 100n 200n 400n 600n 800n 1000n

* standby power of one pump, and the settled currents with pump_en high
foreach code 30 0
  alterparam code=$code
  alterparam code_before=$code
  alterparam static=0
  reset
  op
  let standby_uA = -i(Vdd_up)*1e6
  let sourced_uA = i(Vdum_meter)*1e6
  let standby_uW = v(vdd)*(standby_uA + 0.5*(sourced_uA + abs(sourced_uA)))
  echo "STANDBY code $code vdd_uA $&standby_uA vdum_sourced_uA $&sourced_uA power_uW $&standby_uW"
  alterparam static=1
  reset
  op
  let settled_up = -i(Vmeter_up)*1e6
  let settled_dn = i(Vmeter_dn)*1e6
  echo "SETTLED code $code up_uA $&settled_up dn_uA $&settled_dn"
end

* currents after the edge in windows, then the range of the UP pump's bias nodes from
* just before the code write
* Case 3 writes code 30 over code 0 in standby 40 ns before the edge, as a trim just ahead of loop closure does.
foreach case 1 2 3
  set code = 30
  set code_before = 30
  if $case = 2
    set code = 0
    set code_before = 0
  end
  if $case = 3
    set code_before = 0
  end
  alterparam code=$code
  alterparam code_before=$code
  alterparam static=1
  reset
  op
  let up_op = -i(Vmeter_up)
  let dn_op = i(Vmeter_dn)
  set up_settled = "$&up_op"
  set dn_settled = "$&dn_op"
  alterparam code_before=$code_before
  alterparam static=0
  reset
  tran 0.5n 1.1u
  let i_up = -i(Vmeter_up)
  let i_dn = i(Vmeter_dn)
  echo "CASE $case code $code_before to $code settled_A up $up_settled dn $dn_settled"
  let k = 0
  while k < length(starts)
    let start = t_edge + starts[k]
    let stop = t_edge + stops[k]
    let q_up = -1
    let q_dn = -1
    meas tran q_up integ i_up from=$&start to=$&stop
    meas tran q_dn integ i_dn from=$&start to=$&stop
    if q_up = -1 | q_dn = -1
      set failed = 1
    end
    let from_ns = starts[k]*1e9
    let to_ns = stops[k]*1e9
    let up_uA = q_up/(stop - start)*1e6
    let dn_uA = q_dn/(stop - start)*1e6
    let up_pct = 100*(q_up/(stop - start)/$up_settled - 1)
    let dn_pct = 100*(q_dn/(stop - start)/$dn_settled - 1)
    echo "WINDOW case $case ns $&from_ns to $&to_ns up_uA $&up_uA up_pct $&up_pct dn_uA $&dn_uA dn_pct $&dn_pct"
    let k = k + 1
  end
  let vbp_before = -1
  meas tran vbp_before find v(xup.vbp) at=55n
  meas tran vbp_low min v(xup.vbp) from=56n to=1100n
  meas tran vbp_high max v(xup.vbp) from=56n to=1100n
  meas tran ibias_before find v(ibias_up) at=55n
  meas tran ibias_low min v(ibias_up) from=56n to=1100n
  meas tran ibias_high max v(ibias_up) from=56n to=1100n
  meas tran vcn_before find v(xup.vcn) at=55n
  meas tran vcn_low min v(xup.vcn) from=56n to=1100n
  meas tran vcn_high max v(xup.vcn) from=56n to=1100n
  if vbp_before = -1
    set failed = 1
  end
  echo "BIAS case $case vbp_V $&vbp_before $&vbp_low .. $&vbp_high ibias_V $&ibias_before $&ibias_low .. $&ibias_high vcn_V $&vcn_before $&vcn_low .. $&vcn_high"
end

* charge put on vf by the enable alone, code 30
alterparam code=30
alterparam code_before=30
alterparam steer=0
reset
tran 0.5n 1.1u
let q_edge = -1
let q_after = -1
meas tran q_edge integ i(Vmeter_up) from=100n to=120n
meas tran q_after integ i(Vmeter_up) from=120n to=1100n
if q_edge = -1 | q_after = -1
  set failed = 1
end
let edge_fC = -q_edge*1e15
let after_fC = -q_after*1e15
echo "ENABLE charge into vf, steering at standby levels: 0 to 20 ns fC $&edge_fC, 20 ns to 1 us fC $&after_fC"

* detector levels over the standby run (the last transient)
let pfd_up_max = -1
meas tran pfd_up_max max v(pfd_up) from=1n to=1100n
meas tran pfd_dn_max max v(pfd_dn) from=1n to=1100n
meas tran pfd_upb_min min v(pfd_upb) from=1n to=1100n
meas tran pfd_dnb_min min v(pfd_dnb) from=1n to=1100n
if pfd_up_max = -1
  set failed = 1
end
echo "PFD clr high up_max $&pfd_up_max dn_max $&pfd_dn_max upb_min $&pfd_upb_min dnb_min $&pfd_dnb_min"

* charge put on vf by standby entry, code 30
alterparam entry=1
reset
tran 0.5n 200n
let q_entry = -1
meas tran q_entry integ i(Vmeter_up) from=100n to=120n
if q_entry = -1
  set failed = 1
end
let entry_fC = -q_entry*1e15
echo "ENTRY charge into vf as en falls, steering at standby levels: 0 to 20 ns fC $&entry_fC"

if $failed = 1
  echo "FAILED a measure did not run"
  quit 1
end
quit 0
.endc
.end
