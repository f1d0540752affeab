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

## Results

Every figure below comes from one run: `bash .ci/run` on a clean clone of commit c6b3f20, with an empty HOME and a copy of the shared folder beside it, which ran `signoff run signoff/khodielane.toml` whole in 1,666 s on eight cores and ended SIGNOFF OPEN (everything that failed is on `signoff/pending`). Schematic figures are ngspice runs of the transistor blocks (ASAP7 BSIM-CMG cards, estimated diffusion and 0.15 fF wire loads). Model figures come from the real-number models in Verilator around the real logic, with parameters that the model bench measured on the schematic at the same corner and wire load. The lane figures are from 256 compared PRBS7 bits per run, with both aggressors running PRBS7 of other seeds. Such a short run proves no low error rate.

| row | source | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, wire 1 / 2 (`lane`) | schematic | 0 | 0 / 0 | 0 / no value | 0 / 0 | 0 / 0 | 0 / 0 |
| bits compared (`lane`) | schematic | at least 254 | 256 | 256 / no value | 256 | 256 | 256 |
| eye height at the amplifier output, wire 1 / 2 (`lane`) | schematic | at least 120 mV at ss | 441 / 431 mV | 340 mV / no value | 408 / 406 mV | 458 / 456 mV | 397 / 396 mV |
| eye width at the amplifier output, wire 1 / 2 (`lane`) | schematic | at least 0.6 UI at ss (0.7 stretch) | 0.88 / 0.86 UI | 0.82 UI / no value | 0.85 / 0.82 UI | 0.91 / 0.90 UI | 0.91 / 0.88 UI |
| latency, pad to sampler output, wire 1 / 2 (`lane`) | schematic | at most 150 ps at ss | 82.8 / 80.8 ps | 83.1 ps / no value | 85.2 / 90.2 ps | 75.8 / 76.4 ps | 75.4 / 84.7 ps |
| energy, TX + RX + clock path + 1/16 clock lane, wire 1 / 2 (`lane`) | schematic | at most 0.7 pJ/bit at tt | 0.184 / 0.186 pJ/bit | | | | |
| mid-band gain at 1 GHz, rscale 0.8 to 1.2 (`amp_ac`) | schematic | 6 to 30 dB, spread at most 3 dB | 10.88 to 11.40 dB | 9.51 to 10.28 dB | 10.69 to 11.47 dB | 11.23 to 11.58 dB | 9.82 to 10.20 dB |
| gain peaking (`amp_ac`) | schematic | at most 1 dB at ff | 0.031 dB | 0.034 dB | 0.034 dB | 0.032 dB | 0.036 dB |
| delay line range, wire 1 / 2 (`delay_line`) | schematic | at least 70 ps at ff | | | | 80.0 / 80.1 ps | 89.7 / 89.8 ps |
| largest delay step, wire 1 / 2 (`delay_line`) | schematic | at most 3 ps at ss | | 1.78 / 1.74 ps | 1.69 / 1.62 ps | | |
| smallest delay step, wire 1 / 2 (`delay_line`) | schematic | at least 0 at ss | | 1.18 / 1.22 ps | 1.18 / 1.18 ps | | |
| word latency, TX word register to RX word register, wire 1 / 2 (`model`) | model | at most 4 cycles | 4 / 4 | 4 / no value | 4 / 4 | 4 / 4 | 4 / 4 |
| worst lane's distance from its eye centre, wire 1 / 2 (`model`) | model | at most 0.1 UI | 0.028 / 0.027 UI | 0.032 UI / no value | 0.044 / 0.037 UI | 0.032 / 0.032 UI | 0.029 / 0.025 UI |
| dead lane on the spare, every lane clean, wire 1 / 2 (`model`) | model | 1 | 1 / 1 | 1 / no value | 1 / 1 | 1 / 1 | 1 / 1 |
| codes per UI measured on the ring, wire 1 / 2 (`model`) | model | | 46.3 / 46.4 | 39.8 / no value | 44.5 / 44.8 | 48.3 / 48.3 | 43.4 / 43.2 |

The gain over all 30 `amp_ac` runs lies between 9.51 and 11.58 dB, a spread of 2.07 dB. At tt the lane bench also reads a `vref` error of 9.5 mV at the first compared bit and a `vmid` wander of 21.5 mV (26 to 27 mV at ss).

The model rows are the worst over nine trainings at each corner and wire load: every `rx_clkdiv` start phase with both FIFO pointer phases, and every sampler offset at plus or minus 30 mV with a 10 ps aperture. Lane 0 has no skew, the other lanes up to plus or minus 0.5 UI from a fixed seed, and physical lane 5 is stuck at 0. The word latency is 4.0 cycles in every training, exactly at its limit.

The logic bench (`logic`, model with the committed typical parameters) ran its 10 cases and five unit benches with no failed check, and the Icarus reset test left no output unknown after reset. The planted logic fault (`fault_logic`, the PRBS7 checker without its all-zero rule) made the logic bench fail, as it must.

| bench | runs | CPU seconds |
|---|---|---|
| lane | 10 | 7,885 (742 to 997 a run) |
| model | 10 | 1,626 (163 to 173 a run, 116 s of wall time in the failing ss_hot wire-2 run) |
| delay_line | 8 | 1,023 |
| logic | 1 | 56 |
| amp_ac | 30 | 5 |
| sum | 59 | 10,595 |

A model run spends about 150 s characterising the blocks, 75 s of it in the clock-path transient, and about 14 s in its nine trainings, against a budget of 120 s a run. The two-core run is not recorded.

"No value" marks the ss_hot runs at wire = 2, where the forwarded clock dies in the delay line. The lane bench loses it from code 41 up in its clock-path transient, and the characterisation of the model bench from code 56 of its sweep, so neither bench gets to its figures. That failure is not fixed yet, and the rows that need those runs stand in `signoff/pending`. So do the rows whose benches are not built yet (the comparison of the model with the transistor lane, the mismatch bench and the logic's flow), and every cell and planted fault not built yet.

## Running it

On a fresh machine with the tools on PATH (ngspice, Verilator, Icarus Verilog, Yosys, python3 and the `signoff` command):

```
python3 -m pip install -r requirements.txt && make lane      # the typical transistor lane
make test                                                    # unit tests
```

`make lane` runs `signoff sim signoff/khodielane.toml lane --corner tt`, which picks the delay code from the clock-path and data-path transients and then sends PRBS7 through the whole lane. `make build` lints the logic (Verilator `-Wall` and Yosys `read_slang`) and builds the Verilator harness of the logic and the models and the Icarus reset test, which the `model` and `logic` benches need. `make model` characterises the blocks at `CORNER` and trains the logic on the model, `make logic` runs the logic bench, and `make params-tt` remakes the committed typical parameter set `tests/cases/params_tt.txt` from the model bench at tt. `make channel` refits the package channel and redraws its plot, `make amp` and `make delay` run the amplifier AC and delay-line benches, and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs `make test`, `make build` and then the whole sign-off.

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
