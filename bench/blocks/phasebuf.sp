phasebuf development bench, 800 MHz ring pair into 50 fF
.include build/models/tt.spice
.include build/netlist/phasebuf.spice
.param f=800e6 cload=50f offset=0
.option method=trap num_threads=1

* SUPPLIES
* The shared bias line has its own supply, so vdd carries the buffer's current alone.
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
* 0.055 to 0.235 V on each node, the ring's swing at 800 MHz at tt; 1 kOhm so the input capacitance shows as delay
Vp sp 0 sin(0.145 0.09 {f} 0 0 0)
Vn sn 0 sin(0.145 0.09 {f} 0 0 180)
Voffset sp_offset sp dc 0
Rp sp_offset inp 1k
Rn sn inn 1k

* DEVICE AND LOAD
X1 vdd 0 inp inn ibias vdd out phasebuf
Cload out 0 {cload}

.tran {1/f/200} {26/f} 0 {1/f/200}

.control
let missing = -1e30

* cycle 20 is measured, after the gate bias of the coupled inverters has settled
foreach pass 1 2
  if $pass = 2
    * a 5 mV offset between the ring nodes must not move the output edge
    alter Voffset dc=5m
  end
  run
  foreach name tin_rise tin_fall tout_rise tout_fall tout_next tfall_out t10r t90r t90f t10f ivdd
    let $name = missing
  end
  let vd = v(inp) - v(inn)
  meas tran tin_rise when vd=0 rise=20
  meas tran tin_fall when vd=0 fall=20
  meas tran tout_rise when v(out)=0.9 rise=1 td=$&tin_rise
  meas tran tout_fall when v(out)=0.9 fall=1 td=$&tin_fall
  meas tran tout_next when v(out)=0.9 rise=2 td=$&tin_rise
  meas tran tfall_out when v(out)=0.9 fall=1 td=$&tout_rise
  * output edges, 10 to 90 percent of the supply
  let v10 = 0.1 * v(vdd)[0]
  let v90 = 0.9 * v(vdd)[0]
  meas tran t10r when v(out)=$&v10 rise=1 td=$&tin_rise
  meas tran t90r when v(out)=$&v90 rise=1 td=$&tin_rise
  meas tran t90f when v(out)=$&v90 fall=1 td=$&tin_fall
  meas tran t10f when v(out)=$&v10 fall=1 td=$&tin_fall
  * supply power over four whole cycles
  let tstop = tin_rise + 4 / 800e6
  meas tran ivdd avg i(Vdd) from=$&tin_rise to=$&tstop
  foreach name tin_rise tin_fall tout_rise tout_fall tout_next tfall_out t10r t90r t90f t10f ivdd
    let value = $name
    if value = missing
      echo measure $name failed in pass $pass
      quit 1
    end
  end
  if $pass = 1
    let delay_rise = tout_rise - tin_rise
    let delay_fall = tout_fall - tin_fall
    let period = tout_next - tout_rise
    let duty = 100 * (tfall_out - tout_rise) / period
    let trise = t90r - t10r
    let tfall = t10f - t90f
    let power = -ivdd * v(vdd)[0]
    print delay_rise delay_fall period duty trise tfall power
    set edge_nominal = $&tout_rise
  else
    let edge_shift = tout_rise - $edge_nominal
    print edge_shift
  end
end
.endc
.end
