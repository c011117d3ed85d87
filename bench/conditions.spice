* conditions: the sources and loads of the specification's common conditions, around xdut.
* Supply {vdd} and temperature from the corner (signoff sets them): each bench writes its own VDD
* source (dc {vdd}, or a ramp from 0 for the power-up benches). VCM is an ideal 0.9 V source;
* IBIAS takes 1 uA from a current source that hangs from the VDD source, so the bias current is
* part of the supply current. Inputs: the bench drives SP and SN; 200 ohm per side reach INP and
* INN. Each output carries 5 pF. Gain code G = {code}, fine code F = {fcode} (0: 0 dB), trim code
* T = {tcode} (32: mid-scale); logic inputs at 0 or {vdd}. Every source here is dc, so the op and
* every other bench see fixed levels; bench/powerup.spice ramps them with VDD by alter, in the
* power-up benches only.
.param code=5 tcode=32 fcode=0
vcm VCM 0 dc 0.9
ibias VDD IBIAS dc 1u
vg0 G0 0 dc {vdd*(code-2*floor(code/2))}
vg1 G1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vg2 G2 0 dc {vdd*floor(code/4)}
vf0 F0 0 dc {vdd*(fcode-2*floor(fcode/2))}
vf1 F1 0 dc {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf2 F2 0 dc {vdd*floor(fcode/4)}
vt0 T0 0 dc {vdd*(tcode-2*floor(tcode/2))}
vt1 T1 0 dc {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vt2 T2 0 dc {vdd*(floor(tcode/4)-2*floor(tcode/8))}
vt3 T3 0 dc {vdd*(floor(tcode/8)-2*floor(tcode/16))}
vt4 T4 0 dc {vdd*(floor(tcode/16)-2*floor(tcode/32))}
vt5 T5 0 dc {vdd*floor(tcode/32)}
rsp SP INP 200
rsn SN INN 200
clp OUTP 0 5p
cln OUTN 0 5p
