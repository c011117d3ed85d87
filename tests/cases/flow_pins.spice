* the pins of norton and gain_dec, for the bus widths that cal_flow compares
.subckt norton VDD VSS VGP VGN OUTP OUTN VCM IBIAS
+ T0 T1 T2 T3 T4 T5
.ends
.subckt gain_dec VDD VSS G0 G1 G2 F0 F1 F2 S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B
.ends
