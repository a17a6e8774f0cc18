# top from a supply step

The datasheet requires rst_n to stay low until at least 100 ns after the supply and the LO are valid, and for at least three cal_clk periods. The top testbench starts from an operating point at full supply and releases rst_n after three periods, so it never showed the whole IP calibrating from power-up with the shortest reset allowed.

## Testbench

The top_from_ramp testbench is the top testbench with three changes:

- Both supplies (the IP's and the logic bridges') rise from 0 in 10 ns, as in the startup testbench.
- The LO runs from the start.
- rst_n rises on the first cal_clk falling edge at least 100 ns after vdd is valid. At 960 MHz that is the 14th (116.7 ns), which keeps the release at the same phase to cal_clk and the LO as top's release on the third.

The run is 11 cal_clk periods longer than top's, and the figures are read by the same post script as top's.

Its configuration, records/top_from_ramp.toml, lies outside signoff/, so CI does not run it. It includes the locked limits file for the corners, lists the cells as the sign-off configuration does, with the phase_tree layout key so that the extracted tree is simulated, and holds only this bench. signoff supplies the models, so the deck carries no `.lib` line. `signoff validate records/top_from_ramp.toml` accepts it.

`make top-from-ramp` builds the FSM and the tree layout, runs the testbench at tt and 960 MHz, and then checks three things:

- rst_n rises at least 110 ns after the start.
- At least three cal_clk periods pass before the release.
- The final code equals that of a normal top run at the same corner.

The normal run is given as its run folder (TOP_REFERENCE, by default the folder that `signoff sim signoff/phasetree.toml top --corner tt --at flo_mhz=960` leaves) or as a code.

## Result

The testbench was run once, with `make top-from-ramp TOP_REFERENCE=195.5` at commit 4bf8381, on one ngspice thread. It took 33.0 CPU minutes. The normal top run (`signoff sim signoff/phasetree.toml top --corner tt --at flo_mhz=960` at commit d5f678c, whose circuit files equal those of 4bf8381) took 23.8 CPU minutes while a whole sign-off run shared the machine. `make top-from-ramp-check` then compared the two runs.

| Figure | From the supply step | Normal top |
|---|---|---|
| rst_n release | 116.8 ns, after 14 cal_clk periods | 25.1 ns, after 3 |
| step_error_max_deg | 0.2579 | 0.2579 |
| cal_cycles | 180.5 | 180.5 |
| duty_error_max_pct | 0.0954 | 0.0954 |
| idd_ma | 20.02 | 20.02 |
| final code | 195.5 | 195.5 |

Both runs gave the same code sequence, one code per cal_clk period from the release:

```
256 256 256 256 128 128 128 192 192 192 224 224 208 208 200 200 196 196 194 194 195 195 195.5 195.5
```

The sixteen steps of the two runs agree within 1e-5 degrees, and the final code is also the one recorded for top at tt and 960 MHz in the sign-off run of 902a30d. In the run from the supply step every output swings fully from 12.5 ns, and ph_p0 holds its phase to the LO within 0.2 degrees from 19 ns on, so the receiver and the tree have settled long before the release.

Only tt at 960 MHz was run. The other corners and 860 MHz were not.
