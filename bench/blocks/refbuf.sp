Ankiro refbuf: square and sine reference from power-up

* CORNER
.include build/models/tt.spice
.include build/netlist/refbuf.spice
.option method=trap

* SUPPLIES
* Each buffer has its own supply so that its power is measured alone. The supplies ramp in 100 ns
* while the crystal oscillator already runs.
Vdd_sq vdd_sq 0 pwl(0 0 100n {vdd})
Vdd_sn vdd_sn 0 pwl(0 0 100n {vdd})
Vdd_ld vdd_ld 0 {vdd}

* REFERENCE SOURCES, 50 OHM
Vsq src_sq 0 pulse(0 1.8 0 200p 200p 9.8n 20n)
Rsq src_sq in_sq 50
Vsn src_sn 0 sin(0.9 0.3 50meg)
Rsn src_sn in_sn 50

* BUFFERS
Xsq vdd_sq 0 in_sq out_sq refbuf
Xsn vdd_sn 0 in_sn out_sn refbuf

* LOADS
* Phase detector flip-flop clock pin plus the control-logic clock and wire, about 20 fF in all.
Xff_sq out_sq 0 vdd_ld 0 0 vdd_ld vdd_ld q_sq sky130_fd_sc_hd__dfrtp_1
Cw_sq out_sq 0 18f
Xff_sn out_sn 0 vdd_ld 0 0 vdd_ld vdd_ld q_sn sky130_fd_sc_hd__dfrtp_1
Cw_sn out_sn 0 18f

.control
tran 5p 1.2u 0 5p

* THRESHOLDS
meas tran vsup find v(vdd_sq) at=1u
let vhalf = 0.5*vsup
let v10 = 0.1*vsup
let v90 = 0.9*vsup

* STEADY STATE, 1.0 TO 1.2 US
let pwr_sq = -i(Vdd_sq)*v(vdd_sq)
let pwr_sn = -i(Vdd_sn)*v(vdd_sn)
meas tran power_sq avg pwr_sq from=1u to=1.2u
meas tran power_sn avg pwr_sn from=1u to=1.2u
let high_sq = v(out_sq) gt vhalf
let high_sn = v(out_sn) gt vhalf
meas tran duty_sq avg high_sq from=1u to=1.2u
meas tran duty_sn avg high_sn from=1u to=1.2u

meas tran t_in when v(in_sq)=0.9 rise=1 td=1u
meas tran t_rise when v(out_sq)=vhalf rise=1 td=t_in
meas tran t_fall when v(out_sq)=vhalf fall=1 td=t_rise
let delay_rise = t_rise - t_in
let before_rise = t_rise - 5n
let before_fall = t_fall - 5n
meas tran r10 when v(out_sq)=v10 rise=1 td=$&before_rise
meas tran r90 when v(out_sq)=v90 rise=1 td=$&before_rise
meas tran f90 when v(out_sq)=v90 fall=1 td=$&before_fall
meas tran f10 when v(out_sq)=v10 fall=1 td=$&before_fall
let rise_sq = r90 - r10
let fall_sq = f10 - f90
meas tran t_rise_sn when v(out_sn)=vhalf rise=1 td=1u
meas tran t_fall_sn when v(out_sn)=vhalf fall=1 td=t_rise_sn
let before_rise_sn = t_rise_sn - 5n
let before_fall_sn = t_fall_sn - 5n
meas tran s10 when v(out_sn)=v10 rise=1 td=$&before_rise_sn
meas tran s90 when v(out_sn)=v90 rise=1 td=$&before_rise_sn
meas tran g90 when v(out_sn)=v90 fall=1 td=$&before_fall_sn
meas tran g10 when v(out_sn)=v10 fall=1 td=$&before_fall_sn
let rise_sn = s90 - s10
let fall_sn = g10 - g90
meas tran bias_sq avg v(xsq.x) from=1u to=1.2u
meas tran bias_sn avg v(xsn.x) from=1u to=1.2u

* SETTLING
* Every 20 ns cycle after the ramp is checked. A buffer has settled after the last cycle whose duty cycle
* is more than 1 % off its final value, or whose input bias (node x) is more than 10 mV off. Times count
* from the start of the ramp, so 100 ns means settled when the ramp ends.
let settle_sq = 100e-9
let settle_sn = 100e-9
let settle_bias_sq = 100e-9
let settle_bias_sn = 100e-9
let n = 0
while n < 49
  let ta = 100e-9 + n*20e-9
  let tb = ta + 20e-9
  meas tran cycle_sq avg high_sq from=$&ta to=$&tb
  meas tran cycle_sn avg high_sn from=$&ta to=$&tb
  meas tran cycle_bias_sq avg v(xsq.x) from=$&ta to=$&tb
  meas tran cycle_bias_sn avg v(xsn.x) from=$&ta to=$&tb
  if abs(cycle_sq - duty_sq) > 0.01
    let settle_sq = tb
  end
  if abs(cycle_sn - duty_sn) > 0.01
    let settle_sn = tb
  end
  if abs(cycle_bias_sq - bias_sq) > 0.01
    let settle_bias_sq = tb
  end
  if abs(cycle_bias_sn - bias_sn) > 0.01
    let settle_bias_sn = tb
  end
  let n = n + 1
end

echo "SQUARE"
print power_sq duty_sq delay_rise rise_sq fall_sq bias_sq settle_sq settle_bias_sq
echo "SINE"
print power_sn duty_sn rise_sn fall_sn bias_sn settle_sn settle_bias_sn
.endc
.end
