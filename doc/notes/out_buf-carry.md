# out_buf: carry after a lag edge

out_buf is one differential buffer per leaf pair. It begins with a whole stage_lead (keepers and varactors on the live vctrl) whose outputs each see two stage inputs, a driver and a dummy, as a tree stage's do. The drivers feed output inverters of 2.3 um and 5.8 um into the 30 fF mixer switches, and weak cross-coupled pairs sit on the driver nodes and on the outputs.

## Single-sided copy

The first buffer had one single-sided copy of a tree stage on each leaf output, with no N side and no keepers. A lag edge delayed it by less than it delays a tree stage, and no passive load on the copy matched the keepers over the corners. With the copy's varactors raised to 2.1 um the buf testbench read carry_diff_ps of 0.77, 1.64 and 1.62 ps at tt, ss_cold and ff_hot against the 0.3 ps row. A half-latch on the copy's nodes matched tt within 0.1 ps but missed ss_cold by 2.0 ps, so the copy was made differential.

## Residual slew after the copy

With a whole stage_lead as the copy and plain drivers, the copy itself carried exactly as a tree stage does (13.44 ps against 13.46 ps at tt), but the buffer still carried 0.30 to 0.40 ps less than a tree stage followed by its buffer. A tree stage after a lag edge leaves a small slew difference on its output, and the next tree stage passes on 0.47 ps of it at tt. The plain drivers passed on only 0.26 ps. Loading the dummies' outputs and halving the drivers changed nothing. A stronger cross-coupled pair on the outputs makes up the rising edge, and a weak pair on the driver nodes the falling one.

| Corner | plain drivers (rise, fall) | with both pairs (rise, fall) | final output sizes (rise, fall) |
|---|---|---|---|
| tt | 0.30, 0.32 | 0.14, 0.14 | 0.17, 0.12 |
| ss_cold | 0.05, 0.07 | 0.02, 0.03 | 0.03, 0.03 |
| ff_hot | 0.40, 0.34 | 0.17, 0.14 | 0.21, 0.11 |

The figures are carry_diff_rise_ps and carry_diff_fall_ps from `signoff sim signoff/phasetree.toml buf --corner CORNER`. The row's figure carry_diff_ps is the larger of the two.

## Duty cycle and current

A tree stage pulls the duty cycle toward its own value, which is low at ss_cold, so both buffers' outputs read the same duty cycle whatever their leaves read. With 2.6 um and 5.2 um output inverters the outputs read 1.98 % from 50 % at ss_cold. The output nfet is now 2.3 um and the pfet 5.8 um, which lifts the duty cycle by about 0.9 % at every corner. This correction leans on the tree stage's own distortion, so it must be checked again whenever stage_lead changes.

| Corner | carry_diff_ps | output duty error | leaf duty error | one buffer's current |
|---|---|---|---|---|
| tt | 0.166 | 0.32 % | 0.85 % | 456 uA |
| ss_cold | 0.032 | 0.91 % | 2.16 % | 380 uA |
| ff_hot | 0.211 | 0.62 % | 0.59 % | 547 uA |
| ss_cold, vdd 1.98 V | 0.138 | 0.23 % | 1.22 % | 490 uA |
| ss_cold, 85 C | 0.216 | 0.87 % | 0.93 % | 406 uA |
| ff_hot, vdd 1.62 V | 0.178 | 0.77 % | 0.75 % | 421 uA |
| ff_hot, -40 C | 0.129 | 0.05 % | 0.77 % | 506 uA |

The buffer has no resistor or capacitor of the kit, so the corners of passives against transistors read the same as ff_hot and ss_cold. Eight buffers draw about 3.6 mA at tt. The stage_lead copy takes most of it and cannot shrink without losing the carry match, and the two cross-coupled pairs cost about 40 uA per buffer. A testbench run takes about 25 CPU seconds.
