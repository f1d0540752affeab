# Lane models

These are the real-number models of the lane blocks that close the logic's loops in Verilator, and in Icarus for the four-state checks. They read one parameter file from the characterisation (its format and the lane's behaviour are fixed in `doc/model.rst`), and `link_model` is the top that the harness places beside `khodie_logic`. `files.f` lists the sources in compile order.

## How a lane runs

Each transmitter takes its 8 bits at the falling edge of `clk_ser`, and bit k leaves at the rising edge that opened the cycle plus `tx_latency_ps` and the stated `ser_less_word_insertion_ps`, plus k UI. A driver with n of its three segments on swings 2n/(n + 3) of the code-111 swing, and with none on its line rests at `vmid`. Once a cycle, each lane adds the pulses of the new bytes at its pad on the UI/16 grid. The victim's pulse and the two crosstalk pulses come from a table of every byte's summed pulse, so a cycle costs three rows a source instead of a sum over taps. An edge that closes a one-bit run leaves `tx_short_run_shift_ps` off the grid, so the victim's rows are indexed by the byte and the two bits before it, and the channel keeps a fourth byte of history for them. The sum goes through the amplifier's curve (piecewise linear between the file's points, held at its ends), its pole and the `vref` running mean, into a ring buffer of 1,024 points.

The forwarded clock gives four edges a cycle while `tx_clk_zcode` is on. An edge is decided as soon as the buffer covers its aperture: each sampler interpolates the output less `vref` at its own instant, compares it with its offset, and decides at random when the sign changes inside the aperture. `rx_clkdiv` raises `rck2` at every fourth edge from its start phase. The decisions are grouped into words so that each word's last even edge comes a fixed number of sampler clock periods before the edge whose `rck2` rise captures it, as in `rx_deser`. That number comes from `deser_latency_ps` and `rck2_delay_ps`, so a code step never moves a word to another rise. The rck2 edges and the words go into time-ordered queues that two processes play out in simulation time, so no event runs on the grid. `rx_lane_clk` follows each `rck2` edge by the stated `lane_clock_insertion_ps`, the logic's lane clock tree, while each word goes onto `rx_lane` at the model's falling edge before its rise.

The physical order is the clock lane, then lanes 0 to 16. Lane 0's first aggressor is the clock lane, and an idle driver stands beyond lane 16. At `load_params`, and again after `set_drift` or `set_delay_scale`, a spare channel and amplifier in `link_model` find the amplifier delay that puts a rising edge's crossing at `t_data_ps`, and the eye centre that `centre_error_ui` measures against. The eye is taken over 127 cycles of PRBS7 on the victim and both aggressors (seeds 0x01, 0x2A and 0x55) after 48 cycles of settling.

| module | holds |
|---|---|
| `khodie_model_pkg` | the parameters, their reader, the byte table and the drift and delay-scale settings |
| `tx_model` | launch time, word and swing of one lane's driver |
| `channel_model` | the last three bytes of the victim and both aggressors, and the pad voltage of the cycle |
| `rx_amp_model` | curve, pole, `vref` and the output buffer |
| `sampler_model` | offset, aperture, random decisions and clock to q |
| `clk_path_model` | sampler clock edges by code and the `rx_clkdiv` phase |
| `dly_ring_model` | the replica ring and its divide-by-8 |
| `lane_model`, `link_model` | one lane, and the 17 lanes with the clock lane, the ring and the calibrations |

## Settings

| task | default |
|---|---|
| `set_offset_mv` | each sampler draws a normal offset from the seed, times `sampler_offset_sigma_mv` of the file in use |
| `set_aperture_ps` | `sampler_aperture_ps` of the file until set |
| `set_seed` | 1; it moves the drawn offsets and the random decisions |
| `set_skew_ps`, `set_stuck`, `set_clkdiv_phase` | 0 ps, not stuck, phase 0 |
| `set_lane_clock_start_ps` | 0; the lane clocks start that long after the first forwarded edge would raise them |
| `set_drift`, `set_delay_scale` | 1.0 |
| `load_drift_params`, `set_blend` | no second set; `set_blend(f)` mixes the two held sets, 0 giving the trained one |

`load_params`, `load_drift_params`, `set_drift`, `set_delay_scale` and `set_blend` wait in zero time for the calibration process, so they are called from a process, not from a function. A change of timing in traffic (a new file, drift, delay scale or blend) can pull queued edges back in time. For four cycles after one, a lane holds such an event at the last queued time instead of stopping.

## Checks inside the models

The run stops on a parameter file that is missing a name, has an unknown or repeated name, a wrong count, a value that is not a number, a falling amplifier input sweep, a grid other than 62.5 and 3.90625 ps, an odd shift of a quarter UI or more, a negative clock-tree insertion, or a deserialiser latency and `rck2` delay that put the capture more than a quarter sampler period from a `clk` edge. It stops when that capture edge changes within a run. It stops on unknown `tx_lane` bits with a driver on and on an unknown delay or ring code in use. Once every input has been known in one cycle, any unknown input stops it, and so does an input still unknown 2,000 cycles after the start. It also stops on a `clk_ser` period other than 500 ps, on a lane clock that stays still while the forwarded clock runs, on a code, lane or phase out of range, and on an event that would fall behind simulation time.

`+model_amp_dump=FILE` writes one lane's amplifier output and `vref` on the grid, in simulation time, and `+model_amp_dump_lane=N` picks the lane (0 by default).

`play_patterns` plays a list of words through a third channel and amplifier with a lane's amplifier delay and skew, and writes their output and `vref` with bit 0 of the first word leaving at 0 ps. Each line of the list holds the victim's and both aggressors' bytes (hex, bit 0 first) and their three swings. The task also returns the lane's even and odd sampling instants after a clock launch at 0 ps at the given code, from the same clock-path functions as the lane's samplers. After the `train` case, `+play_patterns=FILE +play_dump=FILE` makes the harness play the list for lane 0 at the code the logic trained it to. The lane bench uses this to compare the model with the transistor lane on the same pattern.

## Self-test

`python3 tb/model_unit/run.py` builds `tb/model_unit/model_unit_tb.sv` in Verilator and Icarus and runs it on `tests/cases/params_tt.txt`, or on the file given with `--params`. A PRBS7 source per lane stands in for the logic, and a self-synchronising PRBS7 check per lane, which also counts bits taken while its register holds all zeros, stands in for the receiver.

| case | checks |
|---|---|
| blocks | an isolated bit against each pulse, a byte's tail one cycle later, the area of a moved edge against `tx_short_run_shift_ps` times the settled step and a flat run of ones, the curve, the pole and `vref` time constants, sampler offsets and aperture, clock edges with drift and delay scale, and `centre_error_ui` against its own formula |
| nominal | 7,000 word cycles on all lanes at their best codes, error-free, one `rck2` rise a cycle, no dropped word; its CPU time is the cost figure |
| sweep | all 64 codes on two skewed lanes: the passing codes agree with `centre_error_ui`, and its best code sits in the middle of them |
| stuck, dead, ring, phase, offset, zcode | stuck lanes, a dead and an absent forwarded clock, ring counts against the loop period, first `rck2` rises by phase and start delay, offsets of 30 and 600 mV, driver swing by code |
| reload, ideal | drift, delay scale and a file with an earlier launch in traffic; a rectangular pulse whose eye centre is known |
| broken files, unknown | each fault in the reader's list, and an unknown `tx_lane` bit in Icarus |
