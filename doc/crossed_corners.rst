Crossed corners
===============

The five locked corners tie slow silicon to the low supply, fast silicon to
the high supply, and every corner to resistors at -20%. The specification's
ranges allow more than that (supply 0.7 V +-5%, 0 to 110 C, resistors +-20%,
capacitors +-10%), so we run the shortest bench of each block once at a few
crossings beyond the locked corners. This is a make target outside CI::

    make crossed

``benches/crossed.py`` calls ``signoff sim`` for each crossing and bench with
the locked corner's settings partly replaced (``--at``), one ngspice run at a
time in each of two jobs, and keeps every run under ``build/crossed/``. It
checks that each run's header carries the replaced settings, takes the row
status from the tool's own table and writes ``build/crossed/table.md``.
``python3 benches/crossed.py --report`` rebuilds the table from the kept runs.

The set
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - From
     - Replaced
     - Why
   * - ``ss_cold_r120_c90``
     - ss_cold
     - rscale 1.2, cscale 0.9
     - Slow and cold with resistors high and capacitors low (60 ohm
       termination, slowest feedback poles, least pad capacitance).
   * - ``ss_hot_r120_c110``
     - ss_hot
     - rscale 1.2, cscale 1.1
     - Slow and hot with the largest RC in the feedback, pad and ``vref``
       poles.
   * - ``ss_hot_735``
     - ss_hot
     - vdd 0.735
     - Slow and hot at the high supply, the lowest amplifier gain found.
   * - ``ff_hot_665``
     - ff_hot
     - vdd 0.665
     - Fast and hot at the low supply, the least headroom for fast devices.
   * - ``ff_cold_665_r120_c110``
     - ff_cold
     - vdd 0.665, rscale 1.2, cscale 1.1
     - Fast and cold at the low supply with the passives high, the highest
       amplifier gain found.
   * - ``ff_cold_r120_c110``
     - ff_cold
     - rscale 1.2, cscale 1.1
     - Fast and cold with the largest ``vref`` time constant and the slowest
       passive poles.

The gain extremes were found by an ``amp_ac`` scan at tt, ss and ff, each at
0.665 and 0.735 V and at 0 and 110 C, over the deck's own rscale and wire
sweep (72 AC runs). The gain ran from 9.49 dB (ss, 0.735 V, 110 C) to
11.73 dB (ff, 0.665 V, 0 C), a spread of 2.24 dB against the 3 dB limit, and
the peaking stayed under 0.04 dB.

``amp_ac`` sweeps rscale itself, and the tool refuses ``--at cscale`` for its
deck, which reaches cscale only through the pad capacitor and the ``vref``
capacitor. A hand run of that deck at ff_cold and 0.665 V with cscale edited
from 0.9 to 1.1 moved the gain by under 0.0001 dB and the peaking by under
0.005 dB, so ``amp_ac`` runs only where supply or temperature change. The
``delay_line`` bench carries the termination, the replica amplifier and
``clk_dcc``, whose resistors and capacitors follow rscale and cscale, so it
runs at every crossing, as ``model`` does.
Every bench runs at wire 1 and 2.

Results
-------

Worst figure over both wire loads, on the schematic, from ``make crossed``
run on commit fac27a6 with the duty-cycle corrector in the clock path
(``python3 benches/crossed.py --bench delay_line model``, two jobs). The
``amp_ac`` figures are from the first pass, before the corrector, which left
the amplifier unchanged. The ``delay_line`` runs here drove the clock lane's channel from an ideal
50 ohm clock source; the bench has since been changed to run the clock lane's
own transmitter, and the crossings were not run again with it. A dash means the bench does not run at that crossing,
and "stopped" means that the model bench stopped in its characterisation.
Peaking, range, step and monotonicity are printed at every crossing, though
the specification sets them at the fast or slow corner alone. Bold figures
miss the project's own rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Peaking (dB)
     - Range (ps)
     - Step (ps)
     - Least step (ps)
     - Spacing off 1 UI, sweep / settled (ps)
     - Settling (ns)
     - Dead-clock edges / last edge (ns)
     - Centring (UI)
     - Latency (cycles)
     - Repair
   * - Limit
     - 6 to 30, spread 3
     - at most 1
     - at least 70
     - at most 3
     - at least 0
     - at most 3 / 3
     - at most 5
     - 0 / at most 3
     - at most 0.1
     - at most 4
     - 1
   * - ``ss_cold_r120_c90``
     - --
     - --
     - 86.3
     - 2.59
     - 0.92
     - 1.21 / 0.43
     - 3.02
     - 0 / 1.71
     - 0.049 (wire 1); wire 2 stopped
     - 4 (wire 1)
     - 1 (wire 1)
   * - ``ss_hot_r120_c110``
     - --
     - --
     - 96.7
     - 2.68
     - 1.23
     - 2.47 / 2.42
     - 3.79
     - 0 / 1.78
     - stopped
     - --
     - --
   * - ``ss_hot_735``
     - 9.49 to 10.13
     - 0.032
     - 93.7
     - 2.82
     - 1.02
     - 1.94 / 1.67
     - 3.25
     - 0 / 1.35
     - 0.031
     - 4
     - 1
   * - ``ff_hot_665``
     - 10.03 to 10.48
     - 0.036
     - 93.7
     - 2.87
     - 0.95
     - 1.23 / 1.03
     - 1.95
     - 0 / 1.10
     - 0.038
     - 4
     - 1
   * - ``ff_cold_665_r120_c110``
     - 11.27 to 11.73
     - 0.033
     - 83.7
     - 2.71
     - 0.86
     - 1.55 / 0.28
     - 1.07
     - **10** / **4.87**
     - stopped
     - --
     - --
   * - ``ff_cold_r120_c110``
     - --
     - --
     - 80.7
     - 2.51
     - 0.71
     - 1.18 / 0.11
     - 1.78
     - **8** / **4.77**
     - stopped
     - --
     - --

The amplifier, the delay line and the duty-cycle corrector's spacing hold at
every crossing, and the crossings that change only the supply pass every row.
Every crossing with resistors at +20% fails somewhere in the clock path's
corrector, whose bias current is set by a resistor. The locked ss and ff
corners all take resistors at -20%, so at these crossings the corrector runs
on about two thirds of the current it was checked with:

- At ss_hot, ff_cold and ff_cold at 0.665 V, the model bench's characterisation
  holds code 56 for 5 ns and finds ``clk`` still moving by 0.79 to 1.08 ps over
  the last eight edges, against its 0.5 ps check, so the bench stops. The loop
  rings at about 400 MHz there. Two changes were tried at ss_hot: a 3.3 kohm
  lead resistor with the 70 fF integrating capacitor brought the movement to
  0.50 and 0.54 ps, and a 100 fF capacitor with 5 kohm made it worse (2.1 and
  4.8 ps). Neither is in the design.
- At ff_cold and at ff_cold with 0.665 V, the parked loop does not keep the
  lane clocks static: ``clk`` and ``clkb`` toggle about once a nanosecond until
  the end of the 5 ns after the clock stops (8 to 10 edges after the first
  3 ns), with trim parked at 0.29 V, where ``clk_buf``'s trip point lies at the
  resting amplifier level rather than below it.
- At ss_cold with resistors +20% and capacitors -10% and wire = 2, the sampler's
  integration window measures 9.3 or 12.3 ps depending on the decisions before
  it, which fails the characterisation's 3 ps consistency check. The sampler's
  decisions are correct, so this is the characterisation refusing a spread, not
  a block that stops working.

These stand in ``signoff/pending`` under ``crossed_dcc_bias`` and
``crossed_aperture``. A bias for ``clk_dcc`` that does not follow the ideal
resistors is the likely fix. The first pass, before the corrector, found the
clock lost in the delay line at ``ss_hot_r120_c110`` with wire 2, as at the
locked ss_hot corner, and the corrector fixed that.

A model run took 115 to 139 CPU s of characterisation and a ``delay_line`` run
about 110 to 150 CPU s. The lane bench was not run at any crossing.

Decap of rx_term
----------------

``make decap`` (``benches/decap.py``) finds ``vmid`` from the operating point
of one idle ``rx_term`` at each locked corner and then runs an AC analysis of
the ``Ndec_n`` device alone, its gate driven at ``vmid`` and at offsets from
it. The small-signal capacitance at 100 MHz, in pF, is below. The 1 GHz and
8 GHz points agree within 0.01 pF. A hand run at ss_cold that ramped the gate
by 0.2 V in 10 ns and took the capacitance as current over slope agreed
within 0.1 pF at ``vmid`` and 30 mV either side.

.. list-table::
   :header-rows: 1

   * - Corner
     - vmid (V)
     - -100 mV
     - -30 mV
     - at vmid
     - +30 mV
     - +100 mV
   * - tt
     - 0.337
     - 47.9
     - 68.8
     - 74.9
     - 79.6
     - 87.1
   * - ss_hot
     - 0.326
     - 45.1
     - 59.1
     - 63.4
     - 66.9
     - 72.5
   * - ss_cold
     - 0.324
     - 36.9
     - 56.3
     - 62.9
     - 67.7
     - 74.6
   * - ff_cold
     - 0.351
     - 57.7
     - 84.0
     - 91.7
     - 97.8
     - 108.1
   * - ff_hot
     - 0.354
     - 66.7
     - 84.3
     - 89.9
     - 94.6
     - 103.3

The plan's 70 pF holds within 10% at ss and is exceeded at tt and ff. The
lane runs' 21 to 27 mV of ``vmid`` wander over PRBS7 were made with this very
device, so it was left as it is. Note that the nMOS is near threshold at
``vmid``, so the capacitance falls as ``vmid`` is pulled down, to 37 pF at
ss_cold 100 mV below it. A long run of one level sees less decap than the
small-signal figure.
