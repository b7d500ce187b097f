.include pclk_chain.spice

.subckt pclk8_driver en1 en2 en3 en4 en5 en6 en7 en8 en9 g1 g2 g2b g3 g3b g4 g4b g5 g5b g6 g6b g7
+ g7b g8 g8b g9b vdd vss

* Chains are the cells of pclk_chain.spice. The first stage's long stack (0.3u/1u) sets most of the dead
* time: driver8_dead gives at least 0.353 ns at ff_hot over 30 mismatch samples and at most 0.84 ns at
* ss_cold. Final stages are sized for a fan-out near 5 on the fast edge.

* CHAIN 1, S1 GATE
xchain1 en1 g1 vdd vss pclk_chain_n wfn=1u wfp=0.3u lfp=0.5u

* CHAIN 2, S2 GATES
xchain2 en2 g2 g2b vdd vss pclk_chain_tg wfn=0.6u wfp=0.3u wcp=0.5u

* CHAIN 3, S3 GATES
xchain3 en3 g3 g3b vdd vss pclk_chain_tg wfn=0.8u wfp=0.3u wcp=0.5u

* CHAIN 4, S4 GATES
xchain4 en4 g4 g4b vdd vss pclk_chain_tg wfn=1.4u wfp=0.4u wcp=0.5u

* CHAIN 5, S5 GATES
xchain5 en5 g5 g5b vdd vss pclk_chain_tg wfn=3u wfp=0.8u wcp=0.5u

* CHAIN 6, S6 GATES
* In chains 6 to 8 the f stage's stack is 0.35u long so that the small nMOS gate of a pMOS-led switch
* comes on after the outgoing pMOS gate is off. At 0.13u the S6 to S7 dead time read 0.28 ns at ff_hot.
xchain6 en6 g6 g6b vdd vss pclk_chain_tg wfn=0.5u wfp=0.3u lfp=0.35u wcp=5u wcn=0.6u lcn=0.25u

* CHAIN 7, S7 GATES
xchain7 en7 g7 g7b vdd vss pclk_chain_tg wfn=0.5u wfp=0.3u lfp=0.35u wcp=1.4u wcn=0.3u

* CHAIN 8, S8 GATES
xchain8 en8 g8 g8b vdd vss pclk_chain_tg wfn=0.5u wfp=0.3u lfp=0.35u wcp=1.2u wcn=0.3u

* CHAIN 9, S9 GATE
xchain9 en9 g9b vdd vss pclk_chain_p wcp=2u wcn=0.3u lcn=0.5u

.ends
