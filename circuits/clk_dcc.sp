* Duty-cycle corrector of the sampler clocks
.subckt clk_dcc clk clkb trim vdd vss

* means of clk and clkb
* Each mean is taken through a divider to vss, at two thirds of its level, so
* the pMOS input pair keeps its tail in saturation and trim can sit near the
* mirror voltage, in the middle of clk_buf's trim range.
* Two RC sections of about 70 ps take the 8 GHz ripple down to a few mV
* with little delay in the loop. With one section the ripple overdrove the
* input pair, which then settled on the crossings of the two ripples rather
* than on the means. The input pair's gates add about 1.2 fF to each second
* section, so Cclk_mean and Cclkb_mean are smaller by as much.
Rclk_in clk ripple_clk {40k*rscale}
Rclk_down ripple_clk vss {80k*rscale}
Cclk_ripple ripple_clk vss {2.6f*cscale}
Rclk_mean ripple_clk mean_clk {40k*rscale}
Cclk_mean mean_clk vss {0.4f*cscale}
Rclkb_in clkb ripple_clkb {40k*rscale}
Rclkb_down ripple_clkb vss {80k*rscale}
Cclkb_ripple ripple_clkb vss {2.6f*cscale}
Rclkb_mean ripple_clkb mean_clkb {40k*rscale}
Cclkb_mean mean_clkb vss {0.4f*cscale}

* bias
Rbias pbias vss {25k*rscale}
Nbias pbias pbias vdd vdd pmos_lvt l=21n nfin=2 $ 16 uA reference at tt

* integrator
* Cint holds the loop's state on integ, which carries no DC load while the
* clock runs. The output stage then drives trim into clk_buf's 22.5 kohm
* summing path and the 42 kohm park divider, whose current would otherwise
* take the integrator's gain below one. A higher mean of clk lowers integ
* and drives trim up, which shortens the high time of clk.
* Rlead in series with Cint adds a zero near 0.23 GHz. The loop's gain is
* highest at ss_hot, wire = 2, at the top codes, where the loaded line
* amplifies the duty error most, and without the zero the loop rang there.
* The 48-fin pair and the 8 uA tail raise the integrator's gain, and 78 fF
* with 9 kohm keeps the zero and damps it. The loop has to settle a
* mismatched path within 2.5 ns at code 0, yet not move the odd edge within
* one code's window at ss_hot, so Cint has little room either way.
* Cint and Rlead return to vss, so a deck that starts from zero node voltages
* starts with integ low and trim high, which holds clk_buf's trip point below
* the resting amplifier while the park settles.
* The loop corrects every offset ahead of the sampler clock pins except its
* own. With one delvtrand sigma on one device at a time, settled at tt, the
* pair and mirror below cost 0.49 ps of spacing at 1 sigma in all, so the
* corrector's own offset stays near 1.5 ps at 3 sigma. The one-fin pair and
* two-device mirror cost 2.2 ps at 1 sigma.
Ntail tail pbias tail_on vdd pmos_lvt l=21n nfin=2 $ the whole reference, 8 uA a side, keeps the pair's gain up where integ sits high
Ntail_on tail_on parked vdd vdd pmos_lvt l=21n nfin=4 $ cuts the integrator's current while no clock runs
Nin_clkb diode mean_clkb tail vdd pmos_rvt l=21n nfin=48 $ 48 fins hold it to 0.26 ps of spacing at 1 sigma against 1.3 ps with one, rvt keeps the tail near 0.45 V
Nin_clk integ mean_clk tail vdd pmos_rvt l=21n nfin=48 $ matched to Nin_clkb
Nload_diode diode diode load_diode_1 vss nmos_slvt l=21n nfin=8 $ four in series spread the mirror's offset, 0.08 to 0.14 ps of spacing a device at 1 sigma
Nload_diode_s1 load_diode_1 diode load_diode_2 vss nmos_slvt l=21n nfin=8 $ as Nload_diode
Nload_diode_s2 load_diode_2 diode load_diode_3 vss nmos_slvt l=21n nfin=8 $ as Nload_diode
Nload_diode_s3 load_diode_3 diode vss vss nmos_slvt l=21n nfin=8 $ as Nload_diode
Nload_integ integ diode load_integ_1 vss nmos_slvt l=21n nfin=8 $ matched to Nload_diode
Nload_integ_s1 load_integ_1 diode load_integ_2 vss nmos_slvt l=21n nfin=8 $ matched to Nload_diode
Nload_integ_s2 load_integ_2 diode load_integ_3 vss nmos_slvt l=21n nfin=8 $ matched to Nload_diode
Nload_integ_s3 load_integ_3 diode vss vss nmos_slvt l=21n nfin=8 $ matched to Nload_diode
Cint integ lead {78f*cscale}
Rlead lead vss {9k*rscale}

* output stage
Ndrive_n trim integ vss vss nmos_lvt l=21n nfin=8 $ 8 fins take trim to 0.12 V at ss_hot with integ at its top; 4 fins ran out of range there
Ndrive_p trim pbias vdd vdd pmos_lvt l=21n nfin=4 $ 32 uA, so trim reaches 0.6 V against the summing path and the park divider

* The clock swing at clk_buf's gate reaches trim through its 20 kohm summing
* resistor. With no capacitor trim rippled by 0.4 V peak to peak.
Ctrim_hold trim vdd {10f*cscale}

* activity detector
* Each clock edge kicks a node that rests at vss, and its rising kicks pull
* live low. A static clock at any level, a rail or the middle, sends no kick,
* so live rises through Rlive within about 0.2 ns of the last edge and dead
* goes high.
Ckick_clk clk kick_clk {4f*cscale}
Rkick_clk kick_clk vss {30k*rscale}
Nkick_clk live kick_clk vss vss nmos_slvt l=21n nfin=4 $ slvt conducts on a 0.4 V kick at the slow corner
Ckick_clkb clkb kick_clkb {4f*cscale}
Rkick_clkb kick_clkb vss {30k*rscale}
Nkick_clkb live kick_clkb vss vss nmos_slvt l=21n nfin=4 $ as Nkick_clk
Rlive vdd live {75k*rscale}
Clive live vdd {3f*cscale}
Nalive_n alive live vss vss nmos_lvt l=21n nfin=2 $ low trip point, so only a running clock pulls live far enough
Nalive_p alive live vdd vdd pmos_lvt l=21n nfin=1 $ as Nalive_n

* A burst of edges, such as the line's first edges from a cold start, pulls
* live low for a few hundred ps. dead therefore falls through a weak stack
* onto Chold, so the park lets go only after about a nanosecond of
* running clock, and rises at once when the clock stops.
Ndead_n dead alive dead_x vss nmos_lvt l=21n nfin=1 $ weak stack, slow release of the park
Ndead_nx dead_x alive dead_y vss nmos_lvt l=21n nfin=1 $ as Ndead_n
Ndead_ny dead_y alive vss vss nmos_lvt l=21n nfin=1 $ as Ndead_n
Ndead_p dead alive vdd vdd pmos_lvt l=21n nfin=2 $ parks at once when the clock stops
Chold dead vdd {25f*cscale}
Nrun_n run dead vss vss nmos_lvt l=21n nfin=1 $ squares up the slow edge of dead
Nrun_p run dead vdd vdd pmos_lvt l=21n nfin=1 $ as Nrun_n
Nparked_n parked run vss vss nmos_lvt l=21n nfin=1 $ static logic
Nparked_p parked run vdd vdd pmos_lvt l=21n nfin=1 $ static logic

* park
* With no clock the integrator's current is cut and integ is tied to a tap
* of trim, so the output stage biases itself with trim near 0.42 V at ss_hot
* and 0.45 to 0.49 V at the other corners. The replica amplifier, coupled in
* AC, then rests within a few mV of clk_buf's parked trip point, and
* clk_buf's keeper holds its first stage there.
* The park stays off the rails because at ss_hot, wire = 2, code 63 the loaded
* delay line passes a clock only for trim near its settled value, and a
* returning clock has to reach clk to release the park. The loop then starts
* from the parked integ.
* Ctrim_hold, Clive and Chold return to vdd, so a deck that starts from zero
* node voltages starts parked.
Npark_n integ parked park_tap vss nmos_lvt l=21n nfin=4 $ closes the output stage on itself through the tap
Npark_p integ run park_tap vdd pmos_lvt l=21n nfin=4 $ as Npark_n, passes the upper half
Rpark_upper trim park_tap {20k*rscale}
Rpark_lower park_tap vss {22k*rscale}

* wire loads
Cwire_ripple_clk ripple_clk vss {0.15f*wire} $ wire, no diffusion
Cwire_ripple_clkb ripple_clkb vss {0.15f*wire} $ wire, no diffusion
Cwire_clk mean_clk vss {0.15f*wire} $ wire, no diffusion
Cwire_clkb mean_clkb vss {0.15f*wire} $ wire, no diffusion
Cpbias pbias vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Ctail tail vss {0.15f*wire + 0.03f*98} $ wire, diffusion 98 fins
Cdiode diode vss {0.15f*wire + 0.03f*56} $ wire, diffusion 56 fins
Cload_diode_1 load_diode_1 vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cload_diode_2 load_diode_2 vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cload_diode_3 load_diode_3 vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cload_integ_1 load_integ_1 vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cload_integ_2 load_integ_2 vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cload_integ_3 load_integ_3 vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cinteg integ vss {0.15f*wire + 0.03f*64} $ wire, diffusion 64 fins
Clead lead vss {0.15f*wire} $ wire, no diffusion
Ctrim trim vss {0.15f*wire + 0.03f*12} $ wire, diffusion 12 fins
Cpark_tap park_tap vss {0.15f*wire + 0.03f*8} $ wire, diffusion 8 fins
Cwire_kick_clk kick_clk vss {0.15f*wire} $ wire, no diffusion
Cwire_kick_clkb kick_clkb vss {0.15f*wire} $ wire, no diffusion
Cwire_live live vss {0.15f*wire + 0.03f*8} $ wire, diffusion 8 fins
Calive alive vss {0.15f*wire + 0.03f*3} $ wire, diffusion 3 fins
Cdead dead vss {0.15f*wire + 0.03f*3} $ wire, diffusion 3 fins
Cdead_x dead_x vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Cdead_y dead_y vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Crun run vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Cparked parked vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Ctail_on tail_on vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
.ends clk_dcc
