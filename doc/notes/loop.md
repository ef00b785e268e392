# Closing the loop

## Method

The loop was first closed with behavioural stand-ins of every cell (`bench/dev/stand_ins.spice`), each with the
cell's own ports. The development driver `bench/dev/swap.tcl CORNER N CELL ...` runs the sign-off loop bench
(`bench/loop.tcl`) with the named cells on transistors and the rest behavioural, so cells were swapped in a few at a
time. The stand-ins are an ideal phase integrator for the ring, a linear map with the Cp2 pole for atten, XSPICE
flip-flops for the phase detector and dividers, a behavioural pump current, and ideal bias sources. Only N = 16 is
served by the stand-in divider.

Each run presets the band and vf for N times 50 MHz, applies a 1 ns phase error by letting exactly one reference
edge through the cleared phase detector 1 ns ahead of the second divider edge, and runs 3 us with trap and a 25 ps
maximum step. Figures are over the last 10 reference cycles.

## Swap sequence at tt

| Cells on transistors | N | Lock wander (ps) | Frequency error (ppm) | Power (mW) | CPU of the 3 us run (s) |
|---|---|---|---|---|---|
| none (stand-ins) | 16 | 1.5 | 0.31 | 0.11 | 167 |
| lpf, cpamp, calforce | 16 | 3.2 | 0.08 | 0.25 | 621 |
| lpf, cpamp, calforce, phasebuf | 16 | 2.4 | 1.4 | 3.77 | 1709 |

All rows come from `bench/dev/swap.tcl` on the schematics at tt with ngspice's default reltol of 1e-3. Power counts
only what the transistor cells draw from vdd, since the stand-ins take their currents from ideal sources.

The first run with every cell on transistors (N = 14, the ring before its rework, which could not reach 800 MHz)
was stopped after more than 60 minutes of CPU without finishing its 3 us. The phase buffers alone had taken the run
from 10 to 28 minutes, because sixteen sharp output edges a ring cycle keep the time step short. Two changes
followed. The bench decks now use reltol 3e-3, which moved the 21st edge of a 40 ns oscillator run by 0.4 ps and
took about a third off the CPU time, and KLU. ## Whole loop on transistors

`make check` ran the loop bench with every cell on transistors at all three corners. The preset put band 10 at
vf = 1.325 V for 800 MHz at tt. The loop pulled vf to 1.382 V within about 1 us and then held the mean phase (static
phase error 0.9 ps), but the divided edges kept wandering by 272 ps peak to peak and the output frequency over the
last 10 reference cycles was 371 ppm off. Over the last 400 ns the phase 0 period swings between 1.14 ns and 1.44 ns
with a repeat of about 6.3 ring cycles, while vf moves by only a few millivolts. The same swing shows in the loaded
ring bench with an ideal source on vf (`doc/notes/ring.md`), so it belongs to the ring and not to the loop. The
tuning bench cannot see it because it averages over many cycles. vf also had to move 57 mV from its preset, so the
ring runs slower on average in the loop than in the preset sweep. Whether the swing accounts for all of that was
not checked.

| Corner | Lock wander (ps) | Frequency error (ppm) | Power (mW) | CPU of the 3 us run (s) |
|---|---|---|---|---|
| tt | 272 | 371 | 6.43 | 3239 (2330 in the second run) |
| ss | 18.3 | 95 | 5.81 | 3008 (2115 in the second run) |
| ff | preset failed | | | |

## Lock at tt with the replica loop compensated

With the ring's replica loop compensated (`doc/notes/ring.md`, "Replica loop compensation") the loop bench at tt
(`signoff sim signoff/ankiro.toml loop --corner tt`, schematic, every cell on transistors, N = 16) meets both lock
rows:

| Figure | Limit | tt |
|---|---|---|
| Lock wander, last 10 reference cycles | at most 20 ps | 4.14 ps |
| Output frequency error, last 10 reference cycles | at most 100 ppm | 13.0 ppm (800.010 MHz) |
| Supply power | at most 14 mW | 6.39 mW |
| Static phase error (stretch) | at most 100 ps | 17.3 ps |
| CPU of the 3 us run | | 1150 s, plus 123 s of preset |

The run is about twice as fast as before, because the simulator no longer follows the replica loop's oscillation.
The preset put band 11 at vf = 1.1939 V, and the loop ended at 1.2632 V, so the preset sweep still reads about 69 mV
(about 1.5 %) fast against the locked loop, as before the repair. That start error is why the phase error first
grows to 2.2 ns and then settles with the slow tail of the filter zero. Over the last 10 reference cycles it is still
falling from 20 to 15 ps, so the wander and the static phase error above measure that tail, not a steady state. The
preset and the run length are open as review findings L4 and L11.

## Reference over the wrong window

The run above first took the reference frequency from every reference buffer edge of the 3 us. The first edges
move while the AC-coupled buffer settles, so it read 49.99935 MHz at tt and 49.99874 MHz at ss for an exact 50 MHz
source, and the frequency error came out at 384 and 120 ppm. The bench now counts the reference over the same 10
cycles as the output. The frequency errors in the table were recomputed that way from the same run's waveforms
(50.000000 MHz at tt, 49.999999 MHz at ss).

## Failures met

- **Stand-in ring did not start.** The phase integrator had no DC path, so the operating point was singular, and
  with a large resistor across it the operating point put 10^20 cycles on it. The integrator current is now
  switched on just after time zero and the resistor only gives the node a DC path.
- **Initial condition on a source-driven node.** An `.ic` on a ring node that a behavioural source drove directly
  stalled the first time step. The stand-in ring nodes now sit behind 1 kOhm and 20 fF, as the transistor ring's
  do.
- **Window run did not converge.** The filter window sweep first carried the whole oscillator path, and its DC
  sweep did not converge with the phase buffers in it. The window deck now holds the bias and the attenuator
  alone, which is all the floor depends on.
- **Swapped cells not used.** The first swap runs included the stand-in of a cell ahead of its transistor netlist,
  and ngspice keeps the first definition of a subcircuit, so the stand-in ran. The driver now cuts the stand-in of
  every swapped cell out of the file.
- **Operating point at ff.** With an initial condition kicking the ring nodes, the tuning run at ff spent minutes
  in the transient operating point. The benches now start the ring from standby, as the chip does: ring_en is low at
  time zero, so the ring's own kick device holds p0 high and the operating point is well defined, and ring_en rises
  at 1 ns.
- **Ring too slow with its real loads.** The ring was first sized with 5 fF of phase buffer load a node. The real
  buffer presents about 14 fF at the ring's low common mode, and with the buffers, the prescaler and the dummy
  clock loads in the tuning bench band 15 reached only 770 MHz at tt. See `doc/notes/ring.md` for the rework.
