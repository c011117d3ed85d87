* kick: 50 nA for 2 us into XP (cf_inv P's virtual ground) from the operating point, with the
* outputs free; shows that the amplifier settles where the loops bench cannot read cf_inv's
* return ratio (x32 with the input common mode at 0.85 V: --at vicm=0.85)
.include fixture.spice
.param code=5 vicm=0.9
vdd VDD 0 dc {vdd}
vip SP 0 dc {vicm}
vin SN 0 dc {vicm}
ik 0 xdut.xcore.xp pwl(0 0 10u 0 10.01u 50n 12u 50n 12.01u 0)

.option klu
.control
tran 20n 600u
let dx = abs(v(xdut.xcore.xp) - v(xdut.xcore.xp)[0])
meas tran kick_v max dx from=10u to=14u
meas tran mid_v max dx from=100u to=200u
meas tran late_v max dx from=400u to=600u
* XP's largest deviation during the kick, from 100 to 200 us, and from 400 to 600 us
let kick_mv = kick_v*1e3
let mid_nv = mid_v*1e9
let late_nv = late_v*1e9
print kick_mv mid_nv late_nv

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
