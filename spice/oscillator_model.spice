* Behavioural ring and dividers of the loop's settling run, driven by the attenuator's vc

* Frequency f_lock + gain (vc - vc_lock) after a first-order lag, integrated into the divided phase, whose whole
* cycles give the rising edges of div_clk a divider delay after the ring's own. The deck sets the phase at time zero
* with an initial condition.
.subckt oscillator_model vss vc div_clk params: vdd=1.8 n=16 f_lock=800e6 vc_lock=0.6 gain=600e6 lag=8e-9
+ delay=0.7e-9 load=50f steep=70 drive=500

* RING INPUT ON VC
cload vc vss {load}

* LAG FROM VC TO FREQUENCY
bfollow follow vss v=v(vc)
rlag follow lagged 1k
clag lagged vss {lag/1k}

* PHASE IN DIVIDED CYCLES
* The operating point sees no phase current, and the resistor only gives the node a path to ground there.
bintegrate vss phase i=u(time-1e-15)*(f_lock+gain*(v(lagged)-vc_lock))/n
cphase phase vss 1
rphase phase vss 1e12

* DIVIDED CLOCK
* tanh of the sine gives edges of about 100 ps at 50 MHz with steep = 70. The delay is taken off the phase at the
* present rate, which places each edge the divider's delay after the ring's crossing.
bdivide sharp vss v={vdd/2}*(1+tanh(steep*sin(2*pi*(v(phase)-delay*(f_lock+gain*(v(lagged)-vc_lock))/n))))
rdivide sharp div_clk {drive}
.ends oscillator_model
