# bias

## Design

The cell is a beta-multiplier reference. Two NMOS (M3, and M4 four times as wide) share the gate node `nb`, M4 carries the
degeneration resistor R1 (res_high_po_0p69, L = 17.2 um, about 8.6 kOhm) and a 1:1 PMOS mirror (M1, M2) closes the loop
on node `pb`. Each branch runs 10 uA at tt. The NMOS pair sits in moderate inversion (8/4 um, 86 mV across R1 at tt). This leaves
M4 with 0.42 V from drain to source at ss, 1.71 V and -40 C, where the PMOS gate-source voltage reaches 1.23 V
(`bias.sp` operating point, schematic).

The six outputs are plain copies of M2 (80/4 um, nf = 4). A single long PMOS is enough for compliance, so no cascode is used.
It also leaves 0.6 V of source-drain voltage at 1.1 V output and 1.71 V supply.

Enable works on both gate lines. With `en` low, M11 ties `pb` to vdd and M12 (driven by the kit inverter x1) ties `nb`
to vss, so the core, the mirrors and the start-up all carry leakage only.

The start-up senses the core through M14, a copy of the NMOS gate. While the core is off, the weak pull-up M13 (0.5/20 um,
gated by `en_b`) lifts node `st`, and M16 pulls `pb` down, which forces current into both branches. Once `nb` rises, M14
sinks far more than M13 can source, `st` falls to about 8 mV and M16 is off. M13 stays on in operation and costs well under
1 uA. M15 clamps `st` while the cell is disabled.

A hand loop analysis of the core (loop broken at `pb`, swept from vdd to 0) shows a single crossing besides the zero state
at every corner. That is why the start-up only has to leave zero.

## Ports

| Port | Dir | Function |
|------|-----|----------|
| vdd | inout | supply |
| vss | inout | ground |
| en | in | 1 runs, 0 turns everything off |
| i_cp | out | 10 uA into the charge-pump diode |
| i_amp | out | 10 uA into the cpamp diode |
| i_atten | out | 10 uA into the attenuator diode |
| i_ring | out | 10 uA into the ring diode |
| i_buf | out | 10 uA shared by the eight phasebuf diodes |
| i_cal | out | 10 uA into the calibration diode |

`en` loads one kit inv_1 and the gate of M11 (about 3 fF).

## Results

All figures come from the schematic. Benches are in `bench/blocks/`. ss and ff use the kit high and low resistor and capacitor
parameters (see below), "ss cold" is ss at -40 C and 1.71 V and "ff hot" is ff at 125 C and 1.71 V.

Output current into the consumer diodes (`bias.sp`, i_ring shown, the six outputs agree within 0.3 %):

| Corner | Output current | Supply current | Power |
|--------|---------------|----------------|-------|
| tt | 9.96 uA | 80.3 uA | 145 uW |
| ss | 10.45 uA | 84.0 uA | 144 uW |
| ff | 10.00 uA | 80.9 uA | 153 uW |
| ss cold | 6.69 uA | 54.0 uA | 92 uW |
| ff hot | 16.00 uA | 128.6 uA | 220 uW |

Power includes the 60 uA delivered. The budget of 0.2 mW is met at tt. At ff hot the current rises with the output
currents and the cell takes 220 uW.

The consumer diodes in the bench sit at 0.89 V (i_cp), 0.72 V (i_amp), 0.50 V (i_atten), 0.65 V (i_ring), 0.63 V (i_buf, eight
in parallel) and 0.78 V (i_cal) at tt.

Compliance (`bias_compliance.sp`, every output swept from 0.4 to 1.1 V, deviation from the value at 0.65 V):

| Corner | Largest rise | Largest fall |
|--------|-------------|--------------|
| tt | +0.15 % | -0.35 % |
| ss | +0.16 % | -0.40 % |
| ff | +0.14 % | -0.32 % |
| ss cold | +0.18 % | -0.41 % |
| ff hot | +0.15 % | -0.40 % |

Start-up and shut-down (`bias_start.sp`, time for i_cp to reach 90 % of its running value):

| Corner | After en rises | vdd ramp 1 us | vdd ramp 10 us |
|--------|---------------|---------------|----------------|
| tt | 116 ns | 86 ns before the ramp ends | 2.4 us before the ramp ends |
| ss | 159 ns | 42 ns before | 2.6 us before |
| ff | 82 ns | 125 ns before | 2.5 us before |
| ss cold | 136 ns | 13 ns before | 1.8 us before |
| ff hot | 135 ns | 93 ns before | 2.3 us before |

Every case reaches the same running current as the operating point, so the zero state is left each time. On the 10 us
ramp the core is up once vdd passes 1.35 to 1.4 V.

Disabled (`bias.sp`, operating point with `en` = 0): every output is below 20 pA and the supply takes below 1 nA at all five
corners (0.08 nA at tt, 0.93 nA at ff hot). Ten microseconds after `en` falls, the averaged output current of
`bias_start.sp` is below 0.15 nA at every corner.

## Temperature and resistor dependence

The current follows 1/(mu R^2) in part and kT/R in part, so it rises with temperature and falls with the resistor
corner. From `bias_temp.sp` (i_ring, temperature swept at fixed corner):

| Case | -40 C | 27 C | 125 C | Ratio 125 C / -40 C |
|------|-------|------|-------|---------------------|
| tt, nominal R | 7.97 uA | 9.91 uA | 12.61 uA | 1.58 |
| tt, R high | 6.57 uA | 8.08 uA | 10.18 uA | 1.55 |
| tt, R low | 10.23 uA | 12.93 uA | 16.79 uA | 1.64 |
| ss, R high, 1.71 V | 6.69 uA | 8.26 uA | 10.45 uA | 1.56 |
| ff, R low, 1.89 V | 10.00 uA | 12.58 uA | 16.18 uA | 1.62 |

The temperature coefficient is about +2800 ppm/K. The resistor corner moves the current by -18 % (R high) and +31 %
(R low) at 27 C. Across all sign-off and crossing corners the output spans 6.7 to 16.0 uA, a ratio of 2.4, which the loop
gain budget has to absorb.

## Corner headers

`build/models/ss.spice` and `ff.spice` load the kit ss and ff sections, which carry nominal resistors and capacitors. We run
the corners with the kit files `continuous/parameters_res_high.spice` and `parameters_cap_high.spice` (low for ff) included
after the section. A later `.param` wins in ngspice, and R1 then reads 14 % high (ss) or 15 % low (ff). Without them, ss and
ff show only the transistor and temperature parts of the spread.

## Problems met

- A first hand deck of the core gave 0.2 uA. The NMOS pair had `mult=4` only, which the kit subcircuit ignores without
  `m=`, so the pair was 1:1 and the core found a spurious equilibrium set by drain-induced barrier lowering. The xschem
  symbol writes both, so the cell is not affected. Hand decks need `m=` as well.
- The shut-down edge in `bias_start.sp` showed +-0.3 uA on the 0 V meters, which is trapezoidal ringing on a capacitive node.
  The bench now averages the meter over 2 us and sets a 20 ns step limit, after which the true leakage (below 0.15 nA) shows.
- The first trim (R1 = 17.5 um) gave 9.7 uA at tt. R1 was shortened to 17.2 um for 9.96 uA.
