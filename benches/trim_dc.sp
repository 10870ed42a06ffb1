kaot_cp_trim DC step of the UP current at every trim code, with the trim on the source's TRIM port under kaot_cp_bias
* corner, temperature and supply, written by make into the run folder; the bias makes the cascode gates,
* so the parameters vcasn and vcasp there are not used
.include conditions.spice
.include ../../netlist/kaot_cp_bias.spice
.include ../../netlist/kaot_cp_sink.spice
.include ../../netlist/kaot_cp_source.spice
.include ../../netlist/kaot_cp_trim.spice
.option wnflag=1
.option reltol=1e-6

* wired as in kaot_cp, with both outputs held at mid-rail until the steering switches exist
xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias
xsink iref vcasn dn vbp 0 kaot_cp_sink
xsource vbp vcasp up trim vdd kaot_cp_source
xtrim vdd 0 vbp trim4 trim3 trim2 trim1 trim0 tout kaot_cp_trim
vsupply vdd 0 {vdd}
ibias vdd iref 20u
viopamp iopamp 0 {vdd - 1}
vup up 0 1.65
vdn dn 0 1.65
* ammeter of the trim's own current into the TRIM port
vtout tout trim 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

.control
set num_threads=1
let iup = vector(32)

* bias with every bit off
op
let vdd_v = v(vdd)
let vbp_v = v(vbp)
let vcasp_v = v(vcasp)
let vcasn_v = v(vcasn)
let vtrim_c00_v = v(trim)
let idn_na = -i(vdn) * 1e9
print vdd_v vbp_v vcasp_v vcasn_v vtrim_c00_v idn_na
* a vector lives in the plot of its analysis, so values kept across analyses are variables
set supply = $&vdd_v
set idn = $&idn_na

* every code; IUP is the source's OUT current into the + node of vup
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = $supply * ($code % 2)
  let level1 = $supply * (floor($code / 2) % 2)
  let level2 = $supply * (floor($code / 4) % 2)
  let level3 = $supply * (floor($code / 8) % 2)
  let level4 = $supply * (floor($code / 16) % 2)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  op
  let iup[$code] = i(vup) * 1e9
  let iup_c{$code}_na = i(vup) * 1e9
  let iout_c{$code}_na = i(vtout) * 1e9
  print iup_c{$code}_na iout_c{$code}_na
end

* steps of IUP in nA and in percent of ICP = 20 uA, and the balance at code 16
foreach code 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let step_c{$code}_na = iup[$code] - iup[$code - 1]
  let step_c{$code}_pct = 100 * (iup[$code] - iup[$code - 1]) / 20e3
  print step_c{$code}_na step_c{$code}_pct
end
let balance_c16_pct = 100 * (iup[16] - $idn) / 20e3
print balance_c16_pct

* margin |VSD| - |VSDAT| of each bit's devices and the drop across its switch with every bit on,
* where the switches drop most (the model gives VDS and VDSAT with the sign of an nfet)
let vtrim_c31_v = v(trim)
print vtrim_c31_v
let margin_b0_v = abs(@m.xtrim.xarray.xm0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xtrim.xarray.xm0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_b1_v = abs(@m.xtrim.xarray.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xtrim.xarray.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_b2_v = abs(@m.xtrim.xarray.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xtrim.xarray.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_b3_v = abs(@m.xtrim.xarray.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xtrim.xarray.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_b4_v = abs(@m.xtrim.xarray.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xtrim.xarray.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print margin_b0_v margin_b1_v margin_b2_v margin_b3_v margin_b4_v
let drop_b0_mv = 1e3 * (v(xtrim.bit0) - v(tout))
let drop_b1_mv = 1e3 * (v(xtrim.bit1) - v(tout))
let drop_b2_mv = 1e3 * (v(xtrim.bit2) - v(tout))
let drop_b3_mv = 1e3 * (v(xtrim.bit3) - v(tout))
let drop_b4_mv = 1e3 * (v(xtrim.bit4) - v(tout))
print drop_b0_mv drop_b1_mv drop_b2_mv drop_b3_mv drop_b4_mv

* hand estimate of one unit by the square law against the source's output mirror device XB at its own
* current, which is ICP less the offset units, from the operating point with only bit 0 on
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
op
let vsg = v(vdd) - v(vbp)
let unit_vth_v = abs(@m.xtrim.xarray.xm0.msky130_fd_pr__pfet_g5v0d10v5[vth])
let mirror_vth_v = abs(@m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[vth])
let mirror_id_na = abs(@m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e9
let unit_shape = @m.xtrim.xarray.xm0.msky130_fd_pr__pfet_g5v0d10v5[w] * @m.xtrim.xarray.xm0.msky130_fd_pr__pfet_g5v0d10v5[m] / @m.xtrim.xarray.xm0.msky130_fd_pr__pfet_g5v0d10v5[l]
let mirror_shape = @m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[w] * @m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[m] / @m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[l]
let unit_hand_na = mirror_id_na * unit_shape / mirror_shape * ((vsg - unit_vth_v) / (vsg - mirror_vth_v))^2
let unit_ratio = (iup[1] - iup[0]) / unit_hand_na
print vsg unit_vth_v mirror_vth_v mirror_id_na unit_hand_na unit_ratio

* the source's output cascode XCASB at code 16 with its OUT at 2.5 V, the node voltages for a margin by hand
alter vtrim0 dc = 0
alter vtrim4 dc = $supply
alter vup dc = 2.5
op
let cascode_vtrim_2p5_v = v(trim)
let cascode_vout_2p5_v = v(up)
let cascode_vcasp_2p5_v = v(vcasp)
let cascode_vds_2p5_v = @m.xsource.xcasb.xm0.msky130_fd_pr__pfet_g5v0d10v5[vds]
let cascode_vdsat_2p5_v = @m.xsource.xcasb.xm0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let cascode_margin_2p5_v = abs(cascode_vds_2p5_v) - abs(cascode_vdsat_2p5_v)
let iup_c16_2p5_na = i(vup) * 1e9
print cascode_vtrim_2p5_v cascode_vout_2p5_v cascode_vcasp_2p5_v cascode_vds_2p5_v cascode_vdsat_2p5_v cascode_margin_2p5_v iup_c16_2p5_na
.endc
.end
