# cp

## Design

The pump is a current-steering design. An UP source of PMOS units and a DN sink of NMOS units run all the time. The steering pairs send each current either to the pump output node (pout) or to a dummy node (pdum). The cpamp buffer holds vdum at vf, and pdum reaches vdum through a copy of the output T-switch, so the source and sink nodes (sup, sdn) stay at the same voltage whichever way the current goes.

The 1 uA unit comes from the 10 uA bias. The `ibias` pin is the gate and drain of ten NMOS units (W = 4, L = 2). Ten more NMOS units feed 10 uA into ten PMOS units (W = 8, L = 4, two fingers), which set vbp. Each polarity has a fixed leg of 8 units and binary legs of 1, 2, 4, 8, 16 and 32 units, so Icp = (8 + code) x 1 uA. A binary leg is switched at its gate. A minimum NMOS passes vbp (or ibias) to the leg gate when its bit is set, and a minimum device pulls the gate to vdd (or vss) when it is clear. No switch sits in the current path, so the UP source keeps all of its headroom and a static code never disturbs the output. The code bits pass through kit `inv_1` cells and are not gated by en, and the fixed legs are always on.

The UP units are long (L = 4) and wide enough to stay in saturation with about 0.15 V across them, which leaves room for the steering switch and the T-switch at vf = vdd - 0.25 V. The DN legs share one cascode (W = 20, L = 0.5). Its gate comes from a replica stack (a W = 1, L = 0.5 device over two DN units, fed with 2 uA from two PMOS units), which puts the DN leg drains at the Vgs of the ibias diode. With the DN current flat over the window, the UP output conductance alone sets the mismatch.

The output reaches vf through a T-switch: two transmission gates in series (nfet_01v8_lvt W = 20 and pfet_01v8 W = 40, L = 0.15). The inner gate is always on and only the outer gate follows en. While en = 0 a minimum gate pulls the middle node, and pout with it, to vdum. In standby the outer gate then has no voltage across it, and vf sees only its junctions. The replica of the T-switch on the dummy path is always on.

## Standby

Both currents keep flowing in standby. The pfd's clear holds up and dn low and upb and dnb high (`cp_enable.sp` reads 1.80, 1.71 and 1.89 V on upb and dnb at tt, ss and ff), so UP and DN both go to pdum and meet in vdum, and cpamp carries only their difference. en (pump_en) then only closes the outer half of the T-switch, and vbp, ibias and vcn do not move when it rises. The pump delivers its settled current from the first comparison after the edge. A code change still charges or discharges the leg gates, so the code must be written well before the loop closes (see below).

One pump with its 10 uA bias draws 60 uA from vdd in standby at code 30 (108, 103 and 114 uW at tt, ss and ff) and 30 uA at code 0 (54, 52 and 57 uW). With the legs switched off it drew 22 uA (40, 38 and 42 uW). These figures come from the enable runs in the results.

## Ports

| Port | Dir | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.8 V core supply |
| up, upb | in | UP pulse and complement from pfd |
| dn, dnb | in | DN pulse and complement from pfd |
| icp0 .. icp5 | in | pump current code, Icp = (8 + code) uA |
| en | in | 1 = outer T-switch half closed on vf; 0 = vf isolated, both currents kept in vdum |
| vf | inout | loop filter node |
| vdum | inout | dummy node held at vf by cpamp |
| ibias | in | 10 uA from the bias cell into the NMOS diode |

Each steering gate (up, upb, dn, dnb) takes 14 to 17 fF over a full swing at vf = 1.3 V across the three corners (`cp_charge.sp`, schematic). The code and en pins are single kit-cell inputs. cpamp sinks the idle UP current and sources the idle DN current at vdum, 8 to 71 uA each.

## Key sizes

| Device | Size | Role |
| --- | --- | --- |
| UP unit | pfet_01v8 W = 8 (2 fingers), L = 4 | 1 uA, low Vdsat |
| DN unit | nfet_01v8 W = 4, L = 2 | 1 uA |
| M74 | nfet_01v8 W = 20, L = 0.5 | DN cascode |
| M70, M71 | pfet_01v8_lvt W = 10, L = 0.35 | UP steering |
| M72, M73 | nfet_01v8 W = 20, L = 0.15 | DN steering, same gate area as M70 |
| M80 to M83 | nfet_01v8_lvt W = 20, pfet_01v8 W = 40, L = 0.15 | T-switch, inner half M80 and M81 always on |
| M86 to M91 | as M80 to M85 | T-switch replica on the dummy path, always on |

## Results

All figures are from the schematic. Current and mismatch come from `bench/blocks/cp.sp`, with vf swept from 1.0 V to vdd - 0.25 V and vdum tied to vf by an ideal source. Mismatch is (UP - DN) over their mean.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| UP, code 0 (uA) | 8.05 .. 7.96 | 8.11 .. 8.00 | 8.04 .. 7.95 |
| DN, code 0 (uA) | 8.08 | 8.09 | 8.08 |
| UP, code 30 (uA) | 38.23 .. 37.71 | 38.44 .. 37.77 | 38.16 .. 37.69 |
| DN, code 30 (uA) | 38.08 | 38.10 | 38.06 |
| UP, code 63 (uA) | 71.39 .. 70.20 | 71.75 .. 69.86 | 71.28 .. 70.29 |
| DN, code 63 (uA) | 70.87 | 70.90 | 70.83 |
| mismatch, code 0 (%) | -1.5 .. -0.3 | -1.1 .. +0.2 | -1.6 .. -0.5 |
| mismatch, code 30 (%) | -1.0 .. +0.4 | -0.9 .. +0.9 | -1.0 .. +0.3 |
| mismatch, code 63 (%) | -1.0 .. +0.7 | -1.5 .. +1.2 | -0.8 .. +0.6 |
| pump power at code 30 (uW) | 177 | 169 | 186 |

UP values run from vf = 1.0 V to the top of the window. DN varies by less than 0.01 uA over the window. The power figure is one pump with its 10 uA bias plus the DN current that cpamp sources from vdd, leaving about 320 uW of the 0.5 mW budget for cpamp.

Charge per comparison comes from `bench/blocks/cp_charge.sp` (code 30, kit `inv_4` drivers from 60 ps sources, up and dn both 250 ps wide at zero phase error).

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| net charge, vf = 1.0 V (fC) | +0.12 | +0.39 | +0.46 |
| net charge, vf = 1.3 V (fC) | +0.71 | +1.08 | +0.58 |
| net charge, top of window (1.55, 1.46, 1.64 V) (fC) | +0.79 | +1.25 | +0.39 |
| UP alone, 250 ps at vf = 1.3 V (fC, ideal 9.5) | 8.53 | 8.87 | 8.24 |
| DN alone, 250 ps at vf = 1.3 V (fC, ideal -9.5) | -8.83 | -8.70 | -8.78 |

Standby leakage into vf with en = 0 and every code bit set comes from `bench/blocks/cp_leak.sp`. The worst value over the window is 0.0014 nA at ff 1.89 V -40 C, 0.083 nA at ss 1.71 V 125 C and 0.083 nA at ff 1.71 V 125 C. With a 5 mV offset between vdum and vf, the ff 125 C figure rises to 0.12 nA. All of these are far inside the 8 nA that the filter allows.

After the legs were kept running in standby, the reruns give the same figures. `cp_leak.sp` reads 0.0013, 0.083, 0.0014 and 0.083 nA at tt, ss, ff and ff 125 C 1.71 V in the runs cp_leak_before_* and cp_leak_after_* (the ff 125 C header made with `tclsh bench/lib/models.tcl ff 1.71 125 low`), and 0.1206 nA against 0.1203 nA with the 5 mV offset at ff 125 C. With cpamp itself holding vdum at code 63 (a one-off deck, build/dev/cp_leak_cpamp, ff 125 C 1.71 V) the worst leakage stays at 0.083 nA before and after, and vdum - vf moves by at most 0.18 mV. At tt `cp.sp` (runs cp_before_tt, cp_after_tt) gives the currents, the mismatch and the 177 uW of the first table within 0.001 uA, and `cp_charge.sp` (runs cp_charge_before_tt, cp_charge_after_tt) gives +0.12, +0.71 and +0.79 fC net, -8.83 fC for DN alone and 8.51 fC for UP alone, against 8.53 fC before.

### Enable from standby

`bench/blocks/cp_enable.sp` holds vf at 1.3 V with vdum following it and keeps two pumps in standby (en, up and dn low). On the edge it raises en and steers one pump to UP and the other to DN, which is harder than the pfd's first comparison one reference period later. The current into vf is averaged over windows after the edge and compared with the operating point at en high. A pfd with clr high sits beside the pumps to read its standby levels. Each run is plain ngspice from the project root (`ngspice -b build/dev/NAME/cp_enable.sp`) on a copy of the deck with the corner's header from build/models. The runs cp_enable_before_tt, _ss and _ff use the netlist of the schematic before the change (commit b20bdc4), and cp_enable_after_tt, _ss and _ff the present one.

UP current at code 30 (uA, after the change with its difference from the settled value):

| Window after the edge | tt before | tt after | ss before | ss after | ff before | ff after |
| --- | --- | --- | --- | --- | --- | --- |
| 0 to 20 ns | -8.6 | 36.6 (-4.0 %) | -18.0 | 36.2 (-5.3 %) | -5.8 | 36.9 (-3.1 %) |
| 20 to 40 ns | 0.0 | 38.1 (-0.1 %) | 0.0 | 38.2 (-0.1 %) | 0.0 | 38.0 (0.0 %) |
| 0 to 0.1 us | -1.8 | 37.8 (-0.8 %) | -3.7 | 37.8 (-1.1 %) | -1.2 | 37.8 (-0.6 %) |
| 0.1 to 0.2 us | -0.4 | 38.1 (0.0 %) | -0.5 | 38.3 (0.0 %) | -0.2 | 38.0 (0.0 %) |
| 0.2 to 0.4 us | 2.7 | 38.1 (0.0 %) | 4.6 | 38.3 (0.0 %) | 0.1 | 38.1 (0.0 %) |
| 0.4 to 0.6 us | 31.5 | 38.1 (0.0 %) | 28.9 | 38.3 (0.0 %) | 29.8 | 38.1 (0.0 %) |
| 0.6 to 0.8 us | 37.9 | 38.1 (0.0 %) | 37.6 | 38.3 (0.0 %) | 37.9 | 38.1 (0.0 %) |
| settled | 38.10 | 38.10 | 38.25 | 38.26 | 38.05 | 38.05 |

DN current at code 30 (uA):

| Window after the edge | tt before | tt after | ss before | ss after | ff before | ff after |
| --- | --- | --- | --- | --- | --- | --- |
| 0 to 20 ns | 3.6 | 38.2 (+0.4 %) | 22.2 | 38.7 (+1.5 %) | 2.0 | 37.9 (-0.5 %) |
| 20 to 40 ns | 0.1 | 38.1 (0.0 %) | 0.1 | 38.1 (0.0 %) | 0.0 | 38.1 (0.0 %) |
| 0 to 0.1 us | 3.7 | 38.1 (+0.1 %) | 7.9 | 38.2 (+0.3 %) | 4.7 | 38.0 (-0.1 %) |
| 0.1 to 0.2 us | 9.5 | 38.1 (0.0 %) | 34.5 | 38.1 (0.0 %) | 15.9 | 38.1 (0.0 %) |
| 0.2 to 0.4 us | 24.2 | 38.1 (0.0 %) | 38.0 | 38.1 (0.0 %) | 9.0 | 38.1 (0.0 %) |
| 0.4 to 0.6 us | 38.2 | 38.1 (0.0 %) | 38.1 | 38.1 (0.0 %) | 40.2 | 38.1 (0.0 %) |
| 0.6 to 0.8 us | 38.1 | 38.1 (0.0 %) | 38.1 | 38.1 (0.0 %) | 38.1 | 38.1 (0.0 %) |
| settled | 38.08 | 38.08 | 38.10 | 38.10 | 38.06 | 38.06 |

The before runs at ss match the case of the corners review (-0.5, 4.6, 28.9 and 37.6 uA from 0.1 us, DN 7.9 uA over the first 0.1 us). Over the first 0.1 us UP reads -3.7 uA there against -0.3 uA, because this bench steers on the edge and the older run held up high. At code 0 (settled 8.0 to 8.1 uA) the after runs give 6.3 to 7.1 uA UP and 8.0 to 8.7 uA DN over the first 20 ns, and both are within 0.01 % of settled from 20 ns at every corner. Before, UP was still negative over the first 0.1 us. After the change vbp moves by at most 0.2 mV after the edge, vcn by 0.4 mV and ibias by less than 0.01 mV, against +0.28 to +0.51 V, -0.74 to -0.89 V and -0.30 to -0.37 V before.

The shortfall over the first 20 ns is the charge that the outer T-switch half injects as it closes. With the steering left at its standby levels the edge alone puts -14.6, -22.1 and -8.5 fC on vf at tt, ss and ff, against -48.9, -108 and -32.5 fC before. At code 30 that is 0.2 to 0.6 ns of pump current, once on exit. Entry into standby (en falling, steering at its standby levels) puts +4.3, +11.6 and -1.5 fC on vf, against +4.5, +21.3 and -8.6 fC before, which is under 0.4 mV on the filter through the hold.

A code written in standby still moves the bias nodes, as the enable did before. With code 30 written over code 0 40 ns before the edge, UP stays below 3 uA for 0.2 us and comes within 5 % of settled only over 0.4 to 0.6 us (ss 36.4 uA, -5.0 %), and DN takes 0.1 to 0.4 us. The code must therefore be written at least 0.8 us before the loop closes.

With the pfd driving the pump (`bench/blocks/pfd_cp.sp`, code 30, vf = 1.3 V), the charge per comparison against the ideal 38 uA x offset is:

| Offset | tt (fC) | ss (fC) | ff (fC) | ideal (fC) |
| --- | --- | --- | --- | --- |
| -1 ns | -36.85 | -36.95 | -36.61 | -38 |
| 0 | -0.66 | -0.74 | -0.60 | 0 |
| +1 ns | +36.77 | +36.96 | +36.83 | +38 |

The gain is 3 % below ideal and symmetric. The zero-offset charge equals a static phase offset of about 17 ps. A rerun at tt on the present pfd gives -36.81, -0.53 and +36.89 fC with the pump before the standby change (run pfd_cp_before_tt) and -36.80, -0.54 and +36.90 fC after it (run pfd_cp_after_tt).

## Reference spur

The loop bench measures the spur from its own lock (`loop::spur_run`, figures `loop.spur_dbc` and the rest). Its spur
decks hold every cell that sits on vf or vc in lock on transistors: bias, refbuf, pfd, cp at the trim's code, cpamp,
lpf, calforce released and atten. The ring's input is the capacitance that `loop::vc_load` measures on vc at the start
run's vc with the ring in standby in the loop's band, because the extracted ring itself in the deck nearly doubled the
CPU time of a run (30 against 54 CPU s for 100 ns at tt), and that run checks that vc is a plain capacitance at 20 and
100 MHz. The reference comes through refbuf. The divided edge is a source through 50 Ohm whose ramp gives the 10 to
90 % time of the divided clock in the loop bench's start run, where the transistor divider drives the detector.

vf is the lock run's, the corrected vf of the start run. The gain from vc is the preset's local gain from vf over the
attenuator's small-signal gain at that vf (`model::attenuator`), and the pump's currents, the reset pulse and the
capacitance of vf and C1 are the loop bench's block fits. The divided edge is placed by a search on vf's drift a cycle
(`measure::balance_step`, at most eight runs, 2 ps bracket) that starts from the mean of the lock run's last three
phase errors. Each run
releases the clear after four reference periods, lets five cycles settle and counts four. The drift is the slope of
vf's mean over each counted period, and the ripple is the Fourier component of vc over the same whole periods after
that line is removed (`measure::fourier_fit`). The spur is 20 log10(K_vc A / (2 f_ref)) with A the peak amplitude on
vc, and the harmonics at 100 and 150 MHz are printed the same way. The supply is ideal.

### Results

Runs of the former spur bench at icp 17, `signoff sim signoff/ankiro.toml spur --corner C --out build/dev/spur_C` on
the extracted ring (preset and the load on vc), every other cell from its schematic. The specification's limit is -33 dBc at every corner, and the
design target -45 dBc.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| spur_dbc (50 MHz) | -73.24 | -76.33 | -71.10 |
| spur at 100 and 150 MHz (dBc) | -85.81, -93.06 | -89.56, -96.96 | -84.35, -91.89 |
| static phase error (ps) | +19.32 | +18.63 | -0.77 |
| loop bench's lock run, extracted ring (ps, for reference) | +25.6 | +35.7 | +6.9 |
| vf's drift at the balance (uV a cycle) | +0.51 | -0.02 | -0.90 |
| band, vf (V) | 13, 1.1729 | 15, 1.0548 | 10, 1.2837 |
| K_vc from vc (MHz/V) | 376.4 | 241.7 | 508.9 |
| attenuator gain, Cp2 pole (MHz) | 0.522, 24.7 | 0.539, 16.8 | 0.510, 36.0 |
| A, 50 MHz on vc (mV) | 0.0578 | 0.0631 | 0.0548 |
| balance runs | 4 | 4 | 6 |
| spur_cpu_s (preset) | 733 (479) | 574 (333) | 972 (597) |

The preset's band search and three-point sweep on the extracted ring took most of the CPU time. In the loop bench
the spur pays for its balance runs alone.

The loop bench at the trimmed code, `signoff sim signoff/ankiro.toml loop --corner C --out /work/runs/loop/C2`
(commit 67497c0 at ss, 820ccbe at tt and ff, tt also `tt1` on 235ec84), same cells.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| pump code, up and down (uA) | 27; 35.04, 35.04 | 34; 44.40, 44.02 | 24; 32.05, 32.12 |
| spur_dbc (50 MHz) | -70.74 | -73.21 | -69.82 |
| spur at 100 and 150 MHz (dBc) | -84.60, -92.33 | -88.28, -96.43 | -83.77, -91.69 |
| static phase error at the balance (ps) | +10.21 | +4.28 | -1.17 |
| loop bench's lock run, same bench (ps) | +23.86 | +23.99 | +3.83 |
| A, 50 MHz on vc (mV) | 0.0771 | 0.0902 | 0.0634 |
| balance runs, spur_cpu_s | 3, 91.6 | 3, 85.6 | 4, 119.4 |

The larger current makes the pulses at the balance larger, and the spur rises by 2.5, 3.1 and 1.3 dB at tt, ss
and ff, still 36 dB under the limit. The search starts from the lock run's end and needs three or four runs. The
balance now lies 5 to 20 ps short of the lock run in the same bench, from the same vf, code and block fits, so the difference does not
come from the preset or the commit. It stays open.

### Parts of the spur

The ripple is small because the pulses at the balance are short and nearly matched. The bench prints the parts that
set the balance, each from a block run at the lock point's vf.

- Reset pulse with the pump's mismatch. `model::reset_pulse` and `model::pump` give 25.032 and 25.033 uA over a 416 ps
  pulse at tt (-0.001 fC, balanced at +0.03 ps), 26.438 and 26.274 uA over 592 ps at ss (+0.097 fC, -3.67 ps) and
  25.041 and 25.106 uA over 312 ps at ff (-0.020 fC, +0.81 ps). The mismatch charge is (up - down) times the pulse,
  and the phase error that cancels it is that charge over the pump's current.
- Charge sharing at the T-switches and the steering. This is what remains of the static error once the two other parts
  are taken out, since the bench does not separate it. It is about +19 ps at tt (0.48 fC a cycle at 25 uA), +22 ps at
  ss (0.59 fC) and -1.6 ps at ff (-0.04 fC). At tt that matches the -0.54 fC at zero offset of `pfd_cp.sp` above.
- Leakage. `model::leakage` (pump and calforce released, the standby case) gives 0.0011, -0.092 and 0.0014 nA out of
  vf at tt, ss and ff (-0.07 ps at ss). The T-switch of the pump is closed in lock, so this is the leakage of the
  released cells only, and it moves the balance by far under 0.1 ps.
- The ring's supply sensitivity. The ring moves +164 MHz/V with the supply at tt on band 10
  (`bench/blocks/ring_supply.sp`, schematic, ring notes). At that gain -33 dBc needs under about 13.7 mV of 50 MHz
  ripple on the supply, and the design target of -45 dBc under 3.4 mV. The architecture states no reference-rate supply
  ripple and the bench runs on an ideal supply, so this term is not in spur_dbc. 1 mV of 50 MHz supply ripple alone would
  give -55.7 dBc.

The Cp2 pole sits at 24.7 MHz at tt and 16.8 MHz at ss, under the 25 MHz that the architecture asks for ("Frequency
plan and loop"), and the deck holds it as the attenuator draws it. The spur moves little with the balance. At tt the
run at +31.9 ps gave 0.0451 mV (-75.4 dBc) and the one at +12.1 ps 0.0776 mV (-70.7 dBc).

A first version let three cycles settle after a clear that fell one period into the run. At ff, vf's step a cycle was
still falling by about a third a cycle through the counted periods while the reference buffer's edge moved by 3 to 1
ps a cycle, so the drift against the phase error was no straight line and the search ended on a step of 31 uV across
1.4 ps (run build/dev/spur_ff_first, -61.33 dBc at -17.3 ps, 987 CPU s). The same version found -2.0 ps at tt (a
development run with the preset's figures given, build/dev/spur_dev, -66.85 dBc) and +4.6 ps at ss
(build/dev/spur_ss_first, -73.50 dBc). With the clear after four periods and five cycles settled, the balance lies 7
to 17 ps short of the loop bench's lock runs at every corner. Those runs hold the running ring and the transistor
divider and were made on an earlier commit, and the difference was not examined further.

## Slow-cold static offset

At ss, -40 C the detector and pump hold the loop well behind the reference. The model bench on commit 17acdc3
(`signoff sim signoff/ankiro.toml model --corner ss --at temp=-40 --at vdd=V`, extracted ring, other cells
schematic) gives these figures, so relock and cold lock miss their rows there.

| Figure | 1.71 V | 1.89 V |
|---|---|---|
| static offset of detector and pump, N = 12 to 16 (ps) | 63.7, 52.4, 66.5, 96.8, 29.7 | 42.4, 43.1, 41.6, 59.4, 17.9 |
| model's static error, N = 12 to 16 (ps) | 84.1, 73.0, 86.9, 117.3, 50.1 | 45.8, 46.4, 44.9, 62.6, 21.1 |
| cold lock | N = 12 to 15 fail (57.2 to 95.4 ps 2 us after the lock flag), N = 16 18.00 us | N = 15 fails (58.1 ps), others 17.94 to 18.00 us |
| relock | none, N = 12 never stays under 50 ps | none, N = 15 never stays under 50 ps |
| bandwidth, margin | 1.84 to 3.02 MHz, 59.7 deg | 1.91 to 2.81 MHz, 61.3 deg |

The cause is the output T-switch. Its NMOS (nfet_01v8_lvt W = 20) is off at vf = 1.2 V there, and its PMOS
(pfet_01v8 W = 40) is near threshold. Each half reads 422 Ohm at vf = 1.2 V and 9.0 kOhm at 1.0 V (DC runs of the
lone devices, development deck), so pout moves with the pump's pulses. The UP steering device runs in triode, so sup
and its 0.7 pF of leg drains follow pout. The charge that sup takes while up is on alone is not back before both
currents return to pdum, and the loop makes up for it with a longer up pulse. The DN steering device runs in
saturation under its cascode, so sdn does not follow.

`bench/blocks/pfd_balance.sp` reads the balance from the comparisons at 70 to 110 ns. At this crossing vdum is still
4.8 mV under vf there, recovering with a time constant of about 30 ns from a 20 mV dip caused by the deck's first
comparisons (1.5 mV at tt), and that lowers the charge into vf. The runs below place the comparisons at 290 to
330 ns instead (development copies of the deck, schematic, the pump from the bias cell).

| Case | Drawn | Attempt 1 |
|---|---|---|
| ss, -40 C, 1.71 V, code 17, vf 1.2 V | +57.9 ps | +9.2 ps |
| ss, -40 C, 1.71 V, code 27, vf 1.176 V (N = 15) | +63.8 ps | +15.6 ps |
| ss, -40 C, 1.89 V, code 27, vf 1.2 V | +73.7 ps | +22.2 ps |
| tt, code 27, vf 1.2 V | +9.0 ps | +5.5 ps |
| ss, 125 C, 1.71 V, code 34, vf 1.05 V | +13.2 ps | +11.3 ps |
| ff, -40 C, 1.89 V, code 24, vf 1.28 V | not run | -3.6 ps |

The same deck at 70 to 110 ns gave +109.8 ps for the drawn pump at code 17, and +23.3 ps with pout tied to vf past
the T-switch (replica unchanged), which reads -13.0 ps at 290 ns.

Attempt 1 drops the inner half of the T-switch, which is always on and only adds resistance, since the outer half
alone follows en and the pull-down of the middle node to vdum then holds pout. The outer PMOS becomes a
pfet_01v8_lvt W = 40, L = 0.35 (190 Ohm at vf = 1.2 V and 354 Ohm at 1.0 V at the crossing), and the replica on the
dummy path is changed the same way. It was run as a netlist variant only and is not in the schematic. The model
bench on a copy of 17acdc3 with that netlist (`signoff sim signoff/ankiro.toml model --corner ss --at temp=-40 --at vdd=1.71`, extracted ring, other
cells schematic) gives a static offset of 38.2, 34.6, 39.3, 46.5 and 26.2 ps at N = 12 to 16 and a model static
error of 46.3 to 66.6 ps. Cold lock then holds at every N (17.94 to 18.25 us), but relock still has no time, since
N = 12's error stays near 58 ps. Bandwidth 1.83 to 3.01 MHz, margin 60.1 deg,
0.492 pF on vf against 0.536 pF as drawn. At 1.89 V the same copy gives offsets of 14.4 to 31.1 ps, cold lock in
18.00 us and relock in 1.62 us, both within their rows. The bench's offset deck places the comparisons from 6 ns on
and reads 46.5 ps at N = 15 against the block deck's 15.6 ps at 290 ns, so how long the offset deck lets vdum settle
is the next thing to check. The attempt's standby leakage, the model bench at the other corners and the margin at
ff, 125 C, 1.71 V (29.7 deg, listed) have not been run.

## Issues met

- The first DN cascode took its gate from a single diode at 0.82 V. The DN leg drains sat at 0.12 to 0.19 V, in triode, and DN came out 8 % low (34.8 uA at code 30, tt, DC prototype of the schematic). The replica stack now sets the cascode gate, and DN is within 0.3 % of nominal at all corners.
- A single-sided UP pulse delivered 7.0 fC of the ideal 9.5 fC in the first transient run (unit W = 16, one finger, T-switch 20/10 um). When only UP flows, pout rises by I x R of the T-switch, and sup, loaded by about 0.7 pF of leg drains, has to follow. The charge it stores is later lost to the dummy path. We halved the leg drain area (W = 8 in two fingers) and halved the T-switch resistance (40/20 um, lvt NMOS), which brought the figure to 8.5 fC at tt. At lock both pulses overlap and pout carries no net current, so the effect only lowers the gain for large phase errors.
- With the pfd driving the pump the zero-offset charge was -2.1 fC at tt (55 ps equivalent), although the bench with ideal drivers gave +0.1 fC. The pfd outputs cross at mid-rail, where both regular PMOS steering devices were nearly off, so sup charged during every crossing. pfet_01v8_lvt steering devices (L = 0.35) conduct at the crossing and cut the error to -0.66 fC. The NMOS steering devices were widened to W = 20 for the same gate area, so that the pfd sees equal loads. The ideal-driver figure moved to +0.7 fC with this change, which shows how much the result depends on the edge shape. The figure with the pfd is the one that counts.
- With the code bits and the fixed legs gated by en, every leg gate sat at a rail in standby. When en rose, about 10 pF of UP leg gate at code 30 landed on vbp (3.2 pF of its own) and the DN leg gates on ibias, which also pulled vcn down. UP gave no current for 0.2 us and came within 5 % of its settled value only after 0.6 us (run cp_enable_before_ss). The logic raises pump_en on the edge that releases clr, so the first 15 or so comparisons were DN only. The legs now run through standby into vdum, and en switches only the outer half of the T-switch.
