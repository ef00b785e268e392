phasebuf input capacitance at the crossing point
.include build/models/tt.spice
.include build/netlist/phasebuf.spice
.option num_threads=1

* SUPPLIES AND SHARED BIAS LINE
Vdd vdd 0 {vdd}
Vline line 0 {vdd}
Ibias line ibias 10u
XMd1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd5 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd6 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1
XMd7 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1

* ANTIPHASE DRIVE AT THE RING'S 0.145 V COMMON MODE
* both inputs equal, which is where the crossing sets the delay
Vp inp 0 dc 0.145 ac 0.5
Vn inn 0 dc 0.145 ac 0.5 180

X1 vdd 0 inp inn ibias vdd out phasebuf
Cload out 0 50f

.control
let missing = -1e30
ac dec 10 1e8 2e9
let cin_p = -imag(i(Vp) / v(inp)) / (2 * pi * frequency)
let cin_n = -imag(i(Vn) / v(inn)) / (2 * pi * frequency)
let cinp_800 = missing
let cinn_800 = missing
meas ac cinp_800 find cin_p at=800e6
meas ac cinn_800 find cin_n at=800e6
foreach name cinp_800 cinn_800
  let value = $name
  if value = missing
    echo measure $name failed
    quit 1
  end
end
print cinp_800 cinn_800
.endc
.end
