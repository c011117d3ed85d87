* thd: total harmonic distortion at x32 (specification row thd_x32)
* A 1 kHz sine sized for 1.0 Vpp differential output at code 5 (Vid = 0.5 V / 32 peak, half on
* each side in antiphase, about VCM, and 10^(F/20) times less at a fine code F); after 4 ms of
* settling, eight whole periods of Vod go to thd.txt, and the post script (docent.thd) takes
* 20 log10 of the rms of harmonics 2..9 over the fundamental.
.include fixture.spice
.param code=5
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
vdd VDD 0 dc {vdd}
vip SP 0 dc 0.9 sin(0.9 {0.25/2^min(code,5)/10^(min(fcode,5)/20)} 1k)
vin SN 0 dc 0.9 sin(0.9 {-0.25/2^min(code,5)/10^(min(fcode,5)/20)} 1k)
.option klu
.control
* a 2 us step cap: 1 us gave thd_db within 0.01 dB at tt and ss_hot for twice the time
tran 2u 12m 0 2u
let vod = v(outp)-v(outn)
wrdata thd.txt vod
meas tran vod_pp pp vod from=4m to=12m
print vod_pp

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
