* norton: the drawn core, everything but the resistor arrays and the gain decoder

.subckt norton VDD VSS VGP VGN OUTP OUTN VCM IBIAS T0 T1 T2 T3 T4 T5
xbias VDD VSS IBIAS PB ABN ABP bias

* input followers; each takes its virtual ground's current twice
xfap VDD VSS VGP DP XP VCM IBIAS PB ABN ABP cf_ab
xfan VDD VSS VGN DN XN VCM IBIAS PB ABN ABP cf_ab

* crossing paths: one turn of sign, so DP carries I_P - I_N and DN the opposite
xfip VDD VSS XP DN VCM IBIAS PB ABN ABP cf_inv
xfin VDD VSS XN DP VCM IBIAS PB ABN ABP cf_inv

* output followers and stages
xcop VDD VSS DP HZP VCM VC IBIAS cf_out
xcon VDD VSS DN HZN VCM VC IBIAS cf_out
xoap VDD VSS HZP OUTP ABN ABP IBIAS PB out_ab
xoan VDD VSS HZN OUTN ABN ABP IBIAS PB out_ab

* common mode acts at HZP and HZN only: a current added at both virtual grounds cancels in DP, DN
xcm VDD VSS OUTP OUTN VCM VC IBIAS cmfb

* trim current between the virtual grounds; raising T raises Vod
xtrim VDD VSS VCM VGP VGN T0 T1 T2 T3 T4 T5 IBIAS PB cdn6
.ends norton
