P10T gap between Q and QB holding 1, a second opinion on the start-threshold netlists

* Cell in the hold condition, holding 1
xdut bl rbl wl wlb wlpu wlpd rwl vdd 0 p10t
vsupply vdd 0 {vdd}
vbl bl 0 {vdd}
vrbl rbl 0 {vdd}
vwl wl 0 0
vwlb wlb 0 {vdd}
vwlpu wlpu 0 0
vwlpd wlpd 0 {vdd}
vrwl rwl 0 0
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
op
let gap_ratio = (v(xdut.q) - v(xdut.qb)) / @vsupply[dc]
print gap_ratio
.endc

.end
