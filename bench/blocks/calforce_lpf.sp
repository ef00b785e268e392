calforce forcing the lpf cell, taps against the filter window
.include build/models/tt.spice
.include build/netlist/bias.spice
.include build/netlist/atten.spice
.include build/netlist/calforce.spice
.include build/netlist/lpf.spice

* SUPPLY AND BIAS
.param vinit=0
vdd vdd 0 dc {vdd}
vcell vcell 0 dc {vdd}
xbias vdd 0 vdd i_cp i_amp i_atten i_ring i_buf i_cal bias
xsink_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xsink_amp i_amp i_amp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xsink_ring i_ring i_ring 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xsink_buf i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* WINDOW FROM THE ATTENUATOR
vwindow win 0 dc 1.2
xatten vdd 0 win vc i_atten atten

* SELECT, 11 at 50 ns, 01 at 3 us, 10 at 5 us, 00 at 7 us
vsel0 s0 0 pwl(0 0 50n 0 50.08n {vdd} 5u {vdd} 5.00008u 0)
vsel1 s1 0 pwl(0 0 50n 0 50.08n {vdd} 3u {vdd} 3.00008u 0 5u 0 5.00008u {vdd} 7u {vdd} 7.00008u 0)
rsel0 s0 sel0 50
rsel1 s1 sel1 50

* FILTER CELL, precharged through vf until 40 ns
xfilter vf 0 lpf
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

* window floor as the tuning bench finds it, ceiling from the supply
let supply = @vdd[dc]
dc vwindow 0.6 $&supply 0.005
let floor = missing
meas dc floor find v(win) when v(xatten.vs)=v(xatten.voff)+0.05 rise=1
if floor = missing
  echo measure floor failed
  quit 1
end
let ceiling = supply - 0.25
let middle = (floor + ceiling) / 2
echo "floor = $&floor"
echo "middle = $&middle"
echo "ceiling = $&ceiling"
* kept as variables, since the vectors stay behind in the sweep's plot
set floor_volts = "$&floor"
set middle_volts = "$&middle"
set ceiling_volts = "$&ceiling"
set supply_volts = "$&supply"

* sel 11 from each start, then 01 and 10
set first = 1
foreach start 0 1.55
  alterparam vinit=$start
  reset
  tran 1n 7.3u

  * a measure that fails leaves its name at missing in this plot
  foreach name tap_lo tap_mid tap_hi vf_mid vf_lo vf_hi settle_mid settle10_mid settle_lo settle_hi iforce irelease
    let $name = missing
  end
  meas tran tap_lo find v(x1.vlo) at=4.95u
  meas tran tap_mid find v(x1.vmid) at=2.95u
  meas tran tap_hi find v(x1.vhi) at=6.95u
  meas tran vf_mid find v(vf) at=2.95u
  meas tran vf_lo find v(vf) at=4.95u
  meas tran vf_hi find v(vf) at=6.95u

  * settling to 10 mV of each tap, and to 2 mV of the level reached at the end of V_mid
  let emid = abs(v(vf) - vf_mid)
  let emid_tap = abs(v(vf) - tap_mid)
  let elo = abs(v(vf) - tap_lo)
  let ehi = abs(v(vf) - tap_hi)
  meas tran settle_mid when emid=2m cross=LAST from=50n to=3u
  meas tran settle10_mid when emid_tap=10m cross=LAST from=50n to=3u
  meas tran settle_lo when elo=10m cross=LAST from=3u to=5u
  meas tran settle_hi when ehi=10m cross=LAST from=5u to=7u
  meas tran iforce avg i(vcell) from=2.7u to=2.95u
  meas tran irelease avg i(vcell) from=7.2u to=7.3u
  foreach name tap_lo tap_mid tap_hi vf_mid vf_lo vf_hi settle_mid settle10_mid settle_lo settle_hi iforce irelease
    let value = missing
    let value = $name
    if value = missing
      echo measure $name failed from $start V
      quit 1
    end
  end

  * the 1.55 V start repeats the levels, so they are printed once
  if $first = 1
    let lo_above_floor = vf_lo - $floor_volts
    let mid_above_middle = vf_mid - $middle_volts
    let hi_below_ceiling = $ceiling_volts - vf_hi
    let step_lo_mid = vf_mid - vf_lo
    let step_mid_hi = vf_hi - vf_mid
    let error_lo = vf_lo - tap_lo
    let error_mid = vf_mid - tap_mid
    let error_hi = vf_hi - tap_hi
    let power_force = -iforce * $supply_volts
    let power_release = -irelease * $supply_volts
    print vf_lo vf_mid vf_hi lo_above_floor mid_above_middle hi_below_ceiling step_lo_mid step_mid_hi
    print error_lo error_mid error_hi power_force power_release
    let settle10_lo_us = (settle_lo - 3u) * 1e6
    let settle10_hi_us = (settle_hi - 5u) * 1e6
    print settle10_lo_us settle10_hi_us
  end
  let settle_mid_us = (settle_mid - 50n) * 1e6
  let settle10_mid_us = (settle10_mid - 50n) * 1e6
  echo "start $start V: settle_mid_us = $&settle_mid_us, settle10_mid_us = $&settle10_mid_us"
  set first = 0
end
echo ngspice_finished = 1
.endc
.end
