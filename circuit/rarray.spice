* rarray: one side of the gain network, R1 string with transmission-gate taps and tapped Rf
* the tap of code c reaches VG through its gate, R1(c) = 2^(5-c) units (20 k at x32, 640 k at x1);
* Rf(F) is 32, 36, 40, 45, 51 or 57 units for the fine code F = 0..5, each tap behind a copy of the
* code-0 gate, so Ron cancels in Rf/R1; the string beyond the selected tap hangs from it
* unit: res_high_po w=1.41 l=85.635 (20.0 k at tt); the first string unit is l=84.765 (19.8 k)
* so that the 200 ohm source completes it

.subckt rarray VDD VSS IN VG OUT S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B SF0 SF1 SF2 SF3 SF4 SF5 SF0B SF1B SF2B SF3B SF4B SF5B

* r1 string
xr1u1 IN tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=84.765
xr1u2 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u3 tap4 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u4 n3 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u5 tap3 n5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u6 n5 n6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u7 n6 n7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u8 n7 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u9 tap2 n9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u10 n9 n10 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u11 n10 n11 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u12 n11 n12 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u13 n12 n13 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u14 n13 n14 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u15 n14 n15 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u16 n15 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u17 tap1 n17 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u18 n17 n18 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u19 n18 n19 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u20 n19 n20 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u21 n20 n21 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u22 n21 n22 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u23 n22 n23 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u24 n23 n24 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u25 n24 n25 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u26 n25 n26 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u27 n26 n27 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u28 n27 n28 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u29 n28 n29 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u30 n29 n30 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u31 n30 n31 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1u32 n31 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635

* rf string, node f<k> after k units from OUT; fine taps at f32 f36 f40 f45 f51 f57
* 32 x 10^(F/20) rounded to whole units: at most 0.062 dB off at F = 2
xrfu1 OUT f1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu2 f1 f2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu3 f2 f3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu4 f3 f4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu5 f4 f5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu6 f5 f6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu7 f6 f7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu8 f7 f8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu9 f8 f9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu10 f9 f10 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu11 f10 f11 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu12 f11 f12 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu13 f12 f13 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu14 f13 f14 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu15 f14 f15 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu16 f15 f16 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu17 f16 f17 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu18 f17 f18 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu19 f18 f19 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu20 f19 f20 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu21 f20 f21 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu22 f21 f22 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu23 f22 f23 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu24 f23 f24 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu25 f24 f25 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu26 f25 f26 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu27 f26 f27 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu28 f27 f28 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu29 f28 f29 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu30 f29 f30 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu31 f30 f31 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu32 f31 f32 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu33 f32 f33 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu34 f33 f34 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu35 f34 f35 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu36 f35 f36 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu37 f36 f37 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu38 f37 f38 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu39 f38 f39 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu40 f39 f40 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu41 f40 f41 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu42 f41 f42 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu43 f42 f43 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu44 f43 f44 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu45 f44 f45 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu46 f45 f46 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu47 f46 f47 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu48 f47 f48 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu49 f48 f49 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu50 f49 f50 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu51 f50 f51 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu52 f51 f52 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu53 f52 f53 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu54 f53 f54 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu55 f54 f55 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu56 f55 f56 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfu57 f56 f57 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635

* tap gates lean on lvt nmos: at ss, 1.7 V, -20 C a plain nfet_01v8 at 0.9 V has its body-raised
* threshold near its 0.8 V of gate drive. nfet_01v8_lvt L 0.15 gives 16.6 k um at W 6 (42 k um at
* W 1, narrow-width rise), pfet_01v8_lvt L 0.35 24 k um, and gate area loads VG. The code-0 gate
* is 2 nmos fingers W 6 and 2 pmos fingers W 1, about 1.2 k at ss_cold (0.17 % of R1); code c has
* 2 * 2^c fingers of each, so Ron/R1 is the same at every code. The fingers of one gate share one
* mismatch draw through m: a 10 % Ron error is 0.02 % of gain.
* junctions: a finger shares each 0.29 um stripe with its neighbour, ad = as = 0.145 W,
* pd = ps = W + 0.29
* tap gates, vg side on the drain
* code 5
xmn5 VG S5 tap5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=64 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmp5 VG S5B tap5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=64 ad=0.145 as=0.145 pd=1.29 ps=1.29
* code 4
xmn4 VG S4 tap4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=32 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmp4 VG S4B tap4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=32 ad=0.145 as=0.145 pd=1.29 ps=1.29
* code 3
xmn3 VG S3 tap3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=16 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmp3 VG S3B tap3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=16 ad=0.145 as=0.145 pd=1.29 ps=1.29
* code 2
xmn2 VG S2 tap2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=8 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmp2 VG S2B tap2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=8 ad=0.145 as=0.145 pd=1.29 ps=1.29
* code 1
xmn1 VG S1 tap1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=4 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmp1 VG S1B tap1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 ad=0.145 as=0.145 pd=1.29 ps=1.29
* code 0
xmn0 VG S0 tap0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmp0 VG S0B tap0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.145 as=0.145 pd=1.29 ps=1.29

* fine tap gates, each a copy of the code-0 gate, so Ron/Rf stays within 0.1 % of Ron/R1
* and the cancellation holds to a few thousandths of a dB; vg side on the drain
xmf0n VG SF0 f32 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmf0p VG SF0B f32 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf1n VG SF1 f36 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmf1p VG SF1B f36 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf2n VG SF2 f40 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmf2p VG SF2B f40 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf3n VG SF3 f45 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmf3p VG SF3B f45 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf4n VG SF4 f51 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmf4p VG SF4B f51 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf5n VG SF5 f57 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xmf5p VG SF5B f57 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.145 as=0.145 pd=1.29 ps=1.29

.ends rarray
