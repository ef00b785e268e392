* Ankiro top level above the leaf cells

* CLOCK LOAD OF THE PRESCALER INPUT
* Phases 1 to 7 carry copies of the prescaler's two clock input inverters (M1 and M2, M48 and M49), so every phase
* sees the same load.
.subckt clock_load vdd vss clk
XMn copy clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1
XMp copy clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1
XMn_sync sync_copy clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
XMp_sync sync_copy clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
.ends clock_load

* OSCILLATOR
* Attenuator, ring with its bank, eight phase buffers and the prescaler, from vf to the phases and meas_clk.
.subckt ankiro_oscillator vdd vss vf band0 band1 band2 band3 ring_en i_atten i_ring i_buf mc fix4 div_rst div_rstn
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 meas_clk
xatten vdd vss vf vc i_atten atten
xring vdd vss vc band0 band1 band2 band3 ring_en i_ring p0 p1 p2 p3 n0 n1 n2 n3 ring

xbuffer0 vdd vss p0 n0 i_buf ring_en phase0 phasebuf
xbuffer1 vdd vss p1 n1 i_buf ring_en phase1 phasebuf
xbuffer2 vdd vss p2 n2 i_buf ring_en phase2 phasebuf
xbuffer3 vdd vss p3 n3 i_buf ring_en phase3 phasebuf
xbuffer4 vdd vss n0 p0 i_buf ring_en phase4 phasebuf
xbuffer5 vdd vss n1 p1 i_buf ring_en phase5 phasebuf
xbuffer6 vdd vss n2 p2 i_buf ring_en phase6 phasebuf
xbuffer7 vdd vss n3 p3 i_buf ring_en phase7 phasebuf

xprescaler vdd vss phase0 mc fix4 meas_clk div_rst div_rstn prescaler
xload1 vdd vss phase1 clock_load
xload2 vdd vss phase2 clock_load
xload3 vdd vss phase3 clock_load
xload4 vdd vss phase4 clock_load
xload5 vdd vss phase5 clock_load
xload6 vdd vss phase6 clock_load
xload7 vdd vss phase7 clock_load
.ends ankiro_oscillator

* WHOLE PLL
.subckt ankiro vdd vss ref_in bias_en ring_en pump_en clr div_rst fix4 sel0 sel1
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 icp5 nsel0 nsel1 nsel2
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 ref_clk div_clk meas_clk
xbias vdd vss bias_en i_cp i_amp i_atten i_ring i_buf i_cal bias
xrefbuf vdd vss ref_in ref_clk refbuf

xpfd vdd vss ref_clk div_clk clr up upb dn dnb pfd
xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en vf vdum i_cp cp
xcpamp vdd vss vf vdum i_amp cpamp
xlpf vf vss lpf
xcalforce vdd vss vf vdum sel0 sel1 i_cal calforce

xoscillator vdd vss vf band0 band1 band2 band3 ring_en i_atten i_ring i_buf mc fix4 div_rst div_rstn
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 meas_clk ankiro_oscillator
xswallow vdd vss meas_clk nsel0 nsel1 nsel2 div_rstn mc div_clk swallow
.ends ankiro
