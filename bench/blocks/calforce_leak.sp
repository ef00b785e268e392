calforce leakage onto vf when released
.include build/models/ff.spice
.include build/netlist/calforce.spice

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
ical vdd i_cal dc 10u

* RELEASED, vf held and vdum off by the cpamp offset
vsel0 sel0 0 dc 0
vsel1 sel1 0 dc 0
vhold vf 0 dc 1.2
vdum vdum 0 dc 1.2
x1 vdd 0 vf vdum sel0 sel1 i_cal calforce

.option method=trap
.control
* positive current flows out of the filter into calforce
op
echo "corner temperature, supply $&@vdd[dc] V: released supply current=$&@vdd[i]"
foreach vin 1.0 1.2 1.4 1.55
  foreach shift -5m 0 5m
    alter vhold dc = $vin
    let vd = $vin + $shift
    alter vdum dc = $&vd
    op
    let ileak = -i(vhold)
    echo "leak corner vf=$vin vdum-vf=$shift ileak=$&ileak"
  end
end

* crossing at 125 C and 1.71 V
option temp=125
alter vdd dc = 1.71
foreach vin 1.0 1.2 1.4 1.46
  foreach shift -5m 0 5m
    alter vhold dc = $vin
    let vd = $vin + $shift
    alter vdum dc = $&vd
    op
    let ileak = -i(vhold)
    echo "leak 125C 1.71V vf=$vin vdum-vf=$shift ileak=$&ileak"
  end
end
.endc
.end
