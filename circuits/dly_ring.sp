* Replica ring of the delay line
.subckt dly_ring en c0 c1 c2 c3 c4 c5 ring vdd vss

* outb follows the line input, so the loop gate's inversion closes an odd loop
Xline loop c0 c1 c2 c3 c4 c5 out loop_in vdd vss dly_line
Xctl en loop_in loop ring vdd vss ring_ctl

* out carries a sampler clock pin as in the lane; with its inputs at the
* rails the sampler decides the same way every cycle
Xload vdd vss out load_q load_qb vdd vss rx_sampler

.ends dly_ring
