* Sampler threshold, RC mean of the amplifier output
.subckt rx_vref in ref vdd vss

* 5 ns (80 UI) at tt and 4.4 ns at ss_hot. The capacitor is an ideal element, since the kit has none.
* Over the worst scrambled stretch vref moves 113 mV toward the stretch's majority level at ss_hot,
* wire 2, and the worst bit of the stretch still clears vref by 105 mV (long_runs).
Rmean in ref {50k*rscale} $ loads the amplifier output with at most 5 uA
Cmean ref vss {100f*cscale} $ 80 UI, so the densest scrambled stretch moves vref by about half the output level

Cref ref vss {0.15f*wire + 0.03f*0} $ wire, diffusion 0 fins

.ends rx_vref
