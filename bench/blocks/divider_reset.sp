Ankiro divider bench, reset pulse in the middle of a count
.include build/models/tt.spice
.include build/netlist/prescaler.spice
.include build/netlist/swallow.spice

.param tclk=1.25n
.option method=trap

* SUPPLIES
Vpre vpre 0 {vdd}
Vswl vswl 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* PHASE 0 CLOCK
Vpulse src 0 pulse(0 {vdd} 0 60p 60p {tclk/2-60p} {tclk})
Rsrc src drive 50
Xdrive drive vss vss vdrv vdrv phase sky130_fd_sc_hd__inv_1
Cw_phase phase vss 4f
Vclk phase clk 0

* DIVIDER AT N = 15
Xpre vpre vss clk mc fix4 pout rst rstn prescaler
Xswl vswl vss pout nsel0 nsel1 nsel2 rstn mc out swallow
Cpfd out vss 10f
Vfix fix4 vss 0
Vn0 nsel0 vss {vdd}
Vn1 nsel1 vss {vdd}
Vn2 nsel2 vss 0

* RESET
* The second pulse lands 8 ns after an out edge, inside a count, and lasts several clk cycles. Both releases fall
* about half a clk period after a rising clk edge, clear of the synchronizer's setup window.
Vrst rst vss pwl(0 {vdd} 10.08n {vdd} 10.18n 0 60.3n 0 60.4n {vdd} 70.08n {vdd} 70.18n 0)

.control
set num_threads=1
let missing = -1e30
let failures = 0
let tclk = 1.25e-9
let tstep = tclk / 50
tran $&tstep 150n 0 $&tstep

foreach name outheld prescalerheld tedge tout p1 p2 tlock
  let $name = missing
end

* out high and the prescaler output low from the second clk edge after rst rises
meas tran outheld min v(out) from=64n to=70.1n
meas tran prescalerheld max v(pout) from=64n to=70.1n

* first out edge after the second release and the periods after it
meas tran tedge when v(clk)=0.9 rise=1
meas tran tout when v(out)=0.9 rise=1 td=70.2n
meas tran p1 trig v(out) val=0.9 rise=1 td=70.2n targ v(out) val=0.9 rise=2 td=70.2n
meas tran p2 trig v(out) val=0.9 rise=2 td=70.2n targ v(out) val=0.9 rise=3 td=70.2n
meas tran tlock when v(out)=0.9 rise=3 td=70.2n

foreach name outheld prescalerheld tedge tout p1 p2 tlock
  let value = missing
  let value = $name
  if value = missing
    echo "FAIL: measure $name failed"
    let failures = failures + 1
  end
end

let supply = v(vpre)[0]
print outheld prescalerheld
if outheld < 0.9 * supply | prescalerheld > 0.1 * supply
  echo "FAIL: the divider left its held state during the reset pulse"
  let failures = failures + 1
end

* whole clk cycles from the last clk edge before the release to the first out edge, less the lock latency
let release = 70.13e-9
let delay = (tlock - tedge) - tclk * floor((tlock - tedge) / tclk)
let before = tedge + tclk * floor((release - tedge) / tclk)
let restart = (tout - delay - before) / tclk
let n1 = p1 / tclk
let n2 = p2 / tclk
print delay restart n1 n2
if abs(restart - 15) > 0.02 | abs(n1 - 15) > 0.02 | abs(n2 - 15) > 0.02
  echo "FAIL: restart $&restart and periods $&n1 $&n2 clk cycles, not 15"
  let failures = failures + 1
end

if failures > 0
  echo "FAIL: $&failures failed checks"
  quit 1
end
echo "PASS: held in reset and restarted after exactly N clk cycles"
.endc
.end
