* an instance of a subcircuit that is not defined
.subckt docent_gain VDD VSS IN OUT
xa VDD VSS IN OUT nothere
.ends docent_gain
