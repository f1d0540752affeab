# khodielane

khodielane is a die-to-die PHY slice in the UCIe style. Each single-ended lane runs 16 Gb/s NRZ over a 12 mm organic package trace and is sampled by a half-rate 8 GHz forwarded clock. A module has 16 data lanes, a spare and a clock lane. One data lane and the clock path are designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V, as hand-written ngspice subcircuits in `circuits/`.

```
 tx_data (16 lanes x 16 bits at 1 GHz) -> khodie_logic: lane_map, TX word register, scrambler mask and half select
                                          registered a cycle ahead, one XOR and one 2:1 mux -> tx_lane (17 x 8 bits at 2 GHz)
                                                                                                   |
 TX words (8 bits at 2 GHz) -> tx_serializer (8:1, seven tx_mux2) -> tx_driver (3 SST segments, z[2:0]) -> pad
                                                                                                           |
                                                        channel: 12 mm coupled RLGC, victim + 2 aggressors
                                                                                                           |
 pad -> rx_term (50 ohm to vmid) -> rx_amp_in (R fb) -> rx_amp_mid (diode load) -> rx_amp_out (R fb) -> amp out
                                                                                       amp out -> rx_vref -> ref
 clock lane: tx_mux2 -> tx_driver -> channel -> rx_term -> clk_couple -> replica amplifier -> clk_buf -> dly_line
                                                                                 ^ trim             |
                                                 clk_dcc (means of clk and clkb) +------------------+
                                                                                                  |
                      rx_sampler even (clk rising), rx_sampler odd (clkb rising) <- out, outb ----+
                                     |                                                            |
                      rx_deser: two 1:4 latch trees -> q[7:0] at 2 GHz <- ck4, ck2 <- rx_clkdiv <-+
                                     |
 rx_lane (17 x 8 bits on rx_lane_clk) -> khodie_logic: lane_fifo, FIFO word register, bit slip, descrambler -> rx_data (gated by rx_valid)
 dly_ring (a dly_line closed through ring_ctl) -> ring_clk -> ring_meter, deskew and train_seq -> dly_code (17 x 6 bits)
```

The logic in `rtl/` serves all 17 lanes and trains them: it measures the delay codes per UI on the replica ring, sweeps every lane's code against PRBS7, centres each lane in its eye, moves a failed lane to the spare, frames the words and then scrambles user data. Nothing in silicon gives it a delay table. Around it, the real-number models in `model/` stand for every analog block of all 17 lanes, with parameters that `benches/characterise.py` measures on the transistor blocks at the corner being judged (`doc/model.rst`). The training sequence and the registers are described in `doc/training.rst`.

The receive amplifier's middle stage has a diode-connected pMOS/nMOS load in place of a feedback resistor, so its gain and damping follow device ratios rather than resistor spread. The two resistive stages carry a series input resistor, so their gain is a resistor ratio. Over every corner, resistor spread of ±20% and both wire loads the gain stays within 2.1 dB.

The two dies have supplies of their own, each anywhere in 0.7 V ±5%. The clock lane's SST driver centres the forwarded clock on half the transmitting die's supply, while the termination and everything after it follow the receiving die, so the replica amplifier takes the clock through a 50 fF coupling capacitor (`clk_couple`) and biases itself through its own feedback resistor. It then amplifies the clock about its own mean, as `vref` centres the data, and `clk_buf`'s trip point follows the same die.

The forwarded clock's duty cycle is corrected at the sampler clock pins. `clk_dcc` takes the means of `clk` and `clkb` through two RC sections each, integrates their difference and moves the trip point of `clk_buf`'s first stage until they agree, so the even and odd samplers stay one UI apart as long as the trim's range covers what the replica amplifier and the loaded delay line do to the high pulse. Three of the mismatch bench's 30 seeds need more than that range at tt (Results). With no forwarded clock an activity detector parks the loop on a tap of `trim`. The replica amplifier then rests within a few mV of `clk_buf`'s trip point, and a weak keeper gives `clk_buf`'s first stage 21 to 38 mV of hysteresis (DC sweeps of `clk_buf` alone at the five corners with trim at 0.45 V, run by hand), so `clk` and `clkb` stay static and the dead-clock flag can fire, while the clock lane's neighbouring lines are quiet. When they carry data, crosstalk on the undriven clock line reaches `clk_buf` as edges, so the lane clocks keep toggling, the dead-clock flag does not fire in traffic and wrong words pass with `rx_valid` high. A lane run at tt by hand shows it (`signoff/pending`, `dead_clock_traffic`). The corrector's own input pair is 48 fins a side, since its offset is the one the loop cannot remove.

## Results

Every figure below comes from one run, unless it names another: `bash .ci/run` on a clean clone of commit ee73c7c, with an empty HOME and a copy of the shared folder beside it, which ran `signoff run signoff/khodielane.toml` whole in 1,169 s on eight cores and ended SIGNOFF OPEN (everything that failed is on `signoff/pending`). Schematic figures are ngspice runs of the transistor blocks (ASAP7 BSIM-CMG cards, estimated diffusion and 0.15 fF wire loads). Model figures come from the real-number models in Verilator around the real logic, with parameters that the same bench measured on the schematic at the same corner and wire load. Each lane run trains the logic on the model first and runs the transistor lane at the code that the logic picked for lane 0. Its figures are from 256 compared PRBS7 bits, with the data lane's two neighbours and the clock lane's two neighbours all running PRBS7 of other seeds. Such a short run proves no low error rate.

| row | source | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| code picked for lane 0, wire 1 / 2 (`lane`) | model |  | 22 / 52 | 17 / 39 | 33 / 13 | 54 / 42 | 39 / 27 |
| PRBS7 bit errors, wire 1 / 2 (`lane`) | schematic | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| bits compared (`lane`) | schematic | at least 254 | 256 | 256 | 256 | 256 | 256 |
| eye height at the amplifier output, wire 1 / 2 (`lane`) | schematic | at least 120 mV at ss | 439 / 435 mV | 342 / 329 mV | 408 / 403 mV | 460 / 460 mV | 396 / 394 mV |
| eye width at the amplifier output, at the best threshold of each phase, wire 1 / 2 (`lane`) | schematic | at least 0.6 UI at ss (0.7 stretch) | 0.88 / 0.85 UI | 0.82 / 0.77 UI | 0.85 / 0.81 UI | 0.92 / 0.90 UI | 0.91 / 0.88 UI |
| eye width against `vref`, the samplers' threshold, wire 1 / 2 (`lane`, CI run of commit 68237be) | schematic |  | 0.83 / 0.80 UI | 0.75 / 0.71 UI | 0.81 / 0.77 UI | 0.88 / 0.86 UI | 0.86 / 0.84 UI |
| latency, pad to sampler output, wire 1 / 2 (`lane`) | schematic | at most 150 ps at ss | 80.8 / 82.5 ps | 87.1 / 90.8 ps | 88.6 / 92.4 ps | 71.9 / 73.1 ps | 72.8 / 73.2 ps |
| energy, TX + RX + clock path + 1/16 clock lane, wire 1 / 2 (`lane`) | schematic | at most 0.7 pJ/bit at tt | 0.187 / 0.192 pJ/bit |  |  |  |  |
| model eye height against the schematic's, wire 1 / 2 (`lane`) | model and schematic | at most 20% | 2.7 / 3.0% | 2.1 / 2.9% | 0.2 / 0.1% | 1.2 / 1.3% | 3.3 / 3.0% |
| model eye width against the schematic's, wire 1 / 2 (`lane`) | model and schematic | at most 20% | 1.8 / 2.8% | 4.9 / 5.2% | 4.7 / 5.0% | 0.0 / 0.9% | 0.9 / 0.9% |
| sampler clock against the model's sampling instant, wire 1 / 2 (`lane`) | model and schematic | at most 0.1 UI | 0.011 / 0.013 UI | 0.028 / 0.013 UI | 0.043 / 0.015 UI | 0.022 / 0.006 UI | 0.015 / 0.008 UI |
| mid-band gain at 1 GHz, rscale 0.8 to 1.2 (`amp_ac`) | schematic | 6 to 30 dB, spread at most 3 dB | 10.88 to 11.40 dB | 9.51 to 10.28 dB | 10.69 to 11.47 dB | 11.23 to 11.58 dB | 9.82 to 10.20 dB |
| gain peaking (`amp_ac`) | schematic | at most 1 dB at ff |  |  |  | 0.032 dB | 0.036 dB |
| delay line range, wire 1 / 2 (`delay_line`) | schematic | at least 70 ps at ff | 84.3 / 84.0 ps | 96.7 / 95.2 ps | 86.1 / 85.5 ps | 80.1 / 80.7 ps | 90.2 / 90.2 ps |
| largest delay step, wire 1 / 2 (`delay_line`) | schematic | at most 3 ps at ss | 2.65 / 2.74 ps | 2.98 / 2.75 ps | 2.84 / 2.48 ps | 2.44 / 2.44 ps | 2.66 / 2.71 ps |
| smallest delay step, wire 1 / 2 (`delay_line`) | schematic | at least 0 at ss | 0.96 / 0.94 ps | 1.05 / 0.88 ps | 0.77 / 0.85 ps | 1.00 / 0.85 ps | 1.10 / 0.84 ps |
| even-to-odd spacing off one UI, worst code of the sweep, wire 1 / 2 (`delay_line`) | schematic | at most 3 ps (own row) | 1.03 / 1.15 ps | 2.62 / 2.46 ps | 1.95 / 1.50 ps | 1.75 / 1.79 ps | 0.98 / 1.06 ps |
| the same, settled at codes 0 and 63, wire 1 / 2 (`delay_line`) | schematic | at most 3 ps (own row) | 0.41 / 0.61 ps | 0.42 / 0.76 ps | 0.75 / 1.05 ps | 1.22 / 1.21 ps | 0.50 / 0.68 ps |
| corrector settling from its park, wire 1 / 2 (`delay_line`) | schematic | at most 5 ns (own row) | 1.97 / 2.00 ns | 1.80 / 1.97 ns | 2.78 / 1.94 ns | 1.54 / 1.68 ns | 1.56 / 1.70 ns |
| corrector ripple on the sampler clock edges, wire 1 / 2 (`delay_line`) | schematic | at most 0.5 ps (own row) | 0.10 / 0.09 ps | 0.13 / 0.11 ps | 0.14 / 0.12 ps | 0.21 / 0.12 ps | 0.10 / 0.10 ps |
| clock edges with the clock lane's driver off, before the start and from 3 ns after the stop, neighbours quiet, wire 1 / 2 (`delay_line`) | schematic | 0 (own row) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| driver off to the last sampler clock edge, neighbours quiet, wire 1 / 2 (`delay_line`) | schematic | at most 3 ns (own row) | 0.86 / 0.96 ns | 1.19 / 1.35 ns | 1.07 / 1.19 ns | 0.45 / 1.11 ns | 0.85 / 0.59 ns |
| 16 codes composed into 64 against the full sweep, wire 1 / 2 (`delay_line`) | schematic | at most 1 ps (own row) | 0.39 / 0.31 ps | 0.28 / 0.39 ps | 0.38 / 0.23 ps | 0.62 / 0.29 ps | 0.35 / 0.42 ps |
| word latency, TX word register to RX word register, worst of nine trainings, wire 1 / 2 (`lane`) | model | at most 4 cycles | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 |
| bytes' margin to one more cycle of latency at the worst training, wire 1 / 2 (`lane`) | model |  | 593.0 / 576.6 ps | 591.8 / 527.3 ps | 622.0 / 569.2 ps | 656.1 / 625.0 ps | 625.0 / 604.7 ps |
| worst lane's distance from its eye centre, wire 1 / 2 (`lane`) | model | at most 0.1 UI | 0.041 / 0.025 UI | 0.039 / 0.062 UI | 0.029 / 0.028 UI | 0.037 / 0.029 UI | 0.029 / 0.029 UI |
| dead lane on the spare, every lane clean, wire 1 / 2 (`lane`) | model | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| codes per UI measured on the ring, wire 1 / 2 (`lane`) | model |  | 46.8 / 47.1 | 39.5 / 39.2 | 44.8 / 45.8 | 48.5 / 48.3 | 43.3 / 43.2 |
| worst lane from its centre after drift tracking, before any retrain request (`drift`, wire 1) | model | at most 0.1 UI (own row) |  | 0.047 UI |  | 0.086 UI |  |
| lanes asking for a retrain, centre after the retrain (`drift`, wire 1) | model | at most 0.1 UI (own row) |  | 5, 0.020 UI |  | 3, 0.026 UI |  |
| newest byte's least age at the FIFO read over the drift (`drift`, wire 1) | model | at least 365 ps (own row) |  | 860.2 ps |  | 501.0 ps |  |
| scrambled data errors over the drift on lanes not asking (`drift`, wire 1) | model | 0 (own row) |  | 0 in 39,629 words |  | 0 in 39,629 words |  |
| bit errors over the worst scrambled stretch and PRBS7 after it (`long_runs`, wire 2) | schematic | 0 in at least 316 bits (own rows) |  | 0 in 316 |  |  |  |
| sampler margin at the worst bit of the scrambled stream (`long_runs`, wire 2) | schematic | at least 30 mV (own row) |  | 104.9 mV |  |  |  |
| decision offset at the sampler input, 3 sigma over 30 seeds (`mismatch`) | schematic | at most 30 mV | 17.4 mV |  |  |  |  |
| even-to-odd spacing off one UI with clock-path mismatch, mean plus 3 sigma over 30 seeds (`mismatch`) | schematic | at most 4 ps (own row, unmet) | 5.66 ps |  |  |  |  |
| PRBS7 bit errors in bits compared, TX die at 0.735 V, RX die at 0.665 V, wire 1 (`split_tx_high`) | schematic | 0 in at least 254 (own rows) |  | 0 in 256 at code 15 |  |  |  |
| PRBS7 bit errors in bits compared, TX die at 0.665 V, RX die at 0.735 V, wire 1 (`split_rx_high`) | schematic | 0 in at least 254 (own rows) |  | 0 in 256 at code 37 |  |  |  |

Against `vref`, the samplers' threshold, the eye is narrower than at each phase's best threshold, by 0.04 to 0.07 UI at the trained codes of the locked corners, down to 0.71 UI at ss_hot, wire 2, and by 0.15 UI in the `split_tx_high` run (0.69 against 0.84 UI), so against `vref` the 0.7 UI stretch holds at every locked corner and fails in that split run (lane runs of the clean-clone CI run of commit 68237be).

The gain over all 30 `amp_ac` runs lies between 9.51 and 11.58 dB, a spread of 2.07 dB. At tt the lane bench also reads a `vref` error of 9.3 mV at the first compared bit and a `vmid` wander of 21.7 mV (26.5 to 27.4 mV at ss). The clock path draws 253 uW at tt on its own supply in the delay-line bench (`clk_buf`, `dly_line`, `clk_dcc`, `rx_clkdiv`), which is inside the lane's energy figure.

The two dies' supplies move independently, so the `split_tx_high` and `split_rx_high` benches run the whole lane bench at ss_hot with the transmitting die's supplies (`vdd_tx`, `vdd_txk`, its bench clocks, bytes, driver codes and the aggressor lines) at one end of 0.7 V ±5% and the receiving die's (`vdd_rx`, `vdd_rxk`, `vdd_ck`, delay codes and reset) at the other. Each characterises the blocks and trains the logic on the model at that very split before its transistor run. Both carry PRBS7 with no error (table). `make supply-split` runs the same two benches at ff_cold (Runs outside CI).

The model rows are the worst over nine trainings at each corner and wire load: every `rx_clkdiv` start phase with both FIFO pointer phases, and every sampler offset at plus or minus 30 mV with a 10 ps aperture. Lane 0 has no skew, the other lanes up to plus or minus 0.5 UI from a fixed seed, and physical lane 5 is stuck at 0. The model's deserialiser now captures each word on the `clk` edge that the transistor `rx_deser` uses (`doc/model.rst`), and the word latency is 3 cycles at most phases and 4 at the worst, exactly at its limit. The model and schematic eyes are read by the same code from the model's own amplifier output on the lane run's bits. `doc/plots/eye_tt.png` and `doc/plots/eye_ss_hot.png` show both, at tt wire 1 and ss_hot wire 2, and `doc/plots/margin_ss_hot.png` scans the sampler margin against `vref` across the bit at ss_hot, wire 2: the nearer side stays above the 30 mV sampler offset over 39 ps of the 62.5 ps bit, and at least 151 mV within 5 ps of either sampler clock (all from the lane runs of the clean-clone CI run of commit ee73c7c, by `benches/plot_eye.py` and `benches/plot_margin.py`).

The lane bench now runs these nine trainings on its own characterisation before its transistor run and judges the model rows from them, and the model bench runs at tt, wire 1, alone for rows of its own (`model_latency_tt`, `model_centring_tt`, `model_repair_tt`). The model also holds the logic's clock trees as stated figures: each FIFO writes 40 ps after `rck2` at the slow corners, 25 ps at the fast ones and 32.5 ps at 0.70 V and 25 C, and every TX launch leaves 10 ps later for the `clk_ser` tree against `clk_word`'s (`doc/model.rst`, Clock trees of the logic). The FIFO now samples its write pointer half a word before the read rather than a quarter, so that its read keeps its timing bound after the clock lane drifts (Logic timing). With the insertions and the earlier sample, every training gives 4 cycles at tt and at ss_hot, wire 2, and every byte could come 535.7 ps later at ss_hot, wire 2, before the latency grows (Runs outside CI). The table's model rows come from the lane bench of the same run.

The `long_runs` bench runs lane 0's scrambler over one whole period for idle words of all zeros and of all ones, estimates each bit's sampler margin from the characterised pulse, the amplifier curve and the measured time constants of `vref` (70.6 UI) and `vmid` (68 UI) at the corner, and runs the 300 bits that end at the worst bit on the transistor lane, then 16 PRBS7 bits. The worst bit is a zero after a single one in a zero-rich stretch (111 ones in 300), 6,450,566 bits after the scrambler starts with all-one idle words: there `vref` has moved 113 mV and `vmid` 77 mV, and the bit still clears `vref` by 104.9 mV on transistors (the search's estimate was 119.7 mV). After the stream's longest runs (22 bits) the estimate keeps 187 to 202 mV, since a run drags `vref` toward its own level and so helps the bit that ends it.

The `mismatch` bench puts `delvtrand` on every device (15 mV over the square root of its fins, drawn per instance from a seeded generator) for 30 fixed seeds at tt. Each seed's even and odd sampler offsets come from staircase ramps of the sampler alone, and its clock spacing from the replica amplifier, `clk_buf`, `clk_dcc` and `dly_line` mismatched, driven by the clock lane's front end recorded once without mismatch, at code 63 held 5 ns and code 0 held 2.5 ns. The worst sampler offset is 12.9 mV (seed 1). The worst spacing is 5.92 ps off one UI (seed 4, code 63), where the corrector's trim runs out at the top of its output stage's range, and seeds 14 and 18 run out there too, so the spacing row reads 5.66 ps against 4 ps and stands in `signoff/pending` (`doc/failures.rst`, Clock lost with the two dies at opposite ends of the supply range).

The `drift` bench characterises the blocks twice, at the corner and at the same process, resistor, capacitor and wire spread with 0.70 V and 25 C, trains the logic on the second set, then blends every table of the model to the corner's over 32 steps while the logic tracks from the ring, and compares scrambled traffic throughout. It always ends with a retrain. The harness reads the residuals 2,048 cycles after each ring update, since the deskew takes about 1,470 cycles to place the 17 lanes and slews a code every 17 cycles; read after 1,024 cycles, as in the CI run of commit 10ac8a1, lanes 11 to 15 at ss_hot still held the previous step's codes and the worst residual read 0.098 UI (`doc/failures.rst`).

The logic bench (`logic`, model with the committed typical parameters) ran its 15 cases and six unit benches with no failed check (seven, with the tracking enables' bench, and no failed check in the CI run of commit 68237be), and the Icarus reset test left no output unknown at any clk_ser falling edge after reset, in the instance around the model and in the one whose lane clocks never start. The planted logic fault (`fault_logic`, the PRBS7 checker without its all-zero rule) made the logic bench fail, as it must.

### Logic timing

The logic is 17 copies of one lane slice (`lane_slice`) and a top that keeps what the lanes share, so that the flow can harden the slice once and place it 17 times. A slice holds the lane's TX word register and scramblers, its PRBS7 generator and checker, its serializer load, FIFO, RX gearbox and error count, its own framing search, slip and word delay, its delay code, one entry of the deskew's ring, which passes to the next slice every cycle, and its half of the shift repair. Nothing in it differs by lane: its seeds follow a `lane` port that the top ties. The top keeps the reset, the registers, `train_seq`, `ring_meter`, the deskew's one-lane engine and framing's control (`doc/training.rst`, Lane slices). `make logic-split` synthesises the slice alone and the top with the slice as a black box through the flow's synthesis at WC, and times each before layout at SS with the 5% derate, the slice against the port budgets of `flow/lane_slice.sdc`. On commit d400e76 it printed 1,939 cells and 304.0 um2 for the slice, with +7.9 ps setup and +9.5 ps hold slack, and 4,470 cells and 627.9 um2 for the top's own logic, with +24.5 and +9.5 ps; the 17 slices timed in place in the top keep +7.6 and +63.1 ps. The slice is within its 2,000 cells, and the top is over its 4,000 after three attempts (`signoff/pending`, `top_cells`).

Synthesised by the flow's synthesis at WC, the logic has 32,863 cells and 5,417 um2 of cells, with 7,221 flops of which 1,235 take a set or reset, and two tie cells (`make logic-timing` on commit 4e1a59b's RTL and SDC, before layout, ideal clocks, the SDC's 5% derate). The deskew keeps its per-lane runs and codes in 17-entry rings served by one shared unit, and framing, the registers and the ring meter walk the lanes or read their counts in place, which took the logic down from 39,651 cells. Every register-to-register path meets its clock: the worst slack is 40.0 ps on `clk_word` (the RX slip and framing word compare into framing's slip register), 59.4 ps on `clk_ser` (`tx_lane` against the serializer's load edge) and 207.4 ps on the lane clocks at SS, and 191.2, 162.7 and 231.1 ps at FF. The reset net still drives every reset pin unbuffered there, which placement buffers.

The logic has been routed outside the sign-off run, by `flow/flow.sh` with four threads and detailed routing taking global routing's pin access, and timed again by `benches/flow.py` at each corner alone with the extracted parasitics and the 5% derate. The logic of commit 4e1a59b routed with no violation and no unrouted net in 35,569 cells and 5,823 um2, but misses setup at WC by 33.1 ps: `tx_lane[12]` against the serializer's load edge, through the buffer that the flow puts on every output port. Its hold slack is +33.0 ps at WC, and its setup and hold slack +80.0 and +9.1 ps at BC. The mean clock insertion to the registers is 220.9 ps on `clk_word` and 234.2 ps on `clk_ser` at WC. The logic of commit 858ba60, before the deskew and control logic were cut down, routed cleanly in 42,537 cells and met every flow row (setup +4.8 and hold +25.3 ps at WC, +108.5 and +10.1 ps at BC). `doc/plots/layout_logic.png` shows the M3 to M7 routing of commit 4e1a59b's logic (`benches/plot_layout.py`). One flow took 20,947 CPU s on the cut logic and 23,350 s before, most of it in detailed routing (14,536 and 18,534 s), so the flow stays out of the sign-off run, and its rows and the layout fault, which the layout of commit 858ba60 catches at -238.3 ps (WC) and -127.1 ps (BC), stand in `signoff/pending`.
The FIFO read's bound on the lane clock crossings is the newest byte's age at the pointer capture, half a word, less a 120 ps drift budget of the clock lane and the lane-clock tree's 15 ps spread, 365 ps (`flow/constraint.sdc`). Before layout the read from a FIFO byte's register to the word register meets it by 159.4 ps at SS and 269.5 ps at FF, and the Gray pointer its own quarter-word bound by 88.5 ps at SS (`make logic-timing` on commit 72600d0, flat logic, with these paths reported apart, since the unbuffered reset's recovery heads every group). A quarter word of age left 115 ps, which the read missed at SS by 90.6 ps (`doc/failures.rst`).

### Doubled wire loads

Every margin row of the specification runs at wire 1 and wire 2, and each is met at both. The two supply-split rows run at wire 1 alone, a lane run each, and have not been run with doubled wire loads. The wire loads are 0.15 fF a net against diffusion of 0.03 fF a fin, so doubling them moves little: the slow eye loses 0.04 UI of width and up to 13 mV of height, and the latency moves by -0.5 to +3.3 ps. `make wire-share` runs the data-path deck of a wire = 1 lane run again with the wire load doubled in one group of nets at a time. On the ss_hot, wire 1 lane run of commit a8811f3's CI run, it put the width loss in `tx_mux2`: the wire on its stack midpoints spreads the receive pad's edges by 2.7 ps by the bits before them, and the wire on `mix`, `tx_clkbuf`'s clocks and `tx_segment`'s nets each delay every edge by about 2 ps. The receive amplifier's own wire moves its output by 0.4 ps. The nets and their costs are written beside the capacitors in `circuits/tx_mux2.sp`.

### Runs outside CI

The first two were run once on the tree of commit 30329ed, after its CI run, and the others once on the trees of commits 8164074 and 72600d0, with the stated clock-tree insertions in the model. Commit 72600d0 samples the FIFO's pointer half a word before the read rather than a quarter word. The word latency margin is how much later every byte could be written before the worst phase's latency grows by a cycle, and the FIFO age is the newest byte's least age at the FIFO read (`doc/model.rst`, Newest byte at the FIFO read).

| run | command | result |
|---|---|---|
| slow-corner lane with the worst mismatch seed on both samplers | `make mismatch-lane SEED=1` (ss_hot, wire 2) | 0 bit errors in 256, eye 329 mV and 0.77 UI, sampler clock 0.016 UI from the model's instant, at code 38 (seed 1, whose odd sampler has the worst offset, 12.9 mV) |
| transistor lane at the code tracked after drift | `make drift-lane` (ss_hot and ff_cold, wire 1) | ss_hot: lane 0 trained at code 40 and tracked to 16, 0 bit errors in 256, eye 340 mV and 0.81 UI, 0.030 UI from the model's instant; ff_cold: trained at 42, tracked to 55, 0 errors in 256, eye 457 mV and 0.91 UI, 0.010 UI |
| lane bench, typical | `signoff sim signoff/khodielane.toml lane --corner tt --at wire=1 -j 1` (commit 8164074, pointer sampled a quarter word before the read) | word latency 4 cycles, margin 848.8 ps, FIFO age 251.2 ps, centre 0.026 UI, dead lane repaired, 0 bit errors in 256 at code 20, 557.6 CPU s |
| lane bench, slow hot | `signoff sim signoff/khodielane.toml lane --corner ss_hot --at wire=2 -j 1` (commit 72600d0) | word latency 4 cycles at all nine trainings, margin 535.7 ps, FIFO age 535.7 ps, centre 0.047 UI, dead lane repaired, 0 bit errors in 256 at code 38, eye 329.1 mV and 0.768 UI, 568.8 CPU s |
| lane bench, typical | `signoff sim signoff/khodielane.toml lane --corner tt --at wire=1 -j 1` (commit d400e76, the lane slice and the mid-word pointer sample) | every lane row met; word latency 4 cycles at all nine trainings, margin 598.8 ps, FIFO age 501.2 ps, centre 0.026 UI, dead lane repaired, 0 bit errors in 256 at code 21, eye 439 mV and 0.88 UI, 620.1 CPU s (626.6 s for commit 69eecb4's lane bench beside it on the same host) |
| drift bench, slow hot | `signoff sim signoff/khodielane.toml drift --corner ss_hot -j 1` (commit d400e76) | FIFO age 869.1 ps at least over the drift (bound 365 ps), residual 0.048 UI, 5 lanes asking, 0 data errors in 39,629 words, retrained 0.026 UI, 453.1 CPU s |
| drift bench, fast cold | `signoff sim signoff/khodielane.toml drift --corner ff_cold -j 1` (commit 1eb93e6) | FIFO age 502.8 ps at least over the drift (bound 365 ps), residual 0.067 UI, 3 lanes asking, 0 data errors in 39,629 words, retrained 0.024 UI, 412.6 CPU s |
| model bench, typical | `signoff sim signoff/khodielane.toml model --corner tt -j 1` (commit 72600d0) | word latency 4 cycles at all nine trainings, margin 598.8 ps, FIFO age 501.2 ps, centre 0.026 UI, dead lane repaired, 233.2 CPU s |
| model bench at the drift bench's corners | `signoff sim signoff/khodielane.toml model --corner ss_hot` and `--corner ff_cold`, `--at wire=1 -j 1` (commit 8164074) | ss_hot: 4 cycles, margin 848.5 ps, FIFO age 251.2 ps; ff_cold: 4 cycles, margin 909.7 ps, FIFO age 284.7 ps |
| lane bench with the dies on opposite supplies, fast cold | `make supply-split` (ff_cold, wire 1, commit ee73c7c) | TX die at 0.735 V and RX die at 0.665 V: 0 bit errors in 256 at code 37, eye 417 mV and 0.92 UI, centre 0.031 UI, 338.1 CPU s; TX die at 0.665 V and RX die at 0.735 V: 0 bit errors in 256 at code 56, eye 455 mV and 0.91 UI, centre 0.039 UI, 292.2 CPU s |

### CPU

| bench | runs | budget a run | CPU seconds in the CI run of commit 10ac8a1 | side by side against commit f0494b4 on one host |
|---|---|---|---|---|
| lane (characterisation, one training, model playback, transistor lane) | 10 | 420 s | 5,499 (514 to 597 a run) | 22% less at ss_hot, wire 2 (698 to 635 s, then 451 to 384 s) |
| delay_line | 10 | 170 s | 2,640 (249 to 274 a run) | 18.5% less at ss_cold, wire 2 (262 to 214 s) |
| model | 10 | 100 s | 2,091 (195 to 228 a run) | 17% less at tt, wire 1 (223 to 186 s) |
| drift | 2 | 220 s | 778 (380 and 398) | |
| mismatch | 1 | 450 s | 763 | 20.6% less (940 to 746 s) |
| long_runs | 1 | 400 s | 586 | |
| fault_logic (the logic bench again) | 1 | 300 s for the four faults | 156 | |
| logic | 1 | 60 s | 122 | |
| amp_ac | 30 | 1 s | 3 | |
| flow (not in the run) | 1 | 1,200 s | 20,947 in one flow of commit 4e1a59b's logic outside the run | |
| sum | 66 | 8,500 s without the flow | 12,637 | |

Under the earlier ceiling of 10,000 CPU s, which left 8,500 s for the benches, the run stayed far above its budget. The decks now start every `clk_dcc` net at the parked corrector's operating point, the characterisation holds code 0 for 2.5 ns rather than 5 ns, the lane's clock lead is 4 ns rather than 5 ns, the lane deck's sources set no breakpoints and step at up to 3 ps, the delay-line bench runs 4 ns shorter, and the mismatch bench holds code 0 for 2.5 ns rather than 3.75 ns in each seed and its nominal run 8 ns rather than 10 ns. The side-by-side column gives each bench's cost against commit f0494b4's, both run at the same time on one host, because the printed figure also moves with the host and the load: one lane run of commit 4c7408b cost 450 s with four runs on the machine and 649 s in CI with eight, commit f0494b4's model bench at tt cost 223 to 242 s on this host against 153 to 209 s at any corner in its own CI run (11,242 s in all), and the CI run of commit 4c7408b printed 14,425 s. The first hold of the characterisation stays at 7 ns, because the corrector parks for about a nanosecond at the start of every deck and then rings at ss_hot, wire 2 (`doc/failures.rst`, CPU of the sign-off run). The CI run of commit 40d18b7, on the same tree but for the harness's drift wait, printed 13,706 s (lane 6,248, delay_line 2,875, model 2,447), over the 13,000 s that lets two cores finish within CI's 120 minutes. The logic bench rose from 73 to 122 s with the reset test's second instance and per-cycle checks and the four new training cases. The CI run of commit 69de756, with the compact deskew and control logic and a flow of the logic running beside it on four threads of the same eight cores, printed 13,619 s (lane 6,076, delay_line 2,766, model 2,341, drift 848, mismatch 711, long_runs 591, fault_logic 157, logic 122) in 52 min 37 s, and that of commit 948c9d6, with nothing else on the host, 11,738 s (lane 5,117, delay_line 2,558, model 1,737, drift 802, mismatch 696, long_runs 559, logic 134, fault_logic 131) in 36 min 2 s. The flow is not in the run: one flow of the logic costs 20,947 CPU s (see Logic timing). Since the lane bench took on the nine trainings and the model bench went to tt alone, one lane run at tt, wire 1, cost 557.6 CPU s by hand with two other benches on the host: characterisation 193.6 s (data path 29.9, clock path 163.5), the nine trainings 19.1 s and the PRBS7 deck 344.9 s. At ss_hot, wire 2, it cost 528.1 s (185.6, 18.7 and 323.8). The nine model runs that leave the sign-off run cost about 1,560 s of the 1,737 s in the CI run of commit 948c9d6. The architecture's Verification table now budgets each bench from the loaded run of commit 69de756 under a ceiling of 20,000 CPU s that holds the flow (lane 640 s, model 250 s, delay_line 300 s, drift 440 s, mismatch 720 s, long_runs 600 s, logic 150 s). A clean-clone `.ci/run` of commit a5f028f, with the lane slice logic, the nine trainings on the lane bench and the model bench at tt alone, took 39 min 12 s on eight cores (`signoff run` 2,078 s) and printed 12,353 CPU s (lane 6,314, delay_line 3,013, drift 947, mismatch 822, long_runs 661, model 242, fault_logic 185, logic 166, amp_ac 4). Six benches ran over their budgets in that run. The clean-clone `.ci/run` of commit ee73c7c, with the two supply-split lane benches added, took 21 min 53 s on eight cores (`signoff run` 1,169 s) and printed 7,120 CPU s (lane 3,322, delay_line 1,616, drift 471, mismatch 424, long_runs 336, split_rx_high 333, split_tx_high 305, fault_logic 110, model 105, logic 94, amp_ac 3). Every bench stayed within its budget there, on a host that ran a lane run in 290 to 372 CPU s against 591 to 695 s in the run of commit a5f028f. The sum is not judged while the flow is out of the run (`signoff/pending`, `cpu_sum` and `flow`).

The flow's seven rows, taken from layouts routed outside the sign-off run, and the layout fault stand in `signoff/pending`, with the amplifier and model-row faults not built yet. The crossed corners, run once outside CI on commit fac27a6, are in `doc/crossed_corners.rst`; they predate the corrector's present input pair and park.

## Running it

On a fresh machine with the tools on PATH (ngspice, Verilator, Icarus Verilog, Yosys, python3 and the `signoff` command):

```
python3 -m pip install -r requirements.txt && make lane      # the typical transistor lane
make test                                                    # unit tests
```

`make lane` builds the harness and runs `signoff sim signoff/khodielane.toml lane --corner tt`: the model bench's script characterises the blocks, trains the logic on the model, and sends PRBS7 through the whole transistor lane at the code that the logic picked for lane 0, then compares the lane's eye and sampling instant with the model's on the same bits. `make build` lints the logic (Verilator `-Wall` and Yosys `read_slang`) and builds the Verilator harness of the logic and the models and the Icarus reset test, which the `model` and `logic` benches need. `make model` characterises the blocks at `CORNER` and trains the logic on the model, `make logic` runs the logic bench, and `make params-tt` remakes the committed typical parameter set `tests/cases/params_tt.txt` from the model bench at tt. `make channel` refits the package channel and redraws its plot, `make amp` and `make delay` run the amplifier AC and delay-line benches, `make crossed` runs the `amp_ac`, `delay_line` and `model` benches at corners beyond the locked ones (`doc/crossed_corners.rst`), `make decap` measures the termination decap's capacitance, `make mismatch` runs the mismatch bench and `make mismatch-lane` the slow-corner lane with its worst sampler seed, `make drift` runs the drift bench at `CORNER` and `make drift-lane` the transistor lane at the tracked code, `make wire-share` splits the wire-load cost of a lane run by group of nets, `make logic-timing` synthesises the logic with the flow's synthesis at WC and times it before layout at SS and FF with the SDC and its derate, `make logic-split` synthesises the lane slice alone and the top with the slice as a black box and times each before layout at WC, the slice against its port budgets (`flow/lane_slice.sdc`) and the top with its 17 slices, and fails past the 2,000 and 4,000 cell budgets or on a negative slack, `make flow` takes the logic through the stock ORFS asap7 flow (`flow/flow.sh`) and times the routed design again at WC and BC alone (`benches/flow.py`), and `make signoff` runs the whole sign-off. `make supply-split` runs the lane bench at ff_cold outside CI, once with the TX die at 0.735 V and the RX die at 0.665 V and once the other way round (benches `split_tx_high` and `split_rx_high`). CI (`.ci/run`) runs `make test`, `make build` and then the whole sign-off, and prints every bench run's CPU seconds with the fault reruns' (`benches/cpu_report.py`).

The models' own self-test, `python3 tb/model_unit/run.py`, builds `link_model` alone in Verilator and Icarus and runs 25 cases on a parameter file. It takes several CPU minutes to build and is not part of CI.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the benches in `signoff/khodielane.toml`. Only a run that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, and CI prints that list on every run.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits (`channel.sp` is generated by `budget/channel_fit.py`) |
| `benches/` | ngspice decks and the bench scripts, with the measurement code they share, the ngspice runner (`spice.py`) and the characterisation (`characterise.py`, `clock_char.py`) |
| `rtl/` | the PHY logic, synthesisable SystemVerilog, top `khodie_logic` |
| `flow/` | the logic's SDC, its ORFS configuration and flow script, the post-tree step and the routed-design timing |
| `model/` | real-number models of the lane blocks, top `link_model` |
| `tb/` | the harness of the logic around the model, the Icarus reset test, unit testbenches |
| `budget/` | channel fit |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, the model and the training sequence, crossed corners, plots |
| `tests/` | unit tests; `tests/cases/` holds the typical parameter set, `tests/faults/` the planted faults |
