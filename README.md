# Ankiro

Ankiro is an integer-N charge-pump PLL on SKY130 that turns a 50 MHz reference into eight clock phases at 600 to
800 MHz (N = 12 to 16) for the receive samplers of several serial lanes. It runs from 1.8 V (5 % either way) over
-40 to 125 C. A four-stage differential ring gives the eight phases directly, and a 4-bit capacitor bank on every
ring node sets the band. The loop filter is followed by the noise-attenuating network of Maxim, Poorfard and Kao
("A Sub-1.5° rms Phase-Noise Ring-Oscillator-Based Frequency Synthesizer", ISSCC paper 33.7, section on the
noise-attenuating loop filter): an nfet_01v8_lvt source follower in deep n-well, a res_high_po divider of ratio 2 and
an lvt diode offset, so the filter capacitor can be about half of what the loop would otherwise need.

```
ref_in -> refbuf -> pfd -> cp (+cpamp) -> lpf -> atten -> ring (+bank) -> phasebuf x8 -> phase[7:0]
             |        ^       ^ icp[5:0]     ^ calforce      ^ band[3:0]        |
             |        +---- swallow <- prescaler <----------------------------- phase[0]
             +--> ref_clk (control logic)     meas_clk (ring / 4), div_clk
```

Every leaf cell is an xschem schematic in `schematic/`, drawn on the kit's symbols with junction areas and
estimated wire loads (ideal capacitors named Cw_NET, dropped once the cell is drawn). The level above the leaves is
hand-written SPICE (`spice/ankiro.spice`), and so is the copy of the prescaler's clock input inverter that loads
phases 1 to 7. Design notes for each cell, with the failures met and their fixes, are in `doc/notes/`.

The ring with its bank is drawn in Magic by one Tcl script (`layout/ring.tcl`, `make layout`) from the kit's device
generators, and every bench that holds the oscillator (tuning, phases, replica, bandwidth, model and loop) runs its
extraction. DRC, LVS (Magic's extraction matched by netgen) and the extraction are signoff's own checks of the drawn
ring in `signoff/ring.toml`; the project has no DRC or LVS script of its own. Every other cell is simulated from its
schematic.

The loop was first sized by `model/size_loop.py` for 221 MHz/V, R = 20 kOhm, C1 = 32 pF and C2 = 0.9 pF, and is
now sized on the loop that the model bench measures (the rest of the vf node, the ring's lag and the dividers'
delay) with R = 19 kOhm, C1 = 32 pF and C2 = 0.1 pF (lpf note, "Sizing"). The
control logic trims the pump current at start-up so that Kvco x Icp x R / N stays put, and the phase-domain model in
`model/` emulates that trim from block simulations at each corner (`doc/notes/model.md`).

The control logic (`rtl/ankiro_ctrl.sv`, clocked by the squared reference) brings the PLL up from reset: bias,
ring on, a binary band search at V_mid with one more count of the neighbouring band, the Kvco measurement at V_lo
and V_hi over 192 reference cycles each, the pump trim, and loop closure with the phase detector's clear and the
divider reset released on one reference edge. Its lock detector captures a Gray-coded div_clk count on the falling
reference edge, and loss of lock is the sum of the window differences. See `doc/notes/logic.md`.

## Results

Every figure below is from the schematics (no cell is drawn yet) or from the model fitted to them, as the Source
column says, and each names its run in the notes under the table. Rows of the specification that are not met or not
built stand in `signoff/pending` with their reasons and best figures.

| Figure | Limit | tt | ss (125 C, 1.71 V) | ff (-40 C, 1.89 V) | Source |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at the window floor | at most 600 MHz | 384.4 MHz | 287.7 MHz | 528.6 MHz | tuning bench, schematic (1) |
| Highest frequency, band 15 at the window ceiling | at least 800 MHz | 1332.4 MHz | 1083.2 MHz | 1675.4 MHz | tuning bench, schematic (1) |
| Least overlap of adjacent bands | at least 20 % | 46.6 % | 28.2 % | 60.4 % | tuning bench, schematic (1) |
| Replica loop phase margin (project row) | at least 60 deg | 99.8 deg | 93.8 deg | 100.6 deg | replica bench, schematic (1) |
| Worst adjacent phase spacing error, 20 samples | at most 12 ps | 10.50 ps | | | phases bench, schematic (2) |
| Least bandwidth over N = 12 to 16, after trim | at least 1.8 MHz | 2.16 MHz | 1.97 MHz | 2.24 MHz | bandwidth bench, model (3) |
| Greatest bandwidth over N = 12 to 16, after trim | at most 3.3 MHz | 2.49 MHz | 3.00 MHz | 2.46 MHz | bandwidth bench, model (3) |
| Least phase margin over N = 12 to 16 | at least 55 deg | 61.5 deg | 57.8 deg | 61.2 deg | bandwidth bench, model (3) |
| Cold lock from reset, band search and trim | at most 20 us | 18.0 us | 18.9 us | 18.9 us | model bench, RTL in Icarus against the model (3) |
| Relock after 100 us of standby | at most 2 us | 1.30 us | 1.76 us | 1.14 us | model bench, model (3) |
| Lock wander, 10 reference cycles, N = 16 | at most 20 ps | 10.26 ps | 1.96 ps | 3.42 ps | loop bench, lock run, schematic (4) |
| Output frequency error, 10 reference cycles | at most 100 ppm | 56.7 ppm | 10.3 ppm | 17.7 ppm | loop bench, lock run, schematic (4) |
| Supply power at 800 MHz in lock | at most 14 mW | 6.34 mW | | | loop bench, lock run, schematic (4) |
| Model against transistors on a 1 ns phase step | at most 20 % | 12.6 % | 13.6 % | 8.9 % | loop bench, settling run (behavioural ring and dividers, other cells schematic) and model (4) |
| Static phase error (stretch) | at most 100 ps | +29.3 ps | +14.3 ps | +10.1 ps | loop bench, lock run, schematic (4) |
| Failed checks of the logic bench | 0 | 0 | | | logic bench, RTL in Icarus (5) |
| Outputs unknown after reset | 0 | 0 | | | logic bench, RTL in Icarus (5) |

The crossings (1.71 V) of the tuning bench in the same run give 306.7 to 1135.1 MHz with 28.1 % at ss, -40 C,
287.7 to 1083.2 MHz with 28.2 % at ss, 125 C, 507.6 to 1505.8 MHz with 46.3 % at ff, -40 C and 480.4 to 1399.8 MHz
with 41.7 % at ff, 125 C.

(1) `bash .ci/run` on a clean clone of commit 2b58844 (CI=true, an empty HOME, nothing else running), which ran the
tests and `signoff run signoff/ankiro.toml` whole. It ended SIGNOFF OPEN, every failing item listed in
`signoff/pending`: every row of the specification that has a bench met its limit at every corner, and the three
faults were caught (band bit: overlap -39.6 to -86.7 %, pump DAC: bw_max 4.54 to 4.99 MHz, band search: 6 failed
checks). An earlier clean-clone run of 477a718 gave the same figures to the last digit, but missed the band-bit
fault: its overlap measurement stopped the tuning bench on bands out of order instead of giving a failing figure, so
signoff saw no row go from pass to fail (`tests/measure.test`, overlap-wrong-order).

(2) The run of (1), seeds 1 to 20 with the kit's mismatch models: 6.14 to 10.50 ps, worst in sample 19. The phase
buffer now has its standby devices, and the bench counts eight cycles from 70 ns, after the buffers' recovery
(`doc/notes/phasebuf.md`, "Phases bench"). The phase spacing is a binding row of the extracted ring and is run again
on it once the ring is drawn.

(3) The run of (1). The bandwidth bench fits the pump, its DAC, the filter, the attenuator, the vf node, the ring's
lag and gain at the trim taps and lock points, and the dividers' delay at the corner, and evaluates the trimmed loop
at N = 12 to 16 with G = 83 (`doc/notes/model.md`). The model bench makes the same fits and adds the divider restart,
the pump's current after its enable edge, leakage and calforce's drive, and runs the control logic in Icarus around
a plant made from them for cold lock. Relock includes the pump from its enable edge, which now delivers its settled
current within 20 ns (pump note, "Standby"); on the pump as it was, relock at ss was 2.04 us.

(4) The run of (1), the loop bench in its two-run form with the model fitted at the same corner (loop notes). The
settling run has a behavioural ring and dividers fitted at the corner and every other cell on transistors. The lock
run has every cell on transistors for ten reference cycles, started at the settling run's static error, and its
figures include the pull-in to its own. Two correction runs, 40 ps behind and 40 ps ahead of the lock run's end,
moved vf 3.08, 2.96 and 4.11 mV apart at tt, ss and ff against 3.77, 3.78 and 4.09 mV that the pump's measured current
gives on the measured vf capacitance. At ss, -40 C, 1.71 V (outside CI) the bench gives 9.45 ps, 49.5 ppm and a static
error of +102.6 ps, over the stretch limit (loop notes, "Slow-cold crossing").

(5) The run of (1), with G = 83 and the plant built from the tt fits alone.

### CI time

The run of (1) took 35 minutes: 3 minutes of tests and netlists, 1402 s for the specification's rows and 617 s for
the three faults. CPU seconds are the bench's own sum over its ngspice runs, with the machine full.

| Bench | Corners and samples | CPU a run (s) | Wall a run (s) |
|---|---|---|---|
| tuning | tt, ss, ff and the four crossings | 240 to 324 | 241 to 326 |
| phases | 20 samples at tt | 73 to 100 | 73 to 101 |
| replica | tt, ss, ff | 7 to 19 | 7 to 19 |
| bandwidth | tt, ss, ff | 270 to 368 | 272 to 370 |
| model | tt, ss, ff | 492 to 634 | 505 to 649 |
| loop | tt, ss, ff | 610 to 710 | 615 to 714 |
| logic | once | | 11 |
| faults | band bit (tuning, 3 corners), pump DAC (bandwidth, 3 corners), band search (logic) | | 617 for the stage |

The loop benches start last in the stage, and the loop at ff sets its end.

### Standby

In standby the ring's tails, the dividers and the pump's T-switches on vf stop, while the codes and vf are held.
The pump's legs keep running into vdum, with the detector's clear holding up and dn low, so enabling the pump moves
no bias node and its currents are within 0.1 % of settled from 20 ns after pump_en (`bench/blocks/cp_enable.sp`,
pump note). Each phase buffer turns its tail off and parks its converter with the output low, so the eight draw
under 15 uA in standby against 0.9 to 2.7 mA before. On exit every phase is held high for 14 to 26 ns and the buffers
settle within 34 to 56 ns, inside the 100 ns for which the logic holds the divider in reset
(`bench/blocks/phasebuf_standby.sp`, phase buffer note).

The first transistor loop did not hold lock at tt because the ring's replica bias amplifier oscillated: its Miller
capacitor ran straight to vbn, so its right-half-plane zero sat near its unity-gain frequency, and the ring period
swung from 1.16 to 1.47 ns. A nulling resistor and a stronger second stage give it more than 87 degrees of margin at
every corner and crossing run (`doc/notes/ring.md`, "Replica loop compensation").

![Settling run of the loop bench at every corner: behavioural ring and dividers, other cells on transistors (clean-clone run of 8afad07)](doc/lock.png)

![Model against the settling run of the loop bench at every corner (clean-clone run of 8afad07)](doc/step.png)

![Tuning curves at tt from the tuning bench, three points a band (clean-clone run of 8afad07)](doc/tuning_tt.png)

![The drawn ring: four stages around the centre with their banks, the bias rows on the right (`make layout-plot`)](doc/ring_layout.png)

The plots come from the clean-clone run of 8afad07 (`make plots`) and were not drawn again from the run of (1). No
whole transistor run (`make loop-long`) has been made on the present tree.

## Ports of the top level

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_in | in | 50 MHz reference, AC coupled inside |
| bias_en | in | bias on |
| ring_en | in | ring tails and phase buffers on (low in standby) |
| pump_en | in | pump's outer T-switch halves on vf closed (low in standby, when the pump runs into vdum) |
| clr | in | holds the phase detector cleared |
| div_rst | in | divider reset, held with div_clk high and released on a ring edge by the prescaler's synchronizer |
| fix4 | in | prescaler held at divide by 4 for counting the ring |
| sel0, sel1 | in | calibration forcing of vf (01 V_lo, 10 V_hi, 00 released) |
| band0 to band3 | in | band code, 15 fastest |
| icp0 to icp5 | in | pump current code, Icp = (8 + code) x 1 uA |
| nsel0 to nsel2 | in | N - 12 |
| phase0 to phase7 | out | eight phases, 45 degrees apart, CMOS |
| ref_clk | out | squared reference for the control logic |
| div_clk | out | divided clock |
| meas_clk | out | prescaler output, the ring divided by 4 or 5 |

## Register map

`ankiro_ctrl` (`rtl/ankiro_ctrl.sv`) has an 8-bit register port synchronous to ref_clk: a write strobe `reg_write`,
`reg_address[3:0]`, `reg_write_data[7:0]` and `reg_read_data[7:0]`, which follows the address without a clock.
The whole sequence starts by itself three reference edges after reset is released, with N = 16. A write of N in the
first 1 us (the bias wait) is taken without a restart, so a part that needs another N writes it then. Writing 1 to
start reruns the whole sequence from the bias wait. Lost and every later accepted write of N restart the band search.
A standby request made during calibration is taken when calibration ends, and a part in standby keeps its codes
until it wakes.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0x0 | control | read, write | bit 0 start (reads 0), bit 1 standby, bit 2 band override on, bit 3 icp override on |
| 0x1 | n | read, write | N, 12 to 16, 16 after reset. Any other value is refused and sets bad_n |
| 0x2 | band_override | read, write | band[3:0] used in place of the band search while the band override is on |
| 0x3 | icp_override | read, write | icp[5:0] driven in place of the trimmed code while the icp override is on |
| 0x4 | status | read, write 1 to clear | bit 0 lock, bit 1 lost (cleared by writing 1), bit 2 no_band, bit 3 cal_fail, bit 4 bad_n (cleared by writing 1), bit 5 calibrating, bit 6 in standby |
| 0x5 | band | read | band[3:0] on the pins |
| 0x6 | icp | read | icp[5:0] on the pins |
| 0x7 | band_count | read | meas_clk count of the kept band over 32 reference cycles, held at 255 |
| 0x8, 0x9 | low_count | read | meas_clk count at V_lo over 192 reference cycles, bits 7:0 and 11:8 |
| 0xA, 0xB | high_count | read | meas_clk count at V_hi over 192 reference cycles, bits 7:0 and 11:8 |
| 0xC | state | read | sequencer state (0 idle, 1 bias wait, 10 loop closed, 11 standby, 13 no band, 14 overdrive) |

## Set-up and use

The project needs the SKY130 kit in `$PDK_ROOT`, ngspice, xschem and tclsh, and the sign-off command `signoff`
(installed on the design machines, see `signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed
off. On a fresh machine two commands do all the set-up:

```
make loop     # netlists every schematic and runs the loop bench (settling and lock runs) at tt
make check    # runs the tests, netlists every schematic and runs signoff on every configuration in signoff/
```

`.ci/run` calls `make check`. Block development benches are plain ngspice decks in `bench/blocks/`, run from the
project root after `make netlist models`. `bench/dev/` holds the behavioural development deck and the stand-ins
used to close the loop while swapping cells in, and is never used by a sign-off bench.

Open items, every row of the specification not yet met or built, stand in `signoff/pending`.
