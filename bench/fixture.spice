* fixture: the amplifier in the specification's common conditions, shared by the amplifier benches
.include ../circuit/docent_gain.spice
* estimated wire loads of the top's nets (docent/wires.py); norton's wiring is in its extraction
.include ../circuit/wires_top.spice
.include conditions.spice
xdut VDD 0 INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5 docent_gain
