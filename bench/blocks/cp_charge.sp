cp charge bench: net charge per comparison with 250 ps pulses, switch gate charge
.include build/models/tt.spice
.include build/netlist/cp.spice

.param code=30 vf_level=1.3 up_on=1 dn_on=1 width=250p edge=60p period=20n

* SUPPLIES AND BIAS
Vdd vdd 0 'vdd'
Vss vss 0 0
Ibias vdd ibias 10u

* STEERING DRIVERS
* Kit inv_4 drivers, as in the pfd, from complementary sources of 60 ps edges.
Vup up_src 0 pulse('vdd' 'vdd*(1-up_on)' 5n edge edge 'width-edge' period)
Vupb upb_src 0 pulse(0 'vdd*up_on' 5n edge edge 'width-edge' period)
Vdn dn_src 0 pulse('vdd' 'vdd*(1-dn_on)' 5n edge edge 'width-edge' period)
Vdnb dnb_src 0 pulse(0 'vdd*dn_on' 5n edge edge 'width-edge' period)
Xdrv_up up_src vss vss vdd vdd up_drv sky130_fd_sc_hd__inv_4
Xdrv_upb upb_src vss vss vdd vdd upb_drv sky130_fd_sc_hd__inv_4
Xdrv_dn dn_src vss vss vdd vdd dn_drv sky130_fd_sc_hd__inv_4
Xdrv_dnb dnb_src vss vss vdd vdd dnb_drv sky130_fd_sc_hd__inv_4
Vgate_up up_drv up 0
Vgate_upb upb_drv upb 0
Vgate_dn dn_drv dn 0
Vgate_dnb dnb_drv dnb 0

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

X1 vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en vf vdum ibias cp

.option method=trap
.control
set width=200

* both pulses, zero phase error, across the window
* The last level is the window top at tt. Use 1.46 at ss and 1.64 at ff.
foreach level 1.0 1.3 1.55
  alterparam vf_level=$level
  reset
  tran 2p 24n 0
  meas tran q_net integ i(Vvf) from=4n to=24n
  let q_fC = q_net*1e15
  let offset_ps = q_net/38u*1e12
  echo "CHARGE both vf $level net_fC $&q_fC equivalent_ps $&offset_ps"
end

* gate charge of the steering switches over one full rising edge, at vf = 1.3 V
alterparam vf_level=1.3
reset
tran 2p 24n 0
meas tran q_up integ i(Vgate_up) from=4.9n to=5.2n
meas tran q_upb integ i(Vgate_upb) from=4.9n to=5.2n
meas tran q_dn integ i(Vgate_dn) from=4.9n to=5.2n
meas tran q_dnb integ i(Vgate_dnb) from=5.1n to=5.5n
let c_up = abs(q_up)/v(vdd)[0]*1e15
let c_upb = abs(q_upb)/v(vdd)[0]*1e15
let c_dn = abs(q_dn)/v(vdd)[0]*1e15
let c_dnb = abs(q_dnb)/v(vdd)[0]*1e15
echo "GATE fF up $&c_up upb $&c_upb dn $&c_dn dnb $&c_dnb"

* one side only, for the single-sided charge against Icp x 250 ps
alterparam up_on=1
alterparam dn_on=0
reset
tran 2p 24n 0
meas tran q_up_only integ i(Vvf) from=4n to=24n
let q_fC = q_up_only*1e15
echo "CHARGE up only vf 1.3 fC $&q_fC"

alterparam up_on=0
alterparam dn_on=1
reset
tran 2p 24n 0
meas tran q_dn_only integ i(Vvf) from=4n to=24n
let q_fC = q_dn_only*1e15
echo "CHARGE dn only vf 1.3 fC $&q_fC"
.endc
.end
