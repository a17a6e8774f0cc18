# Top and mismatch benches: run length

## What failed

- The first whole sign-off run stopped every top run at the bench's 40-minute limit, with no figures. Each run had used about 28 CPU minutes by then, on a machine shared with other runs.
- The same run's mismatch samples ended their trim search at code 0. The control block read v(vdd_a) and v(period) after `op`, but `.save` had left both out, so every threshold was empty and every trial was rejected.

## Cause

A top run simulates about 1,000 transistors over 230 LO cycles, and the tree has an edge in flight at almost every instant, so the step stays at a few picoseconds. It takes 46 to 50 CPU minutes, not the 20 budgeted. The bench limit counts wall time, which grows further when runs share cores.

## Fix

- The top and mismatch benches allow 110 minutes.
- Both use reltol = 3e-3 in place of the default 1e-3.
- mismatch saves the nets its control block reads.

The CPU budget is still missed and stays on the pending list. The effect of the relaxed reltol on the step figures was not compared against the default in a full run.
