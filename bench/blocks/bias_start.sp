Ankiro bias: start-up on enable and on supply ramps, shut-down

* CORNER
.include build/models/tt.spice
.include build/netlist/bias.spice
.option method=trap

* CONSUMER DIODES
.subckt loads cp amp atten ring buf cal
Xd_cp cp cp 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
Xd_amp amp amp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
Xd_atten atten atten 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1
Xd_ring ring ring 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
Xd_buf buf buf 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8
Xd_cal cal cal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
.ends

* ENABLE STEP ON A STEADY SUPPLY
* en rises at 1 us and falls at 20 us.
Vdd_a vdd_a 0 {vdd}
Ven_a en_a 0 pulse(0 {vdd} 1u 1n 1n 19u 100u)
Xa vdd_a 0 en_a a_cp a_amp a_atten a_ring a_buf a_cal bias
Vm_a_cp a_cp la_cp 0
Vm_a_buf a_buf la_buf 0
Xla la_cp a_amp a_atten a_ring la_buf a_cal loads

* SUPPLY RAMP IN 1 US WITH EN TIED HIGH
Vdd_b vdd_b 0 pwl(0 0 1u {vdd})
Xb vdd_b 0 vdd_b b_cp b_amp b_atten b_ring b_buf b_cal bias
Vm_b_cp b_cp lb_cp 0
Vm_b_buf b_buf lb_buf 0
Xlb lb_cp b_amp b_atten b_ring lb_buf b_cal loads

* SUPPLY RAMP IN 10 US WITH EN TIED HIGH
Vdd_c vdd_c 0 pwl(0 0 10u {vdd})
Xc vdd_c 0 vdd_c c_cp c_amp c_atten c_ring c_buf c_cal bias
Vm_c_cp c_cp lc_cp 0
Vm_c_buf c_buf lc_buf 0
Xlc lc_cp c_amp c_atten c_ring lc_buf c_cal loads

.control
tran 10n 30u 0 20n
let a_cp = i(Vm_a_cp)
let a_buf = i(Vm_a_buf)
let b_cp = i(Vm_b_cp)
let b_buf = i(Vm_b_buf)
let c_cp = i(Vm_c_cp)
let c_buf = i(Vm_c_buf)

* running values, then the time to 90 % counted from the enable edge or the end of the ramp
meas tran a_on find a_cp at=19u
meas tran b_on find b_cp at=29u
meas tran c_on find c_cp at=29u
meas tran a_buf_on find a_buf at=19u
meas tran b_buf_on find b_buf at=29u
meas tran c_buf_on find c_buf at=29u
let a_90 = 0.9*a_on
let b_90 = 0.9*b_on
let c_90 = 0.9*c_on
meas tran a_up when a_cp=a_90 rise=1
meas tran b_up when b_cp=b_90 rise=1
meas tran c_up when c_cp=c_90 rise=1
let a_start = a_up - 1u
let b_start = b_up - 1u
let c_start = c_up - 10u
* Averages: the 0 V meters show trapezoidal ringing on the shut-down edge.
meas tran a_off avg a_cp from=28u to=30u
meas tran a_buf_off avg a_buf from=28u to=30u
meas tran a_diode_off find v(la_cp) at=30u
echo "START-UP"
print a_on a_buf_on a_start b_on b_buf_on b_start c_on c_buf_on c_start
echo "SHUT-DOWN"
print a_off a_buf_off a_diode_off
.endc
.end
