* Receive termination to a self-biased mid-rail
.subckt rx_term pad vmid vdd vss

Rterm pad vmid {50*rscale}

* mid-rail replica of the rx_amp_in inverter
Nrep_n vmid vmid vss vss nmos_lvt l=21n nfin=80 $ 0.39 mA at tt, about 100 ohm at vmid
Nrep_p vmid vmid vdd vdd pmos_lvt l=21n nfin=80 $ 1:1 like rx_amp_in, so vmid sits at its trip point; with the decap and the line, 4.3 ns (68 UI) at ss_hot

* decap, to vss alone
* The decap ties to vss alone so that the lane bench can start its transient
* from set node voltages. A pMOS decap's internal nodes start at 0 V and kick
* vmid toward vdd on the first step.
Ndec_n vss vmid vss vss nmos_lvt l=21n nfin=1440000 $ 63 pF at vmid at ss_hot and ss_cold, 75 pF at tt (make decap); vmid wanders 21 to 27 mV over PRBS7 in the lane runs and 77 mV at the end of the worst scrambled stretch (long_runs, ss_hot, wire 2)

Cvmid vmid vss {0.15f*wire + 0.03f*160} $ wire, diffusion 160 fins

.ends rx_term
