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

## Issues met

- The first DN cascode took its gate from a single diode at 0.82 V. The DN leg drains sat at 0.12 to 0.19 V, in triode, and DN came out 8 % low (34.8 uA at code 30, tt, DC prototype of the schematic). The replica stack now sets the cascode gate, and DN is within 0.3 % of nominal at all corners.
- A single-sided UP pulse delivered 7.0 fC of the ideal 9.5 fC in the first transient run (unit W = 16, one finger, T-switch 20/10 um). When only UP flows, pout rises by I x R of the T-switch, and sup, loaded by about 0.7 pF of leg drains, has to follow. The charge it stores is later lost to the dummy path. We halved the leg drain area (W = 8 in two fingers) and halved the T-switch resistance (40/20 um, lvt NMOS), which brought the figure to 8.5 fC at tt. At lock both pulses overlap and pout carries no net current, so the effect only lowers the gain for large phase errors.
- With the pfd driving the pump the zero-offset charge was -2.1 fC at tt (55 ps equivalent), although the bench with ideal drivers gave +0.1 fC. The pfd outputs cross at mid-rail, where both regular PMOS steering devices were nearly off, so sup charged during every crossing. pfet_01v8_lvt steering devices (L = 0.35) conduct at the crossing and cut the error to -0.66 fC. The NMOS steering devices were widened to W = 20 for the same gate area, so that the pfd sees equal loads. The ideal-driver figure moved to +0.7 fC with this change, which shows how much the result depends on the edge shape. The figure with the pfd is the one that counts.
- With the code bits and the fixed legs gated by en, every leg gate sat at a rail in standby. When en rose, about 10 pF of UP leg gate at code 30 landed on vbp (3.2 pF of its own) and the DN leg gates on ibias, which also pulled vcn down. UP gave no current for 0.2 us and came within 5 % of its settled value only after 0.6 us (run cp_enable_before_ss). The logic raises pump_en on the edge that releases clr, so the first 15 or so comparisons were DN only. The legs now run through standby into vdum, and en switches only the outer half of the T-switch.
