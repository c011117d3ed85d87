* gain_dec before the fine-step section: cal_flow must refuse a block that drives F pins
.subckt norton VDD VSS VGP VGN OUTP OUTN VCM IBIAS T0 T1 T2 T3 T4 T5
.ends
.subckt gain_dec VDD VSS G0 G1 G2 S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B
.ends
