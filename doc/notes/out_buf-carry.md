# out_buf: carry after a lag edge

When the tree-stage copy at the input of out_buf used the lead stage's varactor (0.5 um by 0.5 um on each node), a lag edge delayed out_buf by less than it delays a tree stage. The buf testbench (carry_diff_ps) showed 3.1 ps at tt, 1.2 ps at ss_cold and 3.3 ps at ff_hot, against a 0.3 ps row.

The copy is single-sided. A tree stage has the N side and the cross-coupled keepers, which hold the node against the edge for a moment before the opposite side switches, and a slow input edge prolongs this. A passive load on the copy cannot reproduce the keepers over the corners. It adds proportionally more at ss_cold, where the keepers contribute least.

We raised the copy's varactors to 2.1 um (source and drain on vss). This is the width that balances the error between ss_cold and ff_hot.

| Corner | carry_diff_ps, 0.5 um copy | carry_diff_ps, 2.1 um copy |
|---|---|---|
| tt | 3.1 | 0.77 |
| ss_cold | 1.2 | 1.64 |
| ff_hot | 3.3 | 1.62 |

The row is still missed at every corner. A half-latch on the copy's nodes (a weak inverter and a keeper back onto the node) matched tt within 0.1 ps but missed ss_cold by 2.0 ps, and it added about 80 uA per buffer, so it was not kept. Meeting 0.3 ps probably needs a differential copy (out_buf taking both leaf_p and leaf_n) or weaker tree-stage keepers, and either one changes the architecture.
