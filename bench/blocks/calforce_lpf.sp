calforce forcing into the lpf cell
.include build/models/tt.spice
.include build/netlist/calforce.spice
.include build/netlist/lpf.spice

* SUPPLY AND BIAS
.param vinit=1.0
vdd vdd 0 dc {vdd}
ical vdd i_cal dc 10u
vdum vdum 0 dc {vinit}

* SELECT, 00 then 01 then 10 through 50 Ohm with 80 ps edges
vsel0 s0 0 dc 0 pulse(0 {vdd} 50n 80p 80p 1.45u 20u)
vsel1 s1 0 dc 0 pulse(0 {vdd} 1.5u 80p 80p 1u 20u)
rsel0 s0 sel0 50
rsel1 s1 sel1 50

* FILTER CELL, both capacitors precharged through its resistor
xfilter vf 0 lpf
.ic v(vf)={vinit} v(xfilter.mid)={vinit} v(xfilter.r1)={vinit} v(xfilter.r2)={vinit} v(xfilter.r3)={vinit}
x1 vdd 0 vf vdum sel0 sel1 i_cal calforce

.option method=trap
.control
set wr_singlescale
foreach start 1.0 1.55
  alterparam vinit=$start
  reset
  tran 1n 2.5u uic
  let elo = v(vf)-v(x1.vlo)
  let ehi = v(vf)-v(x1.vhi)
  let alo = abs(elo)
  let ahi = abs(ehi)
  meas tran vlo find v(x1.vlo) at=1.45u
  meas tran vhi find v(x1.vhi) at=2.45u
  meas tran err_lo find elo at=0.55u
  meas tran err_hi find ehi at=2.0u
  meas tran settle_lo when alo=2m cross=LAST from=50n to=1.5u
  meas tran settle_hi when ahi=2m cross=LAST from=1.5u to=2.5u
  let tlo = settle_lo-50n
  let thi = settle_hi-1.5u
  let slew = deriv(v(vf))
  meas tran slew_max max slew from=50n to=1.5u
  meas tran slew_min min slew from=50n to=1.5u
  meas tran iforce avg i(vdd) from=1.2u to=1.45u
  let step = vhi-vlo
  echo "start=$start vlo=$&vlo vhi=$&vhi step=$&step"
  echo "start=$start err_lo@0.5us=$&err_lo err_hi@0.5us=$&err_hi settle2mV_lo=$&tlo settle2mV_hi=$&thi"
  echo "start=$start slew V/us max=$&slew_max min=$&slew_min supply current forcing=$&iforce"
  wrdata /tmp/ankiro-filter/calforce_lpf_tran_{$start}.txt v(vf) v(x1.vlo) v(x1.vhi) v(x1.out)
end

* released: static current
alter vsel0 dc = 0
alter vsel1 dc = 0
alter @vsel0[pulse] = [ 0 0 1 1p 1p 1 2 ]
alter @vsel1[pulse] = [ 0 0 1 1p 1p 1 2 ]
op
echo "released supply current=$&@vdd[i]"
echo "released vlo=$&v(x1.vlo) vhi=$&v(x1.vhi) floor replica=$&v(x1.nfl)"
.endc
.end
