* cmfb: common-mode feedback from the output common mode to VC, the gate of the output-leg sources

.subckt cmfb VDD VSS OUTP OUTN VCM VC NB

* sense, 2 MOhm a side: 0.125 uA at 0.25 V of swing, small against Rf
* 0.5 pF across each resistor: CMS follows the outputs above ~0.6 MHz, so the sense adds no pole
* near the loop's crossover
xrsp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=2031
xrsn OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=2031
xcsp OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcsn OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* error pair, 135 k of degeneration a side: the crossover stays near 85 kHz (130 kHz at ss with low
* resistors), below the poles of CMS and of the outputs
xmc VC CMS sc VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmr rr VCM sr VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdc sc ct VSS sky130_fd_pr__res_high_po w=1.41 l=579
xrdr sr ct VSS sky130_fd_pr__res_high_po w=1.41 l=579
* tail: six units as cf_out's sinks were before their source resistors (ct sits near 0.14 V, with
* no room for 75 mV more), so rr tracks VC and cc starts near its final charge at power-on
xmt ct NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load: a mirror at DC, a diode above the corner of rb and cc
* The VC side's gate lg takes rr through rb and VC through cc. At DC the load is a mirror, so the
* pair balances whatever current the cf_out sources need. Above 1/(pi rb cc) ~ 16 kHz it is a
* diode again, so the loop keeps the single pole of out_ab's Miller capacitor at crossover. A
* longer rb cc buys phase but lengthens the start-up tail (cc must settle through rb).
xmdc1 VC lg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc2 VC lg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc3 VC lg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc4 VC lg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdr1 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdr2 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdr3 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdr4 rr rr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb rr lg VSS sky130_fd_pr__res_high_po w=0.35 l=4062
xcc lg VC sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends cmfb
