* Duty-cycle corrector of the sampler clocks
.subckt clk_dcc clk clkb trim vdd vss

* means of clk and clkb
* Each mean is taken through a divider to vss, at two thirds of its level, so
* the pMOS input pair keeps its tail in saturation and trim can sit near the
* mirror voltage, in the middle of clk_buf's trim range.
* A second RC section takes the 8 GHz ripple down to a few mV. With one
* section the ripple overdrove the input pair, which then settled on the
* crossings of the two ripples rather than on the means.
Rclk_in clk ripple_clk {40k*rscale}
Rclk_down ripple_clk vss {80k*rscale}
Cclk_ripple ripple_clk vss {5f*cscale}
Rclk_mean ripple_clk mean_clk {40k*rscale}
Cclk_mean mean_clk vss {3f*cscale}
Rclkb_in clkb ripple_clkb {40k*rscale}
Rclkb_down ripple_clkb vss {80k*rscale}
Cclkb_ripple ripple_clkb vss {5f*cscale}
Rclkb_mean ripple_clkb mean_clkb {40k*rscale}
Cclkb_mean mean_clkb vss {3f*cscale}

* bias
Rbias pbias vss {25k*rscale}
Nbias pbias pbias vdd vdd pmos_lvt l=21n nfin=2 $ 16 uA reference at tt

* integrator
* The output side of the pair takes mean_clkb, so a higher mean of clk drives
* trim up, which shortens the high time of clk. Cint to vss alone holds the
* loop's state, so nothing winds up while Nhold holds trim at vdd.
Ntail tail pbias vdd vdd pmos_lvt l=21n nfin=4 $ twice the reference, 16 uA a side
Nin_clk diode mean_clk in_clk vdd pmos_lvt l=21n nfin=2 $ dense pair, wide linear range for the start from vdd
Nin_clk_s in_clk mean_clk tail vdd pmos_lvt l=21n nfin=2 $ stacked like the mirror, for the output resistance on trim
Nin_clkb trim mean_clkb in_clkb vdd pmos_lvt l=21n nfin=2 $ matched to Nin_clk
Nin_clkb_s in_clkb mean_clkb tail vdd pmos_lvt l=21n nfin=2 $ matched to Nin_clk_s
Nload_diode diode diode load_diode vss nmos_slvt l=21n nfin=2 $ slvt keeps the stacked diode near 0.3 V, so the input pair stays saturated
Nload_diode_s load_diode diode vss vss nmos_slvt l=21n nfin=2 $ two in series double the output resistance on trim
Nload_trim trim diode load_trim vss nmos_slvt l=21n nfin=2 $ matched to Nload_diode
Nload_trim_s load_trim diode vss vss nmos_slvt l=21n nfin=2 $ matched to Nload_diode_s
Cint trim vss {100f*cscale}

* activity detector
* Each clock edge kicks a node that rests at vss, and its rising kicks pull
* live low. A static clock at any level, a rail or the middle, sends no kick,
* so live rises through Rlive and Nhold pulls trim to vdd, where clk_buf's trip
* point lies below the resting amplifier output and the lane clocks stay static.
Ckick_clk clk kick_clk {3f*cscale}
Rkick_clk kick_clk vss {30k*rscale}
Nkick_clk live kick_clk vss vss nmos_slvt l=21n nfin=2 $ slvt, conducts hard on a kick of 0.4 V at the slow corner
Ckick_clkb clkb kick_clkb {3f*cscale}
Rkick_clkb kick_clkb vss {30k*rscale}
Nkick_clkb live kick_clkb vss vss nmos_slvt l=21n nfin=2 $ as Nkick_clk
Rlive vdd live {150k*rscale}
Clive live vss {5f*cscale}
Nalive_n alive live vss vss nmos_lvt l=21n nfin=1 $ trip near half the supply, well above live while the clock runs
Nalive_p alive live vdd vdd pmos_lvt l=21n nfin=2 $ as Nalive_n
Nhold trim alive vdd vdd pmos_lvt l=21n nfin=2 $ overpowers the 16 uA of the integrator

* wire loads
Cwire_ripple_clk ripple_clk vss {0.15f*wire} $ wire, no diffusion
Cwire_ripple_clkb ripple_clkb vss {0.15f*wire} $ wire, no diffusion
Cwire_clk mean_clk vss {0.15f*wire} $ wire, no diffusion
Cwire_clkb mean_clkb vss {0.15f*wire} $ wire, no diffusion
Cin_clk in_clk vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cin_clkb in_clkb vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cpbias pbias vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Ctail tail vss {0.15f*wire + 0.03f*8} $ wire, diffusion 8 fins
Cdiode diode vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cload_diode load_diode vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cload_trim load_trim vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Ctrim trim vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cwire_kick_clk kick_clk vss {0.15f*wire} $ wire, no diffusion
Cwire_kick_clkb kick_clkb vss {0.15f*wire} $ wire, no diffusion
Cwire_live live vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Calive alive vss {0.15f*wire + 0.03f*5} $ wire, diffusion 3 fins and Nhold gate
.ends clk_dcc
