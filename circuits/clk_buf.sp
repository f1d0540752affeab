* Forwarded clock restoring buffer with a trimmed first stage
.subckt clk_buf in trim out vdd vss

* trim, summed into the first stage's gate
* The two resistors move the trip point seen from in by an eighth of trim's
* distance from the stage's own trip point, linearly over the whole supply:
* at tt from 391 mV with trim at vss to 304 mV with trim at vdd.
Rin in gate {2.5k*rscale}
Rtrim trim gate {20k*rscale}
Nstage1_n mid1 gate vss vss nmos_lvt l=21n nfin=3 $ light load on the replica amplifier
Nstage1_p mid1 gate vdd vdd pmos_lvt l=21n nfin=4 $ a fin above the nMOS puts the trip point about 11 mV above the replica amplifier's resting level, so the settled trim sits near mid-rail

* hysteresis
* With no clock the replica amplifier rests within a few mV of the first
* stage's trip point, and the keeper latches the stage there rather than
* leaving it in its linear region.
Nkeep_n keep mid2 vss vss nmos_rvt l=21n nfin=1 $ weak keeper with Rkeep: 20 to 40 mV of hysteresis at the first stage's input
Nkeep_p keep mid2 vdd vdd pmos_rvt l=21n nfin=1 $ as Nkeep_n
Rkeep keep mid1 {50k*rscale} $ limits the keeper to about 13 uA against the first stage
Nstage2_n mid2 mid1 vss vss nmos_lvt l=21n nfin=3 $ gain stage, input still a partial swing
Nstage2_p mid2 mid1 vdd vdd pmos_lvt l=21n nfin=3 $ equal fins for a mid-rail trip point
Nstage3_n mid3 mid2 vss vss nmos_lvt l=21n nfin=5 $ taper toward the delay line input
Nstage3_p mid3 mid2 vdd vdd pmos_lvt l=21n nfin=5 $ taper toward the delay line input
Nstage4_n out mid3 vss vss nmos_lvt l=21n nfin=8 $ sharp edge into the 5-fin delay line input
Nstage4_p out mid3 vdd vdd pmos_lvt l=21n nfin=8 $ sharp edge into the 5-fin delay line input

* wire loads
Cgate gate vss {0.15f*wire + 0.03f*0} $ wire, diffusion 0 fins
Cmid1 mid1 vss {0.15f*wire + 0.03f*7} $ wire, diffusion 7 fins
Cmid2 mid2 vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Ckeep keep vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Cmid3 mid3 vss {0.15f*wire + 0.03f*10} $ wire, diffusion 10 fins
Cout out vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
.ends clk_buf
