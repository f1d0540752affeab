Real-number model and its interfaces
====================================

The logic is closed around SystemVerilog real-number models of the lane
blocks, run in Verilator. Their parameters come from short ngspice transients
of the transistor blocks at the corner being judged, written by
``benches/characterise.py`` into one plain text file. This page fixes that
file, the ports between the logic and the models, and the register map that
the testbench uses. Times are in ps, voltages in mV.

Time base
---------

One UI is 62.5 ps. ``clk_word`` runs at 1 GHz (16 UI) and ``clk_ser`` at
2 GHz (8 UI), both rising together at every ``clk_word`` edge. The models
work on a grid of UI/16 (3.90625 ps). Every sampled waveform in the parameter
file starts at its launch edge and has 16 samples a UI.

The lane's serializer clocks ``ck2_in``, ``ck4_in`` and ``ck8_in`` rise
together, ``ck2_in`` with ``clk_ser``, and ``ck2b_in``, ``ck4b_in`` and
``ck8b_in`` are their complements. The serializer takes each byte at the
``clk_ser`` falling edge, and the byte must hold for 20 ps past the next
rising edge. The logic's SDC sets these two bounds on ``tx_lane``, and they keep a
margin: in transients of ``tx_clkbuf``, ``tx_serializer`` and ``tx_driver``
alone at the five corners (run by hand on commit 6ad8d12's circuits), every
bit left right for bytes that changed anywhere from 5 to 430 ps after a
``ck2_in`` rising edge.

The launch of a data bit is the 50% crossing (vdd/2) at the driver input
(``txd``), and the launch of a forwarded-clock rising edge is the rising
50% crossing at the clock lane's driver input (``txk``). The clock lane sends
a rising edge with every even bit, so clock and data leave edge-aligned.

Parameter file
--------------

One line a parameter, ``name = v0 v1 ...``, separated by spaces. Lines that
start with ``#`` are comments, and the first line says how the file was made.
Every name below must be present, and the reader fails on a missing name, a
short array or an unknown name.

.. list-table::
   :header-rows: 1

   * - name
     - values
     - meaning
   * - ``ui_ps``, ``step_ps``
     - 1, 1
     - 62.5 and 3.90625
   * - ``tx_latency_ps``
     - 1
     - from the ``ck2`` rising edge that loads a half word into the serializer
       (the bench clock's 50% crossing at the ``tx_clkbuf`` input) to the
       launch of that half word's first bit
   * - ``tx_short_run_shift_ps``
     - 1
     - how much later an edge that closes a one-bit run leaves ``txd`` than
       one that closes a longer run, from the isolated 1 and the isolated 0;
       an isolated bit is one UI plus this wide
   * - ``pulse_victim_mv``
     - 192
     - victim RX pad minus ``vmid``, in data sense, for one isolated 1 bit
       less the level before it (the mean of an isolated 1 and the negated
       isolated 0), from the launch, 12 UI
   * - ``pulse_aggressor1_mv``, ``pulse_aggressor2_mv``
     - 192 each
     - crosstalk at the victim RX pad from a 1 UI full-swing pulse on the
       aggressor's bench source (same source as the lane bench), from that
       pulse's start, 12 UI
   * - ``amp_curve_in_mv``
     - N, rising
     - DC input of the three amplifier stages, pad minus ``vmid``
   * - ``amp_curve_out_mv``
     - N
     - DC output in data sense, ``vout(pad = vmid) - vout`` (the amplifier
       inverts, so a positive pad gives a positive value here)
   * - ``amp_pole_ps``
     - 1
     - time constant of the one pole that, after the curve, best fits the
       amplifier's pulse
   * - ``t_data_ps``
     - 1
     - from the launch of a rising data edge after at least 8 zeros to the
       amplifier output crossing it causes (``ampout`` against ``ref``)
   * - ``vref_tau_ps``
     - 1
     - time constant of ``rx_vref`` at this corner (R times C with their
       spread)
   * - ``t_clock_mean_ps``
     - 64
     - per code, the absolute delay from a clock launch to the mean of the
       even sampler clock edge (``clk`` rising) and the following odd edge
       (``clkb`` rising) that it causes; not taken modulo the clock period
   * - ``t_clock_spacing_ps``
     - 64
     - per code, odd edge minus even edge with the duty-cycle corrector
       settled, about one UI; measured at codes 56 and 0 after 7 ns and 2.5 ns
       and drawn as a straight line over the codes, because the corrector
       lags a code sweep
   * - ``rck2_delay_ps``
     - 1
     - from a ``clk`` rising edge to the ``rck2`` rising edge that
       ``rx_clkdiv`` makes from it
   * - ``ring_period_ps``
     - 2
     - period of the ring loop (before the divide-by-8 of ``ring_ctl``) at
       codes 0 and 63
   * - ``sampler_offset_sigma_mv``
     - 1
     - input-referred offset sigma of one sampler from its input pair's fins
       (15 mV over the square root of the fins, times the square root of 2)
   * - ``sampler_aperture_ps``
     - 1
     - width of the input window that decides the sampler
   * - ``sampler_clk_to_q_ps``
     - 1
     - from ``clk`` rising to the ``qb`` crossing, 50 mV input
   * - ``deser_latency_ps``
     - 1
     - from the sampler clock edge that decides the last bit of a word to the
       first ``rck2`` rising edge at which that word is on ``q[7:0]``
   * - ``lane_clock_insertion_ps``
     - 1
     - stated, not measured: the logic's lane clock tree, from ``rx_lane_clk``
       at the port to the FIFO's clock pins
   * - ``ser_less_word_insertion_ps``
     - 1
     - stated, not measured: the ``clk_ser`` tree's insertion to the
       serializer's clock less the ``clk_word`` tree's to the word registers

Model of one lane
-----------------

For physical lane ``p`` with skew ``s_p``, the victim RX pad is the sum of
``(2b - 1)/2`` times the victim pulse over its own bits, plus the two
crosstalk pulses over the bits of lanes ``p - 1`` and ``p + 1`` (the clock
lane and the last lane have one neighbour, which is quiet when it is off).
The sum passes through the amplifier curve, then the pole, and is delayed so
that its crossing after a rising edge lands ``t_data_ps`` after the launch.
``vref`` is the running mean of the output with ``vref_tau_ps``. The even
sampler fires at ``launch + t_clock_mean - t_clock_spacing/2`` and the odd one
at ``launch + t_clock_mean + t_clock_spacing/2``, and each decides the
amplifier output at ``t - s_p`` against ``vref`` plus its offset. The output is
interpolated between grid points at the exact instant. A decision is
random (fixed seed) when the output changes sign, after the offset, inside
the aperture window around that instant. Every even clock edge ``n`` with
``n mod 4 = d`` (``d`` is the ``rx_clkdiv`` start phase) gives an ``rck2``
rising edge ``rck2_delay_ps`` later, which is ``rx_lane_clk[p]``.

Word capture follows the sampler clock edges, as in ``rx_clkdiv`` and
``rx_deser``, and no time deadline decides it. In the transistor
deserialiser a word's last decision is the odd edge one UI after its last
even edge, and the ``rck2`` rise that captures the word comes
``deser_latency_ps`` after that decision. That rise is ``rck2_delay_ps``
after a ``clk`` rising edge, so the capturing edge lies

``m = round((62.5 + deser_latency_ps - rck2_delay_ps) / 125)``

sampler clock periods after the word's last even edge. The reader computes
``m`` whenever a set is loaded or blended, and stops when the quotient lies
more than a quarter period from a whole number, because the two figures then
do not describe one edge. A word is the 8 decisions of four consecutive even
edges and their odd partners. The model groups them so that every word's
last even edge comes ``m`` edges before an edge that raises ``rck2``, tags
the word with that edge, and places it on ``rx_lane`` at the falling edge of
``rx_lane_clk[p]`` before that rise. A code step moves the sampler edges and
``rck2`` together, so it cannot move a word to another rise. A change of
``m`` within a run stops the model.

.. list-table::
   :header-rows: 1

   * - parameter set
     - ``rck2_delay_ps``
     - ``deser_latency_ps``
     - quotient
     - ``m``
   * - typical (``make params-tt``)
     - 118.89
     - 809.54
     - 6.025
     - 6
   * - ss_hot, wire 1
     - 137.39
     - 830.80
     - 6.047
     - 6
   * - ss_hot, wire 2
     - 151.02
     - 846.08
     - 6.060
     - 6
   * - ff_cold, wire 1
     - 109.95
     - 798.37
     - 6.007
     - 6
   * - ss at 0.70 V and 25 C, wire 1
     - 128.00
     - 820.06
     - 6.036
     - 6
   * - ff at 0.70 V and 25 C, wire 1
     - 112.20
     - 801.91
     - 6.018
     - 6

With ``m = 6`` the capturing rise comes from the second even edge of the
word after next. Earlier the model raised ``rck2`` at a word's first edge and
took the first rise no earlier than ``deser_latency_ps`` less a quarter
``rck2`` period after the word's last decision. That deadline fell 1 to 6 ps
after a model rise, so a one-code step could move a word across it and drop
the word, and it held every word three sampler clock periods (375 ps) longer
than the transistor deserialiser does. With the change the harness's word
latency fell from 4 to 3 ``clk_word`` cycles at most ``rx_clkdiv`` phases, and
the worst phase still gives 4.

An edge that closes a one-bit run leaves the serializer early: at ``txd``
the isolated 1 and the isolated 0 are each about 3 ps short of one UI at tt,
while edges after runs of two or more bits sit on the grid. In the lane
bench at tt with wire load 2, the transistor lane's amplifier output crosses
6.3 ps earlier after a one-bit run than after a longer one over PRBS7, and the
bit's parity moves the crossing by 0.2 ps. ``tx_short_run_shift_ps`` is the
mean width of the isolated 1 and the isolated 0 less one UI.

The victim pulse is measured on those isolated bits, so it belongs to a bit
``62.5 + tx_short_run_shift_ps`` wide. The model repeats it at that width into
a step response, and every bit adds the step less itself one UI later. An edge
that closes a one-bit run adds, in the sense of the edge, the isolated pulse
less a one-UI bit, placed one UI earlier, so an isolated bit gives back the
measured pulse and a run of ones stays flat. Whether an edge closes a
one-bit run depends on the two bits before it, so the victim's byte table has
a row for each byte and the two bits before it. The rows are built once, when
the file is loaded, and the cycle's work is unchanged. The crosstalk pulses
come from the bench's own sources, which have no such shift, and are taken as
measured. Half the difference of the two isolated widths is the rising
launch's delay less the falling one's, which the characterisation writes as
the note ``tx_rise_less_fall_ps``. The model leaves it out. A shift of a
quarter UI or more is refused by ``check_params`` and by the model's reader.

Clock trees of the logic
------------------------

The logic's clock trees move the FIFO's write against its read, and the
model holds them as two stated figures. The serializer runs on a leaf of the
``clk_ser`` tree, so every launch, the clock lane's included, leaves
``tx_latency_ps + ser_less_word_insertion_ps`` after the ``clk_ser`` edge,
while ``tx_latency_ps`` stays as characterised. Each FIFO writes on a leaf of
its lane clock's tree, so ``rx_lane_clk[p]`` toggles
``lane_clock_insertion_ps`` after the model's ``rck2`` edge. The word is still
placed on ``rx_lane`` at the model's falling edge before the rise, since it is
stable from there. The harness's ideal ``clk_word`` edge stands for the
``clk_word`` tree's leaves, where the FIFO is read.

The characterisation writes both figures from the corner's process, supply
and temperature. Any other point stops it.

.. list-table::
   :header-rows: 1

   * - point
     - ``lane_clock_insertion_ps``
     - ``ser_less_word_insertion_ps``
   * - ss corners (the flow's WC)
     - 40
     - 10
   * - ff corners (the flow's BC)
     - 25
     - 10
   * - 0.70 V and 25 C at any process (tt, and the drift bench's training
       sets)
     - 32.5
     - 10

Newest byte at the FIFO read
----------------------------

``lane_fifo`` samples its Gray write pointer on the ``clk_ser`` rising edge
half a word before a ``clk_word`` edge. At a capture it sets the read so
that the newest byte taken is the last one written before that sample, and
then steps two bytes a cycle. With depth 0 the newest byte is 500 ps plus m
old at every read, where m is the time from its write to the sampling edge.
The harness measures that age on every physical lane at every ``clk_word``
edge after the last capture, which comes at framing's start. It is the edge
that registers the FIFO word less the lane clock edge, insertion included,
that wrote the slot ``read_select`` picks for the high byte.
``fifo_age_min_ps`` is the least age over the lanes in use since that
capture.

``word_latency_margin_ps`` is how much later every byte could be written
before the word latency grows by a cycle. A byte written more than m later
is missed by the capture, and the lane's FIFO words then come one byte late.
Slip s in ``rx_gearbox`` takes window bits 16 - s to 31 - s of the current
and previous FIFO words, so a word one byte late is found at slip s - 8 in
the same cycle when s is 8 or more, and at s + 8 one cycle later otherwise.
Framing delays every lane that sees the marker early by whole words to match
the latest lane, so a lane with word delay w must come w + 1 cycles late
before the latency grows. Past that, framing fails instead if another lane
would need a word delay of 3. Per lane the margin is m + 1,000 w ps, plus
500 ps when the slip is 8 or more. Each word delay deepens the read by two bytes, so
once framing has set the delays the age is 500 + m + 1,000 w ps. The harness
therefore takes each lane's least age since its last change of depth, less
500 ps, adds 500 ps for a slip of 8 or more (from ``LANE_CODE``), and prints
the least over the lanes in use. A code step of the tracking after the
capture moves a lane's ``rck2``, and so its age, by a few ps, so the age can
read below 500 ps and the margin below zero with the latency unchanged.

Raising ``ser_less_word_insertion_ps`` writes every byte later by the same
amount, which checks the figure. In harness runs by hand on the typical set,
with the pointer then sampled a quarter word before the edge, the nominal
training printed 3 cycles with a margin of 209.3 ps: 208 ps more kept 3 cycles
and 211 ps more gave 4. At ``rx_clkdiv`` phase 3 it printed 4 cycles and
848.8 ps: 850 ps more kept 4 cycles and 852 ps more gave 5.

The sample was moved from the ``clk_ser`` falling edge to the rising edge half
a word before the read, because the SDC's bound on the FIFO read is the
capture's age less the clock lane's drift and the lane-clock tree's spread,
and a quarter word left 115 ps, less than the read mux takes at SS. Phases
whose pointer sample fell within 250 ps of a write now read one byte later.
At tt every training gives 4 cycles, with the worst phase's margin 598.8 ps,
and at ss_hot, wire 2, 535.7 ps (lane and model bench runs by hand on commit
72600d0).

The model and lane benches print the worst phase's margin. Over the nine
trainings it is the least of each training's margin plus 1,000 ps for each
cycle by which its latency lies below the worst training's.
``fifo_age_min_ps`` is the least over the trainings. The drift bench prints
the least age from the first training's capture to the end of the drift,
against the bound that the SDC puts on the FIFO read (``drift_fifo_age``).

Drift
-----

Drift after training is applied as a ratio ``r``: the ring period becomes
``r`` times its value, and the clock path's excess over the data path,
``t_clock_mean - t_data``, becomes ``r`` times its value.

The drift bench moves the model between two characterisations instead. The
harness loads the set made at 0.70 V and 25 C and the set made at the corner
(same process, resistors, capacitors and wire load), and ``set_blend(f)`` puts
every parameter at ``(1 - f)`` times the first plus ``f`` times the second:
pulses, amplifier curve point by point, pole, ``vref`` time constant, data and
clock times, clock spacing, ring periods, the transmitter, sampler and
deserialiser figures and both stated insertions, so the lane-clock insertion
moves from 32.5 ps to 40 ps at ss_hot and to 25 ps at ff_cold. Both curves must have the same number of points. The
byte table is rebuilt and the amplifier delay and eye centre are found again at
every step, so ``centre_error_ui`` always measures against the eye of the blend
in force.

Comparison with the transistor lane
-----------------------------------

The lane bench (``benches/model.py --lane``) characterises the blocks and
trains the logic on the model nine times, as the model bench does: every
``rx_clkdiv`` start phase with both FIFO pointer phases, and every sampler
offset at plus or minus 30 mV with a 10 ps aperture. It prints the model rows
from them, the worst over the nine. The nominal training (``rx_clkdiv`` phase
0, FIFO phase 0) also plays the lane's pattern, and the bench runs the
transistor lane at the code that it gave lane 0. The model bench itself runs
at tt and wire load 1 alone, for rows of its own. The transistor
deck carries PRBS7 (seed 0x7F) on the data lane after idle words and a 32-bit
balanced preamble. Both neighbours of the data lane carry PRBS7 with seeds
0x35 and 0x5A, and both neighbours of the clock lane carry seeds 0x4B and
0x26, each from the first preamble bit. The clock lane starts at least 4 ns
before the first compared bit leaves.

The harness plays the same victim words and the same two aggressor patterns,
aligned bit for bit, through lane 0's channel and amplifier model and dumps
the output and ``vref``. Bit 0 of the stream leaves at 0 ps in the dump, so
the model's clock launches fall at every even bit. The same code reads both
eyes over the 256 compared bits (``measure.amplifier_eye``). It places each
waveform's own bit grid at the circular mean of its crossings of ``vref``,
finds where the compared bits start on it, and takes the eye's height and
width there. ``eye_height_error_pct`` and ``eye_width_error_pct`` are the
model's figure less the transistor's, as a magnitude in percent of the
transistor's.

``sampling_error_ui`` compares the sampling instants on the data's own bit
grids (``measure.sampling_error``). For the even sampler, the transistor's
phase is the circular mean, modulo one UI, of every ``clk`` rising crossing of
vdd/2 over the compared bits, taken from the start of the first compared bit
on the transistor's amplifier output. The model's phase is its even sampling
instant ``t_clock_mean - t_clock_spacing/2`` after a clock launch at 0 ps,
taken modulo one UI from the start of the first compared bit on the model's
amplifier output. This is the model's t_s = skew + T_clock(code, sampler) -
T_data, placed against the same data reference. The odd sampler uses
``clkb`` and ``t_clock_mean + t_clock_spacing/2``. Each difference, transistor
less model, is wrapped into plus or minus half a UI, and the figure is the
larger magnitude of the two, in UI. A positive ``sampling_error_even_ps`` means
the transistor samples later in the bit than the model. The bench also prints
``centring_error_even_ps`` and ``centring_error_odd_ps``, each transistor
phase less the phase of the transistor eye's largest opening.

Logic ports
-----------

.. list-table::
   :header-rows: 1

   * - port
     - width
     - direction
     - meaning
   * - ``clk_word``, ``clk_ser``, ``rst_n``
     - 1
     - in
     - 1 GHz word clock, 2 GHz serializer clock, asynchronous active-low reset
   * - ``tx_data``, ``rx_data``
     - 256
     - in, out
     - 16 logical lanes of 16 bits, lane ``i`` in bits ``16i +: 16``, bit 0
       first on the wire
   * - ``rx_valid``
     - 1
     - out
     - ``rx_data`` carries user data
   * - ``csr_addr``, ``csr_wdata``, ``csr_we``, ``csr_rdata``
     - 8, 16, 1, 16
     - in, in, in, out
     - register port on ``clk_word``; ``csr_rdata`` is registered, one
       edge after ``csr_addr``
   * - ``tx_lane``
     - 136
     - out
     - 17 physical lanes of 8 bits on ``clk_ser``, lane ``p`` in bits
       ``8p +: 8``, bit 0 first on the wire; the serializer samples them in the
       middle of each ``clk_ser`` cycle
   * - ``tx_zcode``, ``tx_clk_zcode``
     - 3, 3
     - out
     - data lanes' and clock lane's driver codes (000 is off)
   * - ``rx_lane``
     - 136
     - in
     - 17 physical lanes of 8 bits, lane ``p`` in bits ``8p +: 8`` on the
       rising edge of ``rx_lane_clk[p]``, bit 0 first received
   * - ``rx_lane_clk``
     - 17
     - in
     - each lane's ``rck2`` (2 GHz, mesochronous to ``clk_word``)
   * - ``dly_code``
     - 102
     - out
     - delay code of lane ``p`` in bits ``6p +: 6``
   * - ``ring_en``, ``ring_code``, ``ring_clk``
     - 1, 6, 1
     - out, out, in
     - replica ring enable and code, and its divided output
   * - ``status``
     - 16
     - out
     - the STATUS register

Physical lanes are 0 to 16, and lane 16 is the spare. Logical lane ``i`` is
on physical lane ``i`` below the failed lane ``f`` and on ``i + 1`` from ``f``
up.

Register map
------------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
   * - 0x00
     - CTRL
     - [0] train: writing 1 starts training again (training also starts
       after reset); [1] loopback: PRBS7 on every logical lane, checked on
       the RX side; [2] scrambler off; [3] code override: lanes use
       LANE_CODE as written; [4] tracking on (reset 1); [5] clear error counts
   * - 0x01
     - STATUS
     - [0] done; [1] failed; [2] busy; [3] dead forwarded clock; [4] ring
       fault; [5] framing not found; [6] more than one failed lane; [7]
       retrain requested; [8] time-out; [15:12] sequencer state
   * - 0x02
     - REPAIR
     - [4:0] failed physical lane (16 when none); [5] spare in use
   * - 0x03
     - ZCODE
     - [2:0] data lanes' code when on (reset 111); [6:4] clock lane's code
       (reset 111)
   * - 0x04
     - CODES_PER_UI
     - measured codes per UI, unsigned 8.8
   * - 0x05
     - EXCESS_DELAY
     - excess clock delay E in codes, unsigned 8.8, reset value the figure
       at typical
   * - 0x06, 0x07
     - RING_COUNT0, RING_COUNT63
     - ring counts over 1,024 word cycles at codes 0 and 63
   * - 0x08
     - TIMEOUT
     - [15:0] time-out of a training step, in units of 64 word cycles
   * - 0x10 to 0x20
     - LANE_CODE
     - per physical lane: [5:0] delay code; [9:6] bit slip; [11:10] word
       delay; [12] lane failed; [13] lane asked for a retrain
   * - 0x30 to 0x40
     - LANE_ERRORS
     - per physical lane, PRBS7 errors counted in loopback, saturating
