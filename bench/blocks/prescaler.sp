Ankiro prescaler bench, modulus control, fix4 override and clock input load
.include build/models/tt.spice
.include build/netlist/prescaler.spice

.param tclk=0.909n
.option method=trap

* SUPPLIES
Vpre vpre 0 {vdd}
Vdrv vdrv 0 {vdd}
Vload vload 0 {vdd}
Vss vss 0 0

* PHASE 0 CLOCK
Vpulse src 0 pulse(0 {vdd} 0 60p 60p {tclk/2-60p} {tclk})
Rsrc src drive 50
Xdrive drive vss vss vdrv vdrv phase sky130_fd_sc_hd__inv_1
Cw_phase phase vss 4f
Vclk phase clk 0

* PRESCALER AND SWALLOW CLOCK PINS
Xpre vpre vss clk mc fix4 out vss rstn prescaler
Xff0 out vss vss vss vload vload q0 sky130_fd_sc_hd__dfxtp_1
Xff1 out vss vss vss vload vload q1 sky130_fd_sc_hd__dfxtp_1

* CONTROLS
* Four 30 ns windows: mc low, mc high, fix4 with mc high, fix4 with mc low
Vmc mc vss pwl(0 0 30n 0 30.1n {vdd} 90n {vdd} 90.1n 0)
Vfix fix4 vss pwl(0 0 60n 0 60.1n {vdd})

.control
set num_threads=1
let missing = -1e30
let failures = 0
let tstep = 0.909e-9 / 50
tran $&tstep 120n 0 $&tstep

foreach name pdiv4 pdiv5 pfixmc pfix charge vsupply tspan ipre rstnlow
  let $name = missing
end
meas tran pdiv4 trig v(out) val=0.9 rise=2 td=10n targ v(out) val=0.9 rise=3 td=10n
meas tran pdiv5 trig v(out) val=0.9 rise=2 td=40n targ v(out) val=0.9 rise=3 td=40n
meas tran pfixmc trig v(out) val=0.9 rise=2 td=70n targ v(out) val=0.9 rise=3 td=70n
meas tran pfix trig v(out) val=0.9 rise=2 td=100n targ v(out) val=0.9 rise=3 td=100n

* clock input load from the charge of ten rising edges
let icharge = (i(vclk) + abs(i(vclk))) / 2
meas tran charge integ icharge from=20n to=29.09n
meas tran vsupply avg v(vpre) from=20n to=29.09n

* clock to output delay
* Both edges are taken after 20 ns, so the span may hold whole clk periods besides the delay.
meas tran tspan trig v(clk) val=0.9 rise=1 td=20n targ v(out) val=0.9 rise=1 td=20n
meas tran ipre avg i(vpre) from=20n to=29.09n

* rst is tied low, so the synchronizer must hold rstn high
meas tran rstnlow min v(rstn) from=10n to=120n

foreach name pdiv4 pdiv5 pfixmc pfix charge vsupply tspan ipre rstnlow
  let value = missing
  let value = $name
  if value = missing
    echo "FAIL: measure $name failed"
    let failures = failures + 1
  end
end

let div4 = pdiv4 / 0.909e-9
let div5 = pdiv5 / 0.909e-9
let fixmc = pfixmc / 0.909e-9
let fix = pfix / 0.909e-9
print div4 div5 fixmc fix
if abs(div4 - 4) > 0.02 | abs(div5 - 5) > 0.02 | abs(fixmc - 4) > 0.02 | abs(fix - 4) > 0.02
  echo "FAIL: moduli $&div4 $&div5 $&fixmc $&fix, not 4 5 4 4"
  let failures = failures + 1
end

let cin = charge / 10 / vsupply
let tclkout = tspan - 0.909e-9 * floor(tspan / 0.909e-9)
let power = -ipre * vsupply
print cin tclkout power rstnlow
* sanity bounds only: a load of a few femtofarads, a delay inside the period, power drawn from the supply
if cin < 1e-15 | cin > 10e-15 | tclkout < 50e-12 | tclkout > 0.8e-9 | power < 10e-6 | power > 1e-3
  echo "FAIL: clock load, delay or power outside its sanity bounds"
  let failures = failures + 1
end
if rstnlow < 0.9 * vsupply
  echo "FAIL: rstn fell with rst tied low"
  let failures = failures + 1
end

if failures > 0
  echo "FAIL: $&failures failed checks"
  quit 1
end
echo "PASS: moduli, load, delay and reset idle as expected"
.endc
.end
