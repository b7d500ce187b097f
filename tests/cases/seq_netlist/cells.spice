* fake cell file: pin orders differ from the Verilog connection order on purpose
.subckt fake_nand2 Y B A VDD VSS
xp1 Y A VDD VDD fakep
.ends
.subckt fake_dff Q Q_N CLK D
+ RESET_B VSS VDD
.ends fake_dff
.subckt fake_tiehi L_HI VDD VSS
.ends
.subckt fake_fill_1 VDD VSS
.ends
.subckt fake_antenna A VDD VSS
.ends
