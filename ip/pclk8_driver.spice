.include pclk_chain.spice

.subckt pclk8_driver en1 en2 en3 en4 en5 en6 en7 en8 en9 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdd vss

* Chains are the cells of pclk_chain.spice, nMOS switches on pclk_chain_n and pMOS switches on
* pclk_chain_p. The first stage's long stack (0.3u/1u) sets most of the dead time. Final stages are
* sized for a fan-out near 5 on the fast edge.

* CHAIN 1, S1 GATE
xchain1 en1 g1 vdd vss pclk_chain_n wfn=1u wfp=0.3u lfp=0.5u

* CHAIN 2, S2 GATE
* In chains 2 to 4, 7 and 8 the slow stack is 0.18u long. The first stage no longer drives a second
* path, so its slow edge came sooner, and at 0.13u the S3 to S2 dead time read 0.315 ns at ff_hot.
xchain2 en2 g2 vdd vss pclk_chain_n wfn=0.6u wfp=0.3u lfp=0.18u

* CHAIN 3, S3 GATE
xchain3 en3 g3 vdd vss pclk_chain_n wfn=0.65u wfp=0.3u lfp=0.18u

* CHAIN 4, S4 GATE
xchain4 en4 g4 vdd vss pclk_chain_n wfn=1.4u wfp=0.4u lfp=0.18u

* CHAIN 5, S5 GATE
xchain5 en5 g5 vdd vss pclk_chain_n wfn=3.2u wfp=0.85u

* CHAIN 6, S6 GATE
xchain6 en6 g6b vdd vss pclk_chain_p wcp=5.3u wcn=0.6u lcn=0.25u

* CHAIN 7, S7 GATE
xchain7 en7 g7b vdd vss pclk_chain_p wbp=0.3u lbp=0.18u wcp=1.3u wcn=0.3u

* CHAIN 8, S8 GATE
xchain8 en8 g8b vdd vss pclk_chain_p wbp=0.3u lbp=0.18u wcp=0.8u wcn=0.3u

* CHAIN 9, S9 GATE
xchain9 en9 g9b vdd vss pclk_chain_p wcp=2u wcn=0.3u lcn=0.5u

.ends
