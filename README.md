# khodielane

khodielane is a die-to-die PHY slice in the UCIe style. Each single-ended lane runs 16 Gb/s NRZ over a 12 mm organic package trace and is sampled by a half-rate 8 GHz forwarded clock. A module has 16 data lanes, a spare and a clock lane. One data lane and the clock path are designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V, as hand-written ngspice subcircuits in `circuits/`.

```
 tx_data (16 lanes x 16 bits at 1 GHz) -> khodie_logic: scrambler, lane_map, tx_gearbox -> tx_lane (17 x 8 bits at 2 GHz)
                                                                                                   |
 TX words (8 bits at 2 GHz) -> tx_serializer (8:1, seven tx_mux2) -> tx_driver (3 SST segments, z[2:0]) -> pad
                                                                                                           |
                                                        channel: 12 mm coupled RLGC, victim + 2 aggressors
                                                                                                           |
 pad -> rx_term (50 ohm to vmid) -> rx_amp_in (R fb) -> rx_amp_mid (diode load) -> rx_amp_out (R fb) -> amp out
                                                                                       amp out -> rx_vref -> ref
 clock lane: tx_mux2 -> tx_driver -> channel -> rx_term -> replica amplifier -> clk_buf -> dly_line (6 bit)
                                                                                 ^ trim             |
                                                 clk_dcc (means of clk and clkb) +------------------+
                                                                                                  |
                      rx_sampler even (clk rising), rx_sampler odd (clkb rising) <- out, outb ----+
                                     |                                                            |
                      rx_deser: two 1:4 latch trees -> q[7:0] at 2 GHz <- ck4, ck2 <- rx_clkdiv <-+
                                     |
 rx_lane (17 x 8 bits on rx_lane_clk) -> khodie_logic: lane_fifo, rx_gearbox with bit slip, descrambler -> rx_data
 dly_ring (a dly_line closed through ring_ctl) -> ring_clk -> ring_meter, deskew and train_seq -> dly_code (17 x 6 bits)
```

The logic in `rtl/` serves all 17 lanes and trains them: it measures the delay codes per UI on the replica ring, sweeps every lane's code against PRBS7, centres each lane in its eye, moves a failed lane to the spare, frames the words and then scrambles user data. Nothing in silicon gives it a delay table. Around it, the real-number models in `model/` stand for every analog block of all 17 lanes, with parameters that `benches/characterise.py` measures on the transistor blocks at the corner being judged (`doc/model.rst`). The training sequence and the registers are described in `doc/training.rst`.

The receive amplifier's middle stage has a diode-connected pMOS/nMOS load in place of a feedback resistor, so its gain and damping follow device ratios rather than resistor spread. The two resistive stages carry a series input resistor, so their gain is a resistor ratio. Over every corner, resistor spread of ±20% and both wire loads the gain stays within 2.1 dB.

The forwarded clock's duty cycle is corrected at the sampler clock pins. `clk_dcc` takes the means of `clk` and `clkb` through two RC sections each, integrates their difference and moves the trip point of `clk_buf`'s first stage until they agree, so the even and odd samplers stay one UI apart whatever the replica amplifier and the loaded delay line do to the high pulse. With no forwarded clock an activity detector parks the loop with `clk_buf`'s trip point about 20 mV below the amplifier's resting level, so `clk` and `clkb` stay static and the dead-clock flag can fire.

## Results

Every figure below comes from one run: `bash .ci/run` on a clean clone of commit 9a55dd0, with an empty HOME and a copy of the shared folder beside it, which ran `signoff run signoff/khodielane.toml` whole in 1,261 s on eight cores and ended SIGNOFF OPEN (everything that failed is on `signoff/pending`). Schematic figures are ngspice runs of the transistor blocks (ASAP7 BSIM-CMG cards, estimated diffusion and 0.15 fF wire loads). Model figures come from the real-number models in Verilator around the real logic, with parameters that the same bench measured on the schematic at the same corner and wire load. Each lane run trains the logic on the model first and runs the transistor lane at the code that the logic picked for lane 0. Its figures are from 256 compared PRBS7 bits, with the data lane's two neighbours and the clock lane's two neighbours all running PRBS7 of other seeds. Such a short run proves no low error rate.

| row | source | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| code picked for lane 0, wire 1 / 2 (`lane`) | model | | 20 / 50 | 17 / 38 | 33 / 13 | 53 / 40 | 38 / 26 |
| PRBS7 bit errors, wire 1 / 2 (`lane`) | schematic | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| bits compared (`lane`) | schematic | at least 254 | 256 | 256 | 256 | 256 | 256 |
| eye height at the amplifier output, wire 1 / 2 (`lane`) | schematic | at least 120 mV at ss | 437 / 434 mV | 342 / 329 mV | 409 / 406 mV | 462 / 462 mV | 395 / 393 mV |
| eye width at the amplifier output, wire 1 / 2 (`lane`) | schematic | at least 0.6 UI at ss (0.7 stretch) | 0.88 / 0.86 UI | 0.81 / 0.78 UI | 0.85 / 0.81 UI | 0.91 / 0.90 UI | 0.90 / 0.87 UI |
| latency, pad to sampler output, wire 1 / 2 (`lane`) | schematic | at most 150 ps at ss | 79.5 / 82.5 ps | 87.6 / 89.3 ps | 89.8 / 93.9 ps | 71.6 / 72.5 ps | 72.9 / 74.1 ps |
| energy, TX + RX + clock path + 1/16 clock lane, wire 1 / 2 (`lane`) | schematic | at most 0.7 pJ/bit at tt | 0.187 / 0.192 pJ/bit | | | | |
| model eye height against the schematic's, wire 1 / 2 (`lane`) | model and schematic | at most 20% | 3.0 / 3.1% | 2.0 / 3.0% | 0.5 / 0.7% | 0.9 / 1.0% | 3.4 / 3.4% |
| model eye width against the schematic's, wire 1 / 2 (`lane`) | model and schematic | at most 20% | 1.8 / 1.9% | 5.9 / 4.1% | 4.7 / 5.0% | 0.9 / 0.9% | 0.9 / 1.8% |
| sampler clock against the model's sampling instant, wire 1 / 2 (`lane`) | model and schematic | at most 0.1 UI | 0.014 / 0.012 UI | 0.032 / 0.020 UI | 0.042 / 0.018 UI | 0.012 / 0.011 UI | 0.010 / 0.012 UI |
| mid-band gain at 1 GHz, rscale 0.8 to 1.2 (`amp_ac`) | schematic | 6 to 30 dB, spread at most 3 dB | 10.88 to 11.40 dB | 9.51 to 10.28 dB | 10.69 to 11.47 dB | 11.23 to 11.58 dB | 9.82 to 10.20 dB |
| gain peaking (`amp_ac`) | schematic | at most 1 dB at ff | 0.031 dB | 0.034 dB | 0.034 dB | 0.032 dB | 0.036 dB |
| delay line range, wire 1 / 2 (`delay_line`) | schematic | at least 70 ps at ff | 84.1 / 84.0 ps | 97.0 / 94.9 ps | 86.3 / 85.8 ps | 80.5 / 81.2 ps | 90.3 / 90.2 ps |
| largest delay step, wire 1 / 2 (`delay_line`) | schematic | at most 3 ps at ss | 2.49 / 2.67 ps | 2.80 / 2.60 ps | 2.55 / 2.42 ps | 2.47 / 2.44 ps | 2.74 / 2.74 ps |
| smallest delay step, wire 1 / 2 (`delay_line`) | schematic | at least 0 at ss | 1.00 / 0.99 ps | 1.24 / 1.21 ps | 1.02 / 1.00 ps | 0.90 / 0.87 ps | 1.07 / 1.00 ps |
| even-to-odd spacing off one UI, worst code of the sweep, wire 1 / 2 (`delay_line`) | schematic | at most 3 ps (own row) | 0.93 / 0.71 ps | 2.99 / 2.80 ps | 0.67 / 0.73 ps | 1.50 / 1.42 ps | 1.49 / 1.27 ps |
| the same, settled at codes 0 and 63, wire 1 / 2 (`delay_line`) | schematic | at most 3 ps (own row) | 0.22 / 0.28 ps | 0.56 / 0.43 ps | 0.21 / 0.68 ps | 0.09 / 0.15 ps | 0.55 / 0.42 ps |
| corrector settling from its hold state, wire 1 / 2 (`delay_line`) | schematic | at most 5 ns (own row) | 0.47 / 1.25 ns | 2.81 / 2.84 ns | 2.78 / 3.06 ns | 0.41 / 0.43 ns | 0.43 / 0.45 ns |
| corrector ripple on the sampler clock edges, wire 1 / 2 (`delay_line`) | schematic | at most 0.5 ps (own row) | 0.10 / 0.10 ps | 0.12 / 0.09 ps | 0.12 / 0.11 ps | 0.30 / 0.10 ps | 0.12 / 0.11 ps |
| clock edges with the clock lane's driver off, before the start and from 3 ns after the stop, wire 1 / 2 (`delay_line`) | schematic | 0 (own row) | 0 / 0 | 0 / 0 | 0 / 0 | **2 / 2** | **2 / 2** |
| driver off to the last sampler clock edge, wire 1 / 2 (`delay_line`) | schematic | at most 3 ns (own row) | 0.88 / 0.89 ns | 1.67 / 0.76 ns | 0.69 / 0.72 ns | **4.96 / 4.65 ns** | **3.18 / 3.19 ns** |
| 16 codes composed into 64 against the full sweep, wire 1 / 2 (`delay_line`) | schematic | at most 1 ps (own row) | 0.38 / 0.41 ps | 0.30 / 0.32 ps | 0.31 / 0.22 ps | 0.65 / 0.47 ps | 0.45 / 0.37 ps |
| word latency, TX word register to RX word register, wire 1 / 2 (`model`) | model | at most 4 cycles | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 |
| worst lane's distance from its eye centre, wire 1 / 2 (`model`) | model | at most 0.1 UI | 0.030 / 0.021 UI | 0.038 / 0.048 UI | 0.030 / 0.029 UI | 0.034 / 0.040 UI | 0.030 / 0.026 UI |
| dead lane on the spare, every lane clean, wire 1 / 2 (`model`) | model | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| codes per UI measured on the ring, wire 1 / 2 (`model`) | model | | 46.2 / 46.4 | 39.5 / 39.2 | 45.2 / 45.0 | 48.6 / 49.0 | 43.5 / 43.2 |

The gain over all 30 `amp_ac` runs lies between 9.51 and 11.58 dB, a spread of 2.07 dB. At tt the lane bench also reads a `vref` error of 9.6 mV at the first compared bit and a `vmid` wander of 21.6 mV (26 to 27 mV at ss). The clock path draws 248 uW at tt on its own supply (`clk_buf`, `dly_line`, `clk_dcc`, `rx_clkdiv`), which is inside the lane's energy figure.

The model rows are the worst over nine trainings at each corner and wire load: every `rx_clkdiv` start phase with both FIFO pointer phases, and every sampler offset at plus or minus 30 mV with a 10 ps aperture. Lane 0 has no skew, the other lanes up to plus or minus 0.5 UI from a fixed seed, and physical lane 5 is stuck at 0. The word latency is 4.0 cycles in every training, exactly at its limit. The model and schematic eyes are read by the same code from the model's own amplifier output on the lane run's bits; `doc/plots/eye_tt.png` and `doc/plots/eye_ss_hot.png` show both (tt wire 1 and ss_hot wire 2 of the same CI run, made by `benches/plot_eye.py`).

The logic bench (`logic`, model with the committed typical parameters) ran its 10 cases and five unit benches with no failed check, and the Icarus reset test left no output unknown after reset. The planted logic fault (`fault_logic`, the PRBS7 checker without its all-zero rule) made the logic bench fail, as it must.

| bench | runs | CPU seconds |
|---|---|---|
| lane (characterisation, one training, model playback, transistor lane) | 10 | 4,746 (388 to 562 a run) |
| model | 10 | 1,485 (123 to 159 a run) |
| delay_line | 10 | 2,113 (176 to 240 a run) |
| logic | 1 | 38 |
| amp_ac | 30 | 3 |
| sum | 61 | 8,385 |

Two earlier CI runs of the same circuits, before the delay-line bench took the clock lane's own transmitter (commits fac27a6 and 65e9be2), gave the same lane and model figures, with lane runs of 440 to 597 CPU s, so the ff_cold lane runs came within 1% of their 600 s budget on the busiest run. A model run spends 115 to 149 s characterising the blocks, most of it in the clock-path transient, which holds two codes for 5 ns each so that the corrector settles, against a budget of 120 s a run, and the delay-line bench runs the clock lane's transmitter from the bench clocks for 24 ns, over the 150 s that the third review budgets. Both stand in `signoff/pending`. The two-core run is not recorded.

Bold figures miss a row. At ff_cold and ff_hot, 3.2 to 5.0 ns after the clock lane's driver turns off, `clk` and `clkb` change state once more: the replica amplifier's output drifts by about 12 mV as the line and `vmidk` settle, and crosses `clk_buf`'s trip point, which the parked corrector holds only about 20 mV below the resting level. The two dead-clock rows stand in `signoff/pending` with that cause. The rows whose benches are not built yet (the mismatch bench and the logic's flow) stand in `signoff/pending`, with every cell and planted fault not built yet. The crossed corners, run once outside CI, are in `doc/crossed_corners.rst`.

## Running it

On a fresh machine with the tools on PATH (ngspice, Verilator, Icarus Verilog, Yosys, python3 and the `signoff` command):

```
python3 -m pip install -r requirements.txt && make lane      # the typical transistor lane
make test                                                    # unit tests
```

`make lane` builds the harness and runs `signoff sim signoff/khodielane.toml lane --corner tt`: the model bench's script characterises the blocks, trains the logic on the model, and sends PRBS7 through the whole transistor lane at the code that the logic picked for lane 0, then compares the lane's eye and sampling instant with the model's on the same bits. `make build` lints the logic (Verilator `-Wall` and Yosys `read_slang`) and builds the Verilator harness of the logic and the models and the Icarus reset test, which the `model` and `logic` benches need. `make model` characterises the blocks at `CORNER` and trains the logic on the model, `make logic` runs the logic bench, and `make params-tt` remakes the committed typical parameter set `tests/cases/params_tt.txt` from the model bench at tt. `make channel` refits the package channel and redraws its plot, `make amp` and `make delay` run the amplifier AC and delay-line benches, `make crossed` runs the `amp_ac`, `delay_line` and `model` benches at corners beyond the locked ones (`doc/crossed_corners.rst`), `make decap` measures the termination decap's capacitance, and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs `make test`, `make build` and then the whole sign-off.

The models' own self-test, `python3 tb/model_unit/run.py`, builds `link_model` alone in Verilator and Icarus and runs 25 cases on a parameter file. It takes several CPU minutes to build and is not part of CI.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the benches in `signoff/khodielane.toml`. Only a run that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, and CI prints that list on every run.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits (`channel.sp` is generated by `budget/channel_fit.py`) |
| `benches/` | ngspice decks and the bench scripts, with the measurement code they share, the ngspice runner (`spice.py`) and the characterisation (`characterise.py`, `clock_char.py`) |
| `rtl/` | the PHY logic, synthesisable SystemVerilog, top `khodie_logic` |
| `model/` | real-number models of the lane blocks, top `link_model` |
| `tb/` | the harness of the logic around the model, the Icarus reset test, unit testbenches |
| `budget/` | channel fit |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | unit tests; `tests/cases/` holds the typical parameter set, `tests/faults/` the planted faults |
