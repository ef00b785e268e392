Ankiro divider bench, highest clock that divides correctly
.include build/models/tt.spice
.include build/netlist/prescaler.spice
.include build/netlist/swallow.spice

.param tclk=1.25n nsel=4 trelease=10.3n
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
Xpre vpre vss clk mc fix4 pout prescaler
Xswl vswl vss pout nsel0 nsel1 nsel2 rst mc out swallow
Cpfd out vss 10f

* CONTROLS
Vfix fix4 vss 0
Vn0 nsel0 vss {bit0*vdd}
Vn1 nsel1 vss {bit1*vdd}
Vn2 nsel2 vss {bit2*vdd}
Vrst rst vss pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)

.control
let ratios = vector(5)
foreach period 0.8e-9 0.667e-9 0.571e-9 0.5e-9 0.4e-9
  foreach code 1 3 4
    alterparam tclk = $period
    alterparam nsel = $code
    reset
    let tstep = $period / 50
    let tstop = 12e-9 + 90 * $period
    tran $&tstep $&tstop 0 $&tstep
    echo "RUN tclk $period nsel $code"

    * periods of out in clk cycles
    meas tran p1 trig v(out) val=0.9 rise=1 targ v(out) val=0.9 rise=2
    meas tran p2 trig v(out) val=0.9 rise=2 targ v(out) val=0.9 rise=3
    meas tran p3 trig v(out) val=0.9 rise=3 targ v(out) val=0.9 rise=4
    meas tran p4 trig v(out) val=0.9 rise=4 targ v(out) val=0.9 rise=5
    let n1 = p1 / $period
    let n2 = p2 / $period
    let n3 = p3 / $period
    let n4 = p4 / $period
    print n1 n2 n3 n4

    * latency from the first swallow clock edge after release
    meas tran tfirst when v(pout)=0.9 rise=1 td=10.4n
    meas tran tsecond when v(pout)=0.9 rise=2 td=10.4n
    meas tran tout when v(out)=0.9 rise=1
    let latency = (tsecond - tfirst) / $period
    let delay = tout - tsecond
    print latency delay

    * power over two whole output periods
    meas tran t2 when v(out)=0.9 rise=2
    meas tran t4 when v(out)=0.9 rise=4
    meas tran ipre avg i(vpre) from=t2 to=t4
    meas tran iswl avg i(vswl) from=t2 to=t4
    meas tran vsupply avg v(vpre) from=t2 to=t4
    let ppre = -ipre * vsupply
    let pswl = -iswl * vsupply
    print ppre pswl
  end
end
.endc
.end
