Ankiro bias: output current against temperature

* CORNER
.include build/models/tt.spice
.include build/netlist/bias.spice
.option method=trap

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 en i_cp i_amp i_atten i_ring i_buf i_cal bias

* CONSUMER DIODE ON I_RING, THE OTHERS AT 0.65 V
Vm_ring i_ring d_ring 0
Xd_ring d_ring d_ring 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
Vrest rest 0 0.65
Rcp i_cp rest 1
Ramp i_amp rest 1
Ratten i_atten rest 1
Rbuf i_buf rest 1
Rcal i_cal rest 1

.control
dc temp -40 125 5
let iout = i(Vm_ring)
meas dc i_cold find iout at=-40
meas dc i_room find iout at=25
meas dc i_hot find iout at=125
let ratio = i_hot/i_cold
let tc_ppm = 1e6*(i_hot - i_cold)/(165*i_room)
echo "TEMPERATURE"
print i_cold i_room i_hot ratio tc_ppm
.endc
.end
