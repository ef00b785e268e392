# phasebuf

## Design

The buffer turns one differential ring pair (each node 0.05 to 0.55 V) into a rail-to-rail clock. We use a
pseudo-differential PMOS input with the sources on vdd. With the ring common mode at 0.3 V the input devices see
about 1.5 V of source-gate voltage, so they stay in saturation at every corner even though pfet_01v8 has a
threshold near 1.0 V at these lengths. A tail source was tried first and had no headroom left at 1.71 V.

M1 (gate inp) feeds the diode Mn1, and Mn2 mirrors that current onto node a, where M2 (gate inn) sources its own
current. The net current into a is zero at the input crossing whatever the common mode. Node a is the input of a
transimpedance stage (Mk1, Mk2 and R1 of about 61 kOhm), which holds a near its trip point and turns the current into a
swing on k. A restoring inverter (Mm1, Mm2) and a two-stage driver (Mn3/Mp3, Mo1/Mo2) follow. The transimpedance
stage and the restoring inverter use lvt devices because at ss and -40 C the regular devices reach the trip point
with almost no overdrive and the stage loses its gain. The Mm2/Mm1 ratio sets the duty cycle and was trimmed to
centre it over the five corners.

The cell needs no bias current. Mb0 is kept as the diode on ibias so that the shared 10 uA line still splits into
1.25 uA per buffer as the bias cell expects.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| inp | input | ring node, in phase with out |
| inn | input | complementary ring node |
| ibias | input | diode to vss, takes 1.25 uA of the shared line |
| out | output | CMOS clock, high while inp is above inn |

## Key sizes

| Device | Type | W/L (um) | Role |
|--------|------|----------|------|
| M1, M2 | pfet_01v8 | 2/1.2 | input pair, 2.4 um2 each |
| Mn1, Mn2 | nfet_01v8 | 0.6/1 | current mirror |
| Mk1 / Mk2 | nfet_01v8_lvt / pfet_01v8_lvt | 0.42/0.15 / 0.84/0.35 | transimpedance inverter |
| R1 | res_high_po_0p35 | L = 60 | feedback, about 61 kOhm |
| Mm1 / Mm2 | nfet_01v8_lvt / pfet_01v8_lvt | 1.4/0.15 / 1.75/0.35 | restoring inverter, duty trim |
| Mn3 / Mp3 | nfet_01v8 / pfet_01v8 | 3/0.15 / 7/0.15 | predriver |
| Mo1 / Mo2 | nfet_01v8 / pfet_01v8 | 6/0.15 / 22/0.15 | output driver |

## Results

All figures are from the schematic. The transient figures come from `bench/blocks/phasebuf.sp` (two antiphase sine
waves, 0.3 V offset, 0.25 V amplitude, through 1 kOhm each, 50 fF load, cycle 10 measured) with the corner header
swapped. Delay runs from the crossing of inp and inn at the buffer pins to the 0.9 V crossing of out. Edges are 10 to
90 % of the supply.

| Corner | Delay rise (ps) | Delay fall (ps) | Duty (%) | Rise (ps) | Fall (ps) | Power (mW) |
|--------|-----------------|-----------------|----------|-----------|-----------|------------|
| tt, 1.8 V, 27 C | 504 | 512 | 50.7 | 60 | 58 | 0.454 |
| ss, 1.71 V, 125 C | 647 | 626 | 48.3 | 68 | 75 | 0.405 |
| ff, 1.89 V, -40 C | 406 | 424 | 51.5 | 51 | 48 | 0.511 |
| ss, 1.71 V, -40 C | 585 | 602 | 51.4 | 65 | 61 | 0.362 |
| ff, 1.71 V, 125 C | 526 | 521 | 49.6 | 64 | 64 | 0.454 |

The same bench at 500 MHz and 1.1 GHz keeps the duty cycle between 47.3 % (ss, 1.1 GHz) and 51.7 % (ff, 1.1 GHz)
at all five corners. The slowest edge is 82 ps (rise, ss, 500 MHz). The edges slow down at the lower frequency because
the restoring inverter still sees the slope of the input. With 60 fF (phase 0 with the prescaler clock input) at ss
the fall time is 80.5 ps and the duty cycle 48.4 %.

The input capacitance is 14.0 fF on inp and 14.2 fF on inn at tt (`bench/blocks/phasebuf_cin.sp`, small signal at
the 0.3 V crossing, 800 MHz), and 13.9 to 14.4 fF at ss and ff. This is above the 10 fF aim. With 1 kOhm of ring
output resistance it adds about 14 ps to the delay.

## Failures and fixes

- The first version had a tail-fed PMOS pair with NMOS diode loads, folded back through PMOS mirrors. The PMOS diode
  node (about 35 fF at 16 uA) had a 275 ps time constant and the output came out a half period late. We removed the
  PMOS mirrors from the signal path.
- With a tail source the pair's common source sat at 1.46 to 1.57 V at tt, leaving the tail 0.2 to 0.35 V, and the
  tail current fell 30 % below its mirror ratio. NMOS sinks sized from the same reference then outweighed the pair
  and the output stopped toggling. The pseudo-differential input with sources on vdd removed the tail.
- A high-impedance comparator node (the pair current against its mirror) integrated a current that grows from zero
  at the crossing, which took about 170 ps to move the node to the next trip point. The feedback resistor R1 holds
  node a near its trip point instead.
- At ss and -40 C the regular-threshold transimpedance inverter had a threshold sum of about 1.63 V against 1.71 V of
  supply. Its gain collapsed and the duty cycle fell to 43 % (the run with regular devices). Moving Mk1, Mk2, Mm1 and
  Mm2 to lvt devices brought ss at -40 C to 51.4 %.
- Two symmetric chains (one per input phase) joined by a cross-coupled latch held the duty cycle well, but drew
  0.53 mW at tt with junction areas included. We kept a single chain and centred the duty cycle with the Mm2/Mm1 ratio.

## Open issue: delay spread with mismatch

The cell does not yet meet the matching target. `bench/blocks/phasebuf_mismatch.sp` (kit tt_mm section, seeds 1 to
20, schematic) gives a rise delay of 504.7 ps with 8.8 ps standard deviation, so an adjacent phase spacing would
spread by about 12.4 ps against the 2.4 ps allowed. The duty cycle stays within 48.7 to 52.2 % over the same
samples.

Offsets were stepped one device at a time, each by its own one-sigma threshold shift. The largest contributors to
the rise delay are Mk1 (4.6 ps, 0.063 um2 lvt device), the mirror Mn1/Mn2 (2.0 and 2.3 ps) and the input pair M1/M2
(1.2 and 2.1 ps). The input devices run at about 0.5 V overdrive, so their low gm/I lets the mirror offset count
several times over when referred to the input. The transimpedance output k moves only a few mV/ps, so the trip
offset between Mk1/Mk2 and Mm1/Mm2 turns directly into delay. Enlarging the lvt devices fourfold added about 100 ps
of delay and moved the duty cycle by 4 to 5 %, so it was not kept.

A fix needs gain in front of the conversion. We expect a tail-fed PMOS pair at low overdrive with res_high_po loads
(whose mismatch is small) ahead of this converter to cut the input-referred offset, provided the tail headroom at
1.71 V is solved. The input pair area then has to grow to about 4 um2 per device, which raises the input capacitance
towards 25 fF.
