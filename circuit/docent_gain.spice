* docent_gain: the top cell, norton with one rarray a side and the gain decoder (coarse and fine)

.subckt docent_gain VDD VSS INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5
xcore VDD VSS VGP VGN OUTP OUTN VCM IBIAS T0 T1 T2 T3 T4 T5 norton

* rf crosses: OUTN feeds VGP, OUTP feeds VGN
xrp VDD VSS INP VGP OUTN S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B SF0 SF1 SF2 SF3 SF4 SF5 SF0B SF1B SF2B SF3B SF4B SF5B rarray
xrn VDD VSS INN VGN OUTP S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B SF0 SF1 SF2 SF3 SF4 SF5 SF0B SF1B SF2B SF3B SF4B SF5B rarray
xdec VDD VSS G0 G1 G2 F0 F1 F2 S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B SF0 SF1 SF2 SF3 SF4 SF5 SF0B SF1B SF2B SF3B SF4B SF5B gain_dec
.ends docent_gain
