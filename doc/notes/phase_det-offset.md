# phase_det: systematic offset

The detector compares the replica against the reference through three identical paths: a differential stage_lead copy on vctrl, a ramp buffer, a ramp inverter into 100 fF and a StrongARM input. Without mismatch, the only offset should come from the loads that differ between the paths.

## Unequal clocked loads on the ramps

In the first detector the reference ramp drove one input of each StrongARM, and the replica and guard ramps drove one input and an unclocked dummy gate. The dummy has no kickback, so the pd_offset bench read +1.71 ps at tt with no mismatch.

The detector now has a third StrongARM, so the three form a ring: replica against reference (pd_early), reference against guard (pd_guard), and guard against replica, whose decision is not used. Every ramp drives one left and one right clocked input. At the lock the guard leads both other taps, so the reference and the replica each lose one of their other comparisons, and the kickback on their ramps is the same.

## Latch state on the StrongARM outputs

The StrongARM outputs drove the NAND holding latches directly, so the regenerating nodes saw a load that depended on the held decision. Each output now drives a small inverter, and NOR latches hold the decision. At decision time every inverter input sits at its precharged level, whatever the latch holds. We ran the offset search once with the early latch starting low and once starting high, both set by .ic at the operating point, at ff_hot, and both ended at the same trial (-10.516 ps between the inputs, with the lag-stage replica).

## Charge kicks on the bench's vctrl

The first run of the new bench read 0.33 ps at ff_hot, while the same detector with lead stages on both inputs read 0.016 ps. The bench fed vctrl through 50 ohm with no capacitance, so each lag stage's varactor charge moved vctrl by a few millivolts, and the guard's lag stage, switching with the replica's in the timing reference, moved the replica by about 0.3 ps. In the IP vctrl carries the tree's 2.2 pF of varactors. The pd and pd_offset benches now load vctrl with 2.2 pF of MIM and take the timing reference with the guard 3T/16 early, as in the search.

| Corner | offset_ps, 50 ohm vctrl | offset_ps, 2.2 pF and guard early |
|---|---|---|
| tt | 0.141 | -0.141 |
| ss_cold | -0.016 | -0.109 |
| ff_hot | 0.328 | -0.078 |

With the final 70 fF ramps the same bench read -0.141, -0.141 and -0.047 ps at tt, ss_cold and ff_hot. After the lead stage lost its varactor, it read -0.078, -0.609 and 0.016 ps.

## Unresolved decisions at ss_cold

At ss_cold (1.62 V, -40 C) the StrongARM's latch pair sits close to both thresholds once the ramps are high. Near balance, set and reset hovered at about 0.8 V and their difference grew with a time constant of about 130 ps, so the pair had not resolved when the clock fell, and the holding latch kept its previous decision. The bench starts the early latch low, so it read one edge of that window. With standard devices the offset search gave -0.61 ps with the latch starting low and -0.29 ps with it starting high.

The latch pairs of all three StrongARMs are now LVT devices (nfet_01v8_lvt 1 um by 0.15 um, pfet_01v8_lvt 1 um by 0.35 um). Both starting states, set by .ic, then end on the same trial at every corner (-0.44, -0.066 and 0.009 ps at ss_cold, tt and ff_hot, from a seven-step search on a copy of the bench). A start from .ic does not show what a real earlier decision leaves behind (decisions after an earlier decision, below).

## Carry past the input copies

What is left at ss_cold comes from the stage behind each copy. Behind a lag tap, the copy output crosses mid-level as the tree stage's does, but its edge is slower. When the replica and reference copies cross mid-level together, the replica's is about 4 ps ahead at 10 % of the swing and 0.7 ps behind at 90 %. Any gate that takes this edge responds on its upper part. The ramp inverter therefore sees the replica 0.41 ps later than the tree stage's mid-level crossing at ss_cold, and the bench's own load inverter on the tree stage sees 0.35 ps. At tt the term is 0.08 ps, and at ff_hot it is below the bench's resolution.

The term is set by the edge that a lag tap hands to the copy. None of the changes behind the copy that keep the three paths alike moved it by more than 0.05 ps, and the row stayed missed at ss_cold on that bench. These attempts were run on the earlier bench's offset search at ss_cold and 960 MHz, with vctrl at a quarter of vdd and the LVT latch pairs unless noted (figures in ps):

| Change | ss_cold | tt | ff_hot |
|---|---|---|---|
| LVT latch pairs (kept) | -0.453 | -0.078 | 0.016 |
| standard latch pairs of 2 um, no LVT | -0.65 | | |
| second isolation inverter and NAND latches, no LVT | -0.57 | | |
| clock taken from the replica path, no LVT | -0.63 | | |
| ramp inverter nMOS as LVT | -0.391 | -0.047 | |
| ramp inverter 3.4 um down, 4.4 um up | -0.48 | | |
| ramp inverter 4.0 um down, 3.8 um up | -0.50 | | |
| ramp inverter 5.2 um LVT down, 2.6 um up | -0.44 | | |
| ramp inverter pMOS as HVT | -0.44 | | |
| ramp pull-down of 6 um instead of 10.5 um | -0.44 | | |
| drain of a 0.42 um device on the reference ramp inverter's output | 0.12 | 0.33 | |

A ramp inverter with a lower threshold responds lower on the edge, but it also loads the copy unlike a tree-stage input and moves the copy's own crossing by as much. The LVT ramp inverter gains 0.06 ps on the pd bench and moves carry_diff_ps from 0.045 to 0.07 ps at ss_cold, so it was not kept. The last row shows that a fixed skew of the reference path could center the row over the corners. It would take a skew well below a femtofarad, which the wiring of a drawn detector would swamp, and it tracks the term by 1.4 times from tt to ss_cold against 5 times, so we did not keep one.

The reference of one tree stage is itself a choice. We put a second tree stage behind the first on each tap. Where the detector balances at ss_cold, the first stage sees the replica 0.40 ps early and the second 0.98 ps late. The second stage's keepers average in the N-side edge, and at the first stage's output the replica's N-side edge trails its P-side edge by about 4 ps more than the reference's does.

## Decisions after an earlier decision

The pd and pd_offset benches first started each trial from an operating point, with the latches set by .ic. They now hold vctrl at the lock of each corner and band edge, run at 860 and 960 MHz, and take every decision after one that the detector made itself in the cycle before. Each offset search runs twice, once after a decision that left pd_early high and once after one that left it low, and the bench checks the latch before every trial. The row's figure is the larger of the two balances, so a decision that depends on the earlier one counts against it.

The first way of setting the earlier decision moved the reference edge before the trial by a quarter period or more, to where the replica's and guard's edges gave the wanted states. The two balances then lay 0.25 to 0.28 ps apart at tt and 0.95 to 1.37 ps apart at ss_cold. Moving the replica's earlier edge by a quarter period instead, with the reference on its period, gave the opposite sign at ss_cold and 960 MHz (0.07 ps after high, 1.58 ps after low). Most of the difference was therefore the history of the edges, which reaches the ramps through the tap stages and the ramp buffers, and not the latch. These runs read the latch 0.95 period after the trial's edge, which the next section shows to be too early at ss_cold, so their ss_cold figures hold a late read as well. In the IP every edge keeps its period, and the phase moves by a few picoseconds from one trial to the next.

The offset search now places the replica's edge before the trial 16 ps ahead of or behind the reference's and leaves every other edge on its period. The sweep keeps the moved reference edge, because its trials lie at least 8 ps of replica phase from balance.

## Reading a late decision

With the earlier edge nudged, ss_cold at 960 MHz still read two balances 0.43 to 0.47 ps apart, whatever the nudge:

| Nudge, ss_cold, 960 MHz, read at 0.95 period | after high (ps) | after low (ps) |
|---|---|---|
| 10 ps | 0.146 | -0.301 |
| 16 ps | 0.154 | -0.313 |
| 24 ps | 0.133 | -0.299 |

At ss_cold the StrongARM clock rises about 0.37 ns after the bench's reference edge and falls 0.88 ns after it at 960 MHz. A decision near balance resolves late in that half period, and its way through the isolation inverter, the NOR latch and the output inverter takes more than the 110 ps that were left before the read at 0.95 period. The latch therefore still showed the earlier decision. Each trial is now read 200 ps after the clock that its reference edge raised has fallen again, taken from the timing reference run, and the two balances agree within 0.035 ps at every point. A read at 0.85 period, tried to save CPU time, read +0.10 ps after high at ss_cold and 860 MHz for the same reason.

Two changes to the cell were tried while the read came too early, with the earlier edges moved by a quarter period or more or nudged as above. They addressed a window that the late read had made, and neither was kept:

- 2 um LVT latch pairs widened the gap at ss_cold and 960 MHz from 1.37 to 1.76 ps (earlier reference edge moved).
- LVT input pairs in all three StrongARMs (nfet_01v8_lvt, 4 um by 0.3 um as before), which conduct earlier on the ramps, narrowed it from 0.47 to 0.18 ps (nudge, -0.104 ps after high, -0.282 ps after low) and left ss_cold at 860 MHz, tt and ff_hot within 0.02 ps. The sweep stayed without a wrong decision at all six points, but the pd_offset sigma rose from 1.047 to 1.183 ps at 960 MHz and from 1.050 to 1.194 ps at 860 MHz, which the mismatch_rms row would pay.

These ran on scratch configurations that swap in the modified cell, on the decks of commits 6eba571 and a876f60.

## Fixed skew on the reference path

The last attempt of the table above, the drain of a 0.42 um nfet on the reference ramp inverter's output (ref_fall), was run again on the present bench at every corner and band edge. It moves the balance by about +0.3 ps at ff_hot, +0.4 ps at tt and +0.6 ps at ss_cold, so it overshoots at tt and 960 MHz (0.334 ps), and it was not kept. The present cell holds the row without it.

| Balance (ps) | tt 860 | tt 960 | ss_cold 860 | ss_cold 960 | ff_hot 860 | ff_hot 960 |
|---|---|---|---|---|---|---|
| after high, present cell | -0.092 | -0.072 | -0.323 | -0.248 | -0.009 | -0.003 |
| after low, present cell | -0.086 | -0.066 | -0.328 | -0.281 | -0.006 | -0.005 |
| after high, with the drain | 0.309 | 0.327 | 0.247 | 0.328 | 0.289 | 0.295 |
| after low, with the drain | 0.315 | 0.334 | 0.244 | 0.306 | 0.293 | 0.303 |

The attempt's rows come from a scratch configuration that swaps in the modified cell and runs the pd bench's offset search alone, on the deck of commit 6260632.

## Results

| Figure | tt 860 | tt 960 | ss_cold 860 | ss_cold 960 | ff_hot 860 | ff_hot 960 |
|---|---|---|---|---|---|---|
| lock vctrl (V) | 0.3413 | 0.4468 | 0.5154 | 0.6011 | 0.1546 | 0.3071 |
| offset_abs_ps (row 0.33) | 0.092 | 0.072 | 0.328 | 0.281 | 0.009 | 0.005 |
| carry_diff_ps | 0.005 | 0.004 | 0.032 | 0.033 | 0.012 | 0.005 |
| wrong_decisions | 0 of 66 | 0 of 60 | 0 of 66 | 0 of 60 | 0 of 66 | 0 of 60 |
| wrap_reads_large | 1 | 1 | 1 | 1 | 1 | 1 |
| latency_ns | 0.347 | 0.348 | 0.492 | 0.503 | 0.277 | 0.277 |
| idd_ua | 1525 | 1694 | 1314 | 1424 | 1729 | 1924 |
| idd_stopped_ua | 745 | 832 | 687 | 771 | 902 | 1007 |
| CPU time | 164 s | 150 s | 167 s | 149 s | 162 s | 142 s |

Each sweep trial counts twice, once after each earlier state, and no earlier decision missed its state. The offset is taken between the replica and the reference as a tree stage sees them, so it holds the detector's own offset and the slew that the copies carry unlike a tree stage. The search resolves it to 0.004 ps. The figures come from `signoff sim signoff/phasetree.toml pd --corner CORNER --at flo_mhz=F` on commit 6260632.

The row holds at every corner and band edge, but at ss_cold and 860 MHz only by 0.002 ps. That balance is the carry past the input copies described above, and the same search with nine trials (0.03 ps) read it as 0.338 ps. Any change to stage_lead, stage_lag or the detector's loads must rerun this bench at ss_cold and 860 MHz.

Over eight mismatch samples at tt the pd_offset sigma is 1.047 ps at 960 MHz and 1.050 ps at 860 MHz (`signoff sim signoff/phasetree.toml pd_offset --corner tt --samples 8 --at flo_mhz=F`, commit 6260632, 32 and 33 s of CPU a sample). The balance at the detector's inputs averages -4.7 ps, the lag stage's slower edge, and the two earlier states agree within 0.025 ps in every sample.

The figures below were read on the earlier bench, from .ic starts, at a quarter of vdd and 960 MHz alone.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_ps | -0.078 | -0.453 | 0.016 |
| offset_ps before the LVT latch pairs | -0.078 | -0.609 | 0.016 |
| carry_diff_ps | 0.002 | 0.045 | 0.005 |
| latency_ns | 0.344 | 0.498 | 0.276 |
| idd_ua | 1715 | 1493 | 1939 |
| idd_stopped_ua | 868 | 1036 | 1009 |

At the crossings that bench read -0.078 ps (ss, -40 C, 1.98 V), -0.141 ps (ss, 85 C, 1.62 V), -0.047 ps (ff, 85 C, 1.62 V), -0.078 ps (ff, -40 C, 1.98 V), 0.016 ps (ff_hot with res and cap high) and -0.453 ps (ss_cold with res and cap low), with no wrong decision and the wrap case read as too large in every run. The present bench was not run at the crossings. It tells the corner by its supply, so a crossing takes the lock vctrl of the sign-off corner with the same supply.

The LVT latch pairs add 3 to 10 uA at these corners. On the earlier bench the pd_offset sigma was 1.04 ps with them, against 0.96 ps with the standard latch pairs.
