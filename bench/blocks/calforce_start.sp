calforce forcing the lpf cell from power-up, bias and V_mid enabled on one edge
.include build/models/tt.spice
.include build/netlist/bias.spice
.include build/netlist/calforce.spice
.include build/netlist/lpf.spice

* SUPPLY AND BIAS
* ten is the bias enable edge, tstart the sel = 11 edge, vinit the filter's start voltage
.param vinit=0 ten=50n tstart=50n
vdd vdd 0 dc {vdd}
vcell vcell 0 dc {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten + 80p} {vdd})
xbias vdd 0 en i_cp i_amp i_atten i_ring i_buf i_cal bias
xsink_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xsink_amp i_amp i_amp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xsink_atten i_atten i_atten 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xsink_ring i_ring i_ring 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xsink_buf i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* SELECT, 11 at tstart, then 01, 10 and 11 again 4 us apart, 00 after 16 us
vsel0 s0 0 pwl(0 0 {tstart} 0 {tstart + 80p} {vdd} {tstart + 8u} {vdd} {tstart + 8u + 80p} 0
+ {tstart + 12u} 0 {tstart + 12u + 80p} {vdd} {tstart + 16u} {vdd} {tstart + 16u + 80p} 0)
vsel1 s1 0 pwl(0 0 {tstart} 0 {tstart + 80p} {vdd} {tstart + 4u} {vdd} {tstart + 4u + 80p} 0
+ {tstart + 8u} 0 {tstart + 8u + 80p} {vdd} {tstart + 16u} {vdd} {tstart + 16u + 80p} 0)
rsel0 s0 sel0 50
rsel1 s1 sel1 50

* FILTER CELL, precharged through vf until 40 ns, its current metered
xfilter vfilter 0 lpf
vmeter vf vfilter dc 0
vprecharge pre 0 dc {vinit}
vopen open 0 pwl(0 1 40n 1 41n 0)
sprecharge vf pre open 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=1 roff=1e13

* cpamp taken as ideal
evdum vdum 0 vf 0 1
x1 vcell 0 vf vdum sel0 sel1 i_cal calforce

.option method=trap
.control
set num_threads=1
let missing = -1e30
set wr_singlescale
set wr_vecnames
option numdgt=7

* from 0 V with the bias enabled on the sel edge, then from the window top with the bias already running
let top = @vdd[dc] - 0.25
foreach run 1 2
  if $run = 1
    set start = cold
    alterparam vinit=0
    alterparam ten=50n
    alterparam tstart=50n
    set stop = 16.3u
  else
    set start = top
    alterparam vinit=$&top
    alterparam ten=10n
    alterparam tstart=1.05u
    set stop = 5.05u
  end
  reset
  tran 1n $stop 0 2n

  * C1 sits at xfilter.mid, behind the filter resistor
  let v1 = v(xfilter.mid)
  let ifilter = i(vmeter)
  foreach name tap_lo tap_mid tap_hi
    let $name = missing
  end
  meas tran tap_mid find v(x1.vmid) at=3.9u
  meas tran tap_lo find v(x1.vlo) at=3.9u
  meas tran tap_hi find v(x1.vhi) at=3.9u
  foreach name tap_lo tap_mid tap_hi
    let value = missing
    let value = $name
    if value = missing
      echo measure $name failed from $start
      quit 1
    end
  end
  echo "$start: tap_lo = $&tap_lo, tap_mid = $&tap_mid, tap_hi = $&tap_hi"
  linearize vf v1 ifilter v(x1.vmid) v(x1.vlo) v(x1.vhi)
  set out = build/calforce_start_{$start}.txt
  wrdata $out vf v1 ifilter v(x1.vmid) v(x1.vlo) v(x1.vhi)
end
echo ngspice_finished = 1
.endc
.end
