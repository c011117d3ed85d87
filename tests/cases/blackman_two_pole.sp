* Blackman's formula on a two-pole loop, probed as bench/loops.sp probes the amplifier
* Run by the tests in a temporary folder; writes z_alive.txt and z_killed.txt there.
* Loop: port p (Rp || Cp) -> transconductor g1 -> m (Rm || Cm) -> transconductor g2 -> p.
* With g1 = 1 mS, Rm = 1 Meg, g2 = 100 uS, Rp = 100 k: T(0) = 10^4, poles at 1 kHz (m) and
* 200 kHz (p), unity near 440 kHz with about 24 deg of margin. Holding m kills the loop.
g1 m 0 p 0 1m
rm m 0 1meg
cm m 0 159.15494p
g2 0 p m 0 10u
rp p 0 100k
cp p 0 3.9788736p
iinj 0 p dc 0 ac 1
chold m 0 1e-18
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 50 10 100meg
wrdata z_alive.txt v(p)
alter chold c = 1
ac dec 50 10 100meg
wrdata z_killed.txt v(p)
.endc
.end
