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
Xpre vpre vss clk mc fix4 out prescaler
Xff0 out vss vss vss vload vload q0 sky130_fd_sc_hd__dfxtp_1
Xff1 out vss vss vss vload vload q1 sky130_fd_sc_hd__dfxtp_1

* CONTROLS
* Four 30 ns windows: mc low, mc high, fix4 with mc high, fix4 with mc low
Vmc mc vss pwl(0 0 30n 0 30.1n {vdd} 90n {vdd} 90.1n 0)
Vfix fix4 vss pwl(0 0 60n 0 60.1n {vdd})

.control
let tstep = 0.909e-9 / 50
tran $&tstep 120n 0 $&tstep

meas tran pdiv4 trig v(out) val=0.9 rise=2 td=10n targ v(out) val=0.9 rise=3 td=10n
meas tran pdiv5 trig v(out) val=0.9 rise=2 td=40n targ v(out) val=0.9 rise=3 td=40n
meas tran pfixmc trig v(out) val=0.9 rise=2 td=70n targ v(out) val=0.9 rise=3 td=70n
meas tran pfix trig v(out) val=0.9 rise=2 td=100n targ v(out) val=0.9 rise=3 td=100n
let div4 = pdiv4 / 0.909e-9
let div5 = pdiv5 / 0.909e-9
let fixmc = pfixmc / 0.909e-9
let fix = pfix / 0.909e-9
print div4 div5 fixmc fix

* clock input load from the charge of ten rising edges
let icharge = (i(vclk) + abs(i(vclk))) / 2
meas tran charge integ icharge from=20n to=29.09n
meas tran vsupply avg v(vpre) from=20n to=29.09n
let cin = charge / 10 / vsupply
print cin

* clock to output delay
* Both edges are taken after 20 ns, so the span may hold whole clk periods besides the delay.
meas tran tspan trig v(clk) val=0.9 rise=1 td=20n targ v(out) val=0.9 rise=1 td=20n
let tclkout = tspan - 0.909e-9 * floor(tspan / 0.909e-9)
meas tran ipre avg i(vpre) from=20n to=29.09n
let power = -ipre * vsupply
print tclkout power
.endc
.end
