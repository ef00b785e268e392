Ankiro loop with behavioural stand-ins, development aid only

* LOOP PARAMETERS
.param f_reference=50e6 n=16 kvco=200e6 vf_lock=1.3 icp=38e-6
.param r=20e3 c1=32e-12 c2=0.9e-12 f_pole2=25e6
.param phase_error=1e-9

* REFERENCE, 200 ps edges through 50 Ohm
vref ref_source 0 pulse(0 1.8 -100p 200p 200p 9.8n 20n)
rref ref_source ref 50
cref ref 0 20f

* PHASE DETECTOR
aref [ref div] [ref_digital div_digital] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aup one ref_digital zero reset up_digital up_not flop
adn one div_digital zero reset dn_digital dn_not flop
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
aboth [up_digital dn_digital] reset both
.model both d_and(rise_delay=250e-12 fall_delay=20e-12)
aone one source_high
.model source_high d_pullup
azero zero source_low
.model source_low d_pulldown
aout [up_digital dn_digital] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)

* PUMP AND FILTER
gpump 0 vf cur='icp*(v(up)-v(dn))'
r1 vf zero_node {r}
cfilter1 zero_node 0 {c1}
cfilter2 vf 0 {c2}

* ATTENUATOR POLE AND OSCILLATOR
epole pole_in 0 vf 0 1
rpole pole_in vcp 1k
cpole vcp 0 {1/(2*3.14159265*1k*f_pole2)}
gphase 0 theta cur='n*f_reference + kvco*(v(vcp)-vf_lock)'
ctheta theta 0 1
bdiv div 0 v=0.9+0.9*tanh(20*sin(6.28318531*(v(theta)/n)))

* START IN LOCK BUT FOR THE PHASE ERROR: the divider's rising edges come phase_error after the reference's
.ic v(vf)={vf_lock} v(zero_node)={vf_lock} v(pole_in)={vf_lock} v(vcp)={vf_lock} v(theta)={-phase_error*n*f_reference}

.option method=trap
.tran 25p 3u uic
.control
run
let phase_error_ps = 0
meas tran vf_end find v(vf) at=2.99u
set wr_singlescale
set wr_vecnames
wrdata build/dev/loop_behavioural.txt v(ref) v(div) v(vf)
.endc
.end
