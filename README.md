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
estimated wire loads (ideal capacitors named Cw_NET, to be dropped once the cell is drawn). The level above the
leaves is hand-written SPICE (`spice/ankiro.spice`), and so is the copy of the prescaler's clock input inverter that
loads phases 1 to 7. Design notes for each cell, with the failures met and their fixes, are in `doc/notes/`.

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
| Lowest frequency, band 0 at the window floor | at most 600 MHz | 384.3 MHz | 287.7 MHz | 528.6 MHz | tuning bench, schematic (1) |
| Highest frequency, band 15 at the window ceiling | at least 800 MHz | 1332.2 MHz | 1083.0 MHz | 1675.1 MHz | tuning bench, schematic (1) |
| Least overlap of adjacent bands | at least 20 % | 46.6 % | 28.3 % | 60.4 % | tuning bench, schematic (1) |
| Kvco from vf at 800 MHz | | 304 MHz/V | 235 MHz/V | 347 MHz/V | tuning bench, schematic (1) |
| Replica loop phase margin (project row) | at least 60 deg | 99.8 deg | 93.8 deg | 100.6 deg | replica bench, schematic (1) |
| Least bandwidth over N = 12 to 16, after trim | at least 1.8 MHz | 2.16 MHz | 1.89 MHz | 2.24 MHz | model bench, model (2) |
| Greatest bandwidth over N = 12 to 16, after trim | at most 3.3 MHz | 2.50 MHz | 3.09 MHz | 2.47 MHz | model bench, model (2) |
| Least phase margin over N = 12 to 16 | at least 55 deg | 61.6 deg | 57.4 deg | 61.2 deg | model bench, model (2) |
| Cold lock from reset, band search and trim | at most 20 us | 18.0 us | 18.9 us | 18.9 us | model bench, RTL in Icarus against the model (2) |
| Relock after 100 us of standby | at most 2 us | 1.32 us | 1.70 us | 1.12 us | model bench, model (2) |
| Lock wander, 10 reference cycles, N = 16, worse of the two runs | at most 20 ps | 8.32 ps | 2.47 ps | 3.49 ps | loop bench, lock run, schematic (3) |
| Output frequency error, 10 reference cycles, worse of the two runs | at most 100 ppm | 55.6 ppm | 13.7 ppm | 14.8 ppm | loop bench, lock run, schematic (3) |
| Supply power at 800 MHz in lock | at most 14 mW | 6.35 mW | 5.94 mW | 7.39 mW | loop bench, lock run, schematic (3) |
| Model against transistors on a 1 ns phase step | at most 20 % | 13.0 % | 14.1 % | 9.6 % | loop bench, settling run (behavioural ring and dividers, other cells schematic) and model (3) |
| Static phase error (stretch) | at most 100 ps | +33.3 ps | +15.6 ps | -11.1 ps | loop bench, lock run, schematic (3) |
| Worst adjacent phase spacing error, 20 samples | at most 12 ps | 12.97 ps (missed) | | | phases bench, schematic (4) |
| Failed checks of the logic bench | 0 | 0 | | | logic bench, RTL in Icarus (5) |
| Outputs unknown after reset | 0 | 0 | | | logic bench, RTL in Icarus (5) |

The crossings (1.71 V) of the tuning bench in the same run as (1) give 306.7 to 1135.0 MHz with 28.1 % at ss, -40 C,
287.7 to 1083.0 MHz with 28.2 % at ss, 125 C, 507.6 to 1505.7 MHz with 46.3 % at ff, -40 C and 480.3 to 1399.7 MHz
with 41.6 % at ff, 125 C.

(1) `make check` on a clean clone of commit 8afad07 (CI=true, empty HOME), with nothing else on the machine. It ended
SIGNOFF OPEN (every failing item listed in `signoff/pending`) with the three faults caught, in 87 minutes against
the 60 that CI must stay under: 2656 s for the spec stage and 2458 s for the faults, which ran each fault's three
corners two at a time, so the model bench's fault run (about 20 minutes a corner) took two rounds. The model bench
(restart decks, band search and curves) and the tuning bench (its five-point Kvco sweep, which the loop bench's
preset repeats) are the two to shorten.

(2) The clean-clone run of (1), on the tree with the resized filter and the divider's reset. Development runs of the
same tree (`signoff sim signoff/ankiro.toml model --corner C --out build/dev/final_model_C`) gave the same figures. Its loop holds the capacitance of the whole vf
node, the ring's lag from vc and the divider's delay, measured at the corner as the loop bench measures them, and
G = 83 is the value that `model/trim.py` derives from the fits of the same bench (`tests/cases/model_fits_*.json`).
Relock is set by the divider's restart error after standby, taken over three releases through the ring's cycle at
each N and widened to the whole cycle (`doc/notes/model.md`, "Divider restart"). With the first filter (20 kOhm,
32 pF, 0.9 pF), G = 79 and the earlier divider reset, the runs `cases/model_tt`, `dev/model_g79_ss` and
`dev/model_g79_ff` gave 54.7, 47.9 and 56.0 degrees and a relock of 2.48, 3.08 and 1.88 us. The clean-clone run of
(1), with the filter cell's C2 alone in the model and G = 86, gave 62.4, 58.7 and 62.5 degrees and a relock of 2.48,
3.04 and 1.90 us.

(3) The clean-clone run of (1), the loop bench in its two-run form, which development runs of the same tree
(`signoff sim signoff/ankiro.toml loop --corner C --out build/dev/corr_loop_C`) matched to the digits shown, with the model fitted at the
same corner (loop notes, "Two-run form"). The settling run has a behavioural ring and dividers fitted at the corner
and every other cell on transistors. The lock run has every cell on transistors for ten reference cycles, started at
the settling run's static error, and its figures include the pull-in to its own (+24.7 to +35.8 ps at tt). A
correction run from 20 ps behind the lock run's static error moved vf by +0.47, +0.55 and +0.90 mV in its first
comparison. The settling run's own wander and frequency error were 0.62 ps and 2.6 ppm at tt, 0.93 ps and 5.0 ppm at
ss and 2.41 ps and 14.5 ppm at ff. CPU time of the whole bench, its block runs included, 2286, 2331 and 2663 s in the
clean-clone run, with the model bench and other jobs on every core.

(4) The clean-clone run of (1): 20 mismatch samples from 4.52 to 12.97 ps, one of them (sample 10) over 12 ps. The
systematic part, with no mismatch, was 0.89 ps (`signoff sim ... phases --corner tt --samples 0`, run
`dev/phases_tt`), and the random part 4.79 ps a spacing against the 2.4 ps that the budget allows, measured on the
ring before its rework (`doc/notes/phasebuf.md`).

(5) The clean-clone run of (1), with G = 83 and the plant's divided clock held high in reset.

The first transistor loop did not hold lock at tt because the ring's replica bias amplifier oscillated: its Miller
capacitor ran straight to vbn, so its right-half-plane zero sat near its unity-gain frequency, and the ring period
swung from 1.16 to 1.47 ns. A nulling resistor and a stronger second stage give it more than 87 degrees of margin at
every corner and crossing run (`doc/notes/ring.md`, "Replica loop compensation"). The ring's swing reference now
comes from the bias current rather than the supply, which also keeps the ring running at ff, 125 C, 1.71 V, where it
used to stop.

![Lock transient at every corner](doc/lock.png)

![Model against the settling run](doc/step.png)

![Tuning curves at tt](doc/tuning_tt.png)

## Ports of the top level

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_in | in | 50 MHz reference, AC coupled inside |
| bias_en | in | bias on |
| ring_en | in | ring tails on (low in standby) |
| pump_en | in | pump T-switches closed (low in standby) |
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
