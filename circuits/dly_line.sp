* 6-bit delay line with switched-channel loads
.subckt dly_line in c0 c1 c2 c3 c4 c5 out outb vdd vss

* binary enables
Nbit0b_n bit0b c0 vss vss nmos_lvt l=21n nfin=4 $ holds the nMOS load channels at 0 against their charge
Nbit0b_p bit0b c0 vdd vdd pmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit0_n bit0 bit0b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit0_p bit0 bit0b vdd vdd pmos_lvt l=21n nfin=4 $ holds the pMOS load channels at vdd against their charge
Nbit1b_n bit1b c1 vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit1b_p bit1b c1 vdd vdd pmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit1_n bit1 bit1b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit1_p bit1 bit1b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p
Nbit2b_n bit2b c2 vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit2b_p bit2b c2 vdd vdd pmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit2_n bit2 bit2b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Nbit2_p bit2 bit2b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p

* therm1b = !(c5 | c4 | c3)
Ntherm1b_n5 therm1b c5 vss vss nmos_lvt l=21n nfin=4 $ holds the nMOS load channels at 0 against their charge
Ntherm1b_n4 therm1b c4 vss vss nmos_lvt l=21n nfin=4 $ as therm1b_n5
Ntherm1b_n3 therm1b c3 vss vss nmos_lvt l=21n nfin=4 $ as therm1b_n5
Ntherm1b_p5 therm1_x c5 vdd vdd pmos_lvt l=21n nfin=4 $ static stack, pulls the disabled net to vdd
Ntherm1b_p4 therm1_y c4 therm1_x vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm1b_p3 therm1b c3 therm1_y vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5

* therm2b = !(c5 | c4)
Ntherm2b_n5 therm2b c5 vss vss nmos_lvt l=21n nfin=4 $ as therm1b_n5
Ntherm2b_n4 therm2b c4 vss vss nmos_lvt l=21n nfin=4 $ as therm1b_n5
Ntherm2b_p5 therm2_x c5 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm2b_p4 therm2b c4 therm2_x vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5

* therm3b = !(c5 | c4 & c3)
Ntherm3b_n5 therm3b c5 vss vss nmos_lvt l=21n nfin=4 $ as therm1b_n5
Ntherm3b_n4 therm3_x c4 vss vss nmos_lvt l=21n nfin=5 $ stacked pair, a fin more to hold the net as firmly
Ntherm3b_n3 therm3b c3 therm3_x vss nmos_lvt l=21n nfin=5 $ as therm3b_n4
Ntherm3b_p5 therm3_y c5 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm3b_p4 therm3b c4 therm3_y vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm3b_p3 therm3b c3 therm3_y vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5

* therm4b = !c5
Ntherm4b_n therm4b c5 vss vss nmos_lvt l=21n nfin=4 $ as therm1b_n5
Ntherm4b_p therm4b c5 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5

* therm5b = !(c5 & (c4 | c3))
Ntherm5b_n5 therm5b c5 therm5_x vss nmos_lvt l=21n nfin=5 $ as therm3b_n4
Ntherm5b_n4 therm5_x c4 vss vss nmos_lvt l=21n nfin=5 $ as therm3b_n4
Ntherm5b_n3 therm5_x c3 vss vss nmos_lvt l=21n nfin=5 $ as therm3b_n4
Ntherm5b_p5 therm5b c5 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm5b_p4 therm5_y c4 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm5b_p3 therm5b c3 therm5_y vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5

* therm6b = !(c5 & c4)
Ntherm6b_n5 therm6b c5 therm6_x vss nmos_lvt l=21n nfin=5 $ as therm3b_n4
Ntherm6b_n4 therm6_x c4 vss vss nmos_lvt l=21n nfin=5 $ as therm3b_n4
Ntherm6b_p5 therm6b c5 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm6b_p4 therm6b c4 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5

* therm7b = !(c5 & c4 & c3)
Ntherm7b_n5 therm7b c5 therm7_x vss nmos_lvt l=21n nfin=6 $ three-high stack, two fins more
Ntherm7b_n4 therm7_x c4 therm7_y vss nmos_lvt l=21n nfin=6 $ as therm7b_n5
Ntherm7b_n3 therm7_y c3 vss vss nmos_lvt l=21n nfin=6 $ as therm7b_n5
Ntherm7b_p5 therm7b c5 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm7b_p4 therm7b c4 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5
Ntherm7b_p3 therm7b c3 vdd vdd pmos_lvt l=21n nfin=4 $ as therm1b_p5

* true thermometer
Ntherm1_n therm1 therm1b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Ntherm1_p therm1 therm1b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p
Ntherm2_n therm2 therm2b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Ntherm2_p therm2 therm2b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p
Ntherm3_n therm3 therm3b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Ntherm3_p therm3 therm3b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p
Ntherm4_n therm4 therm4b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Ntherm4_p therm4 therm4b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p
Ntherm5_n therm5 therm5b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Ntherm5_p therm5 therm5b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p
Ntherm6_n therm6 therm6b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Ntherm6_p therm6 therm6b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p
Ntherm7_n therm7 therm7b vss vss nmos_lvt l=21n nfin=4 $ as bit0b_n
Ntherm7_p therm7 therm7b vdd vdd pmos_lvt l=21n nfin=4 $ as bit0_p

* Each load is an nMOS and a pMOS whose gates sit on a chain node and whose
* source and drain are tied to an enable net. Enabled, the nMOS channel sits at 0
* and the pMOS channel at vdd, so the pair loads rising and falling edges alike.
* Disabled, neither channel can form and only overlap is left. We switch the
* channel rather than a gate behind a pass switch because this leaves no floating
* node, adds no wire that changes with the code, and needs a fraction of the
* devices. Every unit is split over a rising and a falling node, so the enable
* charge of its two halves cancels. Binary units with nMOS only were tried and
* fell about one LSB short of a segment at the slow corner, so they stay n and p.

* The stage pMOS has a fin more than the nMOS. With equal fins the rising edges
* at the slow corner were slow enough that the high pulses shrank along the chain.

* chain, segment k on nodes 2k-1 and 2k
Nstage1_n node1 in vss vss nmos_lvt l=21n nfin=2 $ weak stage, so a few load fins make one LSB
Nstage1_p node1 in vdd vdd pmos_lvt l=21n nfin=3 $ a fin above the nMOS for equal rise and fall
Nseg1a_n therm1b node1 therm1b vss nmos_lvt l=21n nfin=17 $ four LSB with the pMOS, a fin above nominal to even the carries
Nseg1a_p therm1 node1 therm1 vdd pmos_lvt l=21n nfin=17 $ matched to seg1a_n
Nstage2_n node2 node1 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage2_p node2 node1 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg1b_n therm1b node2 therm1b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg1b_p therm1 node2 therm1 vdd pmos_lvt l=21n nfin=17 $ as seg1a

Nstage3_n node3 node2 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage3_p node3 node2 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg2a_n therm2b node3 therm2b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg2a_p therm2 node3 therm2 vdd pmos_lvt l=21n nfin=17 $ as seg1a
Nstage4_n node4 node3 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage4_p node4 node3 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg2b_n therm2b node4 therm2b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg2b_p therm2 node4 therm2 vdd pmos_lvt l=21n nfin=17 $ as seg1a

Nstage5_n node5 node4 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage5_p node5 node4 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg3a_n therm3b node5 therm3b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg3a_p therm3 node5 therm3 vdd pmos_lvt l=21n nfin=17 $ as seg1a
Nstage6_n node6 node5 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage6_p node6 node5 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg3b_n therm3b node6 therm3b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg3b_p therm3 node6 therm3 vdd pmos_lvt l=21n nfin=17 $ as seg1a

Nstage7_n node7 node6 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage7_p node7 node6 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg4a_n therm4b node7 therm4b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg4a_p therm4 node7 therm4 vdd pmos_lvt l=21n nfin=17 $ as seg1a
Nstage8_n node8 node7 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage8_p node8 node7 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg4b_n therm4b node8 therm4b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg4b_p therm4 node8 therm4 vdd pmos_lvt l=21n nfin=17 $ as seg1a

Nstage9_n node9 node8 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage9_p node9 node8 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg5a_n therm5b node9 therm5b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg5a_p therm5 node9 therm5 vdd pmos_lvt l=21n nfin=17 $ as seg1a
Nstage10_n node10 node9 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage10_p node10 node9 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg5b_n therm5b node10 therm5b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg5b_p therm5 node10 therm5 vdd pmos_lvt l=21n nfin=17 $ as seg1a

Nstage11_n node11 node10 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage11_p node11 node10 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg6a_n therm6b node11 therm6b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg6a_p therm6 node11 therm6 vdd pmos_lvt l=21n nfin=17 $ as seg1a
Nstage12_n node12 node11 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage12_p node12 node11 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg6b_n therm6b node12 therm6b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg6b_p therm6 node12 therm6 vdd pmos_lvt l=21n nfin=17 $ as seg1a

Nstage13_n node13 node12 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage13_p node13 node12 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg7a_n therm7b node13 therm7b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg7a_p therm7 node13 therm7 vdd pmos_lvt l=21n nfin=17 $ as seg1a
Nstage14_n node14 node13 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage14_p node14 node13 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nseg7b_n therm7b node14 therm7b vss nmos_lvt l=21n nfin=17 $ as seg1a
Nseg7b_p therm7 node14 therm7 vdd pmos_lvt l=21n nfin=17 $ as seg1a

* binary units
Nstage15_n node15 node14 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage15_p node15 node14 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nbin2a_n bit2b node15 bit2b vss nmos_lvt l=21n nfin=8 $ two LSB with the pMOS
Nbin2a_p bit2 node15 bit2 vdd pmos_lvt l=21n nfin=8 $ matched to bin2a_n
Nbin1a_n bit1b node15 bit1b vss nmos_lvt l=21n nfin=4 $ one LSB with the pMOS
Nbin1a_p bit1 node15 bit1 vdd pmos_lvt l=21n nfin=4 $ matched to bin1a_n
Nbin0a_n bit0b node15 bit0b vss nmos_lvt l=21n nfin=2 $ half an LSB with the pMOS
Nbin0a_p bit0 node15 bit0 vdd pmos_lvt l=21n nfin=2 $ matched to bin0a_n
Nstage16_n node16 node15 vss vss nmos_lvt l=21n nfin=2 $ as stage1
Nstage16_p node16 node15 vdd vdd pmos_lvt l=21n nfin=3 $ as stage1
Nbin2b_n bit2b node16 bit2b vss nmos_lvt l=21n nfin=8 $ as bin2a
Nbin2b_p bit2 node16 bit2 vdd pmos_lvt l=21n nfin=8 $ as bin2a
Nbin1b_n bit1b node16 bit1b vss nmos_lvt l=21n nfin=4 $ as bin1a
Nbin1b_p bit1 node16 bit1 vdd pmos_lvt l=21n nfin=4 $ as bin1a
Nbin0b_n bit0b node16 bit0b vss nmos_lvt l=21n nfin=2 $ as bin0a
Nbin0b_p bit0 node16 bit0 vdd pmos_lvt l=21n nfin=2 $ as bin0a

* output pair
Nbuffer_n split node16 vss vss nmos_lvt l=21n nfin=6 $ isolates node16, drives both halves of the splitter
Nbuffer_p split node16 vdd vdd pmos_lvt l=21n nfin=6 $ isolates node16, drives both halves of the splitter
Nsplit_a_n phase_a split vss vss nmos_lvt l=21n nfin=3 $ delay close to the pass gate below
Nsplit_a_p phase_a split vdd vdd pmos_lvt l=21n nfin=3 $ delay close to the pass gate below
Nsplit_b_n split vdd phase_b vss nmos_lvt l=21n nfin=1 $ 1 fin slows the falling pass to the inverter's rising edge
Nsplit_b_p split vss phase_b vdd pmos_lvt l=21n nfin=2 $ 2 fins match the inverter's falling edge
Nkeep_a_n phase_b phase_a vss vss nmos_lvt l=21n nfin=1 $ weak cross-coupling pulls the phases into line
Nkeep_a_p phase_b phase_a vdd vdd pmos_lvt l=21n nfin=1 $ weak cross-coupling pulls the phases into line
Nkeep_b_n phase_a phase_b vss vss nmos_lvt l=21n nfin=1 $ weak cross-coupling pulls the phases into line
Nkeep_b_p phase_a phase_b vdd vdd pmos_lvt l=21n nfin=1 $ weak cross-coupling pulls the phases into line
Ndrive_a_n out phase_a vss vss nmos_lvt l=21n nfin=8 $ drives the sampler and divider clocks
Ndrive_a_p out phase_a vdd vdd pmos_lvt l=21n nfin=8 $ drives the sampler and divider clocks
Ndrive_b_n outb phase_b vss vss nmos_lvt l=21n nfin=8 $ matched to drive_a
Ndrive_b_p outb phase_b vdd vdd pmos_lvt l=21n nfin=8 $ matched to drive_a

* decoder nets, load source and drain counted as two diffusions per fin
Cbit0b bit0b vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cbit0 bit0 vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Cbit1b bit1b vss {0.15f*wire + 0.03f*24} $ wire, diffusion 24 fins
Cbit1 bit1 vss {0.15f*wire + 0.03f*24} $ wire, diffusion 24 fins
Cbit2b bit2b vss {0.15f*wire + 0.03f*40} $ wire, diffusion 40 fins
Cbit2 bit2 vss {0.15f*wire + 0.03f*40} $ wire, diffusion 40 fins
Ctherm1b therm1b vss {0.15f*wire + 0.03f*84} $ wire, diffusion 84 fins
Ctherm2b therm2b vss {0.15f*wire + 0.03f*80} $ wire, diffusion 80 fins
Ctherm3b therm3b vss {0.15f*wire + 0.03f*85} $ wire, diffusion 85 fins
Ctherm4b therm4b vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm5b therm5b vss {0.15f*wire + 0.03f*81} $ wire, diffusion 81 fins
Ctherm6b therm6b vss {0.15f*wire + 0.03f*81} $ wire, diffusion 81 fins
Ctherm7b therm7b vss {0.15f*wire + 0.03f*86} $ wire, diffusion 86 fins
Ctherm1 therm1 vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm2 therm2 vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm3 therm3 vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm4 therm4 vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm5 therm5 vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm6 therm6 vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm7 therm7 vss {0.15f*wire + 0.03f*76} $ wire, diffusion 76 fins
Ctherm1_x therm1_x vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Ctherm1_y therm1_y vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Ctherm2_x therm2_x vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Ctherm3_x therm3_x vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Ctherm3_y therm3_y vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Ctherm5_x therm5_x vss {0.15f*wire + 0.03f*10} $ wire, diffusion 10 fins
Ctherm5_y therm5_y vss {0.15f*wire + 0.03f*4} $ wire, diffusion 4 fins
Ctherm6_x therm6_x vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Ctherm7_x therm7_x vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins
Ctherm7_y therm7_y vss {0.15f*wire + 0.03f*6} $ wire, diffusion 6 fins

* chain and output nets
Cnode1 node1 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode2 node2 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode3 node3 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode4 node4 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode5 node5 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode6 node6 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode7 node7 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode8 node8 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode9 node9 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode10 node10 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode11 node11 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode12 node12 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode13 node13 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode14 node14 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode15 node15 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cnode16 node16 vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Csplit split vss {0.15f*wire + 0.03f*15} $ wire, diffusion 15 fins
Cphase_a phase_a vss {0.15f*wire + 0.03f*8} $ wire, diffusion 8 fins
Cphase_b phase_b vss {0.15f*wire + 0.03f*5} $ wire, diffusion 5 fins
Cout out vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
Coutb outb vss {0.15f*wire + 0.03f*16} $ wire, diffusion 16 fins
.ends dly_line
