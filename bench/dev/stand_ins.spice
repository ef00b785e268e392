* Behavioural stand-ins of the Ankiro leaf cells, with the cells' own ports, for closing the loop while developing

* DIGITAL BRIDGES
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)

.subckt bias vdd vss en i_cp i_amp i_atten i_ring i_buf i_cal
bcp vdd i_cp i=10u*u(v(en)-0.9)
bamp vdd i_amp i=10u*u(v(en)-0.9)
batten vdd i_atten i=10u*u(v(en)-0.9)
bring vdd i_ring i=10u*u(v(en)-0.9)
bbuf vdd i_buf i=10u*u(v(en)-0.9)
bcal vdd i_cal i=10u*u(v(en)-0.9)
.ends bias

.subckt refbuf vdd vss in out
cin in coupled 1p
rbias coupled mid 1meg
vmid mid vss 0.9
bsquare square vss v=0.9+0.9*tanh(30*v(coupled,mid))
rout square out 500
cout out vss 20f
.ends refbuf

* Flip-flops reset by the delayed AND of both outputs, or held reset by clr.
.subckt pfd vdd vss ref div clr up upb dn dnb
aclock [ref div clr] [ref_digital div_digital clr_digital] to_digital
aup one ref_digital zero reset up_digital up_not flop
adn one div_digital zero reset dn_digital dn_not flop
aboth [up_digital dn_digital] both_delayed both
areset [both_delayed clr_digital] reset either
aone one high
azero zero low
aout [up_digital up_not dn_digital dn_not] [up upb dn dnb] to_analog
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
.model both d_and(rise_delay=250e-12 fall_delay=20e-12)
.model either d_or(rise_delay=10e-12 fall_delay=10e-12)
.model high d_pullup
.model low d_pulldown
.ends pfd

.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en vf vdum ibias
rbias ibias vss 60k
bpump vf vss i=-1u*(8+u(v(icp0)-0.9)+2*u(v(icp1)-0.9)+4*u(v(icp2)-0.9)+8*u(v(icp3)-0.9)+16*u(v(icp4)-0.9)+32*u(v(icp5)-0.9))
+ *(u(v(up)-0.9)-u(v(dn)-0.9))*u(v(en)-0.9)
.ends cp

.subckt cpamp vdd vss vf vdum ibias
rbias ibias vss 60k
efollow follow vss vf vss 1
rout follow vdum 100
.ends cpamp

.subckt calforce vdd vss vf vdum sel0 sel1 i_cal
rbias i_cal vss 60k
.ends calforce

* Follower, divider and Cp2 pole as a linear map of vf, with the offset and gain of the plan.
.subckt atten vdd vss vf vc ibias
rbias ibias vss 60k
esource vs vss vol='v(vf)-0.55'
voffset voff vss 0.45
emap mapped vss vol='v(voff)+(v(vs)-v(voff))/2'
rpole mapped vc 2.5k
cpole vc vss 2.5p
.ends atten

* Phase integrator in cycles on ctheta. Frequency from the band and vc; eight sine outputs 45 degrees apart.
.subckt ring vdd vss vc band0 band1 band2 band3 en ibias p0 p1 p2 p3 n0 n1 n2 n3
rbias ibias vss 60k
gphase vss theta cur='(520e6+16e6*(u(v(band0)-0.9)+2*u(v(band1)-0.9)+4*u(v(band2)-0.9)+8*u(v(band3)-0.9))+400e6*(v(vc)-0.55))*u(v(en)-0.9)*u(time-1e-15)'
* The operating point sees no phase current, and the resistor gives theta a path to ground there.
ctheta theta vss 1
rtheta theta vss 1e12
bp0 p0_ideal vss v=0.3+0.25*sin(6.28318531*v(theta))
bp1 p1_ideal vss v=0.3+0.25*sin(6.28318531*v(theta)-0.785398163)
bp2 p2_ideal vss v=0.3+0.25*sin(6.28318531*v(theta)-1.570796327)
bp3 p3_ideal vss v=0.3+0.25*sin(6.28318531*v(theta)-2.356194490)
bn0 n0_ideal vss v=0.3-0.25*sin(6.28318531*v(theta))
bn1 n1_ideal vss v=0.3-0.25*sin(6.28318531*v(theta)-0.785398163)
bn2 n2_ideal vss v=0.3-0.25*sin(6.28318531*v(theta)-1.570796327)
bn3 n3_ideal vss v=0.3-0.25*sin(6.28318531*v(theta)-2.356194490)
* Ring nodes behind 1 kOhm and 20 fF, as the transistor ring's, so an initial condition on them is allowed.
rp0 p0_ideal p0 1k
rp1 p1_ideal p1 1k
rp2 p2_ideal p2 1k
rp3 p3_ideal p3 1k
rn0 n0_ideal n0 1k
rn1 n1_ideal n1 1k
rn2 n2_ideal n2 1k
rn3 n3_ideal n3 1k
cp0 p0 vss 20f
cp1 p1 vss 20f
cp2 p2 vss 20f
cp3 p3 vss 20f
cn0 n0 vss 20f
cn1 n1 vss 20f
cn2 n2 vss 20f
cn3 n3 vss 20f
.ends ring

.subckt phasebuf vdd vss inp inn ibias en out
rbias ibias vss 480k
bswing swing vss v=0.9+0.9*tanh(40*v(inp,inn))
rout swing out 300
cout out vss 5f
.ends phasebuf

* The stand-in prescaler always divides by 4 and the swallow stand-in by 4, so the pair serves N = 16 alone.
.subckt prescaler vdd vss clk mc fix4 out rst rstn
rrstn rstn vdd 1k
aclock [clk] [clock_digital] to_digital
adivide clock_digital divided quarter
aout [divided] [out] to_analog
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.ends prescaler

.subckt swallow vdd vss clk nsel0 nsel1 nsel2 rstn mc out
aclock [clk] [clock_digital] to_digital
adivide clock_digital divided quarter
aout [divided] [out] to_analog
rmc mc vss 1k
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.ends swallow

.subckt lpf vf vss
rzero vf zero 20k
cintegral zero vss 32p
cpole vf vss 0.9p
.ends lpf
