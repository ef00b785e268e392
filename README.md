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

The ring is drawn, and every bench that holds it runs its extraction (capacitance only, as signoff extracts it).
Every other cell is simulated from its schematic, and the loop dynamics come from the model fitted to block runs at
each corner, as the Source column says. Each figure names its run in the notes under the table. Rows of the
specification that are not met or not built stand in `signoff/pending` with their reasons and best figures.

| Figure | Limit | tt | ss (125 C, 1.71 V) | ff (-40 C, 1.89 V) | Source |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at the window floor | at most 600 MHz | 392.9 MHz | 315.4 MHz | 488.4 MHz | tuning bench, extracted ring (1) |
| Highest frequency, band 15 at the window ceiling | at least 800 MHz | 1013.0 MHz | 861.2 MHz | 1194.5 MHz | tuning bench, extracted ring (1) |
| Least overlap of adjacent bands | at least 20 % | 49.57 % | 21.92 % | 65.72 % | tuning bench, extracted ring (1) |
| Kvco at 800 MHz, the band of N = 16 | | 195.3 MHz/V | 136.1 MHz/V | 267.2 MHz/V | bandwidth bench, extracted ring (10) |
| Ring alone, band 15 at the window ceiling | at least 800 MHz | 974.4 MHz | 829.1 MHz | 1155.3 MHz | ring bench, extracted ring (2) |
| Spread of the eight node capacitances (project row) | at most 2 fF | 0.75 fF | | | ring bench, extraction (2) |
| Area of the drawn ring | | 28153 um2 | | | signoff's bounding box of the drawn ring (2) |
| Replica loop phase margin (project row) | at least 60 deg | 89.3 deg | 84.7 deg | 71.6 deg | replica bench, extracted ring (1) |
| Worst adjacent phase spacing error, 20 samples | at most 12 ps | 10.97 ps | | | phases bench, extracted ring, buffers schematic (3) |
| Least bandwidth over N = 12 to 16, after trim | at least 1.8 MHz | 1.95 MHz | 2.29 MHz | 2.18 MHz | bandwidth bench, model (4) |
| Greatest bandwidth over N = 12 to 16, after trim | at most 3.3 MHz | 2.82 MHz | 2.85 MHz | 2.56 MHz | bandwidth bench, model (4) |
| Least phase margin over N = 12 to 16 | at least 55 deg | 61.5 deg | 56.6 deg | 61.9 deg | bandwidth bench, model (4) |
| Cold lock from reset, band search and trim | at most 20 us | 18.0 us | 18.9 us | 18.8 us | model bench, RTL in Icarus against the model (4) |
| Relock after 100 us of standby | at most 2 us | 1.26 us | 1.60 us | 1.12 us | model bench, model (4) |
| Lock wander, 10 reference cycles, N = 16 | at most 20 ps | 8.52 ps | 1.08 ps | 0.83 ps | loop bench, lock run, extracted ring (5) |
| Output frequency error, 10 reference cycles | at most 100 ppm | 46.4 ppm | 6.3 ppm | 8.4 ppm | loop bench, lock run, extracted ring (5) |
| Supply power at 800 MHz in lock | at most 14 mW | 6.87 mW | | | loop bench, lock run, extracted ring (5) |
| Model against transistors on a 1 ns phase step | at most 20 % | 11.3 % | 12.8 % | 11.1 % | loop bench, settling run (behavioural ring and dividers, other cells schematic) and model (5) |
| Static phase error (stretch) | at most 100 ps | +25.6 ps | +35.7 ps | +6.9 ps | loop bench, lock run, extracted ring (5) |
| Reference spur at 800 MHz | at most -33 dBc | -73.24 dBc | -76.33 dBc | -71.10 dBc | spur bench, ring's gain from the extracted ring, other cells schematic (7) |
| vf droop in 100 us of standby at 125 C, 1.71 V (project row) | at most 30 mV | 0.28 mV | 0.25 mV | 0.32 mV | standby bench, leakage run (8) |
| Edges in standby, phases and div_clk (project row) | 0 | 0 | 0 | 0 | standby bench, extracted ring (8) |
| First phase error after standby exit (project row) | at most 2 ns | +444 ps | +67 ps | +39 ps | standby bench, extracted ring (8) |
| First correction against the error's sign (project row) | 0 | 0 | 0 | 0 | standby bench, extracted ring (8) |
| Supply current in standby | | 710 uA | 708 uA | 740 uA | standby bench, extracted ring (8) |
| Worst setup slack of the logic, slow Liberty corner, 5 % derate | at least 0 ns | 0.464 ns | | | flow bench, routed by the flow (9) |
| Worst hold slack of the logic, fast Liberty corner, 5 % derate | at least 0 ns | 0.208 ns | | | flow bench, routed by the flow (9) |
| Routing violations of the logic | 0 | 0 | | | flow bench, routed by the flow (9) |
| Routed logic, standard cells and their area | | 2034 cells, 20061 um2 | | | flow bench, routed by the flow (9) |
| Failed checks of the logic bench | 0 | 0 | | | logic bench, RTL in Icarus (6) |
| Outputs unknown after reset | 0 | 0 | | | logic bench, RTL in Icarus (6) |

The crossings (1.71 V) of the tuning bench in the same run give 300.7 to 833.3 MHz with 31.86 % at ss, -40 C,
465.6 to 1076.8 MHz with 53.01 % at ff, -40 C and 484.8 to 1053.0 MHz with 23.91 % at ff, 125 C (ss, 125 C, 1.71 V is
the ss corner itself). In the run of (1) the tuning bench also counted the gain at 800 MHz in the band whose range
holds 800 MHz nearest its middle: 222.8, 132.1 and 272.4 MHz/V at tt, ss and ff and 113.8 to 313.7 MHz/V over the
corners and crossings, against 204 to 382 MHz/V on the schematic ring. It no longer does (CI time, below), so the gain
over the crossings has not been measured since; the pump trim holds the bandwidth rows with G = 83 at every corner.

(1) `bash .ci/run` on a clean clone of commit 35e6fd6 (CI=true, an empty HOME, nothing else running), which ran the
tests, drew and extracted the ring, and ran `signoff run` whole on `signoff/ankiro.toml` and `signoff/ring.toml`.
It ended SIGNOFF OPEN on `signoff/ankiro.toml`, every failing item listed in `signoff/pending`: every row of the
specification that has a bench met its limit at every corner, and the three faults were caught (band bit, now drawn
in the layout as well as the schematic: overlap -32.64 to -96.16 %; pump DAC: bw_max 4.00 to 4.57 MHz; band search:
6 failed checks). It ended SIGNOFF PASS on `signoff/ring.toml`, with the widened-wire fault caught (node capacitance
spread 6.87 fF).

(2) The run of (1), `signoff/ring.toml`: DRC, LVS and the extraction passed. The ring bench runs the extracted ring
alone with 26.9 fF a node in place of its phase buffers, the bias cell and the attenuator from their schematics.
Against the same deck on the ring's schematic the extracted ring keeps 0.69, 0.71 and 0.66 of the speed at tt, ss and
ff (ring note, "Speed of the extracted ring"). The node capacitances are 43.19 to 43.93 fF of wiring each (ring
note, "Extracted node capacitance").

(3) The clean-clone CI run of a2a93b3 (CI time, below), seeds 1 to 20 with the kit's mismatch models: 4.16 to
10.97 ps, worst in sample 2 (the run of (1), with the earlier search runs: 4.18 to 10.95 ps). Without mismatch the
error is 0.70 ps, and the random part is 3.64 ps a spacing, most of it the phase buffer's own delay
spread (phase buffer note). The buffer is not drawn, so its own wiring is not in these figures.

(4) The run of (1). The bandwidth bench fits the pump, its DAC, the filter, the attenuator, the vf node, the ring's
lag and gain at the trim taps and lock points, and the dividers' delay at the corner, and evaluates the trimmed loop
at N = 12 to 16 with G = 83 (`doc/notes/model.md`). The model bench makes the same fits and adds the divider restart,
the pump's current after its enable edge, leakage and calforce's drive, and runs the control logic in Icarus around
a plant made from them for cold lock. With the extracted ring, the fits of this run would give G = 85; G stays 83,
with which every bandwidth row holds.

(5) The run of (1), the loop bench in its two-run form with the model fitted at the same corner (loop notes). The
settling run has a behavioural ring and dividers fitted at the corner and every other cell on transistors. The lock
run has every cell on transistors, the ring from its extraction, for ten reference cycles, started at the settling
run's static error, and its figures include the pull-in to its own. Two correction runs, 40 ps behind and 40 ps
ahead of the lock run's end, moved vf 3.08, 2.92 and 4.29 mV apart at tt, ss and ff against 3.78, 3.78 and 4.21 mV
that the pump's measured current gives on the measured vf capacitance. At ss, -40 C, 1.71 V (outside CI, schematic
ring) the bench gave 9.45 ps, 49.5 ppm and a static error of +102.6 ps, over the stretch limit (loop notes,
"Slow-cold crossing"); it has not been run there on the extracted ring.

(6) The run of (1), with G = 83 and the plant built from the schematic ring's tt fits (`signoff/pending`,
logic-plant-extracted).

(7) The spur bench at each corner (`signoff sim signoff/ankiro.toml spur --corner C`, commit 9c53d00, and the same
figures again in a clean clone of efa62da with an empty HOME). It holds the
reference buffer, detector, pump, cpamp, filter, calforce and attenuator in lock at 800 MHz, at the divided-edge
offset that holds vf steady, and takes the ripple at 50 MHz on vc after the attenuator's Cp2 pole. The ring's gain
from vc (376, 242 and 509 MHz/V) and the load on vc come from the extracted ring. The supply is ideal, and the
ring's supply term is set against it in the pump note ("Reference spur").

(8) The standby bench at each corner (`signoff sim signoff/ankiro.toml standby --corner C`, commit 9423ade, and
the same figures again at tt and ff in a clean clone of efa62da with an empty HOME). It runs
the whole loop on transistors in lock at 800 MHz, the ring from its extraction, through entry, a ten-cycle hold
that carries the corner's 100 us droop and exit, with the control pins moved on reference edges as the logic
moves them (loop notes, "Standby on transistors"). The droop comes from the leakage out of vf at the lock point
at the corner's process, 125 C and 1.71 V. The relock row stays the model's.

(9) The flow bench (`signoff sim` of the flow bench, commit 2ea9834, and the same figures again in a clean clone of
efa62da with an empty HOME): the control logic through the stock
OpenROAD flow on sky130hd by `flow/ctrl.tcl`, timed on the flow's own extraction at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The die is 61583 um2 at 30 % core utilisation, and
the cell count and area leave out fills and well taps (`doc/notes/flow.md`).

(10) The clean-clone CI run of 52808fd (CI time, below): the slope of the bandwidth bench's curve at the lock point
of N = 16 (bands 13, 15 and 10 at tt, ss and ff). The loop bench's preset gives 196.4, 130.2 and 259.5 MHz/V in the
same run, from its parabola through three counts in the same band.

### CI time

The last clean-clone CI run, of 781b899 (`.ci/run` with CI=true and an empty HOME, started 08:57, nothing else of
weight running), took 4978 s (83 minutes) on a machine of eight cores whose ngspice runs about 3.2 times slower than
that of the 46-minute run of (1): about 2 minutes of tests, netlists and the drawing, 4399 s for the
specification's rows of `signoff/ankiro.toml`, 401 s for its three faults, all caught (band bit: overlap -96.16 to
-32.64 %; pump DAC: bw_max 3.995 to 4.566 MHz; band search: 6 failed checks), and about 1.5 minutes for
`signoff/ring.toml` (SIGNOFF PASS, its wire fault caught). `signoff/ankiro.toml` ended SIGNOFF OPEN with the jitter
row, which has no bench yet, as its one open item. The worst, least and greatest figure of every row, as signoff
prints them, came out as in the run of a2a93b3 below and in the table above. The change from that run is the
priority of the benches: tuning, phases, model and bandwidth run at nice 5 (`signoff/ankiro.toml`), so the loop,
spur and standby benches, which share the loop's first runs, get the cores first. Their runs came about 14 minutes
earlier (the loop's settling runs 40 to 48 minutes in against 54 to 64), the loop and standby benches ended 61 to
72 minutes in, and the model and bandwidth benches, now behind them, 58 to 73 minutes in.

The run before, of a2a93b3 (started 07:18), took 5730 s (95.5 minutes): about 2.5 minutes of tests, netlists and
the drawing, 5068 s for the specification's rows, 425 s for the faults, with the same figures; the phases row, whose
search runs changed (below), gave 4.16 to 10.97 ps.

CPU seconds in the run of a2a93b3, summed over each bench's ngspice runs (a run that took another's files
counts zero):

| Bench | Corners and samples | CPU a run (s) | CPU in all (s) | Runs, of them taken from another |
|---|---|---|---|---|
| tuning | tt, ss, ff and the four crossings | 995 to 1253 (0 at ss, 125 C, 1.71 V) | 6444 | 21, 3 |
| phases | 20 samples at tt | 308 to 419 | 7493 | 169, 0 |
| replica | tt, ss, ff | 30 to 81 | 148 | 6, 3 |
| bandwidth | tt, ss, ff | 1470 to 2063 | 5488 | 40, 8 |
| model | tt, ss, ff | 1038 to 1320 | 3479 | 70, 35 |
| spur | tt, ss, ff | 675 to 1343 | 3031 | 53, 6 |
| loop | tt, ss, ff | 1958 to 2394 | 6444 | 51, 15 |
| standby | tt, ss, ff | 1031 to 1097 | 3217 | 42, 36 |
| flow | once, two threads | about 20 minutes of wall time | | |
| fault pump DAC (bandwidth) | tt, ss, ff | 28 to 29 | 86 | 40, 31 |
| fault band bit (tuning) | tt, ss, ff | 652 to 810 | 2152 | 9, 3 |

That is 35744 CPU s of ngspice for the specification's rows, against about 46000 in the run of 52808fd below (with
its spacing runs at 12.5 ps, now 6.25 ps again). What changed since that run:

- A deck is simulated once in a signoff run (`spice::run_all`, `spice::deck_key`, `tests/spice.test`). Its key is
  a digest of the deck's text, with its folder and the project's root taken out, of the cards outside any
  subcircuit in every file it reads (comment lines left out), and of every subcircuit its instances reach. A deck
  with the key of one already run takes that run's log and output files; a failed run is not taken; two benches
  that reach one deck at once take turns on a lock. So the bandwidth and model benches share their band walk,
  curves, window curves, ring lag and block runs, the loop, spur and standby benches their band search, preset,
  start run and ring lag, and the tuning bench's crossing at ss, 125 C and 1.71 V is the ss corner itself. A fault's
  run takes the decks of the run it was planted in wherever its patch leaves a deck's key alike: the pump DAC
  fault's bandwidth bench ran 9 of its 40 decks and took 42 s, against 1278 s in the run of 52808fd, with the same
  figures.
- The phases bench's search runs count the ring's own phase 0 from 40 ns and stop at 52 ns (phase buffer note,
  "Search runs"): 20 samples took 7493 CPU s against about 8700 at 6.25 ps before.
- The tests run over one process a core (pytest-xdist).

In the run of a2a93b3 the stage's end was set by two chains of runs, not by the cores. Signoff starts the benches in
the order of the specification's rows, so the loop bench started about 31 minutes in, behind the tuning and phases
benches, and its runs follow one another (band search, preset, start run, block fits, settling run, lock run,
correction runs) until about 84 minutes; the standby bench, whose rows are the project's and come last, started 53
to 56 minutes in and took the loop's first runs as they were. From about 70 minutes the machine was no longer full
(load 6.6 of 8). The priority above answers this.

A coarser step for the loop bench's settling run (behavioural ring) was tried on the tt deck of the run of 52808fd:
100 and 200 ps in place of 50 ps took 247 and 195 CPU s against 323, but moved the phase errors by up to 11.3 and
9.9 ps and the last ten by 3 to 4 ps, and the lock run is placed at the settling run's static error, so the step
stays at 50 ps. Each deck that holds the extracted ring spends about 12 s reading and expanding the netlist and
about 5 s on its operating point (ngspice's `rusage` on a tuning deck cut to 1 ns, under load), about 17 s of each
of the 456 runs in a CI run.

The earlier timed run, a clean-clone CI run of 52808fd on this machine, took 7846 s (131 minutes): about 7 minutes
of tests, netlists and the drawing, 6348 s for the specification's rows and 1280 s for the faults. It ended SIGNOFF
FAIL because one phases sample stopped on its settling check with the spacing run at 12.5 ps, which went back to
6.25 ps (phase buffer note, "Step of the spacing run").

The run of (1), on a faster machine, took 46 minutes: about 3 minutes of tests, netlists and the drawing, 1759 s
for the specification's rows of `signoff/ankiro.toml`, 850 s for its three faults and under a minute for
`signoff/ring.toml`.

The 60 minutes that CI aims at are missed on this machine and stand open in `signoff/pending` (ci-time), after three
timed attempts (52808fd: 131 minutes; a2a93b3: 95.5; 781b899: 83). The tuning and phases benches alone hold about
13900 CPU s, which fill the eight cores for about 29 minutes, and the rows' 35700 CPU s about 75 minutes at the least,
so the stage cannot fit 60 minutes here without far fewer simulated nanoseconds or fewer ngspice runs (about 17 s of
reading, expansion and operating point in each of some 450).

### Standby

In standby the ring's tails, the dividers and the pump's T-switches on vf stop, while the codes and vf are held.
The pump's legs keep running into vdum, with the detector's clear holding up and dn low, so enabling the pump moves
no bias node and its currents are within 0.1 % of settled from 20 ns after pump_en (`bench/blocks/cp_enable.sp`,
pump note). Each phase buffer turns its tail off and parks its converter with the output low, so the eight draw
under 15 uA in standby against 0.9 to 2.7 mA before. On exit every phase is held high for 14 to 26 ns and the buffers
settle within 34 to 56 ns, inside the 100 ns for which the logic holds the divider in reset
(`bench/blocks/phasebuf_standby.sp`, phase buffer note).

The standby bench runs the whole loop on transistors, the ring from its extraction, through entry, a hold that
carries 100 us of the corner's droop, and exit (8). No phase or divided edge appears in the hold, the PLL draws 708
to 740 uA there, and the first comparison after exit reads +444, +67 and +39 ps at tt, ss and ff. The pump's first
correction has the error's sign at every corner, and the phase errors after exit follow the model's relock from
the same start within 66, 41 and 15 ps (loop notes, "Standby on transistors").

The first transistor loop did not hold lock at tt because the ring's replica bias amplifier oscillated: its Miller
capacitor ran straight to vbn, so its right-half-plane zero sat near its unity-gain frequency, and the ring period
swung from 1.16 to 1.47 ns. A nulling resistor and a stronger second stage give it at least 71.6 degrees of margin at
tt, ss and ff on the extracted ring in the run of (1) (`doc/notes/ring.md`, "Replica loop compensation").

![Settling run of the loop bench at every corner: behavioural ring and dividers, other cells on transistors (clean-clone run of 35e6fd6)](doc/lock.png)

![Model against the settling run of the loop bench at every corner (clean-clone run of 35e6fd6)](doc/step.png)

![Tuning curves of the extracted ring at tt from the tuning bench, two points a band (clean-clone run of 35e6fd6)](doc/tuning_tt.png)

![The drawn ring: four stages around the centre with their banks, the bias rows on the right (`make layout-plot`)](doc/ring_layout.png)

The plots come from the run of (1) (`make plots RUNS=` its `build/signoff/ankiro/spec`). No whole transistor run
(`make loop-long`) has been made on the present tree.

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
(installed on the design machines, see `signoff help`), and OpenROAD-flow-scripts in `$FLOW_HOME` with yosys and
openroad for the control logic's flow bench. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. On a fresh machine two commands do all the set-up:

```
make loop     # netlists every schematic and runs the loop bench (settling and lock runs) at tt
make check    # runs the tests, netlists every schematic, draws the ring and runs signoff on every configuration in signoff/
```

`.ci/run` calls `make check`. Block development benches are plain ngspice decks in `bench/blocks/`, run from the
project root after `make netlist models`. `bench/dev/` holds the behavioural development deck and the stand-ins
used to close the loop while swapping cells in, and is never used by a sign-off bench.

Open items, every row of the specification not yet met or built, stand in `signoff/pending`.
