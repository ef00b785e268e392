Ankiro detector balance: refbuf and swallow counter into the pfd and pump, vf held
.include build/models/tt.spice
.include build/netlist/refbuf.spice
.include build/netlist/swallow.spice
.include build/netlist/pfd.spice
.include build/netlist/cp.spice
.include build/netlist/cpamp.spice
.include build/netlist/calforce.spice
.include build/netlist/atten.spice
.include build/netlist/bias.spice

.param shift=0 vf_level=1.2
.option method=trap

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss vdd i_cp i_amp i_atten i_ring i_buf i_cal bias
Xsink_ring i_ring i_ring vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
Xsink_buf i_buf i_buf vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* REFERENCE
* 200 ps edges from the square's mean through 50 Ohm, as the loop bench drives ref_in
Vref ref_src 0 pwl(0 {vdd/2} 0.1n {vdd} 9.9n {vdd} 10.1n 0 19.9n 0 20n {vdd/2}) td={shift} r=0
Rref ref_src ref_in 50
Xrefbuf vdd vss ref_in ref_clk refbuf
Cref_clk ref_clk vss 10f

* DIVIDED CLOCK
* The swallow counter at N = 16 (M = 4) clocked at 200 MHz, as the prescaler's out at 800 MHz, by a kit inv_1
Vpre pre_src 0 pulse(0 {vdd} 0.3n 60p 60p 2.44n 5n)
Rpre pre_src pre_drive 50
Xpre_drive pre_drive vss vss vdd vdd prescaled sky130_fd_sc_hd__inv_1
Vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})
Xswallow vdd vss prescaled vss vss vdd rstn mc div_clk swallow
Cdiv_clk div_clk vss 10f

* DETECTOR, PUMP AT CODE 17 AND THE CELLS ON VF
* vf is held, so the charge that the cells put into it in a reference period is its source's current integrated
Vclr clr 0 0
Xpfd vdd vss ref_clk div_clk clr up upb dn dnb pfd
Xcp vdd vss up upb dn dnb vdd vss vss vss vdd vss vdd vf vdum i_cp cp
Xcpamp vdd vss vf vdum i_amp cpamp
Xcalforce vdd vss vf vdum vss vss i_cal calforce
Xatten vdd vss vf vc i_atten atten
Vvf vf 0 {vf_level}

.control
set num_threads=1
set width=200
let missing = -1e30
let period = 20e-9

* placing run: the refbuf's delay and the divided edge's phase
tran 10p 110n 0 10p
meas tran tref when v(ref_clk)={vdd/2} rise=1 td=70n
meas tran tdiv when v(div_clk)={vdd/2} rise=1 td=70n
let refdelay = tref - period*floor(tref/period)
echo "PLACE refbuf delay $&refdelay divided edge $&tdiv"
* vectors belong to the run's plot, so the placing figures are kept as variables
set divided = "$&tdiv"
set buffered = "$&refdelay"

foreach error 0 40e-12 80e-12 120e-12 160e-12
  let wanted = $divided - $error - $buffered
  let place = wanted - 20e-9*floor(wanted/20e-9)
  alterparam shift = $&place
  reset
  tran 10p 110n 0 10p
  foreach name r0 r1 d0 d1 q0 re0 de0 ue0 dne0
    let $name = missing
  end
  meas tran d0 when v(div_clk)={0.1*vdd} rise=1 td=70n
  meas tran d1 when v(div_clk)={0.9*vdd} rise=1 td=70n
  meas tran de0 when v(div_clk)={vdd/2} rise=1 td=70n
  let from = de0 - 2e-9
  meas tran r0 when v(ref_clk)={0.1*vdd} rise=1 td=from
  meas tran r1 when v(ref_clk)={0.9*vdd} rise=1 td=from
  meas tran re0 when v(ref_clk)={vdd/2} rise=1 td=from
  meas tran ue0 when v(up)={vdd/2} rise=1 td=from
  meas tran dne0 when v(dn)={vdd/2} rise=1 td=from
  let upto = de0 - 5e-9 + 20e-9
  let start = de0 - 5e-9
  meas tran q0 integ i(Vvf) from=start to=upto
  foreach name r0 r1 d0 d1 q0 re0 de0 ue0 dne0
    let value = $name
    if value = missing
      echo "FAIL: measure $name failed at error $error"
      quit 1
    end
  end
  let measured = de0 - re0
  let refrise = r1 - r0
  let divrise = d1 - d0
  let uppath = ue0 - re0
  let dnpath = dne0 - de0
  let charge = q0
  echo "BALANCE error $&measured charge_into_vf $&charge ref_rise $&refrise div_rise $&divrise ref_to_up $&uppath div_to_dn $&dnpath"
end
quit 0
.endc
.end
