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

``delay_line`` runs only where supply or temperature change, because its
blocks take neither rscale nor cscale. ``amp_ac`` sweeps rscale itself, and
the tool refuses ``--at cscale`` for its deck, which reaches cscale only
through the pad capacitor and the ``vref`` capacitor. A hand run of that deck
at ff_cold and 0.665 V with cscale edited from 0.9 to 1.1 moved the gain by
under 0.0001 dB and the peaking by under 0.005 dB, so ``amp_ac`` also runs
only where supply or temperature change. ``model`` runs at every crossing.
Every bench runs at wire 1 and 2.

Results
-------

Worst figure over both wire loads, on the schematic. A dash means the bench
does not run at that crossing. Peaking, range, step and monotonicity are
printed at every crossing, though the specification sets them at the fast or
slow corner alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Peaking (dB)
     - Range (ps)
     - Step (ps)
     - Least step (ps)
     - Centring (UI)
     - Latency (cycles)
     - Repair
   * - Limit
     - 6 to 30, spread 3
     - at most 1
     - at least 70
     - at most 3
     - at least 0
     - at most 0.1
     - at most 4
     - 1
   * - ``ss_cold_r120_c90``
     - --
     - --
     - --
     - --
     - --
     - 0.049
     - 4
     - 1
   * - ``ss_hot_r120_c110``
     - --
     - --
     - --
     - --
     - --
     - 0.057 (wire 1); wire 2 failed
     - 4 (wire 1)
     - 1 (wire 1)
   * - ``ss_hot_735``
     - 9.49 to 10.13
     - 0.032
     - 91.6
     - 1.76
     - 1.05
     - 0.053
     - 4
     - 1
   * - ``ff_hot_665``
     - 10.03 to 10.48
     - 0.036
     - 92.9
     - 1.84
     - 0.97
     - 0.033
     - 4
     - 1
   * - ``ff_cold_665_r120_c110``
     - 11.27 to 11.73
     - 0.033
     - 83.0
     - 1.81
     - 1.00
     - 0.037
     - 4
     - 1
   * - ``ff_cold_r120_c110``
     - --
     - --
     - --
     - --
     - --
     - 0.031
     - 4
     - 1

Every block works and every row is met at every crossing except one run. At
``ss_hot_r120_c110`` with wire 2 the model bench stops in the clock-path
characterisation, because the forwarded clock dies in the delay line from
code 56. The locked ss_hot corner at wire 2 stops the same way (Design
failures, Clock lost in the delay line), and the pulse widths at the line's
input differ by under 1 ps between the two runs, so the passives play no part.
Of the 125 ps period the clock is high for 64.8 ps at ``txk``, 67.6 ps at the
receive pad about ``vmidk`` and 55.5 ps at the amplifier output about
``vmidk``, and ``clk_buf`` passes 57 ps into the line. At tt the same points
read 63.0, 64.6, 58.8 and 59.4 ps. The line then shrinks the high pulses
further at wire 2. The remedy lies in the clock path, which is being changed,
so the crossed set will be run again afterwards.

A model run took 77 to 121 CPU s, a ``delay_line`` run 77 to 124 CPU s and an
``amp_ac`` call about 1 s. The lane bench was not run at any crossing.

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
