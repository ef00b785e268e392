# cp

## Design

The pump is a current-steering design. An UP source of PMOS units and a DN sink of NMOS units run all the time. The steering pairs send each current either to the pump output node (pout) or to a dummy node (pdum). The cpamp buffer holds vdum at vf, and pdum reaches vdum through a copy of the output T-switch, so the source and sink nodes (sup, sdn) stay at the same voltage whichever way the current goes.

The 1 uA unit comes from the 10 uA bias. The `ibias` pin is the gate and drain of ten NMOS units (W = 4, L = 2). Ten more NMOS units feed 10 uA into ten PMOS units (W = 8, L = 4, two fingers), which set vbp. Each polarity has a fixed leg of 8 units and binary legs of 1, 2, 4, 8, 16 and 32 units, so Icp = (8 + code) x 1 uA. A leg is switched at its gate. A minimum NMOS passes vbp (or ibias) to the leg gate when its bit is set, and a minimum device pulls the gate to vdd (or vss) when it is clear. No switch sits in the current path, so the UP source keeps all of its headroom and a static code never disturbs the output. The code bits are gated with en (`nand2_1` and `inv_1`), and the fixed leg follows en, so en = 0 turns every leg off.

The UP units are long (L = 4) and wide enough to stay in saturation with about 0.15 V across them, which leaves room for the steering switch and the T-switch at vf = vdd - 0.25 V. The DN legs share one cascode (W = 20, L = 0.5). Its gate comes from a replica stack (a W = 1, L = 0.5 device over two DN units, fed with 2 uA from two PMOS units), which puts the DN leg drains at the Vgs of the ibias diode. With the DN current flat over the window, the UP output conductance alone sets the mismatch.

The output reaches vf through a T-switch: two transmission gates in series (nfet_01v8_lvt W = 20 and pfet_01v8 W = 40, L = 0.15) with the middle node pulled to vdum by a minimum gate while en = 0. In standby the outer gate then has no voltage across it, and vf sees only its junctions.

## Ports

| Port | Dir | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.8 V core supply |
| up, upb | in | UP pulse and complement from pfd |
| dn, dnb | in | DN pulse and complement from pfd |
| icp0 .. icp5 | in | pump current code, Icp = (8 + code) uA |
| en | in | 1 = pump on; 0 = all legs off and vf isolated |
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
| M80 to M83 | nfet_01v8_lvt W = 20, pfet_01v8 W = 40, L = 0.15 | T-switch |
| M86 to M91 | as M80 to M85 | T-switch replica on the dummy path |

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

With the pfd driving the pump (`bench/blocks/pfd_cp.sp`, code 30, vf = 1.3 V), the charge per comparison against the ideal 38 uA x offset is:

| Offset | tt (fC) | ss (fC) | ff (fC) | ideal (fC) |
| --- | --- | --- | --- | --- |
| -1 ns | -36.85 | -36.95 | -36.61 | -38 |
| 0 | -0.66 | -0.74 | -0.60 | 0 |
| +1 ns | +36.77 | +36.96 | +36.83 | +38 |

The gain is 3 % below ideal and symmetric. The zero-offset charge equals a static phase offset of about 17 ps.

## Issues met

- The first DN cascode took its gate from a single diode at 0.82 V. The DN leg drains sat at 0.12 to 0.19 V, in triode, and DN came out 8 % low (34.8 uA at code 30, tt, DC prototype of the schematic). The replica stack now sets the cascode gate, and DN is within 0.3 % of nominal at all corners.
- A single-sided UP pulse delivered 7.0 fC of the ideal 9.5 fC in the first transient run (unit W = 16, one finger, T-switch 20/10 um). When only UP flows, pout rises by I x R of the T-switch, and sup, loaded by about 0.7 pF of leg drains, has to follow. The charge it stores is later lost to the dummy path. We halved the leg drain area (W = 8 in two fingers) and halved the T-switch resistance (40/20 um, lvt NMOS), which brought the figure to 8.5 fC at tt. At lock both pulses overlap and pout carries no net current, so the effect only lowers the gain for large phase errors.
- With the pfd driving the pump the zero-offset charge was -2.1 fC at tt (55 ps equivalent), although the bench with ideal drivers gave +0.1 fC. The pfd outputs cross at mid-rail, where both regular PMOS steering devices were nearly off, so sup charged during every crossing. pfet_01v8_lvt steering devices (L = 0.35) conduct at the crossing and cut the error to -0.66 fC. The NMOS steering devices were widened to W = 20 for the same gate area, so that the pfd sees equal loads. The ideal-driver figure moved to +0.7 fC with this change, which shows how much the result depends on the edge shape. The figure with the pfd is the one that counts.
