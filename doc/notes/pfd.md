# pfd

## Design

The phase-frequency detector is the usual tri-state pair of kit flip-flops (`sky130_fd_sc_hd__dfrtp_1`, D tied to vdd), one clocked by ref and one by div. When both Q outputs are high, an `and2_1` followed by two `buf_1` and a `nor2_1` pulls the shared active-low reset. The two buffers stretch the path from the later Q edge to RESET_B to about 250 ps, so both outputs always give a pulse and there is no dead zone. The `nor2_1` also takes clr, which holds both flip-flops in reset (up = dn = 0) while it is high. After clr falls, the next ref and div edges are compared from a clean state.

Each Q output feeds a true and a complement branch of equal depth. The true branch is `inv_1` then `inv_4`. The complement branch is a pass gate that is always on (W = 0.64 um for both devices) then `inv_4`. The pass gate stands in for the inverter delay, and its width was trimmed for equal crossing times. A weak cross-coupled `inv_1` pair on each output pair pulls the two crossings together. The up and dn stages are identical and see equal loads, so their delays match.

## Ports

| Port | Dir | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.8 V core supply |
| ref | in | reference clock from refbuf, rising edge active |
| div | in | divided clock from swallow, rising edge active |
| clr | in | active high, holds both flip-flops reset |
| up, upb | out | UP pulse and its complement to the cp steering gates |
| dn, dnb | out | DN pulse and its complement to the cp steering gates |

The inputs are single kit flip-flop clock pins and clr drives one `nor2_1` input. Each output is an `inv_4` and is loaded in the bench with 18 fF (up to 16 fF of cp steering gate, measured in `cp_charge.sp`, plus 2 fF of wire).

## Results

All figures are from the schematic, bench `bench/blocks/pfd.sp`. The clocks come through 50 Ohm with 100 ps edges at 50 MHz. Pulse widths are taken at mid-rail.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| reset delay, later Q to RESET_B (ps) | 259 | 367 | 196 |
| RESET_B to Q fall (ps) | 142 | 207 | 103 |
| minimum pulse width at zero offset, up and dn (ps) | 423 | 600 | 318 |
| up minus dn width at 0 offset (ps) | 0.2 | 0.6 | 0.0 |
| up minus dn width at +10 ps / -10 ps (ps) | 11.1 / -10.7 | 11.4 / -10.2 | 11.1 / -11.0 |
| up minus dn width at +100 ps / -100 ps (ps) | 108 / -106 | 108 / -105 | 108 / -106 |
| up minus dn width at +2 ns / -2 ns (ps) | 2012 / -2009 | 2013 / -2009 | 2011 / -2008 |
| worst crossing skew of up/upb and dn/dnb (ps) | 3.9 | 8.8 | 11.6 |
| up rise minus dn rise at 0 offset (ps) | 0.2 | 0.0 | 0.3 |
| highest up or dn while clr is high (V) | 0.0 | 0.0 | 0.0 |

The width difference follows the phase offset down to 10 ps with a gain of about 1.08 at small offsets. The minimum pulse is the reset delay plus the RESET_B to Q time of the flip-flop, which is why it is longer than the 250 ps delay alone.

The pump relies on the clear in standby. It keeps both of its currents running and steers them into vdum, which needs up and dn low and upb and dnb high while clr is high. The pump's enable bench (`bench/blocks/cp_enable.sp`, schematic, runs cp_enable_after_tt, _ss and _ff in the pump's note) holds clr high with both clocks running and reads up and dn below 10 uV and upb and dnb at 1.80, 1.71 and 1.89 V at tt, ss and ff.

## Issues met

- With the first pump sizes the dn steering gates were half the width of the up gates. The unequal load made dn rise 30 ps before up and gave a 12 ps width difference at zero offset at tt (`pfd.sp`, schematic). We fixed it in the pump by giving the NMOS steering devices the same gate area as the PMOS ones, so all four outputs now see 14 to 17 fF.
- With a minimum pass gate (0.42 um) the complement crossed 21 ps after the true output at tt. Widening the pass gate to 0.64 um brought the worst skew to 12 ps over the three corners.
