phasebuf standby entry and exit, 800 MHz ring pair into 50 fF
.include build/models/tt.spice
.include build/netlist/phasebuf.spice
.param f=800e6 cload=50f ibuf=10u
.param tentry={32/f} texit={144/f} tstop={288/f}
.option method=trap num_threads=1

* SUPPLIES
* The shared bias line has its own supply, so vdd carries the buffer's current alone.
Vdd vdd 0 {vdd}
Vline line 0 {vdd}
Ibias line ibias {ibuf}
* the seven other phasebuf bias diodes on the same line
XMd1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd5 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd6 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd7 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1

* STANDBY CONTROL
* ring_en falls at tentry and rises at texit, both on a rising zero crossing of the drive
Ven en 0 pwl(0 {vdd} {tentry} {vdd} {tentry+50p} 0 {texit} 0 {texit+50p} {vdd})
Vrun run 0 pwl(0 1 {tentry} 1 {tentry+100p} 0 {texit} 0 {texit+100p} 1)

* RING NODES
* Running, 0.055 to 0.235 V on each node as in the block bench. Stopped, both nodes of a pair sit low and equal, as in
* every ring stage but the held one, which is the case where the old converter rests at its trip point.
Bp sp 0 v = 0.03 + v(run) * (0.115 + 0.09 * sin(6.283185307 * {f} * time))
Bn sn 0 v = 0.03 + v(run) * (0.115 - 0.09 * sin(6.283185307 * {f} * time))
Rp sp inp 1k
Rn sn inn 1k

* DEVICE AND LOAD
X1 vdd 0 inp inn ibias en out phasebuf
Cload out 0 {cload}

.save all @m.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xm2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmt.msky130_fd_pr__pfet_01v8[vdsat]
.tran {1/f/200} {tstop} 0 {1/f/200}

.control
run
let missing = -1e30
foreach name tail_margin m1_margin m2_margin xp_max footer_max irun tin_pre tout_pre tinf_pre toutf_pre istandby out_max out_min out_mean
  let $name = missing
end
let period = 1 / 800e6
let tentry = 32 * period
let texit = 144 * period
let tstop = 288 * period
let vd = v(inp) - v(inn)

* RUNNING HEADROOM, LAST FOUR CYCLES BEFORE ENTRY
* source-drain voltages of the tail and of the pair, less the kit model's saturation voltage, at their least over the
* cycle
let tfrom = tentry - 4 * period
let vsd_tail = v(vdd) - v(x1.s) - @m.x1.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_m1 = v(x1.s) - v(x1.xn) - @m.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_m2 = v(x1.s) - v(x1.xp) - @m.x1.xm2.msky130_fd_pr__pfet_01v8[vdsat]
meas tran tail_margin min vsd_tail from=$&tfrom to=$&tentry
meas tran m1_margin min vsd_m1 from=$&tfrom to=$&tentry
meas tran m2_margin min vsd_m2 from=$&tfrom to=$&tentry
meas tran xp_max max v(x1.xp) from=$&tfrom to=$&tentry
meas tran footer_max max v(x1.h) from=$&tfrom to=$&tentry
meas tran irun avg i(Vdd) from=$&tfrom to=$&tentry

* DELAY BEFORE ENTRY
let tref = tentry - 3.75 * period
meas tran tin_pre when vd=0 rise=1 td=$&tref
meas tran tout_pre when v(out)=0.9 rise=1 td=$&tin_pre
meas tran tinf_pre when vd=0 fall=1 td=$&tref
meas tran toutf_pre when v(out)=0.9 fall=1 td=$&tinf_pre
let delay_rise_pre = tout_pre - tin_pre
let delay_fall_pre = toutf_pre - tinf_pre

* STANDBY
* the last 100 cycles of standby, after 10 ns for the supply current to settle
let tquiet = tentry + 8 * period
meas tran istandby avg i(Vdd) from=$&tquiet to=$&texit
meas tran out_max max v(out) from=$&tquiet to=$&texit
meas tran out_min min v(out) from=$&tquiet to=$&texit
meas tran out_mean avg v(out) from=$&tquiet to=$&texit
foreach name tail_margin m1_margin m2_margin xp_max footer_max irun tin_pre tout_pre tinf_pre toutf_pre istandby out_max out_min out_mean
  let value = $name
  if value = missing
    echo measure $name failed
    quit 1
  end
end
let standby_ua = -1e6 * istandby
let standby_eight_ua = 8 * standby_ua
let running_ua = -1e6 * irun
let out_swing_mv = 1000 * (out_max - out_min)
print running_ua standby_ua standby_eight_ua out_mean out_max out_swing_mv
print tail_margin m1_margin m2_margin xp_max footer_max

* EXIT
* width of a high output pulse that starts within 1 ns of ring_en rising, before the converter has recentred
foreach name tup tdown
  let $name = missing
end
meas tran tup when v(out)=0.9 rise=1 td=$&texit
meas tran tdown when v(out)=0.9 fall=1 td=$&tup
if tup = missing or tdown = missing
  echo no output edge after ring_en
  quit 1
end
let exit_pulse_ns = 0
if tup < texit + 1e-9
  let exit_pulse_ns = 1e9 * (tdown - tup)
end

* rising and falling delay of each cycle after ring_en rises, against the last cycle of the run
let cycles = 140
let rise_delay = vector(cycles) * 0
let fall_delay = vector(cycles) * 0
let rise_time = vector(cycles) * 0
let k = 0
while k < cycles
  foreach name tin tout tinf toutf
    let $name = missing
  end
  let tstart = texit + (k + 0.25) * period
  meas tran tin when vd=0 rise=1 td=$&tstart
  meas tran tout when v(out)=0.9 rise=1 td=$&tin
  meas tran tinf when vd=0 fall=1 td=$&tstart
  meas tran toutf when v(out)=0.9 fall=1 td=$&tinf
  if tin = missing or tinf = missing
    echo input crossing $&k missing
    quit 1
  end
  * an edge missing while the converter recovers counts as off by a whole period
  if tout = missing or tout > tin + period
    let rise_delay[k] = 1
  else
    let rise_delay[k] = tout - tin
  end
  if toutf = missing or toutf > tinf + period
    let fall_delay[k] = 1
  else
    let fall_delay[k] = toutf - tinf
  end
  let rise_time[k] = tin
  let k = k + 1
end
let delay_rise = rise_delay[cycles - 1]
let delay_fall = fall_delay[cycles - 1]

* recovery, from ring_en rising to the first cycle from which every later edge lies within 1 ps of the settled delay
let bound = 1e-12
let last_off = -1
let k = 0
while k < cycles
  if abs(rise_delay[k] - delay_rise) > bound or abs(fall_delay[k] - delay_fall) > bound
    let last_off = k
  end
  let k = k + 1
end
if last_off > cycles - 20
  echo no recovery within the run, last cycle off by more than 1 ps is $&last_off
  quit 1
end
let first_edge = -1
let k = 0
while k < cycles
  if first_edge < 0 and rise_delay[k] < period
    let first_edge = k
  end
  let k = k + 1
end
let first_edge_ns = 1e9 * (rise_time[first_edge] - texit)
let recovery_ns = 1e9 * (rise_time[last_off + 1] - texit)
let rise_shift_ps = 1e12 * (delay_rise - delay_rise_pre)
let fall_shift_ps = 1e12 * (delay_fall - delay_fall_pre)
print delay_rise_pre delay_fall_pre delay_rise delay_fall rise_shift_ps fall_shift_ps
print exit_pulse_ns first_edge_ns recovery_ns

* the parked output must be low and still, to within 0.1 V and 1 mV
if out_max > 0.1 or out_swing_mv > 1
  echo standby output not parked low
  quit 1
end
.endc
.end
