cpamp follower, load regulation, pump dump and loop gain
.include build/models/tt.spice
.include build/netlist/cpamp.spice

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
ibias vdd ibias dc 10u

* INPUT AND LOAD
vf vf 0 dc 1.2 ac 1
idump vdum 0 dc 0 pulse(0 71u 100n 100p 100p 1n 1)
x1 vdd 0 vf vdum ibias cpamp

.option method=trap
.control
set wr_singlescale
op
let supply = v(vdd)
let top = 1.6
if supply < 1.75
  let top = 1.5
end
set top = "$&top"
echo "supply=$&supply range 0.95 to $top"
echo "static current (uA), ibias excluded: $&@vdd[i]" 

* transfer and offset over the window
dc vf 0.9 1.65 0.005
let offset = v(vdum)-v(vf)
wrdata /tmp/ankiro-filter/cpamp_dc.txt offset
meas dc offmax max offset from=0.95 to=$top
meas dc offmin min offset from=0.95 to=$top
meas dc off095 find offset at=0.95
meas dc offtop find offset at=$top

* load regulation at the window ends, positive idump sinks current out of vdum
foreach vin 0.95 1.2 $top
  alter vf dc = $vin
  alter idump dc = 0
  op
  let e0 = v(vdum)-v(vf)
  set e0 = "$&e0"
  alter idump dc = 10u
  op
  let es = v(vdum)-v(vf)
  set es = "$&es"
  alter idump dc = -10u
  op
  let ek = v(vdum)-v(vf)
  echo "load vf=$vin offset=$e0 source10u=$es sink10u=$&ek"
end
alter vf dc = 1.2
alter idump dc = 0

* loop gain from the closed-loop response, T = H/(1-H) for a unity follower
ac dec 40 1k 1g
let t = v(vdum)/(1-v(vdum))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a1k find tdb at=1k
meas ac fcross when tdb=0
meas ac phcross find tph at=fcross
let pm = 180+phcross
echo "phase margin deg=$&pm"

* 71 uA, 1 ns dump out of vdum and into it
tran 5p 200n
meas tran vbase find v(vdum) at=99n
meas tran vdip min v(vdum) from=100n to=200n
let dip = vbase-vdip
meas tran tback when v(vdum)=vbase-0.001 rise=1 from=101.1n
let trec = tback-100n
echo "dump out: dip=$&dip recovery to 1 mV=$&trec"
wrdata /tmp/ankiro-filter/cpamp_dump.txt v(vdum)
alter @idump[pulse] = [ 0 -71u 100n 100p 100p 1n 1 ]
tran 5p 200n
meas tran vbase2 find v(vdum) at=99n
meas tran vpeak max v(vdum) from=100n to=200n
let bump = vpeak-vbase2
meas tran tback2 when v(vdum)=vbase2+0.001 fall=1 from=101.1n
let trec2 = tback2-100n
echo "dump in: bump=$&bump recovery to 1 mV=$&trec2"
.endc
.end
