Ankiro bias: output compliance, 0.4 to 1.1 V swept on every output

* CORNER
.include build/models/tt.spice
.include build/netlist/bias.spice
.option method=trap

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 en i_cp i_amp i_atten i_ring i_buf i_cal bias

* SWEPT OUTPUT VOLTAGE
Vout vout 0 0.65
Vm_cp i_cp vout 0
Vm_amp i_amp vout 0
Vm_atten i_atten vout 0
Vm_ring i_ring vout 0
Vm_buf i_buf vout 0
Vm_cal i_cal vout 0

.control
dc Vout 0.4 1.1 0.01
echo "DEVIATION FROM THE 0.65 V VALUE, PERCENT"
foreach out cp amp atten ring buf cal
  let iout = i(Vm_$out)
  meas dc iref find iout at=0.65
  meas dc ihigh max iout
  meas dc ilow min iout
  let up = 100*(ihigh/iref - 1)
  let down = 100*(1 - ilow/iref)
  echo "$out" $&iref $&up $&down
end
.endc
.end
