Training and registers
======================

The logic trains the link by itself after reset, and again whenever CTRL[0]
is written. The sequencer turns the clock lane on first, waits until every
lane clock runs, lets the receivers settle with the data drivers off and sends
a short balanced preamble. It then measures the replica ring and sweeps every
lane's delay code at the same time, repairs a lane that has no passing code,
sweeps the spare again, places each lane at the centre of its eye and frames
the lanes. From then on user data runs scrambled, and the ring is measured
again every 4,096 cycles so that the codes follow supply and temperature.

All times below are in ``clk_word`` cycles (1 ns). The register port and the
ports of ``khodie_logic`` are fixed in the model interface page; this page adds
the detail behind them.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 6 12 42 20 20

   * - state
     - step
     - what happens
     - leaves when
     - fails when
   * - 1
     - clock on
     - ``tx_clk_zcode`` takes ZCODE[6:4]; ``tx_zcode`` stays 000, so the data
       lines rest at ``vmid``.
     - every lane clock toggles, or after 48 cycles if some do (a lane whose
       clock never starts counts as failed)
     - no lane clock toggles for 16 cycles: dead forwarded clock
   * - 2
     - quiet
     - data drivers off for 16 cycles while the amplifiers and ``vref`` settle.
     - 16 cycles
     -
   * - 3
     - preamble
     - ``tx_zcode`` takes ZCODE[2:0]; every lane sends 0xCCCC.
     - 16 cycles
     -
   * - 4
     - sweep
     - Every lane sends PRBS7 from its own seed. The ring meter counts at
       codes 0 and 63, and beside it the deskew steps all 17 lanes through
       codes 0 to 63 (26 cycles a code).
     - all 64 codes measured (1,683 cycles)
     - the ring does not count (checked when its measurement ends)
   * - 5
     - repair
     - A lane with no passing code is failed. One failed data lane moves to
       the spare through the lane map on both sides.
     - one cycle
     - two or more failed lanes
   * - 6
     - re-train
     - The spare alone is swept again; the other lanes hold their codes.
     - 64 codes measured
     - the spare has no passing code
   * - 7
     - centre
     - Once the ring has given the codes per UI, each lane's runs are
       joined and its code placed, one lane at a time.
     - about 310 to 320 cycles after the step starts
     -
   * - 8
     - framing
     - Bit slip, word alignment and the latency; see below.
     - the end word arrives on every lane in use
     - framing word not found, lanes more than two words apart, or the end
       word missing
   * - 9
     - done
     - User data, scrambled unless CTRL[2] is set; drift tracking.
     -
     - every lane clock stops for 16 cycles: dead forwarded clock (not
       raised while crosstalk from data on the clock lane's neighbouring
       lines keeps the lane clocks toggling)
   * - 10
     - failed
     - Drivers off, clock lane off; the flags stay until training restarts.
     -
     -

State 0 is idle, which the sequencer only passes through after reset. With a
dead lane on the spare, the whole training took 3,803 cycles in the logic bench's
nominal case at tt: 61 until the preamble ends, 1,683 for the sweep of all
lanes, as many for the spare, 316 for the centres and 81 for framing (114 when
the lanes slip by 15 bits). The ring's two counts end inside the spare's sweep.
Without a repair, the centres wait for the ring instead.

Every step from clock on to framing runs under the TIMEOUT register, in units
of 64 cycles (reset value 64, so 4,096 cycles a step). Each step takes the
register's value as it starts, so a write during a step applies from the next
one. A step that overruns ends in state 10 with STATUS[8] set, and a framing
step that overruns sets STATUS[5] as well. A TIMEOUT of 0 gives the longest
time-out, 65,536 units (about 4.2 ms), so no step can wait for ever.

Deskew
------

There is no lock step before the sweep. At each code the deskew waits 9 cycles,
which lets the bits in flight and the seven bits the checker looks back on pass,
and then counts PRBS7 errors over 16 words (256 bits); one more cycle stores
the result, so a code takes 26 cycles, 9 to settle and 17 to count. A code
passes when no error is counted. The checker is self-synchronising (x^7 + x^6 + 1) and counts
an error for every bit while the seven bits before it are all zero, so a lane
stuck at 0 fails every code, as does a lane stuck at 1.

The ring meter counts rising edges of ``ring_clk`` (the ring divided by 8,
synchronised into ``clk_word``) over exactly 1,024 cycles, so the loop period is
P = 128,000 ps / count. One code is (P63 - P0) / 126 ps, two passes a period,
and the codes per UI are 62.5 ps over that, which the meter computes as
63 n0 n63 / (4 (n0 - n63)) in 8.8. A count under 16 at either code, or a ring
that does not slow down from code 0 to code 63, is a ring fault.

A lane's eye repeats every UI of codes, so its longest passing run is taken
circularly. The codes per UI are known only after the sweep has passed the
codes where a circular run would join, so the sweep keeps, per lane, the
longest passing run (start and length), the length of the run that starts at
code 0 and the start of the run still open at code 63, and no map. At the
centre step the open run is joined with the code-0 run moved up by N codes, N
being the codes per UI rounded, for a length of the code-0 run's length plus
N minus its start, at most N. On a pass pattern that repeats every N codes
this is the run that joins at code 64 - N; on one that does not repeat, which
no eye gives, the two can differ. The centre of the longest run, or that
centre plus or minus N codes, becomes the lane's code, whichever lies inside
0 to 63 with the most room to both ends. Moving by one UI swaps the even and
odd samplers, which framing then absorbs as one bit of slip.

Framing
-------

.. list-table::
   :header-rows: 1

   * - word
     - value
     - use
   * - preamble
     - 0xCCCC
     - balanced pattern before the sweep
   * - framing
     - 0x5A9A
     - balanced; its 16 rotations all differ
   * - marker
     - 0x11DD
     - every eighth word once the slips are set
   * - end
     - 0x14EB
     - closes framing; the scramblers start with the word after it

All words go out bit 0 first. Every lane in use first carries the framing word,
and each RX lane steps its bit slip until it sees the word in 8 words running.
Each lane searches on its own. After a step it skips one word, since the new
slip reaches the RX word a cycle late, and a miss steps the slip at once, so
the search takes at most about 40 cycles. A marker then replaces every eighth
framing word. Each lane notes the cycle, modulo 8, at which the marker reaches
its RX word register; the latest lane keeps a word delay of 0 and the others get
1 or 2, set by moving their FIFO read pointers back by two bytes a word. The
phases reach framing's control one lane a cycle, in walks of 18 cycles, and all
lanes take their word delays in the cycle after the walk. A lane not in use
gets a word delay of 0. When all lanes see
the marker in the same cycle, that cycle also gives the word latency L from the
TX word register to the RX word register. The end word then replaces one
marker, every lane must show it L cycles later, and both sides start their
scramblers on the next word.

Every training clears the slips and word delays, a retrain included. The sweep
captures each lane's FIFO pointer again at every code, and where a capture
moves the read by one byte, a slip of 12 or more left from the last training
carries the break in the PRBS7 stream into the first counting cycle, so a good
code would count as failing.

The RX side never decodes what a word is. A copy of the TX word flags (user
data, loopback, scrambled) runs through a short delay line, and the tap at L
tells the descrambler and the loopback counters what the RX word register holds.

Scrambler and loopback
----------------------

Each physical lane has an additive scrambler, x^23 + x^21 + x^16 + x^8 + x^5 +
x^2 + 1 (s[n] = s[n-2] ^ s[n-5] ^ s[n-8] ^ s[n-16] ^ s[n-21] ^ s[n-23]), with
its own seed on both sides. The generator advances on every word slot after the
end word, also in loopback and with the scrambler off, so the two sides stay in
step when those modes change. Its XOR sits after the TX word register and ahead
of the serializer halves; on the RX side it sits ahead of the RX word register,
in the same cycle as the bit slip.

In loopback (CTRL[1]) every lane in use sends PRBS7 instead of user data and the
RX checkers count into LANE_ERRORS from the second loopback word that arrives.
``rx_valid`` is low for those words.

Drift tracking
--------------

While CTRL[4] is set and CTRL[3] is not, the ring meter counts at code 63 once
every 4,096 cycles. For each lane the deskew then computes

   c' = (E + c) n / n63 - E

with c the code from training, n63 the count at code 63 at training and n the
new count, in 8.8 and rounded. We count at code 63 rather than code 0 because
the loaded ring follows the clock path more closely. From 0.70 V and 25 C to
ff_cold the ring period falls by 7.3% at code 0 and by 6.2% at code 63, and
the clock path's delay over the data path by 6.0%. Tracked with the code-0
count, every lane ended 0.07 to 0.14 UI off its eye centre on the drift bench at
ff_cold. At ss_hot the two counts rise by 12.8% and 13.0%. The code moves towards c' by one code every 17 cycles, so the
sampling clock never jumps. When c' falls outside 0 to 63 the code stops at the
end and the lane sets LANE_CODE[13] and STATUS[7] instead of slipping a bit; a
new training clears the requests.

E is the clock path's excess delay over the data path in codes. Its reset value
is (t_clock_mean_ps at code 0 - t_data_ps) / ((ring period at code 63 - ring
period at code 0) / 126) from the committed typical parameter set, that is
(373.51 - 155.38) / 1.3439 = 162.31 codes, or about 3.5 UI.

Lane FIFO and latency
---------------------

Each lane clock writes one byte an edge into an eight-byte FIFO. A Gray copy of
the write pointer is sampled on the ``clk_ser`` rising edge half a word
before each ``clk_word`` edge, so when the read pointer is set it points at the
newest byte that is at least 500 ps old at every later read. During the sweep
the reader stays two bytes further back, because the lane clocks move with the
codes; for traffic it reads at the shallowest safe point plus the word delay.
The RX word register takes its 16 bits straight from the FIFO through the bit
slip and descrambler, and the TX serializer takes its halves straight from the
TX word register, so the logic adds no register stage of its own to the data
path.

Lane slices
-----------

The logic is 17 copies of one lane slice, ``lane_slice``, beside a top that
holds what the lanes share. No slice differs from another, so one hardened
block serves every lane. The ``lane`` port, which the top ties to the lane's
number, picks the PRBS7 and scrambler seeds and tells the slice when its lane
is at the head of the deskew's ring.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - in each slice
     - in the top
   * - TX word register and scrambler mask, both scramblers, PRBS7 generator
       and checker, the lane's half-select chain for the serializer
     - reset synchroniser, registers and their read mux
   * - FIFO (``u_fifo``), RX gearbox with bit slip, loopback error count
     - ``train_seq``, ``ring_meter``
   * - framing's word compares, slip search, marker phase and word delay
     - framing's control
   * - delay code and ``dly_code``, sweep flags, one entry of the deskew's ring
     - the deskew's engine (sweep sequencer, run update, placement, tracking,
       slew) and the retrain requests
   * - shift repair: a 2:1 select between its own and its neighbour's
       logical lane on each side
     - the TX and RX word flag line

The deskew keeps one record a lane, the runs of the sweep, the code at training
and the target code, in a ring of 17 entries that turns every cycle. The ring
runs through the slices as a chain: slice k holds entry k and takes entry k + 1
every cycle, slice 16 takes the record that the engine has just updated, and
slice 0's entry is the head, which the engine reads. The engine counts which
lane is at the head. That lane's slice shows the engine its code and sweep
flags, takes a placed code in the same cycle and a slew step in the next one.
The marker phases reach framing's control through a second chain of the same
kind, and every other flag a slice gives the top is one wire a lane.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 10 52

   * - address
     - name
     - bits
     - reset
     - meaning
   * - 0x00
     - CTRL
     - [0] train
     - 0
     - write 1 to start training again; reads 0
   * -
     -
     - [1] loopback
     - 0
     - PRBS7 on every logical lane, counted on the RX side
   * -
     -
     - [2] scrambler off
     - 0
     - user data goes out unscrambled; the generators keep running
   * -
     -
     - [3] code override
     - 0
     - lanes keep LANE_CODE as written; training and tracking leave the codes alone
   * -
     -
     - [4] tracking on
     - 1
     - drift tracking in traffic
   * -
     -
     - [5] clear error counts
     - 0
     - write 1 to clear LANE_ERRORS; reads 0
   * - 0x01
     - STATUS
     - [0] done, [1] failed, [2] busy
     - 0
     - read only; the same value is on the ``status`` port
   * -
     -
     - [3] dead forwarded clock
     - 0
     - no lane clock toggled for 16 cycles, in step 1 or in traffic (not
       raised while crosstalk from data on the clock lane's neighbouring
       lines keeps the lane clocks toggling)
   * -
     -
     - [4] ring fault
     - 0
     - count under 16 at a code, or not slower at code 63
   * -
     -
     - [5] framing not found
     - 0
     - framing failed or timed out
   * -
     -
     - [6] more than one failed lane
     - 0
     - also set when the spare fails its re-train
   * -
     -
     - [7] retrain requested
     - 0
     - some lane in use has LANE_CODE[13] set
   * -
     -
     - [8] time-out
     - 0
     - a step overran TIMEOUT
   * -
     -
     - [15:12] state
     - 0
     - sequencer state as numbered above
   * - 0x02
     - REPAIR
     - [4:0] failed lane, [5] spare in use
     - 16, 0
     - read only; 16 when no data lane failed
   * - 0x03
     - ZCODE
     - [2:0] data, [6:4] clock lane
     - 111, 111
     - driver codes when on
   * - 0x04
     - CODES_PER_UI
     - [15:0]
     - 0
     - read only, unsigned 8.8, from the ring at training
   * - 0x05
     - EXCESS_DELAY
     - [15:0]
     - 162.31
     - E in codes, unsigned 8.8
   * - 0x06, 0x07
     - RING_COUNT0, RING_COUNT63
     - [10:0]
     - 0
     - read only, counts over 1,024 cycles at codes 0 and 63
   * - 0x08
     - TIMEOUT
     - [15:0]
     - 64
     - time-out of a training step in units of 64 cycles; 0 is the longest, 65,536 units
   * - 0x10 to 0x20
     - LANE_CODE
     - [5:0] code
     - 32
     - per physical lane; a write sets the code and makes it the lane's trained code
   * -
     -
     - [9:6] bit slip, [11:10] word delay
     - 0
     - read only, from framing
   * -
     -
     - [12] failed, [13] retrain requested
     - 0
     - read only
   * - 0x30 to 0x40
     - LANE_ERRORS
     - [15:0]
     - 0
     - per physical lane, PRBS7 errors in loopback, saturating; cleared by
       CTRL[5] and by a new training

Writes to CTRL set all its bits at once, so software writes bit 4 along with any
other bit it wants to keep.
