* Replica ring enable and divide-by-8
.subckt ring_ctl en loop_in loop_out ring vdd vss

* enable and reset
Nrst_p rst en vdd vdd pmos_lvt l=21n nfin=1 $ static, three NOR gates
Nrst_n rst en vss vss nmos_lvt l=21n nfin=1 $ static, three NOR gates
Nrstb_p rstb rst vdd vdd pmos_lvt l=21n nfin=1 $ static, three NAND gates
Nrstb_n rstb rst vss vss nmos_lvt l=21n nfin=1 $ static, three NAND gates

* loop gate, loop_out = !(en & loop_in)
* The gate stands where clk_buf's 8-fin output drives the line in the lane, so
* the line's first stage sees a similar edge. Its 14 gate fins on loop_in, with
* the divider input, load outb about as a sampler clock pin loads out.
Nloop_pa loop_out loop_in vdd vdd pmos_lvt l=21n nfin=6 $ rising edge close to clk_buf's output
Nloop_pe loop_out en vdd vdd pmos_lvt l=21n nfin=6 $ holds loop_out high while the ring is off
Nloop_na loop_out loop_in loop_x vss nmos_lvt l=21n nfin=8 $ switching input next to the output
Nloop_ne loop_x en vss vss nmos_lvt l=21n nfin=8 $ two-high stack, 8 fins for the falling edge

* divider clock from the loop
Nck1n_p ck1n loop_in vdd vdd pmos_lvt l=21n nfin=1 $ small load on the loop
Nck1n_n ck1n loop_in vss vss nmos_lvt l=21n nfin=1 $ small load on the loop
Nck1_p ck1 ck1n vdd vdd pmos_lvt l=21n nfin=2 $ four pass-gate clocks at the loop rate
Nck1_n ck1 ck1n vss vss nmos_lvt l=21n nfin=2 $ four pass-gate clocks at the loop rate

* Each stage is a static master-slave toggle flop: the master is open while its
* clock is low, the slave while it is high. Reset forces the master's output
* high and the slave's low, which is a consistent state at either clock level,
* so the release of en adds no edge. ys of a stage and its complement zs clock
* the next stage.

* stage 1, master
Nm1_in_n xm1 ck1n zs1 vss nmos_lvt l=21n nfin=2 $ loop rate, as rx_clkdiv's 8 GHz stage
Nm1_in_p xm1 ck1 zs1 vdd pmos_lvt l=21n nfin=2 $ loop rate, as rx_clkdiv's 8 GHz stage
Nm1_pa ym1 xm1 vdd vdd pmos_lvt l=21n nfin=2 $ drives the slave pass gate
Nm1_pr ym1 rstb vdd vdd pmos_lvt l=21n nfin=1 $ reset pull-up
Nm1_na ym1 xm1 m1_x vss nmos_lvt l=21n nfin=2 $ two-high stack
Nm1_nr m1_x rstb vss vss nmos_lvt l=21n nfin=2 $ two-high stack
Nm1_zp zm1 ym1 vdd vdd pmos_lvt l=21n nfin=1 $ keeper drive only
Nm1_zn zm1 ym1 vss vss nmos_lvt l=21n nfin=1 $ keeper drive only
Nm1_fb_n xm1 ck1 zm1 vss nmos_lvt l=21n nfin=1 $ keeper gate, only holds xm1
Nm1_fb_p xm1 ck1n zm1 vdd pmos_lvt l=21n nfin=1 $ keeper gate, only holds xm1

* stage 1, slave
Ns1_in_n xs1 ck1 ym1 vss nmos_lvt l=21n nfin=2 $ loop rate, as the master
Ns1_in_p xs1 ck1n ym1 vdd pmos_lvt l=21n nfin=2 $ loop rate, as the master
Ns1_pr s1_x rst vdd vdd pmos_lvt l=21n nfin=3 $ two-high pMOS stack, 3 fins for the rising output
Ns1_pa ys1 xs1 s1_x vdd pmos_lvt l=21n nfin=3 $ two-high pMOS stack, 3 fins for the rising output
Ns1_na ys1 xs1 vss vss nmos_lvt l=21n nfin=2 $ drives the next stage's clock gates
Ns1_nr ys1 rst vss vss nmos_lvt l=21n nfin=1 $ reset pull-down
Ns1_zp zs1 ys1 vdd vdd pmos_lvt l=21n nfin=2 $ complement clock of the next stage and the toggle input
Ns1_zn zs1 ys1 vss vss nmos_lvt l=21n nfin=2 $ complement clock of the next stage and the toggle input
Ns1_fb_n xs1 ck1n zs1 vss nmos_lvt l=21n nfin=1 $ keeper gate, only holds xs1
Ns1_fb_p xs1 ck1 zs1 vdd pmos_lvt l=21n nfin=1 $ keeper gate, only holds xs1

* stage 2, master
Nm2_in_n xm2 zs1 zs2 vss nmos_lvt l=21n nfin=1 $ half the loop rate, one fin is enough
Nm2_in_p xm2 ys1 zs2 vdd pmos_lvt l=21n nfin=1 $ half the loop rate, one fin is enough
Nm2_pa ym2 xm2 vdd vdd pmos_lvt l=21n nfin=1 $ half the loop rate, one fin is enough
Nm2_pr ym2 rstb vdd vdd pmos_lvt l=21n nfin=1 $ reset pull-up
Nm2_na ym2 xm2 m2_x vss nmos_lvt l=21n nfin=2 $ two-high stack
Nm2_nr m2_x rstb vss vss nmos_lvt l=21n nfin=2 $ two-high stack
Nm2_zp zm2 ym2 vdd vdd pmos_lvt l=21n nfin=1 $ keeper drive only
Nm2_zn zm2 ym2 vss vss nmos_lvt l=21n nfin=1 $ keeper drive only
Nm2_fb_n xm2 ys1 zm2 vss nmos_lvt l=21n nfin=1 $ keeper gate, only holds xm2
Nm2_fb_p xm2 zs1 zm2 vdd pmos_lvt l=21n nfin=1 $ keeper gate, only holds xm2

* stage 2, slave
Ns2_in_n xs2 ys1 ym2 vss nmos_lvt l=21n nfin=1 $ half the loop rate, one fin is enough
Ns2_in_p xs2 zs1 ym2 vdd pmos_lvt l=21n nfin=1 $ half the loop rate, one fin is enough
Ns2_pr s2_x rst vdd vdd pmos_lvt l=21n nfin=2 $ two-high pMOS stack
Ns2_pa ys2 xs2 s2_x vdd pmos_lvt l=21n nfin=2 $ two-high pMOS stack
Ns2_na ys2 xs2 vss vss nmos_lvt l=21n nfin=1 $ drives the next stage's clock gates
Ns2_nr ys2 rst vss vss nmos_lvt l=21n nfin=1 $ reset pull-down
Ns2_zp zs2 ys2 vdd vdd pmos_lvt l=21n nfin=1 $ complement clock and toggle input
Ns2_zn zs2 ys2 vss vss nmos_lvt l=21n nfin=1 $ complement clock and toggle input
Ns2_fb_n xs2 zs1 zs2 vss nmos_lvt l=21n nfin=1 $ keeper gate, only holds xs2
Ns2_fb_p xs2 ys1 zs2 vdd pmos_lvt l=21n nfin=1 $ keeper gate, only holds xs2

* stage 3, master
Nm3_in_n xm3 zs2 zs3 vss nmos_lvt l=21n nfin=1 $ a quarter of the loop rate
Nm3_in_p xm3 ys2 zs3 vdd pmos_lvt l=21n nfin=1 $ a quarter of the loop rate
Nm3_pa ym3 xm3 vdd vdd pmos_lvt l=21n nfin=1 $ a quarter of the loop rate
Nm3_pr ym3 rstb vdd vdd pmos_lvt l=21n nfin=1 $ reset pull-up
Nm3_na ym3 xm3 m3_x vss nmos_lvt l=21n nfin=2 $ two-high stack
Nm3_nr m3_x rstb vss vss nmos_lvt l=21n nfin=2 $ two-high stack
Nm3_zp zm3 ym3 vdd vdd pmos_lvt l=21n nfin=1 $ keeper drive only
Nm3_zn zm3 ym3 vss vss nmos_lvt l=21n nfin=1 $ keeper drive only
Nm3_fb_n xm3 ys2 zm3 vss nmos_lvt l=21n nfin=1 $ keeper gate, only holds xm3
Nm3_fb_p xm3 zs2 zm3 vdd pmos_lvt l=21n nfin=1 $ keeper gate, only holds xm3

* stage 3, slave
Ns3_in_n xs3 ys2 ym3 vss nmos_lvt l=21n nfin=1 $ a quarter of the loop rate
Ns3_in_p xs3 zs2 ym3 vdd pmos_lvt l=21n nfin=1 $ a quarter of the loop rate
Ns3_pr s3_x rst vdd vdd pmos_lvt l=21n nfin=2 $ two-high pMOS stack
Ns3_pa ys3 xs3 s3_x vdd pmos_lvt l=21n nfin=2 $ two-high pMOS stack
Ns3_na ys3 xs3 vss vss nmos_lvt l=21n nfin=1 $ drives zs3 and the keeper
Ns3_nr ys3 rst vss vss nmos_lvt l=21n nfin=1 $ reset pull-down
Ns3_zp zs3 ys3 vdd vdd pmos_lvt l=21n nfin=1 $ toggle input and the output stage
Ns3_zn zs3 ys3 vss vss nmos_lvt l=21n nfin=1 $ toggle input and the output stage
Ns3_fb_n xs3 zs2 zs3 vss nmos_lvt l=21n nfin=1 $ keeper gate, only holds xs3
Ns3_fb_p xs3 ys2 zs3 vdd pmos_lvt l=21n nfin=1 $ keeper gate, only holds xs3

* output, low while the ring is off
Nring_p ring zs3 vdd vdd pmos_lvt l=21n nfin=4 $ drives the route to the logic's synchroniser
Nring_n ring zs3 vss vss nmos_lvt l=21n nfin=4 $ drives the route to the logic's synchroniser

* wire and diffusion loads
Crst rst vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Crstb rstb vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Cloop_out loop_out vss {0.15f*wire + 0.03f*20} $ wire, diffusion 20 fins
Cloop_x loop_x vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cck1n ck1n vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Cck1 ck1 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cxm1 xm1 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cym1 ym1 vss {0.15f*wire + 0.03f*9} $ wire, diffusion 9 fins
Cm1_x m1_x vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Czm1 zm1 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cxs1 xs1 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cs1_x s1_x vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cys1 ys1 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Czs1 zs1 vss {0.15f*wire + 0.03f*10} $ wire, diffusion 10 fins
Cxm2 xm2 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cym2 ym2 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cm2_x m2_x vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Czm2 zm2 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cxs2 xs2 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cs2_x s2_x vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cys2 ys2 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Czs2 zs2 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cxm3 xm3 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cym3 ym3 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cm3_x m3_x vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Czm3 zm3 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cxs3 xs3 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cs3_x s3_x vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Cys3 ys3 vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Czs3 zs3 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Cring ring vss {0.15f*wire + 0.03f*8} $ wire, diffusion 8 fins

.ends ring_ctl
