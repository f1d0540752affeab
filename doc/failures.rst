Design failures
===============

Each failure met while designing the blocks, with its cause and the fix. Figures are from ngspice runs of the schematic unless a note says otherwise.

Channel
-------

Line order
   The netlist wrote the lines as victim, aggressor 1, aggressor 2, while the matrices were ordered aggressor 1, victim, aggressor 2. The victim took an aggressor's capacitance and the mutual inductances landed on the wrong pairs, which showed as a 14 degree S21 phase error and a 9.9% pulse shape error in ngspice. The lines are now ordered a1, v, a2 everywhere, and ngspice matches the numpy ladder.

Pulse timing on the flat top
   The check first timed the pulse by its maximum, which moves 2 ps on the flat top for a 0.7% change in amplitude. It now uses the 50% crossing of the rising edge.

Threads in the fit
   Multithreaded BLAS on thousands of 6 x 6 matrices made one fit take 6.5 CPU minutes. The script pins BLAS to one thread, and a fit takes about 10 s.

Bad values read silently
   ngspice reads a value such as ``9.754x-11`` as 9.754 with no error. Only the loss and pulse figures catch it, so a test plants such a value and expects the check to fail.

Fitting S21 directly
   A second fit stage aimed at the ladder's S21 reached 0.02 dB but did not converge within its evaluation limit and pushed branches to unphysical values to cancel the discretisation error. It was dropped. The fit targets the per-metre impedance and permittivity, and the check holds the ladder's S21 to 0.1 dB and 2 degrees up to 20 GHz.

One T line ahead of a short ladder
   To save simulation time the pure delay was moved into a lossless T line (rel = 10) on each line, with the loss and the coupling in a ladder of 4 to 8 sections behind it. The fit then put the far-end crosstalk at 8 GHz at 20 to 70% of its target and the near-end crosstalk at 2.7 to 3.8 times its target, because the near-end crosstalk is the sum of backward waves from the whole length, each delayed by its own round trip, and coupling held in one place cannot make that sum. The delay is now split over 16 sections, each a T line carrying 88% of the section's delay followed by a coupled pi section, and both crosstalk figures land within 1.2% of their targets.

S21 error from lumped loss between T lines
   Each pi section's series resistance is a small mismatch on a 50 ohm line, and the reflections of periodic sections add up toward high frequency. The S21 error at 20 GHz was 0.32 dB with 8 sections, 0.14 dB with 12 and 0.09 dB with 16, nearly independent of the delay share. Sixteen sections meet the check's 0.1 dB.

Delay share near one
   The pi section keeps the whole mutual inductance against only the rest of the self inductance, so above a T-line share of 0.896 its inductance matrix is no longer positive definite, and above 0.918 the victim's ground capacitance turns negative. The share is 0.88, and the fit script refuses a share that breaks either condition.

T lines start at 0 V under uic
   ngspice's T element ignores ``.ic`` and starts from its own ``ic`` values, which default to 0. With the lines held at 0.337 V and 0.35 V, the channel's nodes moved by up to 0.35 V from t = 0. The channel now takes ``rest_v``, ``rest_a1`` and ``rest_a2`` and starts every T line at its line's level, and a rest run stays within 1e-14 V.

A dropped node no longer caught
   The channel check's case that drops a node used a 35.3 fF shunt of the 40-section ladder. In the new netlist the same kind of shunt is 1.86 fF, and losing it stays inside every tolerance. The case now drops a node of a series resistor, which opens the victim line.

Receive amplifier
-----------------

Gain followed the resistors
   With the line's 25 ohm as the first stage's source, each resistive stage's gain followed gm times its feedback resistor, and gm per fin pair spans 2.2 times over the corners. A series input resistor was added to both resistive stages, so their gain is the ratio of two resistors and ``rscale`` cancels. The spread over corners, resistor spread and wire load is 2.08 dB.

Bandwidth with large feedback resistors
   Raising the feedback resistors to 12 to 30 kohm in both resistive stages cut the resistor spread further but dropped the chain's bandwidth to 2.6 to 4 GHz, because each resistor works against its own stage's Miller capacitance. The first stage keeps 6 kohm and the last 12 kohm, and the gain is set by fin counts.

Stacked devices
   Stacking two devices for twice the intrinsic gain left the spread at 1.9 to 2.5 dB and cut the bandwidth to 5 to 8 GHz. It was dropped.

Mid-rail wander
   With about 44 pF of decap a 7-bit run moved ``vmid`` by 46.7 mV at ss_hot, above the 40 mV budget, because PRBS7 holds a level for 7 bits and the replica's 100 to 140 ohm recovers slowly. The decap is 720,000 fins a side (66 pF at ss, 78 pF at tt), and the move is 33 mV.

Deck refused
   The sign-off tool refused ``amp_ac`` because the deck itself never used ``rscale`` or ``wire``. Two measure lines print each run's conditions beside its figures.

Delay line
----------

Eight units on one node
   A first line put eight switched units on one node. Each unit added about 20 ps at ss, the node swung only 0.12 to 0.56 V and the clock died. The units were spread over 16 nodes.

Wire load grew the step
   With 3-fin loads the 0.15 fF wire of each switched net made the step 38% larger at wire = 2. Larger loads with stronger stages made the wire a smaller share.

Unequal rising and falling loads
   An nMOS gate load loses most of its capacitance below threshold, so a falling node saw about twice the load of a rising node. Steps alternated between 1.0 and 1.9 ps at tt, which breaks 3 ps at ss.

Floating load nets
   Single-device pass switches, and later nMOS plus pMOS loads behind pass gates, left the load nets floating when off, and the operating point failed at tt.

Device count
   With 64 per-LSB units the line had 418 devices and one delay-line run took about 400 CPU seconds. The line was redrawn with one load per segment half, and the loads switch their channel instead of sitting behind a pass gate: each load is an nMOS and a pMOS whose gate is on a chain node and whose source and drain are tied to a static enable. This leaves no floating node and no wire that changes with the code, and the line has 146 devices.

Clock shrank along the chain
   With equal nMOS and pMOS fins and n+p loads the high pulses shrank along the chain at ss_hot, wire 2, code 63, and node 11 reached only 0.54 V, because rising edges were slower than falling ones. The stages have 3 pMOS fins against 2 nMOS.

Binary units fell short
   nMOS-only binary units beside n+p segments were about one LSB short of a segment at ss_hot (carry step 2.37 ps). The binary units are n+p too.

Off-state load
   A disabled load still carries about 0.0225 fF per fin of overlap against 0.045 to 0.055 fF when enabled, so the chain's own delay is 1.5 to 2 times its range. The bench holds each code for four clock periods.

Code settling in the bench
   With the code changing 40 ps before the launch edge, the first edge after a jump from code 0 to 63 was 7.6 ps slow at ss_hot, because the edge ahead of it still saw the old code. The code now changes 80 ps before the launch edge.

Integration method
   Gear at 1 ps moved the delays by about 0.5 ps against a 0.5 ps run, while trapezoidal integration at 1 ps matched within 0.02 ps. The delay bench runs trapezoidal with steps of at most 2.5 ps, which moves the range by 0.15 ps.

Bench clock without breakpoints
   Each corner of the bench's pulse clocks is a breakpoint, after which ngspice cuts the step to a tenth, so the delay-line run takes about 500 time points a ns against 400 at its 2.5 ps limit. The same clock from a behavioural source, which sets no breakpoints, took 19% fewer time points and 14% fewer iterations over the first 6 ns at ss_cold, wire 2, but moved the clk and clkb edges by 0.1 to 0.2 ps against the pulse clock, as much as coarser steps would. The bench keeps the pulse clock. KLU in place of the sparse solver cost more CPU on the same deck, because the device loads take 85% of it.

Duty-cycle corrector
--------------------

Miller integrator wound up
   The first ``clk_dcc`` used a two-stage Miller integrator. At ss_hot, wire = 2, code 63, trim swung between 0.15 and 0.65 V with a period of about 2.5 ns, and the clock was lost and restarted, because the output stage slewed on 8 uA while the first stage wound up. The integrator now holds its state on a capacitor at a node with no DC load, and a separate common-source stage drives trim.

Integrator gain lost in the trim resistor
   With a 5-transistor integrator driving trim directly, ``clk_buf``'s 22.5 kohm summing path loaded its output, the DC gain fell to about one, and the means settled 25 to 36 mV apart (clk 6 to 12 ps longer high than clkb). The common-source output stage fixed it.

Trim leg with flat ends
   A trim device in series with ``clk_buf``'s first-stage pull-down moved the trip point only while trim was between about 0.2 and 0.45 V, so the loop slewed through the flat parts and crawled where the device was off. Trim is now summed into the stage's gate through 20 kohm against 2.5 kohm from the input, which is linear over the whole supply.

Trim out of range at ss_hot
   The delay-line bench, fed from an ideal 50% source, read the spacing 5.5 ps off one UI at ss_hot with wire = 2, while the lane's own clock driver gave 1.6 ps. The loop had not settled at all there: the means of clk and clkb stayed 56 mV apart with trim at 0.20 V, the lowest that the output stage's 4-fin pull-down reached with the integrating node at its top. A stronger summing path (12 kohm) gave 5.3 ps, and an 8-fin pull-down gave 2.2 ps over the sweep and 1.7 ps settled, with trim reaching 0.12 V. The stronger output stage doubled the loop's gain, though, and the model bench's characterisation at ss_hot with wire = 2 then found the clock still moving by 0.57 ps over the last eight edges of its 5 ns hold at code 56. Doubling the integrating capacitor and halving its series resistor gave the loop back its old gain and zero, and that characterisation passes.

Equal means but the spacing 3 to 4 ps short
   With the means of clk and clkb equal at tt, the spacing was 59 ps, because the split's pass gate passed the split node's falling edge 2 to 3.4 ps ahead of the inverter's rising edge. A loop on the means cannot see a skew between the two phases. The pass gate is now nMOS 1 fin and pMOS 2 fins, and the phases agree within 0.3 to 1.8 ps at tt and ss_hot.

Ripple overdrove the input pair
   With one RC section of 133 ps on each mean, the 8 GHz ripple was 90 mV between the two inputs, and the pair settled on the crossings of the two ripples rather than on the means. Two sections of about 70 ps each keep the ripple small with little delay in the loop. The clock swing at ``clk_buf``'s gate also reached trim through the summing resistor, 0.4 V peak to peak, and 10 fF on trim holds it to 35 to 110 mV, periodic with the clock, which moves the edges by 0.13 ps at most from cycle to cycle.

Input pair in triode
   Twice the pair or its tail sat within 0.05 V of the integrating node, and the means settled 25 to 40 mV apart. The pair is lvt pMOS at 4 uA a side now, which lifts the tail to about 0.54 V at tt with the integrating node near 0.35 V.

Loop relaxed with the driver off
   With the activity detector's time constant near 3 ns and a 32 uA integrator, the loop flipped ``clk_buf`` within about 0.2 ns of the last clock edge, each flip kicked the detector again, and at tt clk kept toggling for 6.7 ns after the driver was turned off (the case of the third review's T5). The detector now sees a stopped clock within about 0.2 ns, the integrator runs on 8 uA so it cannot flip ``clk_buf`` first, and the park closes the output stage on itself, which holds trim near 0.35 V where ``clk_buf``'s trip point lies 19 to 24 mV below the resting amplifier. After the stop the line still passes one or two pulses while trim parks, the last about 1.5 ns after the stop at ss_hot.

Park released by the line's first edges
   A deck that starts from zero node voltages sends a few edges down the line before the clock lane's driver is on. A fast release let the integrator wind up on the static clocks in the gap, and at tt the loop then needed 6 ns. The park now lets go after about a nanosecond of running clock and engages at once.

Loop gain highest at ss_hot, wire = 2, code 63
   There the loaded line turns a volt of trim into about 95 ps of spacing, against 20 ps at tt, and the loop rang for more than 5 ns while tt settled slowly. A 10 kohm resistor in series with the 35 fF integrating capacitor adds a zero near 0.45 GHz, and both ends settle within 5 ns.

Corrector at resistors +20%
   At the crossed corners with resistors at +20%, outside the locked ones, ``clk_dcc`` runs on about two thirds of the bias current of the locked ss and ff corners, because its reference is a resistor. The loop then rings at about 400 MHz after the characterisation's start at code 56 and still moves ``clk`` by 0.79 to 1.08 ps over the last eight edges of the 5 ns hold, and at ff_cold the parked output stage leaves ``clk_buf``'s trip point at the resting amplifier level, so the lane clocks toggle about once a nanosecond after the forwarded clock stops. A 3.3 kohm lead resistor brought the first to 0.50 and 0.54 ps at ss_hot, and a 100 fF integrating capacitor made it worse. Not fixed. A bias that does not follow the ideal resistors is the likely fix (``doc/crossed_corners.rst``).

Delay-line bench fed from an ideal source
   The delay-line bench first drove the clock lane's channel from an ideal 0..vdd clock behind 50 ohm. That skipped the clock lane's own ``tx_clkbuf``, ``tx_mux2`` and ``tx_driver``, whose clock leaves 0.5 to 2.3 ps longer high than low and which are the stage before the channel in the lane, and it did not turn a real driver off for the dead-clock spans. The bench now runs the transmitter from the bench clocks as the lane does, and switches the driver's code to 000 before the clock starts and after it stops.

Held codes in the characterisation
   The clock-path characterisation first held one code and estimated every other code's settled spacing from its swept spacing and the corrector's error signal. The delay-line bench found the estimate 1.8 ps low at tt, because the corrector did not settle to one mean difference. Holds of 3 ns were enough at tt, but at ss_hot with wire = 2 the spacing still crept by 2.4 ps from the first to the third ns. The characterisation now holds codes 56 and 0 for 5 ns each, and a held code whose last eight edges move by more than 0.5 ps fails the run. This is why the model bench costs more than its budget.

Clock lost on the jump to code 56
   At ss_hot with wire = 2 the characterisation's jump from code 7 to 56 stopped the clock for about 1 ns while the corrector still held the trim of code 7. The sweep now starts at code 56, held while the corrector settles, and steps the segments down, which only eases the line.

Delay-line bench windows
   The bench now sweeps every code through the replica amplifier. Upward thermometer steps switch a segment near the input, so an edge must enter the line after the step and pass the rest of it, and 300 ps windows gave no clean edge at codes 16, 24 and 32 at tt. Thermometer windows run from 600 ps at code 8 down to 420 ps at code 56, and binary windows are 280 ps because code 44 lost its even edge at 255 ps at ss_hot with wire = 2.

Lane clocks toggled once after the stop at ff
   With the transmitter-fed delay-line bench, ``clk`` and ``clkb`` changed state once more 3.2 to 5.0 ns after the clock lane's driver turned off at ff_cold and ff_hot. While the clock runs ``vmidk`` sits 7 to 14 mV above its resting level, so when the driver turns off the replica amplifier starts 24 to 37 mV below its own resting level and climbs back with a time constant of about 9 ns. The parked trim (0.30 to 0.32 V) put ``clk_buf``'s trip point inside that climb, 13 mV below the resting level at ff_cold. At ss_hot the climb crosses it too, about 8 ns after the stop, past the end of the run. The park now ties ``integ`` to a tap of ``trim`` (20 and 22 kohm), which holds trim at 0.43 to 0.49 V and puts the trip point below the amplifier within 2.3 ns of the stop at every corner.

Park too slow from a cold start
   With the tap, the park settles through the tap resistance onto the 70 fF integrating capacitor. With ``Cint`` and its lead returned to vdd, a deck starting from zero node voltages kicked ``integ`` high, trim fell to 0.05 V and the lane clocks changed state once 1.5 to 2 ns into the dead start. ``Cint`` and ``Rlead`` now return to vss, which leaves ``integ`` low and trim high at a cold start.

Corrector's own offset
   The loop removes every offset ahead of its sense point, but not its own. A sensitivity run at tt (one sigma of ``delvtrand`` on one device at a time, code 0, settled) gave 1.31 ps of spacing for each one-fin input device and 0.45 to 0.72 ps for each mirror device, 2.2 ps at 1 sigma and 6.6 ps at 3 sigma, and the mismatch bench read 9.42 ps (mean plus 3 sigma over 30 seeds) against 4 ps. The input pair is now 48 rvt fins a side and each mirror branch four 8-fin slvt devices in series (0.26 ps and 0.08 to 0.14 ps a device, 1.5 ps at 3 sigma), and the mismatch bench reads 3.47 ps.

Larger pair left the characterisation unsettled
   The 48-fin pair raises the integrator's gain, and with the 5 kohm lead the characterisation's hold at code 56 ended with ``clk`` still moving 3.05 ps over its last eight edges at ss_hot, wire = 2 (check 0.5 ps). With the tap park as well, no lead resistor and capacitor tried passed both slow corners in a 5 ns hold: 70 fF with 7 kohm (0.65 ps at ss_hot), 10 kohm (1.12 ps at ss_cold), 50 fF with 10 kohm (2.33 ps at ss_hot), 60 fF with 12 kohm (1.60 and 0.70 ps), and 70 fF with 10 kohm and a 15 fF hold capacitor (0.51 and 1.15 ps). Scaling ``Cint`` up and ``Rlead`` down by a guessed gain ratio (140 fF with 2.5 kohm, 210 fF with 1.7 kohm) or halving the tail current left trim still coming down from the park at the end of the hold (1.24, 0.57 and 1.70 ps at ss_hot), since the loop gain is small near the park and large near the running trim. The circuit keeps 70 fF with 10 kohm, and the characterisation holds code 56 for 7 ns, where ss_cold, the slowest, passes (0.50 ps after 6 ns). ``dcc_settling`` in the delay-line bench, at most 5 ns to within 1 ps, reads 4.3 ns at ss_cold.

Clock lost with the two dies at opposite ends of the supply range
   With the transmitting die at 0.735 V and the receiving die at 0.665 V at ss_hot, the lane bench stopped in its characterisation, because the corrector had not settled at code 56 (0.63 ps over the last eight edges). A 25 ns run of the clock path at code 51 with the lane's clock lane driver and quiet neighbours showed why: the integrator reached its rail with trim at 0.44 V and the spacing drifted to 74.0 ps. The SST driver centres the forwarded clock on half the transmitting die's supply, while the termination's mid-rail, the replica amplifier's trip point and ``clk_buf``'s trip point follow the receiving die. DC-coupled, the amplifier carried the difference at the pad into ``clk_buf``'s input, and ``vmidk`` kept climbing for tens of ns as it charged from the line.

   The first fix coupled ``clk_buf``'s first stage in AC and took its DC level from a replica of that stage. The amplifier still limited the offset clock unevenly, so the trim needed about 30 mV at the gate at ff_cold with the transmitting die high, more than the ninth of trim reached. A larger share of trim, or the gate's RC in the trim path, made the loop ring at code 63 at ss_hot, wire = 2 (1.4 to 12 ps of ripple over the settled span in seven tries), and an integrating capacitor scaled up to hold the loop gain left the code 0 hold 1.2 to 1.7 ps short of settled and the sweep 3.2 to 3.7 ps off. The replica amplifier's input is now coupled in AC (``clk_couple``, 50 fF), and the amplifier biases itself through its own feedback resistor, so it amplifies the clock about its own mean and ``clk_buf`` keeps its summing path. Its resting level then rose about 20 mV at ss_hot against ``clk_buf``'s trip point, which ran trim to its lower end (spacing 60.5 ps), so the first stage's pMOS has a fourth fin.

   With the DC offset gone, the amplifier's resting level and its running mean are the same, so with no clock the first stage sat within 4 mV of its trip point, where the offset used to hold it 28 mV away at ss_hot (operating points with the parked trim). A weak keeper from the second stage (one rvt fin a side behind 50 kohm) gives the first stage 21 to 38 mV of hysteresis (DC sweeps of ``clk_buf`` alone at the five corners, trim at 0.45 V), so it latches there rather than resting in its linear region. The park itself has to stay inside the window in which the loaded line passes a returning clock, so it could not move further.

   The corrector's trim now settles 0.06 to 0.1 V higher at tt than before, and in the mismatch bench some seeds needed more than the output stage reaches (its pull-up current times its load, about 0.48 V at tt) while others, which need a low trim, crawled where the input pair nears triode and failed the hold's settling check. A tail at the whole reference (8 uA a side) keeps the pair's gain up where the integrating node sits high, and with it the integrating capacitor is 78 fF with a 9 kohm lead: at 70 fF the largest delay step at ss_hot, wire = 1, read 3.002 ps against 3 ps, because the faster loop moves the odd edge within the code's window, and at 85 fF seed 6 missed the settling check in the code 0 hold by 0.01 ps. All 30 seeds now settle within their holds, but seeds 4, 14 and 18 still need more trim than the output stage reaches: the spacing reads 5.66 ps at 3 sigma against 4 ps (5.92 ps at seed 4, code 63), and the row stands in ``signoff/pending``. Every attempt that brought seeds 4 and 14 within reach (a first stage of 3n:3p with a 16-fin pull-down or a doubled tail, a 12-fin pull-down with a 6-fin pull-up, with or without larger integrating capacitors) took the ss_hot sweep to 3.0 to 4.3 ps against 3 ps, rang at code 63 at ss_hot, wire = 2, or left another seed unsettled in the 2.5 ns code 0 hold. A lighter park divider, a higher divider on the means and a 6n:7p first stage did not bring them within reach. These attempts ran the delay-line bench at ss_hot and the mismatch bench's own seed runs on a few seeds each, by hand.

Transmitter
-----------

Clock buffer sized for one load
   The ck8 buffer was first sized for the last data mux alone, but the clock lane's ``tx_mux2`` hangs on ck8 as well. It was resized to match ck4, which raised the hold margin at tt from 11.9 to 13.2 ps.

Samplers and deserialiser
-------------------------

Sampler hysteresis
   The sampler repeated its last decision at 2 mV at tt, because the sb device sat at the top of the NAND stack and its gate load depended on the held state. It now sits at the bottom of the stack.

Latches too slow to simulate, then no operating point
   Static clocked-CMOS latches of 12 devices made the deserialiser and divider cost 130 CPU seconds for 3 ns. Six-device dynamic latches broke the operating point, because of their floating nodes. The latch is a 10-device static pass-gate latch.

Divider too slow at ss_hot
   ck4 followed clk falling by 57 ps through five gates, which left the ck4 capture only 17 ps ahead of the next data change. ck4 is taken off the slave node, 31 to 33 ps after clk, and the margins are now at least 44 ps.

Divider reset without keepers
   With clk low during reset the master node floated, so ck4 could rise when rst fell with no clock edge. Reset now opens the master pull-down and pulls the master and slave nodes high.

Clock to q at low common mode
   At ss_cold, 0.28 V common mode and 20 mV the sampler took 61 to 67 ps with lvt devices. The tail, the cross-coupled nMOS and the set pMOS are slvt, and the worst case is 55.6 ps.

Hold on the even input
   The first deserialiser latch had 12 ps of hold at ff, because the sampler output changes soon after the clock edge that closes it. Two small inverters on each input raise it to 15.3 ps.

Lane
----

No operating point for the whole lane
   ngspice finds no operating point for the whole lane. Each part converges alone, and the lane without its transmitter, without its clock lane or without its deserialiser converges too, but together gmin stepping, source stepping and the transient operating point all fail, with raised gmin, more steps, a shunt resistance, KLU and node sets alike. Every lane deck now starts with ``uic`` from set voltages on its slow nodes (mid-rail decaps, vref and every node of the package lines), taken from the operating point of one ``rx_term`` at the corner. The fast nodes settle in the first nanosecond while the lines are idle, and the divider is held in reset until the clock runs.

pMOS decap kicked the start
   Starting from set voltages, ``vmid`` jumped from 0.337 V to 0.59 V on the first step, because the pMOS decap's internal source and drain nodes start at 0 V and step to vdd. The decap is nMOS alone, to vss, with the same total gate area. Its capacitance was not measured on its own, but ``vmid`` wanders 21 to 27 mV over PRBS7 in the lane runs.

Clock lane recovering from an unbalanced start
   With the clock lane's driver on at the operating point, the idle line pulled ``vmidk`` far from mid-rail, and its 8 ns recovery skewed the clock's duty cycle: the even-to-odd spacing moved from 40 ps to 62 ps over the first codes of the delay sweep. The clock lane has its own impedance code, which turns on with the first clock edge, so the line starts balanced.

Simulation cost
   The data-path transient took 297 CPU seconds at a 0.5 ps step. At a 2 ps step it took 105 s, and the eye centre, T_data and the pulse opening moved by 0 ps, 0.8 ps and 0.4%.

Clock lost in the delay line
   In the whole sign-off run, the lane's clock-path transient at ss_hot with wire = 2 lost the clock from code 41 up: ``clk`` stayed at vdd and ``clkb`` at 0 for every higher code. A rerun of that transient with the inner nodes probed shows the cause. The clock lane's replica amplifier has unequal edges at ss_hot, so its output is high for only 53 to 57 ps of the 125 ps period, and ``clk_buf`` passes this on at 55 ps. Inside the delay line the high pulses of the even nodes then shrink stage by stage where segments are switched in, from 54 ps at node 2 to 45 ps at node 8, 22 ps at node 12 and 16 ps at node 14 at code 41, and one code later they vanish. The delay-line bench feeds ``clk_buf`` from a 50% trapezoid, so it never sees this. The duty-cycle corrector ``clk_dcc`` fixed it (see Duty-cycle corrector): it trims ``clk_buf`` until the means of ``clk`` and ``clkb`` agree, so the line receives a long enough high pulse, and the clock now passes every code at ss_hot with wire = 2.

Model eye wider than the schematic's
   On the model's own code the model's eye was 8 to 17% wider than the schematic's (0.952 UI against 0.880 UI at tt, 0.808 UI at ss_hot), while the heights agreed within 4%. The schematic's amplifier output shows two crossing clusters, split by the length of the run before the crossing: after a one-bit run it crosses 5 to 7 ps earlier, where the model gave 1 ps. At ``txd`` the serializer closes a one-bit run 3 to 4.6 ps early, and the model's pulse starts at ``txd``, so that was lost. The characterisation now writes ``tx_short_run_shift_ps`` from the isolated bits, the victim's byte table moves an edge that closes a one-bit run, and the width error is 0.9 to 5.9% over the ten runs.

Even/odd model matched the width for the wrong reason
   A first model that shifted every odd bit, taken for the half-rate clock's duty cycle, brought the width error to 2 to 6%, but the schematic's crossings show no parity split (0.2 ps) while the model then had one of 3 to 5 ps, and the model bench's centre error at tt, wire 2 rose from 0.027 to 0.043 UI. Grouping the schematic's crossings by parity, by place in the word and by the run before them showed that only the run matters.

Model runs of ones rippled at every bit
   With the tt pulse, a run of ones at the model's pad dipped by 15.4 mV at every bit, because the victim pulse is measured on isolated bits, which are 3 ps short of one UI, and was repeated every UI. The model now builds the step response from the pulse at its own width, and a bit is the step less itself one UI later. The ripple is 1.6 mV.

Sampling instant later than the model's
   Before the short-run shift was in the model, the schematic's sampler clocks landed 1.2 to 4.9 ps later in the bit than the model's sampling instant (0.026 to 0.078 UI). About 1 ps of it at tt is crosstalk into the clock lane, whose neighbours carry PRBS7 in the lane deck while the clock-path characterisation keeps them quiet. With the shift the bit grid of the model moved as well, and the error is 0.010 to 0.042 UI over the ten runs.

Replica ring and clock-side characterisation
--------------------------------------------

Sixteen codes at two periods each
   The clock-path characterisation first stepped the 16 measured codes at two clock periods each. At ss_hot no edge was clean, because the thermometer enable nets take up to about 100 ps to settle and an edge spends two to four periods in the line. The codes then ran 0 to 7, then 56 down to 8, in windows of 255, 560 and 300 ps (the corrector later moved the start to code 56, see Clock lost on the jump to code 56), and every edge that is used is checked against the enable nets at each node it passes. Edges that arrived 10 to 21 ps after an enable settled were still 0.6 to 1 ps off, so an edge needs 35 ps of quiet enables ahead of it and 10 ps behind.

Enable kicks at ff_hot
   At ff_hot the chain edges kick the enable nets 15% past the rail, so every edge looked as if it met a switching enable. Only excursions between the rails count now.

Deserialiser clock load
   The clock path carries a copy of the ``rx_deser`` devices on the clock pin, because the whole block nearly doubles the cost. The first copy left latch inputs with no capacitance, and ngspice stopped at ff_cold. The copy now takes the block's own capacitors and gives every other local net a wire load.

Operating points of the small decks
   The ring and receive decks spent as long finding an operating point as in their transients. They start from set voltages now.

Code 0 late at ss_hot, wire 2
   Code 0 settled one period late at ss_hot with wire = 2, so its window grew from 930 to 1055 ps. At that corner the clock is still lost from code 56 of the characterisation's sweep (see Clock lost in the delay line).

Sampler aperture from a moving edge
   A step moved across the clock edge through ``rx_amp_out`` could not resolve the sampler's window, because the amplifier's own edge takes about 20 ps, and the fitted widths ranged from 4 to 11 ps. The aperture is taken as the input pair's integration span instead, from the drains 50 mV down to the regeneration 100 mV down, which agreed within 0.6 ps with the 6 and 8 mV fits at tt.

Ring slower than planned
   At tt the divided ring runs at 364 MHz at code 0 and 244 MHz at code 63, under the 250 MHz the plan gave. The line alone takes 251 ps a pass and ``ring_ctl`` adds about 5 ps, so nothing in ``ring_ctl`` can raise it. The meter still gives the codes per UI within 0.4% at tt (46.33 from the counts against 46.51 from the ring periods).

Data-side characterisation
--------------------------

False tail on the pulses
   ``vmid`` drifts 0.4 to 0.9 mV per UI during the long runs of the pulse pattern, and a constant level under a pulse left a false tail of about 5 mV at 12 UI. The level under each pulse is a straight line through the level before it and the level 10 to 12 UI later, and the two aggressor pulses now agree within 0.1 mV.

T_data against ref
   After a run of zeros ``ref`` sits 40 to 50 mV off the middle of the amplifier output, which took about 3 ps off T_data when the crossing was taken against ``ref``. The crossing is taken against the middle of the settled levels, and the model places its own crossing the same way.

Time step
   At a 4 ps step T_data moved by 0.9 ps and the pulse edge by 17 mV against a 0.5 ps run. The data-path transient runs with a 2 ps maximum step, within 0.2 ps and 6 mV.

Logic and models
----------------

Verilator build of several minutes
   The harness first took 8.5 minutes to build and the model's own self-test 3.5 to 5 minutes, because Verilator copied every task and loop into each call site, in one 25 MB C++ file for the harness. Each heavy task now has one call site, the calibrations run in one process and the lane's parameters are ports, and the harness builds in about a minute.

User data all zeros in Verilator
   The harness's random source was an ``inout`` function argument, and in Verilator the user data came out constant, so the latency search read 1 cycle. The data and the skews come from a stateless hash of seed, lane and cycle.

Icarus and the model
   Icarus reads ``"\r"`` in a string as a plain r, which split parameter names, passes no real or int array elements through ports, and wants ``timeunit`` ahead of ``import``. The reader uses character codes, each lane keeps its own copies of its settings, and every file puts ``timeunit`` first.

Drift tracking idle in Icarus
   ``khodie_logic`` gave the ring meter and the deskew their tracking enables as port expressions that compare the sequencer's state with ``STATE_DONE``, an enum constant imported from the package. Icarus Verilog 13 never updates such a port connection, so both enables stayed 0 there and drift tracking never ran, while Verilator ran it; a three-line module shows the same. The two enables are now named nets, and the logic bench's ``tracking`` unit bench, run in Icarus, checks both against the control bits and the state.

Model cost
   The first lane model cost 3.6 CPU seconds for 7,000 word cycles, in the amplifier curve lookup and the channel's read-modify-write. A byte table of summed pulses and a segment search cut about 28% of the instructions, and a training run costs 1.0 to 1.7 s.

Deskew size and framing depth
   The deskew wrote its pass maps through indexed writes and came to 13.7k cells in Yosys's generic synthesis. Shift-register maps brought it to 10.3k. Framing found the latest lane through a chain of 17 compares, too deep for 1 GHz, and now builds the set of offsets present and picks the highest.

Ring measured before the sweep
   With the ring measured first and the sweep after it, training took 5,703 cycles and 3.4 CPU seconds. The ring is now measured beside the first sweep of all lanes, whose pass maps are kept, and training takes about 3,400 cycles.

Word latency on the edge
   The measured deserialiser latency ends on the ``rck2`` edge that captures the word, and the clock-path and deserialiser transients differ by a fraction of a ps. With the rule "the first edge at least that late", the model could take the next edge, half a word cycle later. It now takes the first edge no earlier than a quarter period before that instant.

Drift as one step
   The logic bench first applied the 8% slower ring in a single step, which moved every lane clock by about 17 ps at once. About half of the scrambled bits over the next 10,500 cycles were then in error (1,346,334 bit errors), although the tracked codes ended within 0.04 UI of their centres. The lane model placed each word by a time deadline that a step of the clock could carry across an ``rck2`` edge (see the next section), which is the likely cause. Supply and temperature never move in one step, so the case now ramps the drift in 32 steps over 8,192 cycles. The traffic is compared from the end of the ramp, over 10,500 cycles, and is clean. Bits received during the ramp are not compared.

Logic at 1 GHz
--------------

Deskew placement in one cycle
   Synthesised for the slow corner with the 5% derate, the centre placement was a 4.2 ns path from the codes per UI through the centre, room and rounding logic, and the 64-bit pass maps of 17 lanes took 2,064 set-reset flops. The deskew now keeps each lane's longest run, the run from code 0 and the run open at code 63, and places one lane at a time through a twelve-stage pipeline whose adds are at most about 10 bits. Before layout its worst internal path has 248 ps of slack.

PRBS7 checker and the settle
   The check and the 16-bit error sum missed 1 GHz by up to 35 ps before layout. With the error bits registered ahead of the sum the count came one more edge behind the word, and the 8-cycle settle no longer covered the bits in flight: the first counted word of a code still held bits sampled at the previous code, and the logic bench's crossing case and two of its phase cases centred more than 0.1 UI off. The settle now waits 9 cycles a code.

Slip select
   A four-stage shifter in place of the RX gearbox's one-hot slip select took the gearbox from 571 to 149 cells in Yosys's generic synthesis, but the whole logic mapped by the flow's synthesis rose from 39,995 to 40,636 cells, so the one-hot select stays.

The flow on 40,000 cells
   The re-timed logic still synthesises to about 40,000 cells, because the pipeline stages and one-hot selects that close timing added about 1,500 flops where the reset-less data registers removed the tie cells. On it the stock flow with two threads spent 542 CPU s in the clock tree and 2,960 CPU s in global routing, of which about 2,600 s were the router's pin access over 26,872 groups of abutting cells. Detailed routing repeats the pin access and was 30% through its first pass after 33 minutes, so the run was stopped. The flow bench stays out of the sign-off run until the logic is smaller.

Logic too large for the flow
   In a plain ASAP7 mapping the deskew alone took 7,554 cells and 1,636 flops, because its twelve-stage placement pipeline carried three candidates side by side and every lane had its own run update and code slew. What the deskew reads one lane at a time (the runs, the codes at training and the target codes) now sits in 17-entry rings that turn every cycle, and one unit serves the lane at the head, taking the three candidates one after another, in 3,493 cells. Framing searches the slip for all lanes in shared windows and walks the marker phases a lane a cycle, the registers read a lane through a one-hot AND-OR and count errors with one saturating add, and the ring meter reads its operands from its count registers, which saved 1,076 cells in the flow's synthesis. The logic now maps to 32,863 cells (commit 4e1a59b). Placement ends about 310 cycles after its step starts rather than 222, a lane's code slews one code every 17 cycles rather than 8, and training takes 176 cycles longer. The drift bench at ss_hot gave the same figures as before (0.0282 UI with 5 requests, 0.0245 UI after the retrain), and the model bench at tt the same rows. Before layout the worst ``clk_word`` slack fell from 116.1 to 40.0 ps, on the path from the RX slip through framing's word compare into its slip register.

The flow's CPU time
   Taken through the whole stock flow with four threads, the logic of commit 858ba60 routed cleanly and met its timing, but cost 23,350 CPU s in 1 h 57 min. Global routing's pin access took 3,001 CPU s and detailed routing 18,534 s over seven passes (9,809, 1,232, 926, 20, 3 and 3 violations, then none). Detailed routing now takes the pin access that global routing stored in the database rather than working it out again, which saves about as much as the first. Asking for one access point a pin instead of three did not make pin access faster (10,000 of 26,872 groups in 7 minutes on two threads). Pin access costs about 0.07 CPU s an instance and detailed routing grows with the cells, so even the architecture's 20,000 cells would spend more than the flow's 1,200 s budget, and the flow bench stays out of the sign-off run. The logic cut to 32,863 cells (commit 4e1a59b) cost 20,947 CPU s, only 10% less, because its clock-tree repair took 1,772 s against 556 s and its detailed routing still 14,536 s.

``tx_lane`` setup after routing the cut logic
   Routed, the logic of commit 4e1a59b misses setup at WC by 33.1 ps on ``tx_lane`` against the serializer's load edge, where the logic of commit 858ba60 kept +4.8 ps. The path is the word register's 113.5 ps clock to Q, one XNOR, the half-select OAI22 and a 56.7 ps buffer that the flow places on every output port, launched 241.2 ps into the ``clk_word`` tree while the load edge is referred to the ``clk_ser`` tree's mean of 234.2 ps. Not yet repaired: leaving the port buffers out (``DONT_BUFFER_PORTS``) or pulling the TX word registers' clock in needs another flow of about 21,000 CPU s.

Drift residuals read too early
   With the re-timed deskew a tracking pass places the 17 lanes one at a time in about 1,400 cycles, where it took about 700. The harness still read the drift residuals 1,024 cycles after the ring's update, so at ss_hot lanes 11 to 15 were read at the previous step's codes, before they could ask for a retrain: the worst residual read 0.098 UI with 3 requests (CI run of commit 10ac8a1), against 0.047 UI with 5 before. Read after 2,048 cycles, still before the next count window, it is 0.028 UI with 5 requests at ss_hot and 0.090 UI with 4 at ff_cold.

Reset test cost
   With two instances of the logic, one closed around the model, reading all 256 addresses took 56 CPU s in Icarus. Every unmapped address takes the same default branch of the read mux, so the test reads the mapped registers and the first and last unmapped address, in 46 s.

Long runs, mismatch and drift
-----------------------------

Long-run bench stopped at its training
   The first ``long_runs`` run passed the parsed parameter set to the harness where it wants the path of ``params.txt``, and stopped after a whole characterisation (155 CPU s). The bench now passes the path.

The vmid step depends on its hold time
   A one-pole fit to ``vmid``'s step read a 206 mV fall and 4.06 ns with 20 ns holds, but 222 mV and 4.54 ns with 14 ns holds, because the replica inverter is not linear over a 200 mV move and a fit that stops at three time constants extrapolates the wrong level. The bench keeps 20 ns holds (18 to 24 CPU s).

Long-run bench over its CPU budget
   With 48 PRBS7 bits after the 300-bit stretch one run cost 667 CPU s on a loaded machine. The PRBS7 tail is 16 bits, which only shows that the lane recovers, and a run costs about 500 s.

The worst bit is not after the longest run
   The stream search first looked only at bits after long runs. A run drags ``vref`` toward its own level, which helps the opposite bit that follows it, and the amplifier's limiting hides most of the ``vmid`` move. The least margin falls on a bit of the stretch's majority level right after a single bit of the other level, so the search now takes every bit that follows a change of level. After the longest runs (22 bits) the estimate keeps 187 to 202 mV.

Recorded clock source as a PWL
   The mismatch bench first drove each seed's clock path from the recorded front-end period as a PWL with a point every 0.5 ps, and one 10 ns seed cost 548 CPU s, since ngspice sets a breakpoint at every point. The period is now its mean and eight harmonics as sine sources in series, which rebuild it within 0.3 mV, and the bench fails beyond 2 mV.

Seed runs kicked from set voltages
   Under ``uic`` every node without an ``.ic`` starts at 0 V, the supplies and the devices' internal nodes too, so ``trim`` read 1.01 V at the first point, the corrector parked for 0.9 ns and the line swallowed a ``clk`` pulse. The seed runs start from an operating point with every recorded node held (``.ic`` without ``uic``), and their first periods follow the recorded run within 0.05 V.

Unresolved sampler decisions
   A ramp of 0.1 mV steps stopped on ``q`` and ``qb`` at 0.25 and 0.68 V, since an input within tens of microvolts of the flip leaves the latch unresolved 50 ps after the clock. One unresolved decision between the low and the high ones is taken as the flip itself, and any other pattern fails the bench.

Two runs of one bench
   ``signoff sim`` started the mismatch bench twice, in run folders ``tt`` and ``tt_wire_1``, because the new row carried ``at = {wire = 1}`` and ``rx_offset`` none. The new row carries no ``at``, and both rows read one run.

Mismatch bench over budget and slow to settle
   Codes 63 and 0 held 5 ns each from their nominal states at 2.5 ps steps cost 968 CPU s, and the slowest seeds still moved by 0.4 ps in the last nanosecond. The corrector takes most of a seed's offset within 1.5 ns and leaves a tail of about 2 ns at tt. The seed runs step at up to 5 ps (seed 23 moved by 0.07 ps), and code 0 starts from its nominal state with the corrector moved as far as the seed moved it at code 63, held 3.75 ns. The nominal run holds code 0 for 10 ns, since a shorter hold left every seed 0.3 ps off. The front run keeps 2.5 ps steps, since at 5 ps its last two periods differed by 2.9 mV.

Tracking from the code-0 ring overcorrects at ff_cold
   Trained at 0.70 V and 25 C and drifted to ff_cold, every lane ended 0.07 to 0.14 UI off its centre. The ring period at code 0 falls by 7.3% over that move, while the clock path's delay over the data path falls by 6.0%, so (E + c) times the code-0 ratio moves the codes 3 to 5 codes too far. The period at code 63 falls by 6.2%, and the ring meter now counts at code 63 in traffic, with the deskew dividing by the training count at code 63. The worst residual became 0.090 UI at ff_cold and 0.046 UI at ss_hot (0.036 UI before). Tracking on the ratio of the codes per UI measured at both codes would leave about 0.05 UI, but needs a second count window and wider arithmetic, and is not built.

Model dropped a word when a code stepped up
   At ff_cold the drift bench's tracked lanes took 72 bit errors in two-word bursts, each right after a lane's code stepped up by one. The lane model placed a word on the first ``rck2`` rise no earlier than its last decision plus ``deser_latency_ps`` less a quarter of the ``rck2`` period, while it raised ``rck2`` one sampler clock period before the transistor deserialiser captures, so the deadline fell 1 to 6 ps from a model rise and a 1.3 ps code step carried a word across it. On silicon the sampler clocks and the divided clock come from the same ``clk`` and move together. The model now groups the decisions so that each word's last even edge comes a whole number of sampler clock periods before the ``clk`` edge whose ``rck2`` rise captures it, as ``rx_deser`` does, and that number, (62.5 + ``deser_latency_ps`` - ``rck2_delay_ps``) / 125, is 6.007 to 6.060 in every set characterised. The model stops when the quotient lies more than a quarter period from a whole number. The drift bench is then clean at both corners, and the model's word latency fell from 4 to 3 cycles in most phase trainings and stays at 4 in the worst.

Harness cost of the drift ramp
   One blend step for each of 32 tracking updates cost 47 CPU s in the harness. Four blend steps between eight updates gave the same residual (0.040 UI) in 11 s.

Ring meter reads too few codes per UI at ss_hot
   On the ss_hot sets the harness's check of the ring against the line's own table fails, 39.2 to 39.5 codes per UI against 40.7. The ring measures 1.584 ps a code and the clock path 1.535 ps. A transient of the line alone showed that the loads of the ring and of the clock lane make under 0.1% of difference, while the edge rate makes all of it: with edges 500 ps apart, as in the ring, the line gives 1.584 ps a code, and at 8 GHz 1.540 ps. Over 24 harness seeds at ss_hot the worst lane's centre error was 0.0300 UI against 0.0297 UI with a ring matched to the line, because the codes per UI enter only where a passing run wraps or a centre moves by one UI. Not fixed.

CPU of the sign-off run
-----------------------

Settled corrector at the start of a deck
   The plan was to start the corrector's integrator and ``trim`` near their settled values, so that the characterisation's first hold and the lane's clock lead could be short. Started at the settled values of code 56 from a long run at tt, the loop still parked about 0.2 ns into the run, because the detector sees no edge until the clock lane's first edge reaches ``clk`` 0.45 to 0.55 ns in, and it let go about a nanosecond later. In that nanosecond the park tie pulled ``Cint`` to the park's own level through ``Rlead`` (a time constant near 0.7 ns), so the run went on exactly as from the park. The decks now start every ``clk_dcc`` net at the park's operating point, and ``vdd_ck`` at its level, because under ``uic`` the supply's step at the first point kicked ``trim``, ``live`` and ``dead`` up by a whole supply through the capacitors that return to it.

First hold of the characterisation
   From the park's operating point code 56 passed its settling check after a 3 ns hold at tt and a 4 ns hold at ss_cold, wire = 2, where it needed 7 ns from zero start voltages. At ss_hot, wire = 2, the loop rings after the park lets go, with a period near 1.5 ns, and ``clk`` still moved by 1.36 ps over the last ns of a 4 ns hold, 1.0 ps after 5.5 ns and 0.27 ps after 7 ns (0.14 ps from zero start voltages). The first hold stays at 7 ns. The hold at code 0 follows a running loop, and after 2.5 ns its edges moved by at most 0.19 ps at all ten corner and wire runs, so it fell from 5 to 2.5 ns. Over all ten runs the clock path costs about a fifth less.

Coarser steps in the lane
   The lane deck ran at a 4 ps limit, and 5 or 6 ps saved only 4% and 2% of its CPU at ss_hot, wire = 2, because ngspice takes a point at every corner of the bench's pulse and PWL sources and cuts its step after it: the lane took 23 points a UI. Without the corners the lane at 4 ps took 37% fewer points, but against a 1 ps run ``clk`` came 2.67 ps late where it came 1.37 ps late with them. The lane's sources are now behavioural voltages of time, which set no breakpoint, at a 3 ps limit: against the same 1 ps run ``clk`` came 1.54 ps late, and the whole PRBS deck cost 20 to 26% less with every lane figure within a tenth of its margin (``benches/lane.py``). A B source's ``pwl`` extends its last segment, so the first try drove ``rst`` and ``zk`` off the rails after their last point, and the converted source now holds its last level to 1 s.

Solver settings
   In 3 ns of the lane at ss_hot, wire = 2, the device evaluations took 32.5 of 38.5 CPU s. KLU in place of the sparse solver saved 6% there and 3.5% on the clock path, looser Newton tolerances 2% of the iterations and a larger ``trtol`` 3% of the points, so the decks keep their settings.

Lane slice and the logic's clock trees
--------------------------------------

FIFO read bound after drift
   The SDC bounded the FIFO read at a quarter word, the newest byte's least age when the pointer is captured. The capture is taken once, at framing, and a byte's write time then moves by up to 116.5 ps between tt and ss_hot in the model's parameter sets, so the bound became a quarter word less a 120 ps drift budget and the lane-clock tree's 15 ps spread, 115 ps. The read mux (an AO22 and an OR4 behind the byte register) takes 195.5 ps at SS, so the flat logic missed the bound by 90.6 ps before layout and the Gray pointer by 46.5 ps. A capture one byte older met it, but cost a byte of latency at every phase. The pointer is now sampled on the ``clk_ser`` rising edge half a word before the read, so the newest byte is at least 500 ps old and the bound is 365 ps, met by 159.4 ps at SS. Only the phases whose sample fell within 250 ps of a write read a byte later: at tt and at ss_hot, wire 2, all nine trainings give 4 cycles, with 598.8 and 535.7 ps to spare at the worst phase. The pointer's own bound stays at a quarter word, because it holds the Gray bits' skew, not the byte's age.

Slice over its cells
   The first slice mapped to 2,156 cells. A seed table over all 32 values of the ``lane`` port cost about a hundred cells, and the 16-way AND-OR of the slip select most of the rest. The table now holds 16 entries and bit 4 of the port picks lane 16's seeds, and the slip is taken in two 4-way steps (a barrel shifter mapped to 2,222 cells). The slice maps to 1,939 cells.

Framing's ready flag through the RX compare
   Framing's step select ran through the slice's word compares to its ``frame_ready`` port, 169.6 ps late at SS before layout. The end word now has a compare of its own and the flag comes from registers.

RX word split across the slice's edge
   With 400 ps for the slice and 600 ps for the rest, the path from a slice's RX word through its neighbour's shift repair to ``rx_data`` missed by 28.4 ps. That path crosses two slices, so it is now budgeted 500 ps a side.

Broadcast nets cut at the slice's edge
   Timed with the slices' netlists in place, the top missed by 203.7 ps on nets that it drives into all 17 slices. In the flat netlist synthesis buffers them, but split they come out of synthesis unbuffered and plain ``repair_design`` buffers nothing before placement. The split timing runs ``repair_design -pre_placement``.

The head compare as a through path
   Each slice compares the deskew ring's head with its ``lane`` port. Budgeted as an input-to-output path the compare missed by 36.6 ps, and a placed code's write made a round trip from slice to top and back (2.2 ps short). ``head_lane`` now comes from a register of the top's and is budgeted as one, and the passed flag is taken at the placement's first step.

Retrain check at equal room
   The retrain case first required every lane's code within one of the first training's. At seeds 2, 5 and 19 one lane moved by one UI of codes (9 to 55, 8 to 55 and 8 to 54), where its centre and the centre one UI away have equal room and either is placed. That is the same sampling phase, so the case now checks the phase within one code and runs at seeds 3 and 2. Without the repair the retrain first moved lane 12 from 55 to 13, 42 codes against 46.8 to a UI. Once the FIFO's pointer sample moved half a word before the read, that run passed without the repair; we have not worked out which cycle of the sweep's recapture moved with the sample. A sweep over every clkdiv and FIFO phase and ten seeds found the retrain broken without the repair at phase 0, where the lanes frame at slip 10, so the case runs there too (seed 2, lane 13 at 48 against 50).
