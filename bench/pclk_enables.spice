* Each enable comes from an sg13g2_inv_1, the output stage of the sequencer's flip-flops, fed
* through 1 kohm with 0.1 ns edges. Time 0 is the start of the wait phase (c = 11), so c = 0
* starts at 125 ns of each 400 ns period. S2 to S4 close twice a period, so two pulse trains
* meet in a kit NOR gate.
.subckt pclk_enables en1 en2 en3 en4 en5 vlogic vss
vin1 in1 vss pulse(0 {vlogic} 125n 0.1n 0.1n 274.9n 400n)
vin2 in2 vss pulse(0 {vlogic} 125n 0.1n 0.1n 24.9n 400n)
vin2r in2r vss pulse(0 {vlogic} 375n 0.1n 0.1n 24.9n 400n)
vin3 in3 vss pulse(0 {vlogic} 150n 0.1n 0.1n 24.9n 400n)
vin3r in3r vss pulse(0 {vlogic} 350n 0.1n 0.1n 24.9n 400n)
vin4 in4 vss pulse(0 {vlogic} 175n 0.1n 0.1n 24.9n 400n)
vin4r in4r vss pulse(0 {vlogic} 325n 0.1n 0.1n 24.9n 400n)
vin5 in5 vss pulse({vlogic} 0 200n 0.1n 0.1n 124.9n 400n)
rin1 in1 inr1 1k
rin5 in5 inr5 1k
xnor2 inr2 in2 in2r vlogic vss sg13g2_nor2_1
xnor3 inr3 in3 in3r vlogic vss sg13g2_nor2_1
xnor4 inr4 in4 in4r vlogic vss sg13g2_nor2_1
xinv1 en1 inr1 vlogic vss sg13g2_inv_1
xinv2 en2 inr2 vlogic vss sg13g2_inv_1
xinv3 en3 inr3 vlogic vss sg13g2_inv_1
xinv4 en4 inr4 vlogic vss sg13g2_inv_1
xinv5 en5 inr5 vlogic vss sg13g2_inv_1
.ends
