P10T read butterfly and read current, the typed deck that benches/read.sp.j2 replaced

* Cell in the read condition, RBL held at VDD
xdut bl rbl wl wlb wlpu wlpd rwl vdd 0 p10t
vsupply vdd 0 {vdd}
vbl bl 0 {vdd}
vrbl rbl 0 {vdd}
vwl wl 0 0
vwlb wlb 0 {vdd}
vwlpu wlpu 0 0
vwlpd wlpd 0 {vdd}
vrwl rwl 0 {vdd}

* Forcing resistors, one closed and one open at a time
vforce force 0 0
rforceq force xdut.q 1m
rforceqb force xdut.qb 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let top = @vsupply[dc]
set top = $&top

* Read current with Q forced to 0
op
let iread_ua = -i(vrbl) * 1e6
print iread_ua

* Sweep Q and record QB
dc vforce 0 $top 1m
wrdata butterfly_q.txt v(xdut.q) v(xdut.qb)

* Sweep QB and record Q
alter rforceq = 1T
alter rforceqb = 1m
dc vforce 0 $top 1m
wrdata butterfly_qb.txt v(xdut.q) v(xdut.qb)
.endc

.end
