# out_buf: carry after a lag edge

out_buf is one differential buffer per leaf pair. It begins with a whole stage_lead (keepers and varactors on the live vctrl) whose outputs each see two stage inputs, a driver and a dummy, as a tree stage's do. The drivers feed output inverters of 2.6 um and 5.2 um into the 30 fF mixer switches, and weak cross-coupled pairs sit on the driver nodes and on the outputs.

## Single-sided copy

The first buffer had one single-sided copy of a tree stage on each leaf output, with no N side and no keepers. A lag edge delayed it by less than it delays a tree stage, and no passive load on the copy matched the keepers over the corners. With the copy's varactors raised to 2.1 um the buf testbench read carry_diff_ps of 0.77, 1.64 and 1.62 ps at tt, ss_cold and ff_hot against the 0.3 ps row. A half-latch on the copy's nodes matched tt within 0.1 ps but missed ss_cold by 2.0 ps, so the copy was made differential.

## Residual slew after the copy

With a whole stage_lead as the copy and plain drivers, the copy itself carried exactly as a tree stage does (13.44 ps against 13.46 ps at tt), but the buffer still carried 0.30 to 0.40 ps less than a tree stage followed by its buffer. A tree stage after a lag edge leaves a small slew difference on its output, and the next tree stage passes on 0.47 ps of it at tt. The plain drivers passed on only 0.26 ps. Loading the dummies' outputs and halving the drivers changed nothing. A stronger cross-coupled pair on the outputs makes up the rising edge, and a weak pair on the driver nodes the falling one.

| Corner | plain drivers (rise, fall) | with both pairs (rise, fall) |
|---|---|---|
| tt | 0.30, 0.32 | 0.14, 0.14 |
| ss_cold | 0.05, 0.07 | 0.02, 0.03 |
| ff_hot | 0.40, 0.34 | 0.17, 0.14 |

The figures are carry_diff_rise_ps and carry_diff_fall_ps from `signoff sim signoff/phasetree.toml buf --corner CORNER`. The row's figure carry_diff_ps is the larger of the two.

## Current and duty cycle

One buffer draws 453 uA at tt, 379 uA at ss_cold and 544 uA at ff_hot, so the eight draw about 3.6 mA at tt. The stage_lead copy takes most of it, and it cannot shrink without losing the carry match. The two cross-coupled pairs cost about 40 uA per buffer.

The buffer does not add to the duty-cycle error. Its outputs read 0.54 %, 1.98 % and 0.06 % from 50 % at tt, ss_cold and ff_hot, while its leaves already read up to 0.85 %, 2.94 % and 0.59 % after the testbench's three driving stages.
