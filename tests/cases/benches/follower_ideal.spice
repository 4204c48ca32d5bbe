* ramp12 follower stand-in: while rst is low, ${ohm} Ohm drives mid to ${gain} times the ramp less ${offset} V,
* less a drift of ${drift} V/s and a kick of ${kick} V decaying in ${decay} s, both from ${start} s. The
* operating point runs at 0 s, so it sees neither.
.subckt ramp12_follower_copy ramp mid rst iref vdd vss
bfollow vss mid i=u(0.6-v(rst,vss))*(${gain}*v(ramp,vss)-${offset}-${drift}*(time-${start})*u(time-${start})-${kick}*exp(-(time-${start})/${decay})*u(time-${start})-v(mid,vss))/${ohm}
.ends
