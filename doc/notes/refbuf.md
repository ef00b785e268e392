# refbuf

## Design

The reference enters through C1 (cap_mim_m3_1, 22 x 22 um, about 1.0 pF) onto node `x`, the input of a self-biased
inverter (M1, M2). R1 (res_high_po_0p35, L = 100 um, about 100 kOhm) feeds the inverter output `y` back to `x`, which
holds `x` at the inverter threshold and sets the coupling time constant R1 C1 to about 100 ns. Two kit inv_1 cells and a
final inverter of our own (M3, M4) square the signal and drive `out`. There are four inversions, so `out` is in phase with
`in`.

The self-biased pair uses lvt devices with L = 1 um. With standard devices the two thresholds at -40 C in ss add up to
nearly the whole 1.71 V supply, and the stage would have no gain left for the 0.6 V sine. The long channel limits the
crowbar current of the stage while it idles at its threshold. With the square reference `x` swings far past the threshold
and the stage carries almost no crowbar current.

The final inverter (M3 4.2/0.15 um, M4 1.8/0.15 um) is sized for the 50 to 100 ps edge window into 20 fF. Edges spread by
a factor of 1.5 to 1.7 between ss and ff, so the window leaves little margin. The load is part of the edge budget.

## Ports

| Port | Dir | Function |
|------|-----|----------|
| vdd | inout | supply |
| vss | inout | ground |
| in | in | reference from the crystal oscillator, AC coupled |
| out | out | CMOS reference clock for the phase detector and the control logic |

The input presents about 0.03 to 0.2 pF at 50 MHz with no reference (small signal, Miller effect of the first stage,
`refbuf_idle.sp`) and sits at the first-stage threshold of 0.76 to 0.87 V behind C1. Any DC level on `in` is blocked.

## Results

All figures come from the schematic with `bench/blocks/refbuf.sp`. That bench ramps vdd from 0 in 100 ns while the
reference runs. It drives `in` from 50 Ohm and loads `out` with a dfrtp_1 clock pin plus 18 fF. The square is 0 to
1.8 V with 200 ps edges, the sine is 0.6 V peak to peak around 0.9 V, both at 50 MHz. Edges are 10 to 90 % of the supply.
Delay runs from the 0.9 V rising crossing of `in` to the mid-supply rising crossing of `out`. Steady figures are taken
from 1.0 to 1.2 us. ss and ff use the kit high and low resistor and capacitor parameters. "ss cold" is ss at -40 C and
1.71 V, and "ff hot" is ff at 125 C and 1.71 V.

Square reference:

| Corner | Delay | Rise | Fall | Duty cycle | Power | Settled |
|--------|-------|------|------|-----------|-------|---------|
| tt | 268 ps | 76 ps | 69 ps | 50.2 % | 22.1 uW | 0.42 us |
| ss | 371 ps | 92 ps | 92 ps | 50.2 % | 18.4 uW | 0.48 us |
| ff | 201 ps | 63 ps | 56 ps | 50.2 % | 26.6 uW | 0.36 us |
| ss cold | 313 ps | 94 ps | 76 ps | 50.4 % | 19.4 uW | 0.46 us |
| ff hot | 280 ps | 74 ps | 75 ps | 50.2 % | 21.6 uW | 0.36 us |

Sine reference:

| Corner | Rise | Fall | Duty cycle | Power | Settled |
|--------|------|------|-----------|-------|---------|
| tt | 79 ps | 70 ps | 50.6 % | 24.5 uW | 0.22 us |
| ss | 96 ps | 93 ps | 49.8 % | 19.8 uW | 0.28 us |
| ff | 67 ps | 57 ps | 51.1 % | 33.5 uW | 0.18 us |
| ss cold | 96 ps | 76 ps | 51.2 % | 14.4 uW | 0.26 us |
| ff hot | 83 ps | 78 ps | 48.8 % | 30.1 uW | 0.20 us |

"Settled" counts from the start of the supply ramp. It is the end of the last 20 ns cycle whose duty cycle is more than
1 % off its final value, or whose mean input bias at `x` is more than 10 mV off. With the square reference the duty cycle is
already final when the ramp ends and only the bias of `x` is still moving. The sine needs the bias and settles in the same
cycle for both criteria.

With no reference the buffer takes 21 uA (38 uW) at tt and at most 37 uA (64 uW, ff hot), mostly the first stage and x1
at their thresholds (`refbuf_idle.sp`). `out` then rests low.

## Problems met

- The first prototype measured 106 to 114 ps edges at ss. Its thresholds were fixed at 10 and 90 % of 1.8 V, which at
  1.71 V puts the upper point at 95 % of the swing. The benches now take the thresholds from the supply.
- The prototype final stage had no junction areas. Adding them slowed the edges by about 11 ps, and ss reached 101 ps with
  M3 3.6 um and M4 1.5 um. We widened them to 4.2 and 1.8 um.
- An inv_2 in place of x2 sharpened the drive into M3 and M4 but made the ff fall 46 ps, below the window. x2 stays inv_1.
- In ngspice control scripts `>` redirects output, so the first duty-cycle vector was the waveform itself and read 0.90.
  The bench uses `gt`.
