Ankiro divider bench, synchronous reset in the middle of a count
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
Xpre vpre vss clk mc fix4 pout prescaler
Xswl vswl vss pout nsel0 nsel1 nsel2 rst mc out swallow
Cpfd out vss 10f
Vfix fix4 vss 0
Vn0 nsel0 vss {vdd}
Vn1 nsel1 vss {vdd}
Vn2 nsel2 vss 0

* RESET
* The second pulse lands 8 ns after an out edge, inside a count, and lasts several swallow clock cycles.
Vrst rst vss pwl(0 {vdd} 10.3n {vdd} 10.4n 0 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0)

.control
let tstep = 1.25e-9 / 50
tran $&tstep 150n 0 $&tstep

* no out edge while rst is high
meas tran outhigh max v(out) from=62n to=70.4n

* latency after the second release
meas tran tfirst when v(pout)=0.9 rise=1 td=70.5n
meas tran tsecond when v(pout)=0.9 rise=2 td=70.5n
meas tran tout when v(out)=0.9 rise=1 td=70.5n
let latency = (tsecond - tfirst) / 1.25e-9
let delay = tout - tsecond
print outhigh latency delay

* periods after the restart
meas tran p1 trig v(out) val=0.9 rise=1 td=70.5n targ v(out) val=0.9 rise=2 td=70.5n
meas tran p2 trig v(out) val=0.9 rise=2 td=70.5n targ v(out) val=0.9 rise=3 td=70.5n
let n1 = p1 / 1.25e-9
let n2 = p2 / 1.25e-9
print n1 n2
.endc
.end
