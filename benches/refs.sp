kaot charge-pump references: UP and DN currents over VCTRL at trim codes 16 and 31
.option wnflag=1
* the VCTRL figures are differences of about 0.01 % of ICP, well inside the default reltol of 1e-3
.option reltol=1e-6

xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias
xsink iref vcasn dn irefp 0 kaot_cp_sink
xsource irefp vcasp up trim vdd kaot_cp_source
xtrim vdd 0 irefp trim4 trim3 trim2 trim1 trim0 trim kaot_cp_trim
vsupply vdd 0 {vdd}
ibias vdd iref 20u
* until the op-amp exists its bias current is drawn into a fixed level
viopamp iopamp 0 {vdd - 1}

* both outputs meet VCTRL through their own ammeter: i(vup) is IUP out of the source, i(vdn) is IDN into the sink
vctrl vctrl 0 1.65
vup up vctrl 0
vdn vctrl dn 0

* code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

.control
set num_threads=1

op
let supply = v(vdd)
set supply = $&supply

foreach code 16 31
  if $code = 31
    alter vtrim3 dc = $supply
    alter vtrim2 dc = $supply
    alter vtrim1 dc = $supply
    alter vtrim0 dc = $supply
  end

  * reference point at 1.65 V
  alter vctrl dc = 1.65
  op
  let icp = (i(vup) + i(vdn)) / 2
  let middle = i(vup) - i(vdn)
  set icp = $&icp
  set middle = $&middle
  if $code = 16
    let sys_pct = 100 * middle / icp
    print sys_pct
  end

  * every point of the sweep
  dc vctrl 0.8 2.5 0.1
  let up = i(vup)
  let down = i(vdn)
  let point = 0
  while point < length(up)
    let iup_ua = 1e6 * up[point]
    let idn_ua = 1e6 * down[point]
    let vctrl_pct = 100 * abs(up[point] - down[point] - $middle) / $icp
    print iup_ua idn_ua vctrl_pct
    let point = point + 1
  end
end
.endc
.end
