Ankiro bias: output currents into consumer diodes, disable, power

* CORNER
.include build/models/tt.spice
.include build/netlist/bias.spice
.option method=trap

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 en i_cp i_amp i_atten i_ring i_buf i_cal bias

* CONSUMER DIODES
* The sizes spread the diode voltages over the 0.45 to 0.9 V range the consumers present.
Vm_cp i_cp d_cp 0
Xd_cp d_cp d_cp 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
Vm_amp i_amp d_amp 0
Xd_amp d_amp d_amp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
Vm_atten i_atten d_atten 0
Xd_atten d_atten d_atten 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1
Vm_ring i_ring d_ring 0
Xd_ring d_ring d_ring 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
Vm_buf i_buf d_buf 0
Xd_buf d_buf d_buf 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8
Vm_cal i_cal d_cal 0
Xd_cal d_cal d_cal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1

.control
op
echo "RUNNING"
print i(Vm_cp) i(Vm_amp) i(Vm_atten) i(Vm_ring) i(Vm_buf) i(Vm_cal)
print v(d_cp) v(d_amp) v(d_atten) v(d_ring) v(d_buf) v(d_cal)
print v(xdut.pb) v(xdut.nb) v(xdut.rs) v(xdut.st)
let isupply = -i(Vdd)
let power = isupply*v(vdd)
print isupply power

* disabled
alter Ven dc=0
op
echo "DISABLED"
print i(Vm_cp) i(Vm_amp) i(Vm_atten) i(Vm_ring) i(Vm_buf) i(Vm_cal)
let isupply_off = -i(Vdd)
print isupply_off
.endc
.end
