Design review
=============

The plan was reviewed by reading and calculation before any circuit was drawn, and each fault found was worked through with numbers. The table keeps what was found, how bad it is, what the design does about it and which test or run covers it. Cases marked open are not closed by the current design; each of them stands in ``signoff/pending`` as well.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The clock path (replica amplifier, ``clk_buf``, delay line) is one to three UI later than the data path, and this moves by 35 to 70 ps between corners. A model that samples at skew + D(code) lands 0.3 to 0.46 UI from the centre at some corner.
     - fatal
     - The sampling instant is skew + T_clock(code, sampler) - T_data, with T_clock measured at each sampler clock pin for all 64 codes and T_data at the amplifier output, both at the bench's own corner. The lane bench picks its code this way from the clock-path and data-path transients.
     - ``prbs_typical`` and ``prbs_corners``: no bit error at any corner with the code picked this way. ``tests/test_measure.py`` (edge delay with a known 20 ps offset, swapped edges fail) and ``tests/test_lane.py`` (T_clock per code, T_data, code choice). ``model_sampling_phase``: the lane bench runs the transistor lane at the code that the logic picked on the model and compares its sampler clock crossings with the model's sampling instant, 0.010 to 0.042 UI over the ten runs of the CI run of commit 9a55dd0.
   * - R2
     - A delay line with one output leaves the odd sampler on an undelayed clock, so a lane with 0.4 UI of skew fails at every code.
     - fatal
     - ``dly_line`` has matched ``out`` and ``outb`` from its last stage pair, and the benches keep even and odd edges apart.
     - The lane bench measures both samplers' clocks for every code and picks the code on the worse of the two. Both centring errors stay within 0.6 ps at tt, and the delay bench prints the even-to-odd offset (-5.0 to +0.7 ps over the corners).
   * - R3
     - A self-synchronising PRBS7 checker counts no error on an all-zero stream, so a dead lane or a dead forwarded clock passes training.
     - fatal
     - The checker counts errors while its register holds all zeros, and a toggle counter watches each lane clock.
     - ``tb/unit/prbs_check_tb.sv`` (all zeros and all ones count every bit, clean PRBS7 none). Logic bench cases ``nominal`` (lane stuck at 0 repaired), ``stuck_one``, ``two_dead`` (flagged failure within the time-out) and ``dead_clock`` (flag raised, never done), and ``lane_repair`` at every corner with the model's dead lane stuck at 0. The planted fault ``fault_logic`` removes the all-zero rule and the logic bench must fail.
   * - R4
     - With the driver on at the operating point the DC-coupled amplifier starts at a rail, and ``vref`` is still 130 to 235 mV off after a 32-bit preamble.
     - fatal
     - ``tx_zcode`` is 000 at the operating point, 111 from the first preamble bit, and the run goes on 32 bits past the last compared bit.
     - ``prbs_typical``; the lane bench prints ``vref_error_mv`` (9.3 to 9.6 mV at tt, 4.7 to 6.8 mV at ss, CI run of commit 30329ed).
   * - R5
     - The self-biased mid-rail has 55 ohm or more, so a 7-bit run at 3.5 mA moves it by over 100 mV without decap.
     - serious
     - ``rx_term`` carries an nMOS decap of 1.44 million fins, the gate area of an n+p decap measured at 66 to 78 pF (40 pF left 46.7 mV at ss_hot), with a 0.39 mA replica. The nMOS-only decap's capacitance was not measured on its own.
     - The lane bench prints ``vmid_wander_mv`` (21.6 to 21.7 mV at tt, 26.4 to 27.3 mV at ss, CI run of commit 30329ed); ``eye_height_slow``.
   * - R6
     - Locking PRBS on every lane before deskew fails the lanes that sample in the crossing at the reset code.
     - serious
     - No lock step; deskew discards the bits in flight at each code and fails a lane only when no code passes.
     - Logic bench case ``crossing`` (two lanes in the crossing at the reset code and a dead lane: every lane within 0.1 UI, the dead lane on the spare) and ``deskew_centring`` at every corner.
   * - R7
     - The word latency reaches 5 cycles with the RX frame closing 7 UI late.
     - serious
     - The serializer loads its first half straight from the TX word register, and the budget carries the frame offset and a 1-cycle FIFO.
     - ``latency_words`` at every corner: the model bench trains once for each ``rx_clkdiv`` start phase with both FIFO pointer phases and takes the worst lane. Logic bench case ``phases`` prints the worst word latency.
   * - R8
     - Ideal switched capacitors spread the delay line 2.4 times from ff to ss, and a binary carry breaks the step or monotonicity.
     - serious
     - Loads are kit transistor gates, switched by their channel (source and drain on a static enable) rather than behind a pass gate, one load per segment half, and c[5:3] are thermometer-decoded.
     - ``delay_range_fast``, ``delay_step_slow``, ``delay_monotonic_slow``; the delay bench fails on a missing code or a code-63 output short of either rail, with unit tests for both.
   * - R9
     - The timing budget was spent outside the eye, where the eye rows already spend it.
     - serious
     - The budget is spent inside the eye: the amplifier aims at 0.7 UI at slow, and the code centres within one step.
     - The model bench trains with every sampler offset at plus or minus 30 mV and a 10 ps aperture at every corner, inside ``deskew_centring`` and ``lane_repair``; logic bench case ``offset``. ``make mismatch-lane`` runs the ss_hot, wire = 2 transistor lane with the mismatch bench's worst sampler seed on both samplers (see the README for its result). The margin scan across the bit at ss_hot, wire = 2 (``doc/plots/margin_ss_hot.png``, CI run of commit 30329ed) keeps at least 153 mV against ``vref`` over 10 ps around each sampler's clock, against a 30 mV offset.
   * - R10
     - The CI estimate left out the second wave of lane runs and the fault reruns.
     - serious
     - Each block is characterised in one transient, and every bench prints its CPU seconds.
     - Every bench prints ``cpu_s``, and CI prints each bench's CPU time and the sum. In the CI run of commit 30329ed, with eight runs at once on eight cores, a lane run cost 536 to 684 s, a delay-line run 245 to 284 s, a model run 174 to 221 s, ``long_runs`` 688 s, ``mismatch`` 783 s and a ``drift`` run 389 to 417 s, 13,118 s in all, and the sign-off run took 2,115 s. The same benches cost 20 to 50% less with two to five runs on the machine. Open: the sum is over the 13,000 s ceiling and the two-core run is not recorded (``cpu_sum``, ``two_core_run`` in ``signoff/pending``).
   * - R11
     - The clock lane has no ``vref``, so a clock-path offset moves the even-to-odd spacing by 5.6 ps at 3 sigma.
     - minor
     - The mismatch bench prints the even-to-odd spacing error.
     - The mismatch bench (30 fixed seeds at tt, ``delvtrand`` on every device of the replica amplifier, ``clk_buf``, ``clk_dcc`` and ``dly_line``) prints the even-to-odd spacing error over the seeds: 3.47 ps (mean plus 3 sigma, worse of codes 63 and 0) against the project's 4 ps row ``clock_spacing_mismatch``, and 3.25 ps at the worst seed, in the CI run of commit 30329ed. ``rx_offset`` reads 17.4 mV at 3 sigma (limit 30 mV).
   * - R12
     - The TX clocks came straight from the bench, so no clock buffer energy was counted.
     - minor
     - ``tx_clkbuf`` buffers the bench clocks inside the IP, on the TX supply.
     - ``energy_typical`` (0.187 and 0.192 pJ/bit at tt, wire 1 and 2, CI run of commit 30329ed); the lane bench prints the energy of each supply it integrates.

Second review
-------------

These cases came from a second reading of the plan and the specification. None was simulated by the reviewers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - User data with long runs (20 ns of zero words) drags ``vref`` to the received level and ``vmid`` off mid-rail, so the zeros are read as ones. PRBS7 never runs longer than 7 bits, so no row sees it.
     - fatal
     - Scramble each lane's user data with a long polynomial and descramble after the RX gearbox. The logic must never send unscrambled user data on a DC-coupled lane.
     - Every lane scrambles with x^23 + x^21 + x^16 + x^8 + x^5 + x^2 + 1 from its own seed, and the logic bench's ``nominal`` case receives 20 ns of all-zero and all-one words equal to what was sent (``tb/unit/scrambler_tb.sv`` holds the scrambler to a bit-serial reference). The ``long_runs`` bench finds the worst bit of lane 0's scrambled idle stream over one whole period and runs the 300 bits that end there on the transistor lane at ss_hot, wire = 2: no error in 316 bits, 105.3 mV of sampler margin at that bit (project row at least 30 mV), ``vmid`` moved 77 mV and ``vref`` 113 mV there (CI run of commit 30329ed).
   * - S2
     - No training step finds the word boundary. A lane whose ``rx_clkdiv`` starts one cycle late is framed 2 bits off, and the self-synchronising checker passes at every offset.
     - serious
     - After deskew and repair, send a framing word on every lane, set the bit slip over 16 bits and align the lanes.
     - Logic bench case ``phases`` (every ``rx_clkdiv`` start phase with both FIFO pointer phases, user data compared), and the model bench's nine trainings at every corner.
   * - S3
     - Deskew wraps over one UI of codes taken from the model's delay table, which silicon does not have. A fixed count errs by 0.1 to 0.14 UI.
     - serious
     - Measure codes per UI on chip (a replica ``dly_line`` closed into a ring, counted against ``clk_word``) and give the logic only that measurement.
     - ``dly_ring`` (a ``dly_line`` instance closed through ``ring_ctl``) and ``ring_meter``. The model bench prints the codes per UI from the counts at every corner (46.33 at tt against 46.51 from the ring periods), and logic bench case ``delay_scale`` runs the line and ring at 0.905 and 1.086 times their delay with no table given to the logic.
   * - S4
     - Supply or temperature drift after training moves the clock path (1 to 3 UI of inverter delay) by 3 to 9 ps against a 1 ps margin at slow.
     - serious
     - Correct the codes during traffic from a replica delay measured against ``clk_word``, and state the drift that remains.
     - ``deskew`` moves each code by (E + c) times r in traffic, with the ring counted at code 63, and logic bench case ``drift`` holds an 8% slower ring within 0.1 UI. The ``drift`` bench trains on the model characterised at 0.70 V and 25 C, blends every table to the corner's and tracks: the worst lane stays within 0.048 UI at ss_hot and 0.089 UI at ff_cold with clean traffic (CI run of commit 30329ed). ``make drift-lane`` runs the transistor lane at the tracked code (see the README for its result).
   * - S5
     - Mismatch in ``clk_buf`` and the clock lane's first stage skews the clock duty cycle by up to 5.8 ps between even and odd edges, beyond the timing margin.
     - serious
     - Add duty-cycle correction or trim to ``clk_buf``, budget what remains, and make the mismatch bench fail on it.
     - ``clk_dcc`` trims ``clk_buf`` from the means of ``clk`` and ``clkb``. The mismatch bench reads 3.47 ps of spacing error at 3 sigma against 4 ps (CI run of commit 30329ed), with the corrector's input pair 48 fins a side.

Third review
------------

This reading came after the first lane was built, against the revised plan and the measured figures. Nothing was simulated for it. The figures in the last column come from the CI run of commit 30329ed (``bash .ci/run`` on a clean clone, the whole sign-off run), unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A corrector that senses ``clk_buf``'s output leaves the sampler spacing up to 24 ps off at code 63 at ss_hot, wire = 2, because the line stretches or shrinks the pulse at every loaded stage.
     - serious
     - ``clk_dcc`` senses the means of ``clk`` and ``clkb`` at the sampler pins and trims ``clk_buf``.
     - The delay-line bench, fed by the clock lane's own transmitter through the channel and the replica amplifier, prints the spacing at every code and settled at codes 0 and 63: within 2.76 ps of one UI over the sweep and 0.75 ps settled at every corner and wire load (ss_hot is the worst over the sweep), and the clock passes every code at ss_hot with wire = 2, where the lane carries PRBS7 with no error. The mismatch bench reads 3.47 ps at 3 sigma with every clock-path block mismatched. Figures from the CI run of commit 30329ed.
   * - T2
     - A sparse scrambler (x^23 + x^18 + 1) sends a 200-bit stretch at 15% ones after idle words, which drags ``vref`` to 0.76 of the step.
     - serious
     - The dense x^23 + x^21 + x^16 + x^8 + x^5 + x^2 + 1.
     - ``rtl/scrambler.sv`` and ``tb/unit/scrambler_tb.sv``, the logic bench's constant words, and the ``long_runs`` bench (no error, 105.3 mV at the worst bit, see S1). The worst bit of the dense polynomial's stream is not after its longest run but after a single bit inside a zero-rich stretch, where ``vref`` has moved 0.55 of the way to the stretch's level.
   * - T3
     - Tracking by E times r alone leaves a lane at code 63 0.18 UI off at ss, and a centre near an end clamps or slips a bit in traffic.
     - serious
     - (E + c) times r, centres placed for headroom, a retrain request at an end.
     - ``tb/unit/deskew_tb.sv`` (drift targets and requests), logic bench case ``drift``, and the ``drift`` bench: residual 0.048 UI at ss_hot and 0.089 UI at ff_cold (row ``drift_residual``, at most 0.1 UI), CI run of commit 30329ed. Counting the ring at code 0 left ff_cold at 0.135 UI, and the ring meter now counts at code 63.
   * - T4
     - The model bench could not characterise in its budget with a 64-code sweep and a 100-bit pulse.
     - serious
     - Sixteen codes composed into 64, a pulse stream of 76 bits, each block in one transient.
     - Every bench prints its CPU seconds. In the CI run of commit 30329ed a lane run cost 536 to 684 s against its 600 s (``lane_cpu``) and a model run 174 to 221 s against 120 s (``model_cpu``), both in ``signoff/pending``.
   * - T5
     - With no forwarded clock the corrector parks ``clk_buf`` in its linear region and the loop oscillates, so the dead-clock flag never fires.
     - serious
     - ``clk`` and ``clkb`` stay static with no forwarded clock.
     - ``clk_dcc`` parks the loop with an activity detector and ties its integrator to a tap of ``trim``, and a keeper's hysteresis in ``clk_buf``'s first stage holds it static while the replica amplifier rests near its trip point. The delay-line bench runs 3 ns with no clock before the clock starts and 5 ns after it stops, with the clock lane's driver off: no rail-to-rail edge of ``clk`` or ``clkb`` before the start or from 3 ns after the stop, and the last edge 1.0 to 2.2 ns after the stop, at every corner and wire load (CI run of commit 30329ed), with the clock lane's neighbouring lines quiet. Logic bench case ``dead_clock``. Open: with data on those lines, crosstalk on the undriven clock line reaches ``clk_buf`` as edges and the lane clocks keep toggling (``dead_clock_traffic`` in ``signoff/pending``).
   * - T6
     - One ``tx_zcode`` for data and clock stops the forwarded clock in the driver-off step of training.
     - serious
     - ``tx_clk_zcode`` with its own register; the clock lane turns on first.
     - Logic bench cases ``nominal`` (trains to done) and ``dead_clock`` (still flagged).
   * - T7
     - The parameter file, the ring divider and the count window were undefined.
     - serious
     - ``doc/model.rst`` fixes the file; ``ring_ctl`` divides by 8 and ``ring_meter`` counts over 1,024 word cycles; the sampler model interpolates at the exact instant.
     - The model bench's codes per UI at every corner; ``model_sampling_phase`` at every corner and wire load (0.010 to 0.042 UI).
   * - T8
     - The start phases, FIFO phases and offsets were run only at typical.
     - serious
     - The model bench trains nine times at every corner and reports the worst.
     - ``latency_words`` and ``deskew_centring`` at every corner.
   * - T9
     - A leaf ring with its own copy of the line would go on measuring the old line after any change to ``dly_line``.
     - serious
     - ``dly_ring`` is a parent of ``dly_line`` and the leaf ``ring_ctl``.
     - The characterisation compares the ring's per-code delay with the clock path's (within 0.6% at tt and 0.6 to 2.4% at the other corners, 4.6% at ss_hot).
   * - T10
     - Code sweeps at two periods a code never see a settled corrector.
     - serious
     - The clock path is characterised by the mean of each code's even and odd edges.
     - The characterisation holds code 56 for 7 ns from the corrector's park and code 0 for 2.5 ns after the segments step down, and takes the settled spacing from them, and the delay-line bench holds codes 0 and 63. A held code still moving by more than 0.5 ps fails the characterisation.
   * - T11
     - The CPU table summed to 12,700 s with the cheapest fault reruns.
     - serious
     - Budgets rebalanced to about 12,000 s under a ceiling of 13,000.
     - CI prints each bench's CPU seconds and the sum. The ceiling was later set at 10,000 s (U13 below).
   * - T12
     - Nothing said what the drift row does with lanes that ask for a retrain.
     - serious
     - The drift bench retrains them and counts the requests.
     - Logic bench case ``drift`` and the ``drift`` bench retrain when any lane asks. The bench counts the requests (5 at ss_hot, 4 at ff_cold), holds the residual of the lanes before they ask within 0.1 UI, always ends with a retrain and holds its centre error within 0.1 UI (0.026 and 0.036 UI), CI run of commit 30329ed.
   * - T13
     - The planted faults all waited for the last step.
     - minor
     - Each fault comes with the part it tests.
     - ``fault_logic`` comes with the logic. The amplifier, model-row and layout faults are not built yet.

Fourth review
-------------

This reading came after the corrector and the margin runs, from the netlists and the waveforms of a clean CI run. Its findings on the lane (U1 to U4, U11) are taken up with the lane's repairs, which are not built yet. Those on the logic and on CPU time are below. CPU figures are from the CI run of commit 0dea7d1 unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U5
     - After a training with no repair the tracking engine went on from its old codes and counts, so a retrain written during tracked traffic could end with stale retrain requests.
     - serious
     - The tracking engine returns to idle on ``sweep_start`` and whenever tracking is off, and stores nothing while training.
     - Logic bench case ``retrain_stale``: no dead lane, drift during tracked traffic, a retrain written as soon as STATUS[7] rises, then no LANE_CODE[13] bit and STATUS[7] clear. Run by hand before the deskew's fix was merged, it read 15 stale requests. Deskew unit checks ``sweep_stops_tracking`` and ``tracking_off_stops_tracking``, which fail on the earlier deskew.
   * - U6
     - No case tripped a step time-out, lost the forwarded clock in traffic or served a retrain request, and a TIMEOUT of 0 let the framing step hang.
     - serious
     - A TIMEOUT of 0 gives the longest time-out, 65,536 units of 64 cycles, and every step that waits has a time-out.
     - ``tb/unit/train_seq_tb.sv`` (each waiting step times out at its limit with its flags, and 0 expires after 65,536 units and not before). Logic bench cases ``timeout`` (framing, then the sweep, each flagged), ``clock_lost`` (dead clock flagged within 40 cycles of the clock stopping in traffic, 22 in a run by hand, ``rx_valid`` low) and ``drift_retrain`` (a request raised by drift and served, then clean traffic). ``two_dead`` now requires its failure within 80 + 64 TIMEOUT cycles.
   * - U7
     - The logic missed its clocks by up to 2,893 ps after the clock tree, with 6,433 set-reset flops and their tie cells.
     - fatal
     - The deskew keeps runs, not maps, in 17-entry rings that turn every cycle, and places one lane at a time through one shared adder and comparison, candidate after candidate. The ring meter and the tracking add in two-cycle halves, train_seq registers its failed-lane sums and selects, framing's arithmetic is pipelined, the PRBS7 checker registers its check ahead of the sum, and only control state takes a reset.
     - ``make logic-timing``: every register-to-register path meets its clock before layout at SS with the 5% derate. The flow's rows stay open: the logic synthesises to about 40,000 cells, not the 20,000 planned, and the stock flow did not route it within its time (``signoff/pending``, ``flow``).
   * - U8
     - The whole run cost 11,242 to 13,118 CPU s in three CI runs before the flow and three of the four faults, and the flow and the faults as first planned would have put it near 16,000 s.
     - serious
     - The decks start the corrector at its park's operating point, the characterisation's hold at code 0 fell from 5 to 2.5 ns, the lane's clock lead from 5 to 4 ns, the delay-line bench's dead start, last hold and dead stop by 4 ns, and the mismatch bench's code 0 hold by 1.25 ns a seed and its nominal run by 2 ns. The lane deck's sources set no breakpoints and it steps at up to 3 ps. The plan's settled start could not shorten the first hold (``doc/failures.rst``, CPU of the sign-off run).
     - CI prints each bench's CPU seconds, the fault reruns' and the sum: 12,795 s, with the fault rerun's 86 s. Open: ``cpu_sum`` and the per-bench rows in ``signoff/pending``.
   * - U9
     - A clk_ser register on the TX lane outputs would have made ``latency_words`` read 5.
     - serious
     - The TX word register stays the last register. The scrambler mask and the half select are registered a cycle ahead, so ``tx_lane`` is one XOR and one 2:1 mux after flops, and the SDC times it against the serializer's load edge.
     - ``latency_words`` 4 at tt, ss_hot and ff_cold in model bench runs by hand on commit 3638aca's tree. The clk_ser tree's insertion delay is not yet in ``tx_latency_ps`` (``signoff/pending``, ``tx_latency_tree``).
   * - U10
     - ``rx_data`` was unknown for about 7 word cycles after reset, and for ever with a dead forwarded clock, and the reset test sampled once.
     - serious
     - ``rx_data`` is gated by ``rx_valid``. The reset test runs two instances, one around the model and one whose lane clocks never start, and checks every output at every clk_ser falling edge from release, reading every mapped register one clk_word edge apart.
     - ``logic_reset``: no output unknown in either instance, with checks that the running instance's lane clocks started and the other's dead clock was flagged.
   * - U12
     - The layout fault aimed at ``amp_ac`` was a circuit slip and was not caught.
     - serious
     - The layout fault is a slip in the flow's SDC (the serializer's load edge typed in ns), caught by timing the routed design again.
     - Not planted in the sign-off run yet: it needs the flow bench there (``signoff/pending``, ``fault_layout``). Applied by hand to the routed logic of commit 858ba60, it moved the worst setup slack from +4.8 to -238.3 ps at WC and from +108.5 to -127.1 ps at BC when ``benches/flow.py`` timed the layout again without running the flow.
   * - U13
     - The budgets left 4.8% under the ceiling while one run to the next a bench moves by up to 15%.
     - serious
     - The ceiling is 10,000 CPU s for the whole run with the flow and the fault reruns. One lane run of commit 4c7408b cost 450 CPU s with four runs on the machine and 649 s in CI with eight, and commit f0494b4's model bench at tt cost 223 to 242 s on a later host with two to four runs on it, against 153 to 209 s at any corner in its own CI run. The printed sum moves with the host and the load as well as with the design.
     - ``benches/cpu_report.py`` prints the fault reruns' CPU seconds with the benches'. Side-by-side runs of the old and new benches on one host give each change's saving (README, CPU).

Fifth review
------------

After the logic was routed flat outside the sign-off run, the logic and its constraints were read again, and the stock flow was run on one lane's logic alone and on a first split into hardened slices. The logic is now 17 copies of one lane slice (``lane_slice``) and a top that keeps what is shared (``doc/training.rst``, Lane slices). The findings on the flow itself (V1, V6, V7, V10) are taken up with the flow bench, which is not built yet. Figures without a run named are from runs by hand on the merged tree of this change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V2
     - A retrain kept the last training's bit slip. When its sweep recaptured the FIFO pointer and the read moved by a byte, a lane at slip 12 or more counted errors in its first counting cycle, so a good code counted as failing.
     - serious
     - Every training clears the slips and word delays, a retrain included.
     - Logic bench case ``retrain_slip``, three runs: at ``clkdiv_phase`` 2 (seeds 3 and 2) lanes frame at slip 14, and at phase 0 (seed 2) lanes 9 and 13 at slip 10. The retrain must place every lane at the same sampling phase within one code (a code one UI of codes away counts as the same phase, because a centre and the centre one UI away can have equal room) and fail no lane. With the slips cleared at framing alone, the phase 0 run placed lane 13 at code 48 where the repaired logic places it at 50, and failed. The phase 2 runs failed that way before the FIFO's pointer sample moved half a word before the read (lane 12 from 55 to 13), and no longer do, so the run at phase 0 carries the case.
   * - V3
     - The FIFO read was bounded at 250 ps because the newest byte was that old when the pointer was captured, but the capture is taken once and the clock lane's TX latency and ``rx_clkdiv`` grow by tens of ps as supply and temperature drift after it.
     - serious
     - The bound is the capture's age less a drift budget and less the lane-clock tree's spread between corners. The budget is a byte's write time at a fixed code in the model's parameter sets, up to 116.5 ps later at ss_hot than at tt and 71.2 ps earlier at ff_cold, taken as 120 ps (``benches/fifo_bound.py``). A quarter word then left 115 ps, which the read mux missed before layout, so the pointer is now sampled half a word before the read and the bound is 500 - 120 - 15 = 365 ps (``doc/failures.rst``).
     - ``drift_fifo_age`` at ss_hot and ff_cold: the drift bench prints the newest byte's least age at the read over the whole drift against the SDC's 365 ps. ``make logic-timing``: the read meets 365 ps by 159.4 ps at SS before layout. ``tests/test_fifo_bound.py`` holds the SDCs' bound to the row's limit.
   * - V4
     - The model timed the FIFO's write from ``rck2``, while the FIFO writes on a leaf of its lane clock's tree, so the newest byte is one tree insertion younger at the read than the model assumed.
     - serious
     - The model states the lane-clock insertion (40 ps at ss, 25 ps at ff, 32.5 ps at 0.70 V and 25 C) and adds it to the FIFO's write, and adds the ``clk_ser`` less ``clk_word`` insertion (10 ps) to every TX launch. The harness prints the worst phase's margin to the next cycle in ps (``doc/model.rst``, Newest byte at the FIFO read).
     - ``latency_words`` at every corner on the stated insertions: 4 cycles at every training at tt and at ss_hot, wire 2, with 598.8 and 535.7 ps to spare at the worst phase (model bench at tt and lane bench at ss_hot, wire 2, on commit 72600d0). The routed trees are held to the stated figures by the flow bench's rows, which are not built yet.
   * - V5
     - A lane-clock insertion of 120 ps at WC with 15 ps of ``clk_ser`` less ``clk_word`` would have pushed the worst phase to 5 cycles.
     - fatal
     - The slice drives its FIFO's clock pins from its lane-clock port through one buffer level, and the model states 40 ps at WC and 25 ps at BC.
     - As V4. The flow bench's clock-tree rows will hold the routed insertions to these figures.
   * - V8
     - Trained at tt and drifted to ss_hot, the lane-clock tree grows with the clock lane's delays, which neither the bound nor the drift bench held.
     - serious
     - The bound takes the stated insertions' spread (15 ps), and the drift blends the lane-clock insertion with every other scalar of the model, from 32.5 ps at the training point to 40 ps at ss_hot and 25 ps at ff_cold.
     - ``drift_fifo_age``; ``tb/unit/blend_tb.sv`` blends the new scalars.
   * - V9
     - The model rows were printed by a model bench at every corner that characterised each corner a second time, about 1,600 CPU s beside the lane bench's own characterisation.
     - serious
     - The lane bench runs the nine trainings on its own characterisation before its transistor run and prints ``word_latency_cycles``, ``centre_error_ui`` and ``dead_lane_repaired``. The model bench runs at tt, wire 1, alone for the project's rows ``model_latency_tt``, ``model_centring_tt`` and ``model_repair_tt``.
     - ``latency_words``, ``deskew_centring`` and ``lane_repair`` read from the lane bench. At tt, wire 1, run side by side on one host with four other jobs on it, the lane bench cost 626.6 CPU s before the change (one training, 1.9 s) and 620.1 s after it (nine trainings, 19.8 s), so the trainings add about 18 s a run against the nine model runs that leave the sign-off run.

The ring meter now counts over 1,024 word cycles, as its formula assumes, where it counted 1,023; ``tb/unit/ring_meter_tb.sv`` counts 128 edges of an 8-cycle ``ring_clk`` at every phase, which the old window fails at one phase. ``doc/training.rst`` gives a sweep code's 26 cycles.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - change
     - reason
   * - ``lane`` has a port group ``zk0`` to ``zk2`` for the clock lane's driver
     - The forwarded clock must run before the data lane's driver turns on. With one code for both, the clock path idles at mid-rail until the preamble, and the divider leaves reset on no clock.
   * - ``dly_line`` loads switch their channel, not a gate behind a pass switch
     - Pass switches left floating load nets that broke the operating point, the per-LSB units cost 418 devices, and every step added a switched wire. A MOS load with its source and drain on the static enable has no floating node and no per-step wire, in 146 devices. The load is still a kit transistor gate, so it tracks the drive across corners.
   * - ``rx_term`` decap is nMOS to vss alone, with the gate area of the 66 to 78 pF n+p decap
     - 40 pF left a 46.7 mV move at ss_hot, and a pMOS decap's internal nodes kick ``vmid`` when a deck starts from set voltages.
   * - ``rx_amp_in`` and ``rx_amp_out`` have a series input resistor
     - The gain of each resistive stage becomes the ratio of two resistors, so ``rscale`` cancels and the gain spread is 2.1 dB.
   * - The ring is measured beside the first deskew sweep, not before it
     - Measured first, training took 5,703 word cycles and 3.4 CPU seconds a model run. The sweep's runs are kept and joined once the codes per UI are known, and training takes about 3,400 cycles.
   * - The divided ring runs at 244 to 464 MHz, not 250 to 420 MHz
     - The line alone takes 251 ps a pass at tt, so code 63 divides to 244 MHz. The meter's synchroniser needs under half of ``clk_word``, which every corner keeps.
   * - ``clk_dcc`` parks trim a little above mid-rail, not at a rail
     - At ss_hot with wire = 2 and code 63 the loaded line passes a clock only for trim near its settled value, and a returning clock has to reach ``clk`` to release the park. The park ties the integrator's node to a tap of ``trim`` (20 and 22 kohm), which holds trim at 0.42 to 0.49 V. The replica amplifier, coupled in AC, then rests within a few mV of ``clk_buf``'s trip point, and a keeper gives ``clk_buf``'s first stage 21 to 38 mV of hysteresis, so it stays latched.
   * - The replica amplifier takes the forwarded clock through a coupling capacitor
     - DC-coupled, half the transmitting die's supply reached ``clk_buf``'s trip point, and at ss_hot with the dies at 0.735 and 0.665 V the corrector ran out of range (``split_tx_high``).
   * - ``clk_buf``'s trim is summed into its first stage's gate through resistors
     - A trim device in the stage's pull-down moved the trip point only over part of the supply. Summing through 20 kohm against 2.5 kohm from the input is linear over the whole supply.
   * - The channel holds its pure delay in 16 T lines between coupled pi sections, not in one T line ahead of a short ladder
     - Coupling held in one place missed the near-end crosstalk by a factor of 2.7 to 3.8, because that crosstalk is a sum of backward waves from the whole length.
   * - The clock-path characterisation starts at code 56, held 7 ns, then steps the segments down, holds code 0 and runs the binary steps
     - The corrector cannot settle again at every code, and an upward jump of segments stopped the clock at ss_hot with wire = 2 while the trim still held the last code's value. At ss_hot the thermometer enables settle for up to 100 ps, so each code keeps a window of 255 to 560 ps.
   * - The lane bench drives the clock lane's neighbours with PRBS7
     - In a module the clock lane sits between data lanes. Their crosstalk moved the sampler clocks by about 1 ps at tt.
   * - The model shifts an edge that closes a one-bit run
     - The serializer sends isolated bits 3 to 5 ps short of one UI, which split the schematic's crossings into two clusters and left the model's eye 8 to 16% too wide. The model now takes the shift from the characterisation (``tx_short_run_shift_ps``).
