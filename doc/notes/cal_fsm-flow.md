# cal_fsm: stock OpenROAD flow

cal_fsm is taken from its SystemVerilog to GDS by the stock OpenROAD flow (ORFS) on sky130hd, read through the slang front end. `make flow` runs flow/run.py, which runs the flow in build/flow (or in the sign-off's own run folder), then the KLayout DRC of the final GDS, then one OpenSTA run for each Liberty corner on the routed design with its extracted parasitics. The sign-off bench `flow` is the same command.

The flow repairs at two corners at once, and each corner is then timed alone with a 5 % derate on cells and nets, early and late:

| Corner | Liberty | Role |
|---|---|---|
| slow | ss, -40 °C, 1.60 V | setup and hold, flow and sign-off |
| fast | ff, 100 °C, 1.95 V | setup and hold, flow and sign-off |
| typical | tt, 25 °C, 1.80 V | power only |

The specification's range is 1.62 to 1.98 V and -40 to 85 °C. The kit's slowest logic corner is cold and its fastest is hot, so these two stand for the ends of that range.

## Constraints

| Port | Constraint |
|---|---|
| cal_clk | 8.333 ns (f_LO/8 at 960 MHz), 0.1 ns uncertainty |
| pd_early, pd_guard | input delay 2.0 ns max, 0.2 ns min |
| rst_n | false path |
| code[8:0], half, cal_done | output delay 2.0 ns max, 0 min, 10 fF load |
| all inputs | driven by sky130_fd_sc_hd__inv_2 |

The detector's latches move at an LO edge whose phase to cal_clk is free. Near the lock either sample is right to one LSB, so the input delay does not describe a real interface. It only keeps those paths timed like ordinary register inputs. rst_n clears every register at once, and its release reaches the search only through the two-register synchroniser, so it carries no timing check. At 860 MHz the period is 9.30 ns, which only adds slack.

## Floorplan

The die is 70 by 70 µm with a 5 µm margin around the core. With CORE_UTILIZATION alone the flow drew a 57 µm die. The outer met4 stripe then sat on the core's edge, and the met3 pads of its via stacks came within spacing of the met3 pin code[5] on the die's edge. Detailed routing kept two met3 spacing violations until its 28th iteration and took 3 min 40 s. With the margin it ends clean after 4 iterations in 17 s.

## Results

From `signoff sim signoff/phasetree.toml flow --corner tt`, which took 1 min 35 s and 1 min 44 s in two runs with the flow on two cores:

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_ns | 3.713 (slow), 5.480 (fast) |
| hold_slack_ns | 0.600 (slow), 0.123 (fast) |
| power_uw | 225.9 at tt |
| area_um2 | 1162.4 |

The violations are the sum of the flow's own counts: detailed-route DRC errors, nets with antenna violations after routing, max slew, max capacitance and max fanout violations, setup and hold violation counts at the finish stage, and the items in the KLayout DRC report of the final GDS. Every one read 0. A count that is missing or unreadable stops the script with an error.

The worst setup path is a register's way out through its output buffer into the 2 ns output delay (code[8] at the slow corner, cal_done at the fast one). The worst hold path is the synchroniser's second register at the fast corner, after 0.1 ns of clock uncertainty.

The cell area is that of 81 logic cells and 46 tap cells, without fill: 23 registers (579 µm²), 36 gates, 2 inverters, 16 port and repair buffers and 4 clock buffers.

## Power

Power is read at tt, 25 °C and 1.8 V with cal_clk at 120 MHz, every input toggling 0.1 times per clock period with a 0.5 duty cycle, and that activity propagated through the logic. Of the 225.9 µW, 99.9 µW is the clock tree and 114 µW the registers, almost all of it internal power. The figure hardly depends on the activity. A scratch copy of the timing script with only the input activity changed reads 211.6 µW with the inputs held still and 271.4 µW at 0.5 toggles per period. The clock keeps running after cal_done while the detector's latches stand still, so about 212 µW is drawn after calibration too. At 1.8 V it is 0.13 mA, which the supply_current row of the top bench does not include.

## Not run

The stock flow's LVS target was not used. It stops on reading the kit's CDL, where sky130_fd_sc_hd__conb_1 holds two resistors with the value `short`.
