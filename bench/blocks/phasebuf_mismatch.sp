phasebuf delay spread with device mismatch, 800 MHz, tt
* the kit's tt_mm section draws a fresh threshold offset for every transistor and a fresh value for every kit
* resistor and capacitor at each seed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=1.8
.include build/netlist/phasebuf.spice
.param f=800e6 cload=50f
.option method=trap num_threads=1

* SUPPLIES AND SHARED BIAS LINE
Vdd vdd 0 {vdd}
Vline line 0 {vdd}
Ibias line ibias 10u
* the seven other phasebuf bias diodes on the same line
XMd1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd5 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd6 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd7 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1

* RING NODES
* 0.055 to 0.235 V on each node, the ring's swing at 800 MHz at tt, through 1 kOhm
Vp sp 0 sin(0.145 0.09 {f} 0 0 0)
Vn sn 0 sin(0.145 0.09 {f} 0 0 180)
Rp sp inp 1k
Rn sn inn 1k

* DEVICE AND LOAD
X1 vdd 0 inp inn ibias vdd out phasebuf
Cload out 0 {cload}

.tran {1/f/200} {26/f} 0 {1/f/200}

.control
let missing = -1e30
let samples = 20
let rises = vector(samples) * 0
let falls = vector(samples) * 0
let duties = vector(samples) * 0
let seed = 1
while seed <= samples
  setseed $&seed
  mc_source
  run
  foreach name tin_rise tin_fall tout_rise tout_fall tout_next tfall_out
    let $name = missing
  end
  let vd = v(inp) - v(inn)
  meas tran tin_rise when vd=0 rise=20
  meas tran tin_fall when vd=0 fall=20
  meas tran tout_rise when v(out)=0.9 rise=1 td=$&tin_rise
  meas tran tout_fall when v(out)=0.9 fall=1 td=$&tin_fall
  meas tran tout_next when v(out)=0.9 rise=2 td=$&tin_rise
  meas tran tfall_out when v(out)=0.9 fall=1 td=$&tout_rise
  foreach name tin_rise tin_fall tout_rise tout_fall tout_next tfall_out
    let value = $name
    if value = missing
      echo measure $name failed at seed $&seed
      quit 1
    end
  end
  let index = seed - 1
  let delay_rise = tout_rise - tin_rise
  let delay_fall = tout_fall - tin_fall
  let duty = 100 * (tfall_out - tout_rise) / (tout_next - tout_rise)
  let rises[index] = delay_rise
  let falls[index] = delay_fall
  let duties[index] = duty
  echo seed $&seed delay_rise $&delay_rise delay_fall $&delay_fall duty $&duty
  let seed = seed + 1
end

let delay_rise_mean = mean(rises)
let delay_fall_mean = mean(falls)
let delay_rise_sigma = sqrt(mean((rises - delay_rise_mean)^2) * samples / (samples - 1))
let delay_fall_sigma = sqrt(mean((falls - delay_fall_mean)^2) * samples / (samples - 1))
let duty_min = minimum(duties)
let duty_max = maximum(duties)
print delay_rise_mean delay_rise_sigma delay_fall_mean delay_fall_sigma duty_min duty_max
.endc
.end
