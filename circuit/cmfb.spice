* cmfb: common-mode feedback (architecture: Blocks). Two res_high_po sense resistors take the
* output common mode to CMS; the pair compares it with VCM. MC (CMS side) drains into the PMOS
* diode MDC, whose gate VC sets the output-leg sources of both cf_out: a rise of the output CM
* raises MC's current, lowers VC, raises the current into HZP and HZN, and the inverting output
* stages bring OUTP and OUTN back down. VC is a diode node (1/gm), so its pole sits far above
* the loop's crossover; the loop is compensated by the Miller Cc of out_ab.
* Sense resistors 2 MOhm each (w=0.35, one instance each): 0.125 uA at 0.25 V of differential
* swing per side, small against Rf's 0.4 uA. CMS sits at VCM: no DC current at rest.
* Authority: MDC is four units W=1 L=4 and each cf_out source eight, so the CMFB can push twice
* the rest current, up to ~4.4 uA, into each HZ (what pulls the outputs off VDD at power-up).
* DC accuracy (design review R1, output CM within 10 mV of VCM): the CM error is
* 2 (I_needed - I_tail/2)/gm_eff. The tail (nine units and a W=1 L=12 trimmer, ~2.3 uA) is set
* so that the pair balances at tt when the sources carry what cf_out needs (-0.2 mV, ac bench).
* Loop gain: 45 k of source degeneration in the pair, so the CM loop crosses near 150 kHz with
* ~58 deg (stability bench, tt): without it, after the sources were doubled, it crossed at
* 350 kHz with 22 deg.
* Current: tail ~2.3 uA.
.subckt cmfb VDD VSS OUTP OUTN VCM VC NB
xrsp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=2031
xrsn OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=2031
* 0.5 pF across each sense resistor: the sense's pole (1 MOhm against the pair's gate and the
* resistors' own capacitance, near 0.6 MHz) sat close to the loop's crossover and left 42 deg of
* margin at tt (stability bench); the capacitors make CMS follow the outputs above it.
xcsp OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcsn OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xmc VC CMS sc VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmr rr VCM sr VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdc sc ct VSS sky130_fd_pr__res_high_po w=1.41 l=193
xrdr sr ct VSS sky130_fd_pr__res_high_po w=1.41 l=193
* tail: a common-mode current, so one draw (m) serves
xmt ct NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 ct NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc1 VC VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc2 VC VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc3 VC VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc4 VC VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MR drains into a twin diode, so both halves of the pair see the same V_DS (no systematic offset)
xmdr1 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdr2 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdr3 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdr4 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb
