P10T standby leakage, the typed deck that benches/standby.sp.j2 replaced

* Cell holding 0, with its own sources
xzero bl0 rbl0 wl0 wlb0 wlpu0 wlpd0 rwl0 vdd0 vss0 p10t
vsupply0 vdd0 0 {vdd}
vground0 vss0 0 0
vbl0 bl0 0 {vdd}
vrbl0 rbl0 0 {vdd}
vwlb0 wlb0 0 {vdd}
vwlpd0 wlpd0 0 {vdd}
vwl0 wl0 0 0
vwlpu0 wlpu0 0 0
vrwl0 rwl0 0 0

* Cell holding 1, with its own sources
xone bl1 rbl1 wl1 wlb1 wlpu1 wlpd1 rwl1 vdd1 vss1 p10t
vsupply1 vdd1 0 {vdd}
vground1 vss1 0 0
vbl1 bl1 0 {vdd}
vrbl1 rbl1 0 {vdd}
vwlb1 wlb1 0 {vdd}
vwlpd1 wlpd1 0 {vdd}
vwl1 wl1 0 0
vwlpu1 wlpu1 0 0
vrwl1 rwl1 0 0

.nodeset v(xzero.q)=0 v(xzero.qb)={vdd} v(xone.q)={vdd} v(xone.qb)=0

.control
set num_threads=1
op
let supply = @vsupply0[dc]

* Check that each copy holds its state
let gap0 = v(xzero.qb) - v(xzero.q)
let gap1 = v(xone.q) - v(xone.qb)
if gap0 < 0.8 * supply
  let held = gap0 * 1000
  echo leak0_start_mv = $&held
  echo Error: standby bench: the copy that should hold 0 does not
end
if gap1 < 0.8 * supply
  let held = gap1 * 1000
  echo leak1_start_mv = $&held
  echo Error: standby bench: the copy that should hold 1 does not
end

* Sum the currents that the sources at VDD deliver to each copy
let leak0 = -(i(vsupply0) + i(vbl0) + i(vrbl0) + i(vwlb0) + i(vwlpd0))
let leak1 = -(i(vsupply1) + i(vbl1) + i(vrbl1) + i(vwlb1) + i(vwlpd1))

* Sum the currents that return through the sources at 0 V, which must balance the sums above
let return0 = i(vground0) + i(vwl0) + i(vwlpu0) + i(vrwl0)
let return1 = i(vground1) + i(vwl1) + i(vwlpu1) + i(vrwl1)
if gap0 >= 0.8 * supply
  let leak0_pa = leak0 * 1e12
  let power0_pw = leak0 * supply * 1e12
  let return0_pa = return0 * 1e12
  print leak0_pa power0_pw return0_pa
end
if gap1 >= 0.8 * supply
  let leak1_pa = leak1 * 1e12
  let power1_pw = leak1 * supply * 1e12
  let return1_pa = return1 * 1e12
  print leak1_pa power1_pw return1_pa
end
.endc

.end
