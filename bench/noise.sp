* noise: input-referred differential noise density at 1 kHz, x32 (rows noise_x32 and
* noise_x32_typical). .noise of V(OUTP,OUTN) with the differential input source vid as the
* reference, at 1 kHz: inoise in nV/rtHz. The 200 ohm per side are part of the fixture and count.
* The sparse solver stays (KLU breaks .noise). For the design review (R11) the per-device output
* noise at 1 kHz goes to noise_contrib.txt, and bench/noise_post.py prints the five largest,
* referred to the input. On norton's extraction it names each finger and resistor segment after
* its schematic device, matched through the net names that the extraction keeps.
.include fixture.spice
.param code=5
vdd VDD 0 dc {vdd}
vicm SN 0 dc 0.9
vid SP SN dc 0 ac 1
.control
noise v(outp,outn) vid lin 1 1k 1k 1
setplot noise1
let f_hz = frequency
let vn_nv = 1e9*inoise_spectrum
let gain_1k = onoise_spectrum/inoise_spectrum
print f_hz vn_nv gain_1k
print all > noise_contrib.txt

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
