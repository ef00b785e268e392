# OpenROAD flow

The control logic (`rtl/ankiro_ctrl.sv`) goes through the stock OpenROAD flow scripts on sky130hd by one Tcl
script, `flow/ctrl.tcl`, with its configuration in `flow/config.mk` and its constraints in `flow/ctrl.sdc`. Yosys
reads the SystemVerilog with its built-in slang front end. The flow then runs floorplan, placement, clock tree
synthesis, global and detailed routing, fill and its final report with extraction. Every stage writes into a run
folder, which is `$SIGNOFF_DIR` under the flow bench and `build/flow` by hand (`make flow`). The flow gets two
threads.

Synthesis maps to the platform's typical Liberty. From floorplan on, the flow loads two Liberty corners and repairs
setup and hold at both, each with a margin of 0.1 ns.

| Corner | Liberty (sky130_fd_sc_hd) |
|---|---|
| slow | ss_100C_1v60 |
| fast | ff_n40C_1v95 |

## Clocks

| Clock | Source | Period |
|---|---|---|
| ref_clk | the squared 50 MHz reference | 20 ns |
| meas_clk | the ring through the prescaler held at 4 | 3.348 ns |
| div_clk | the ring divided by N, at the smallest N of 12 | 10.04 ns |

meas_clk and div_clk are timed at their fastest. The ring's highest frequency is 1194.5 MHz (band 15 at the window
ceiling at ff), from the tuning bench on the extracted ring in the clean-clone CI run of commit 35e6fd6 (README,
Results). The periods are 4 and 12 ring periods, rounded down.

A 5 % derate applies to cell and net delays on clock and data paths (early 0.95, late 1.05). Register port inputs
and reset arrive 1 to 4 ns after the reference edge from a buf_2, and every output drives 20 fF and must settle
4 ns before the next reference edge.

## Crossings

The three clocks are asynchronous to one another. Each crossing gets a `set_max_delay -ignore_clock_latency` of one
period and a `set_false_path -hold`, so it is bounded and not left untimed.

| From | To | What crosses | Bound |
|---|---|---|---|
| ref_clk | meas_clk | the count gate into its two flops | 3.348 ns |
| meas_clk | ref_clk | the done toggle into its two flops, and the held 12-bit count | 3.348 ns |
| div_clk | ref_clk | the 8-bit Gray count into its falling-edge capture | 10.04 ns |

The held count is read two reference edges after the toggle arrives, so it needs far less than this bound, but the
tight bound costs nothing. One div_clk period on the Gray count keeps at most one bit in motion at the capture.

The release of reset has no recovery or removal check in the meas_clk and div_clk domains (a false path from
reset_n to those clocks). Reset holds ring_en low and div_rst high, so both clocks are stopped as it ends (logic
note, "Clock-domain crossing"). In the reference domain reset is timed like the other inputs.

## Figures

`bench/flow.tcl` runs the flow and then `flow/figures.tcl`, an OpenROAD script of our own, on the routed block
(`6_final.odb`). The script loads both corners, reads the committed SDC again and the flow's own extraction
(`6_final.spef`), propagates the clocks and prints the worst setup and hold slack at each corner. The bench prints
the worst of the two corners as setup_slack_ns and hold_slack_ns. drc_violations is the detailed router's last count
in its log, which must equal the number of violations listed in its report. cell_count and area_um2 count standard
cells with fills and well taps left out. A missing report or figure, an unparsed line or a slack with no timed path
fails the bench.

The extraction leaves 75 drivers unannotated. They are outputs with no load (unused adder outputs, the clock tree's
dummy loads and unused tie outputs), so no timed net lacks its parasitics.

## Results

From the layout, routed and extracted by the flow: `signoff sim` of the flow bench at commit 2ea9834
(`build/dev/flow_sim`, two threads), 9.8 minutes wall and 996 CPU seconds. The core is placed at 30 % utilisation
with a placement density of 0.45.

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, both corners, 5 % derate | at least 0 | 0.464 ns (slow; 2.468 ns at fast) |
| Worst hold slack, both corners, 5 % derate | at least 0 | 0.208 ns (fast; 0.383 ns at slow) |
| Routing violations after detailed routing | 0 | 0 |
| Standard-cell area, fills and taps left out | | 20061 um2 |
| Standard cells, fills and taps left out | | 2034 |
| Die area | | 61583 um2 |

The worst setup path at slow is the meas_clk counter's upper byte (count_high). The worst hold path is the meas_clk
count gate's second flop at fast. The held count's crossing into the reference domain keeps 1.79 ns of its bound.

The reference domain keeps 1.22 ns after routing, but it leans on the flow's repair. Its longest cone runs from the
Gray sample through its conversion to binary, the window difference, the drift sum and the loss test into the next
state, the count abort and the held count (count_value). At global routing that path started 1.04 ns short, and
nine larger cells and three buffers brought the worst slack to 0.117 ns, just above the 0.1 ns margin. A change that
lengthens that cone should register the lock detector's sample in binary first.

## Failures met

- The first run missed setup by 0.84 ns at slow, on the release of reset into the meas_clk counter. The ref_clk to
  meas_clk bound also caught reset_n, which is timed from the reference with a 4 ns input delay, so it could never
  meet one meas_clk period. Reset's release now has a written false path into the two stopped domains, and the
  reference to div_clk bound, which covered only reset, is gone.
- The flow takes abc's target period from the first `-period` in the SDC, which is a Tcl variable there, so abc ran
  with no target. `ABC_CLOCK_PERIOD_IN_PS` is now set to meas_clk's period. The routed result did not change.
- At 40 % utilisation and a density of 0.60 (commit 701b214, the same bench) the block routed clean with 0.518 ns
  of setup and 0.194 ns of hold slack on a 46302 um2 die, but the detailed router took 13 of 17.5 minutes and met
  1201 violations on its first pass. The sparser floorplan routes in 6 minutes, so the bench takes about 10.
