P10T write margin by wordline sweep, the typed deck that benches/write.sp.j2 replaced

* The nominal device supply vnominal, the end of every wordline sweep, comes from the kit's [spice] include

* Bit being written, and whether WLPU and WLPD sit at their write levels before WL moves
.param data=0 assist=0

* Cell in the write condition, BL holding the new data
xdut bl rbl wl wlb wlpu wlpd rwl vdd 0 p10t
vsupply vdd 0 {vdd}
vnominal nominal 0 {vnominal}
vbl bl 0 {data*vdd}
vrbl rbl 0 {vdd}
vrwl rwl 0 0

* Row lines, WLPU with WL, WLB and WLPD as VDD minus WL
* Past VDD they stay at their write levels, so only WL overdrives the gate
vwl wl 0 0
bwlb wlb 0 v = max(v(vdd) - v(wl), 0)
bwlpu wlpu 0 v = assist*v(vdd) + (1 - assist)*min(v(wl), v(vdd))
bwlpd wlpd 0 v = (1 - assist)*max(v(vdd) - v(wl), 0)

* Old value, the inverse of the data
.nodeset v(xdut.q)={(1 - data)*vdd} v(xdut.qb)={data*vdd}

.control
set num_threads=1
set unit = _mv
set start = _start_mv
let supply = @vsupply[dc]
let nominal = @vnominal[dc]
set supply = $&supply
set nominal = $&nominal

foreach mode 0 1
  set valid = 0
  set stem = wm
  if $mode = 1
    set stem = wm_assist
  end
  foreach bit 0 1
    alterparam data = $bit
    alterparam assist = $mode
    reset
    dc vwl 0 $nominal 1m

    * Gap between Q and QB, positive while the old value holds
    let gap = v(xdut.q) - v(xdut.qb)
    if $bit = 1
      let gap = -gap
    end
    let line = v(wl)
    let points = length(gap)

    * Check that this sweep ran, with BL at the new data
    set held = 1
    if abs(v(bl)[0] - $bit * $supply) > 1e-6
      echo Error: write bench: no sweep ran for writing $bit
      set held = 0
    end

    * Check the old value at WL = 0
    if $held = 1
      if gap[0] < 0.8 * $supply
        let gap_mv = gap[0] * 1000
        echo $stem$bit$start = $&gap_mv
        set held = 0
        * Under the assist only leakage holds Q, so a lost value only leaves out that figure
        if $mode = 0
          echo Error: write bench: the cell does not hold the old value before writing $bit
        end
      end
    end

    * Find the first point where Q crosses QB in the direction of the write
    if $held = 1
      let k = 1
      while k < points
        if gap[k] < 0
          break
        end
        let k = k + 1
      end
      if k < points
        let flip = line[k - 1] + (line[k] - line[k - 1]) * gap[k - 1] / (gap[k - 1] - gap[k])
      else
        let flip = line[points - 1]
      end
      let margin = ($supply - flip) * 1000
      echo $stem$bit$unit = $&margin
    end

    * Keep writing 0 for the worse of both directions
    if $bit = 0
      set valid = $held
      if $held = 1
        set first = $&margin
      end
    else
      if $valid + $held = 2
        let worst = margin
        if $first < margin
          let worst = $first
        end
        echo $stem$unit = $&worst
      end
    end
  end
end
.endc

.end
