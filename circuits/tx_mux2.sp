* 2:1 serializer mux with d1 retiming latch
.subckt tx_mux2 d0 d1 sel selb out vdd vss

* d1 latch, transparent while sel is high
Nlatch_pa latch_p d1 vdd vdd pmos_lvt l=21n nfin=2 $ data input, light load on the previous stage
Nlatch_pb hold_b selb latch_p vdd pmos_lvt l=21n nfin=2 $ clock device next to the storage node
Nlatch_nb hold_b sel latch_n vss nmos_lvt l=21n nfin=2 $ matches the pMOS stack
Nlatch_na latch_n d1 vss vss nmos_lvt l=21n nfin=2 $ data input, light load on the previous stage
Nhold_p hold hold_b vdd vdd pmos_lvt l=21n nfin=2 $ drives the select stack and the keeper
Nhold_n hold hold_b vss vss nmos_lvt l=21n nfin=2 $ drives the select stack and the keeper

* keeper, closed while sel is low
Nkeep_pa keep_p hold vdd vdd pmos_lvt l=21n nfin=1 $ weak, only holds the node
Nkeep_pb hold_b sel keep_p vdd pmos_lvt l=21n nfin=1 $ weak, only holds the node
Nkeep_nb hold_b selb keep_n vss nmos_lvt l=21n nfin=1 $ weak, only holds the node
Nkeep_na keep_n hold vss vss nmos_lvt l=21n nfin=1 $ weak, only holds the node

* d0 while sel is high
Nfirst_pa first_p d0 vdd vdd pmos_lvt l=21n nfin=3 $ stack of two, sized for a 62.5 ps slot
Nfirst_pb mix selb first_p vdd pmos_lvt l=21n nfin=3 $ clock device next to the output
Nfirst_nb mix sel first_n vss nmos_lvt l=21n nfin=2 $ nMOS stronger per fin than pMOS
Nfirst_na first_n d0 vss vss nmos_lvt l=21n nfin=2 $ stack of two, sized for a 62.5 ps slot

* latched d1 while sel is low
Nsecond_pa second_p hold vdd vdd pmos_lvt l=21n nfin=3 $ same as the d0 branch
Nsecond_pb mix sel second_p vdd pmos_lvt l=21n nfin=3 $ clock device next to the output
Nsecond_nb mix selb second_n vss nmos_lvt l=21n nfin=2 $ same as the d0 branch
Nsecond_na second_n hold vss vss nmos_lvt l=21n nfin=2 $ same as the d0 branch

* output inverter
Nout_p out mix vdd vdd pmos_lvt l=21n nfin=4 $ drives the next mux or the three segment inputs
Nout_n out mix vss vss nmos_lvt l=21n nfin=3 $ 4:3 ratio for equal edges

* wire loads
Clatch_p latch_p vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Clatch_n latch_n vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Chold_b hold_b vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Chold hold vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Ckeep_p keep_p vss {0.15f*wire + 0.03f*1} $ wire, diffusion 1 fins
Ckeep_n keep_n vss {0.15f*wire + 0.03f*1} $ wire, diffusion 1 fins
* The stack midpoints carry more wire than diffusion, and the charge left on
* them depends on the bits before. Doubled, their wire spreads the receive
* pad's edges by 2.7 ps at ss_hot (make wire-share), most of the 0.03 to 0.04 UI that
* the slow eye loses at wire = 2.
Cfirst_p first_p vss {0.15f*wire + 0.03f*3} $ wire, diffusion 3 fins
Cfirst_n first_n vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Csecond_p second_p vss {0.15f*wire + 0.03f*3} $ wire, diffusion 3 fins
Csecond_n second_n vss {0.15f*wire + 0.03f*2} $ wire, diffusion 2 fins
Cmix mix vss {0.15f*wire + 0.03f*10} $ wire, diffusion 10 fins, doubled it makes every edge 2.1 ps later at ss_hot
Cout out vss {0.15f*wire + 0.03f*7} $ wire, diffusion 7 fins
.ends tx_mux2
