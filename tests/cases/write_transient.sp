P10T transient write at a fixed wordline level

* Level that WL settles at, the bit written, and the ramp time of the row lines
.param level=0.5 data=0 ramp=250n

* Cell holding the inverse of the data, BL at the new data
xdut bl rbl wl wlb wlpu wlpd rwl vdd 0 p10t
vsupply vdd 0 {vdd}
vbl bl 0 {data*vdd}
vrbl rbl 0 {vdd}
vrwl rwl 0 0
.nodeset v(xdut.q)={(1 - data)*vdd} v(xdut.qb)={data*vdd}

* Row lines ramp slowly to the level and stay there, WLPU with WL, WLB and WLPD as VDD minus WL
vwl wl 0 pwl(0 0 10n 0 {10n + ramp} {level})
ewlb wlb vdd wl 0 -1
ewlpu wlpu 0 wl 0 1
ewlpd wlpd vdd wl 0 -1

.control
set num_threads=1
tran 0.2n 1.3u
let gap = v(xdut.q) - v(xdut.qb)
let last = length(gap) - 1
let start_v = gap[0]
let end_v = gap[last]
let level_v = v(wl)[last]
print start_v end_v level_v
.endc

.end
