* khodielane data lane and forwarded-clock path
* Parent of the leaf blocks; the benches include every file of circuits/.
* The receive amplifier inverts, so the samplers' qb outputs carry the data.
* The clock lane has its own impedance code, zk, because the forwarded clock
* runs before the data lane's driver is turned on.
* Supplies are split so the lane bench can count the clock lane as one
* sixteenth: vdd_tx (TX clocks, serializer, driver), vdd_txk (clock lane TX),
* vdd_rx (termination, amplifier, vref, samplers, deserialiser), vdd_rxk
* (clock lane termination and replica amplifier), vdd_ck (clk_buf, dly_line,
* rx_clkdiv). Every net here is a block output, and the driving block
* carries its wire and diffusion load.
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in
+ z0 z1 z2 zk0 zk1 zk2 c0 c1 c2 c3 c4 c5 rst a1in a1out a2in a2out ka1in ka1out ka2in ka2out
+ q0 q1 q2 q3 q4 q5 q6 q7 rck2
+ vdd_tx vdd_txk vdd_rx vdd_rxk vdd_ck vss

* TX clocks and data
Xtxclk ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in ck2 ck2b ck4 ck4b ck8 ck8b vdd_tx vss tx_clkbuf
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b txd vdd_tx vss tx_serializer
Xdrv txd z0 z1 z2 pad_tx vdd_tx vss tx_driver
Xpad_tx pad_tx vss pad

* package, its lines starting from the rest levels that the bench gives
Xch pad_tx pad_rx a1in a1out a2in a2out vss channel rest_v={xch_rest_v} rest_a1={xch_rest_a1}
+ rest_a2={xch_rest_a2}
Xpad_rx pad_rx vss pad

* RX data
Xterm pad_rx vmid vdd_rx vss rx_term
Xamp1 pad_rx amp1 vdd_rx vss rx_amp_in
Xamp2 amp1 amp2 vdd_rx vss rx_amp_mid
Xamp3 amp2 ampout vdd_rx vss rx_amp_out
Xvref ampout ref vdd_rx vss rx_vref
Xeven ampout ref clk qe qeb vdd_rx vss rx_sampler
Xodd ampout ref clkb qo qob vdd_rx vss rx_sampler
Xdes qeb qob clk rck4 rck2 q0 q1 q2 q3 q4 q5 q6 q7 vdd_rx vss rx_deser

* clock lane TX: the last serializer stage, fed 1 and 0, so the clock
* leaves edge-aligned with the data
Xmuxk vdd_txk vss ck8 ck8b txk vdd_txk vss tx_mux2
Xdrvk txk zk0 zk1 zk2 padk_tx vdd_txk vss tx_driver
Xpadk_tx padk_tx vss pad

* clock lane package between two data lanes, which the bench drives
Xchk padk_tx padk_rx ka1in ka1out ka2in ka2out vss channel rest_v={xchk_rest_v} rest_a1={xchk_rest_a1}
+ rest_a2={xchk_rest_a2}
Xpadk_rx padk_rx vss pad

* clock lane RX and this lane's clock path
Xtermk padk_rx vmidk vdd_rxk vss rx_term
Xcoupk padk_rx padk_in vss clk_couple
Xampk1 padk_in ampk1 vdd_rxk vss rx_amp_in
Xampk2 ampk1 ampk2 vdd_rxk vss rx_amp_mid
Xampk3 ampk2 ampk vdd_rxk vss rx_amp_out
Xcbuf ampk trim ckbuf vdd_ck vss clk_buf
Xdly ckbuf c0 c1 c2 c3 c4 c5 clk clkb vdd_ck vss dly_line
Xdcc clk clkb trim vdd_ck vss clk_dcc
Xdiv clk rck4 rck2 rst vdd_ck vss rx_clkdiv
.ends lane
