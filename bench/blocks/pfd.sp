pfd bench: phase sweep, output skew and clr
.include build/models/tt.spice
.include build/netlist/pfd.spice

.param offset=0 edge=100p period=20n clear_end=4n

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0

* CLOCKS THROUGH 50 OHM
Vref ref_src 0 pulse(0 'vdd' 6n edge edge '0.5*period-edge' period)
Vdiv div_src 0 pulse(0 'vdd' '6n+offset' edge edge '0.5*period-edge' period)
Rref ref_src ref 50
Rdiv div_src div 50
Vclr clr_src 0 pwl(0 'vdd' 'clear_end' 'vdd' 'clear_end+edge' 0)
Rclr clr_src clr 50

X1 vdd vss ref div clr up upb dn dnb pfd

* PUMP SWITCH GATES
* cp steering gates take 15 to 16 fF each over a full swing (cp_charge.sp), plus 2 fF of wire
Cup up 0 18f
Cupb upb 0 18f
Cdn dn 0 18f
Cdnb dnb 0 18f

.option method=trap
.control
set width=200
* clr held for the first clock edges, so up and dn stay low until 6 ns
tran 2p 20n
meas tran clr_up_max max v(up) from=0.5n to=5.9n
meas tran clr_dn_max max v(dn) from=0.5n to=5.9n
meas tran clr_rstb_max max v(x1.rstb) from=0.5n to=3.9n
echo "CLR up_max $&clr_up_max dn_max $&clr_dn_max rstb_max $&clr_rstb_max"

foreach offset -2n -100p -10p 0 10p 100p 2n
  alterparam offset=$offset
  reset
  tran 2p 68n 44n
  let half = 0.5*v(vdd)[0]
  meas tran up_rise when v(up)=half rise=1
  meas tran up_fall when v(up)=half fall=1
  meas tran dn_rise when v(dn)=half rise=1
  meas tran dn_fall when v(dn)=half fall=1
  meas tran upb_fall when v(upb)=half fall=1
  meas tran upb_rise when v(upb)=half rise=1
  meas tran dnb_fall when v(dnb)=half fall=1
  meas tran dnb_rise when v(dnb)=half rise=1
  let up_width = (up_fall - up_rise)*1e12
  let dn_width = (dn_fall - dn_rise)*1e12
  let difference = up_width - dn_width
  let skew_up_on = (upb_fall - up_rise)*1e12
  let skew_up_off = (upb_rise - up_fall)*1e12
  let skew_dn_on = (dnb_fall - dn_rise)*1e12
  let skew_dn_off = (dnb_rise - dn_fall)*1e12
  echo "PHASE offset $offset up_ps $&up_width dn_ps $&dn_width diff_ps $&difference"
  echo "SKEW offset $offset up_on $&skew_up_on up_off $&skew_up_off dn_on $&skew_dn_on dn_off $&skew_dn_off"
end

* reset delay from the later flip-flop output to RESET_B, at zero offset
alterparam offset=0
reset
tran 2p 68n 44n
let half = 0.5*v(vdd)[0]
meas tran q_rise when v(x1.qd)=half rise=1
meas tran rstb_fall when v(x1.rstb)=half fall=1
meas tran q_fall when v(x1.qd)=half fall=1
meas tran up_rise when v(up)=half rise=1
meas tran dn_rise when v(dn)=half rise=1
let reset_delay = (rstb_fall - q_rise)*1e12
let reset_to_q = (q_fall - rstb_fall)*1e12
let up_dn_match = (up_rise - dn_rise)*1e12
echo "RESET delay_ps $&reset_delay rstb_to_q_ps $&reset_to_q up_minus_dn_rise_ps $&up_dn_match"
.endc
.end
