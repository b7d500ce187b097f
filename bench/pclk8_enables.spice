* Enables of the 8-step variant, each from an sg13g2_inv_1 fed through 1 kohm with 0.1 ns edges,
* as in the 4-step's. Time 0 is the start of the wait phase (c = 23), so c = 0 starts at 225 ns of
* each 800 ns period. S2 to S8 close twice a period, so two pulse trains meet in a kit NOR gate.
.subckt pclk8_enables en1 en2 en3 en4 en5 en6 en7 en8 en9 vlogic vss
vin1 in1 vss pulse(0 {vlogic} 225n 0.1n 0.1n 574.9n 800n)
vin2 in2 vss pulse(0 {vlogic} 225n 0.1n 0.1n 24.9n 800n)
vin2r in2r vss pulse(0 {vlogic} 775n 0.1n 0.1n 24.9n 800n)
vin3 in3 vss pulse(0 {vlogic} 250n 0.1n 0.1n 24.9n 800n)
vin3r in3r vss pulse(0 {vlogic} 750n 0.1n 0.1n 24.9n 800n)
vin4 in4 vss pulse(0 {vlogic} 275n 0.1n 0.1n 24.9n 800n)
vin4r in4r vss pulse(0 {vlogic} 725n 0.1n 0.1n 24.9n 800n)
vin5 in5 vss pulse(0 {vlogic} 300n 0.1n 0.1n 24.9n 800n)
vin5r in5r vss pulse(0 {vlogic} 700n 0.1n 0.1n 24.9n 800n)
vin6 in6 vss pulse(0 {vlogic} 325n 0.1n 0.1n 24.9n 800n)
vin6r in6r vss pulse(0 {vlogic} 675n 0.1n 0.1n 24.9n 800n)
vin7 in7 vss pulse(0 {vlogic} 350n 0.1n 0.1n 24.9n 800n)
vin7r in7r vss pulse(0 {vlogic} 650n 0.1n 0.1n 24.9n 800n)
vin8 in8 vss pulse(0 {vlogic} 375n 0.1n 0.1n 24.9n 800n)
vin8r in8r vss pulse(0 {vlogic} 625n 0.1n 0.1n 24.9n 800n)
vin9 in9 vss pulse({vlogic} 0 400n 0.1n 0.1n 224.9n 800n)
rin1 in1 inr1 1k
rin9 in9 inr9 1k
xnor2 inr2 in2 in2r vlogic vss sg13g2_nor2_1
xnor3 inr3 in3 in3r vlogic vss sg13g2_nor2_1
xnor4 inr4 in4 in4r vlogic vss sg13g2_nor2_1
xnor5 inr5 in5 in5r vlogic vss sg13g2_nor2_1
xnor6 inr6 in6 in6r vlogic vss sg13g2_nor2_1
xnor7 inr7 in7 in7r vlogic vss sg13g2_nor2_1
xnor8 inr8 in8 in8r vlogic vss sg13g2_nor2_1
xinv1 en1 inr1 vlogic vss sg13g2_inv_1
xinv2 en2 inr2 vlogic vss sg13g2_inv_1
xinv3 en3 inr3 vlogic vss sg13g2_inv_1
xinv4 en4 inr4 vlogic vss sg13g2_inv_1
xinv5 en5 inr5 vlogic vss sg13g2_inv_1
xinv6 en6 inr6 vlogic vss sg13g2_inv_1
xinv7 en7 inr7 vlogic vss sg13g2_inv_1
xinv8 en8 inr8 vlogic vss sg13g2_inv_1
xinv9 en9 inr9 vlogic vss sg13g2_inv_1
.ends
