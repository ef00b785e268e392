Ankiro divider bench, prescaler and swallow counter from phase 0 to the pfd clock pin
.include build/models/tt.spice
.include build/netlist/prescaler.spice
.include build/netlist/swallow.spice

.param tclk=1.25n nsel=4 trelease={8*tclk+80p}
.param bit0={nsel-2*floor(nsel/2)} bit1={floor(nsel/2)-2*floor(nsel/4)} bit2={floor(nsel/4)}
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

* DIVIDER
Xpre vpre vss clk mc fix4 pout rst rstn prescaler
Xswl vswl vss pout nsel0 nsel1 nsel2 rstn mc out swallow
Cpfd out vss 10f

* CONTROLS
* rst falls about half a clk period after a rising clk edge, clear of the synchronizer's setup window
Vfix fix4 vss 0
Vn0 nsel0 vss {bit0*vdd}
Vn1 nsel1 vss {bit1*vdd}
Vn2 nsel2 vss {bit2*vdd}
Vrst rst vss pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)

.control
set num_threads=1
let missing = -1e30
let failures = 0
foreach period 1.25e-9 0.909e-9
  foreach code 0 1 2 3 4
    alterparam tclk = $period
    alterparam nsel = $code
    reset
    let tstep = $period / 50
    let tstop = 12e-9 + 90 * $period
    let ratio = 12 + $code
    let release = 8 * $period + 130e-12
    tran $&tstep $&tstop 0 $&tstep
    echo "RUN tclk $period nsel $code"

    foreach name p1 p2 p3 p4 tedge tout tlock t2 t4 ipre iswl vsupply outheld
      let $name = missing
    end

    * periods of out in clk cycles
    meas tran p1 trig v(out) val=0.9 td=10.4n rise=1 targ v(out) val=0.9 td=10.4n rise=2
    meas tran p2 trig v(out) val=0.9 td=10.4n rise=2 targ v(out) val=0.9 td=10.4n rise=3
    meas tran p3 trig v(out) val=0.9 td=10.4n rise=3 targ v(out) val=0.9 td=10.4n rise=4
    meas tran p4 trig v(out) val=0.9 td=10.4n rise=4 targ v(out) val=0.9 td=10.4n rise=5

    * out held high in reset once the synchronizer has set rstn, first rising edge after the release
    let held = 4 * $period
    meas tran outheld min v(out) from=$&held to=$&release
    meas tran tedge when v(clk)=0.9 rise=1
    meas tran tout when v(out)=0.9 rise=1 td=10.4n
    meas tran tlock when v(out)=0.9 rise=3 td=10.4n

    * power over two whole output periods
    meas tran t2 when v(out)=0.9 rise=2 td=10.4n
    meas tran t4 when v(out)=0.9 rise=4 td=10.4n
    meas tran ipre avg i(vpre) from=t2 to=t4
    meas tran iswl avg i(vswl) from=t2 to=t4
    meas tran vsupply avg v(vpre) from=t2 to=t4

    foreach name p1 p2 p3 p4 tedge tout tlock t2 t4 ipre iswl vsupply outheld
      let value = missing
      let value = $name
      if value = missing
        echo "FAIL: measure $name failed at tclk $period nsel $code"
        let failures = failures + 1
      end
    end

    let n1 = p1 / $period
    let n2 = p2 / $period
    let n3 = p3 / $period
    let n4 = p4 / $period
    print n1 n2 n3 n4
    if abs(n1 - ratio) > 0.02 | abs(n2 - ratio) > 0.02 | abs(n3 - ratio) > 0.02 | abs(n4 - ratio) > 0.02
      echo "FAIL: out periods are not $&ratio clk cycles at tclk $period"
      let failures = failures + 1
    end
    if outheld < 0.9 * vsupply
      echo "FAIL: out fell while the divider was held in reset at tclk $period nsel $code"
      let failures = failures + 1
    end

    * delay is the lock latency from a clk edge to out, and restart the whole clk cycles from the last clk edge
    * before the release to the first out edge, less that latency; it must be exactly N
    let delay = (tlock - tedge) - $period * floor((tlock - tedge) / $period)
    let before = tedge + $period * floor((release - tedge) / $period)
    let restart = (tout - delay - before) / $period
    print delay restart
    if abs(restart - ratio) > 0.02
      echo "FAIL: first out edge $&restart clk cycles after the release, not $&ratio, at tclk $period"
      let failures = failures + 1
    end

    let ppre = -ipre * vsupply
    let pswl = -iswl * vsupply
    print ppre pswl
  end
end
if failures > 0
  echo "FAIL: $&failures failed checks"
  quit 1
end
echo "PASS: every N divides, holds and restarts as expected"
.endc
.end
