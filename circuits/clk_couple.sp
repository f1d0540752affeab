* Clock lane input coupling into the replica amplifier
.subckt clk_couple pad out vss

* The SST driver centres the forwarded clock on half the transmitting die's
* supply, while the replica amplifier's trip point follows the receiving
* die. Coupled in AC, the amplifier biases itself through its own feedback
* resistor and amplifies the clock about its own mean, whatever the two
* dies' supplies are.
Ccouple pad out {50f*cscale} $ corner near 0.6 GHz with rx_amp_in's 5 kohm, 0.3% of the swing lost at 8 GHz

Cout out vss {0.15f*wire + 0.03f*0} $ wire, diffusion 0 fins
.ends clk_couple
