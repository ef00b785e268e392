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

The loop was sized by `model/size_loop.py` from the oscillator gain that the tuning bench measures at tt
(221 MHz/V at 800 MHz) and the Cp2 pole that the attenuator bench measures (26.7 MHz). With R = 20 kOhm,
C1 = 32 pF and C2 = 0.9 pF the nominal pump code is 26 (34 uA), which gives a 2.42 MHz bandwidth and 62.8 degrees of
phase margin at N = 16, and 1.80 to 3.21 MHz with at least 60.6 degrees over the 0.78 to 1.25 gain spread (model,
`make sizing`).

The control logic is not built yet. Its lock detector will Gray-code the div_clk window counter and capture it on
the falling reference edge, half a period away from the edges that a locked loop aligns, because a binary count
read while it changes can set lost on a healthy loop. The logic bench will sweep the div_clk delay with jitter.

## Results

All figures are from the schematics (no cell is drawn yet) and come from the sign-off benches as run by
`make check` (`signoff run signoff/ankiro.toml`) on clean clones of commits b322f13 and 3e23a7c, which gave the
same figures. The last of them ended SIGNOFF OPEN. Rows of the specification that are not built or not met yet stand
in `signoff/pending` with their reasons.

| Figure | Limit | tt | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at the window floor | at most 600 MHz | 460 MHz | 353 MHz | not measured (1) | tuning bench |
| Highest frequency, band 15 at the window ceiling | at least 800 MHz | 1208 MHz | 1025 MHz | not measured (1) | tuning bench |
| Least overlap of adjacent bands | at least 20 % | 48.7 % | 35.2 % | not measured (1) | tuning bench |
| Filter window (floor to ceiling) | | 0.977 to 1.550 V | 0.875 to 1.460 V | | tuning bench |
| Kvco from vf at 800 MHz | | 221 MHz/V (band 10) | 193 MHz/V (band 13) | | tuning bench |
| Lock wander, last 10 reference cycles, N = 16 | at most 20 ps | 272 ps (missed) | 18.3 ps | not run (2) | loop bench |
| Output frequency error, last 10 reference cycles | at most 100 ppm | 371 ppm (missed) | 95 ppm | not run (2) | loop bench (3) |
| Supply power at 800 MHz in lock | at most 14 mW | 6.43 mW | 5.81 mW | | loop bench |
| Static phase error (stretch) | at most 100 ps | 0.9 ps | 66 ps | | loop bench |
| CPU time of the 3 us transistor run | | 2330 s | 2115 s | | loop bench (4) |

(1) At ff the ring's load bias does not hold steady either, so the tuning curves are erratic and the tuning run
did not finish within its time limit. This is open in `signoff/pending`.

(2) At ff the loop bench stops in its preset search, because the band's tuning curve does not rise steadily.

(3) Recomputed from the same run's waveforms with the bench's present measurement, which takes the reference
frequency over the same 10 cycles as the output (the b322f13 run printed 384 and 120 ppm, see `doc/notes/loop.md`);
the 3e23a7c run printed these figures itself.

(4) The 3e23a7c run on a lightly loaded machine. The b322f13 run, with other work on the machine, took 3239 s and
3008 s.

The whole loop on transistors holds its mean phase at tt (static phase error 0.9 ps) but does not meet the lock
rows. The ring's replica bias loop does not hold the load bias (vbn) still: it moves by about 0.2 V in a slow
cycle, so the ring period swings from 1.14 ns to 1.44 ns and back every 8 ns or so, and the divided edges wander by
272 ps peak to peak. With vbn held by an ideal source the period is steady to 1 ps. The tuning bench counts many cycles and does not
see this. Finding and removing that cycle is the next step on the ring (`doc/notes/ring.md`), and the lock rows stay open until then. The transistor
run takes 39 to 54 minutes of CPU at tt, over the 20 minutes at which the two-run form of the loop bench is to be
used.

![Lock transient at tt](doc/lock_tt.png)

At ss, -40 C, 1.71 V (outside CI, `make crossings`) the tuning bench finds a window of 0.346 V and 306 to 950 MHz
with at least 35.8 % overlap.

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
| div_rst | in | synchronous restart of the divider |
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
Writing 1 to start runs the whole sequence from the bias. Lost and every accepted write of N restart the band search.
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
| 0xC | state | read | sequencer state (0 idle, 10 loop closed, 11 standby, 13 no band) |

## Set-up and use

The project needs the SKY130 kit in `$PDK_ROOT`, ngspice, xschem and tclsh, and the sign-off command `signoff`
(installed on the design machines, see `signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed
off. On a fresh machine two commands do all the set-up:

```
make loop     # netlists every schematic and runs the whole transistor loop at tt
make check    # runs the tests, netlists every schematic and runs signoff on every configuration in signoff/
```

`.ci/run` calls `make check`. Block development benches are plain ngspice decks in `bench/blocks/`, run from the
project root after `make netlist models`. `bench/dev/` holds the behavioural development deck and the stand-ins
used to close the loop while swapping cells in, and is never used by a sign-off bench.

Open items, every row of the specification not yet met or built, stand in `signoff/pending`.
