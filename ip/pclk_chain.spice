* Every stage is skewed so that the edge which opens a switch is fast and the edge which closes it
* is slow. Junction areas follow the kit's formula for one finger, from each device's width.

* FIRST STAGE
* Shared by every output of a chain.
.subckt pclk_chain_first en enb vdd vss wap=1u wan=0.3u lan=1u
xap enb en vdd vdd sg13_lv_pmos w={wap} l=0.13u ng=1 as={wap*0.34u} ad={wap*0.34u}
+ ps={2*(wap+0.34u)} pd={2*(wap+0.34u)}
xan1 enb en stack vss sg13_lv_nmos w={wan} l={lan} ng=1 as={wan*0.34u} ad={wan*0.34u}
+ ps={2*(wan+0.34u)} pd={2*(wan+0.34u)}
xan2 stack en vss vss sg13_lv_nmos w={wan} l={lan} ng=1 as={wan*0.34u} ad={wan*0.34u}
+ ps={2*(wan+0.34u)} pd={2*(wan+0.34u)}
.ends

* NMOS GATE STAGE
* Falls fast through one nMOS and rises slowly through the pMOS stack.
.subckt pclk_chain_fall in out vdd vss wn=1u wp=0.3u lstack=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u}
+ ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 out in stack vdd sg13_lv_pmos w={wp} l={lstack} ng=1 as={wp*0.34u} ad={wp*0.34u}
+ ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 stack in vdd vdd sg13_lv_pmos w={wp} l={lstack} ng=1 as={wp*0.34u} ad={wp*0.34u}
+ ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* PMOS GATE STAGE
* Rises fast through one pMOS and falls slowly through the nMOS stack.
.subckt pclk_chain_rise in out vdd vss wp=1u wn=0.3u lstack=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u}
+ ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn1 out in stack vss sg13_lv_nmos w={wn} l={lstack} ng=1 as={wn*0.34u} ad={wn*0.34u}
+ ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 stack in vss vss sg13_lv_nmos w={wn} l={lstack} ng=1 as={wn*0.34u} ad={wn*0.34u}
+ ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends

* NMOS SWITCH CHAIN
* en high drives g high.
.subckt pclk_chain_n en g vdd vss wfn=1u wfp=0.3u lfp=0.13u
xfirst en enb vdd vss pclk_chain_first
xf enb g vdd vss pclk_chain_fall wn={wfn} wp={wfp} lstack={lfp}
.ends

* PMOS SWITCH CHAIN
* en high drives gb low.
.subckt pclk_chain_p en gb vdd vss wbp=0.3u lbp=0.13u wcp=1u wcn=0.3u lcn=0.13u
xfirst en enb vdd vss pclk_chain_first
xb enb delayed vdd vss pclk_chain_fall wn=0.5u wp={wbp} lstack={lbp}
xc delayed gb vdd vss pclk_chain_rise wp={wcp} wn={wcn} lstack={lcn}
.ends

* TRANSMISSION GATE CHAIN
* en high drives g high and gb low.
.subckt pclk_chain_tg en g gb vdd vss wfn=1u wfp=0.3u lfp=0.13u wbp=0.3u lbp=0.13u wcp=1u
+ wcn=0.3u lcn=0.13u
xfirst en enb vdd vss pclk_chain_first
xf enb g vdd vss pclk_chain_fall wn={wfn} wp={wfp} lstack={lfp}
xb enb delayed vdd vss pclk_chain_fall wn=0.5u wp={wbp} lstack={lbp}
xc delayed gb vdd vss pclk_chain_rise wp={wcp} wn={wcn} lstack={lcn}
.ends
