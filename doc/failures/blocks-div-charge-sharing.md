# Divider swallow flop fires without a clock edge

## Symptom

The first transistor run of lasma_div at tt with a 5.0 GHz clock counted 10 and 6 in turn for N = 10, and 11 and 7 for N = 11. N = 12 to 14 counted right. In the last cell, q rose about 330 ps after its clock's rising edge, while the clock was still high.

## Cause

In the swallow flop's input stage, the m device sat next to qx with the p device below it. With p low (s2 = 0 for N = 10 and 11), the node between them floated at about 0.53 V, left from an earlier cycle. When m rose in the clock's high half, it joined that node and its 0.15 fF wire load to qx, which then rose from 0 to 0.29 V by charge sharing. That half opened the evaluate device under qy, so qy sank over 300 ps and q rose with no edge.

## Fix

The static p device now sits next to qx and the m device below it. While p is low, the stack node is cut off from qx, and while p is high, it is part of qx all the time. After the change, every N from 10 to 14 counted right at tt (5.0 GHz), at ss (2.0, 4.6, 5.5 and 6.5 GHz) and at ff (5.8, 7.0 and 8.5 GHz), in runs with a kit BUFx2_ASAP7_75t_R driving the clock. The first run also carried the slip described in the note on the modulus flop's pull-up, but that slip alone counted right, while the stack order alone, put back in a later run, gave the same 10 and 6 at tt, and the block bench's divider part then printed count_ok = 0 at tt.
