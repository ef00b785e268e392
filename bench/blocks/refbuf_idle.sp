Ankiro refbuf: idle current and input capacitance without a reference

* CORNER
.include build/models/tt.spice
.include build/netlist/refbuf.spice
.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* QUIET REFERENCE, 50 OHM TO MID-SUPPLY
Vsrc src 0 dc 0.9 ac 1
Rsrc src in 50
Xdut vdd 0 in out refbuf
Xff out 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
Cw out 0 18f

.control
op
let idle_current = -i(Vdd)
let idle_power = idle_current*v(vdd)
echo "IDLE"
print idle_current idle_power v(xdut.x) v(out)
ac lin 1 50meg 50meg
let input_capacitance = imag(-i(Vsrc)/v(in))/(2*pi*50e6)
echo "INPUT"
print input_capacitance
.endc
.end
