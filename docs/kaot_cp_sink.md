# kaot_cp_sink

kaot_cp_sink is the cascoded NMOS current sink of the charge pump. A wide-swing cascode mirror copies the reference current at IREF to OUT. The mirror pair is one common-centroid row (ccm_) with one dummy unit at each end, each branch has its cascode above the row (mos_), and a closed psub ring surrounds the cell.

| port | direction | description |
|---|---|---|
| IREF | input | reference current into the pin, 20 uA nominal; the mirror gates are tied here |
| VCASN | input | cascode gate bias, 1.2 V in the DC run below |
| OUT | output | copied current, sunk from the pin |
| VSS | supply | ground, substrate and the psub ring |

## Devices

The sizes are provisional and are read from kaot/chargepump/sizes.json, which the charge-pump sizing code will replace. All devices are sky130_fd_pr__nfet_g5v0d10v5.

| device | W per finger | L | fingers | placement |
|---|---|---|---|---|
| mirror, reference (XA) | 14 um | 4 um | 2 units of 2 | ccm_ row, pattern dummy A B B A dummy |
| mirror, output (XB) | 14 um | 4 um | 2 units of 2 | same row |
| dummies | 14 um | 4 um | 2 units of 2 | row ends, all terminals on VSS |
| cascode, reference | 7 um | 1 um | 6 | mos_ above the row, left |
| cascode, output | 7 um | 1 um | 6 | mos_ above the row, right |

The mirror length of 4 um was chosen for matching, with the kit's single-device constants. The cascodes are 1 um long because at 0.5 um the output current rose by about 1.2% between OUT = 0.8 V and 2.5 V. The netlist writers give the finger count as the instance multiplier m, which is what LVS merges.

## DC transfer at tt

The schematic netlist from the build (build/netlist/kaot_cp_sink.spice) was simulated at tt, 27 C, with IREF = 20 uA from an ideal source and VCASN = 1.2 V, by `make sink-dc` (benches/sink_dc.sp, ngspice 45) on commit 51bd84c with the sizes above.

| figure | value |
|---|---|
| IOUT at OUT = 0.8 V | 19.994 uA |
| IOUT at OUT = 1.65 V | 20.016 uA |
| IOUT at OUT = 2.5 V | 20.029 uA |
| lowest OUT with IOUT within 0.5% of its 1.65 V value | 0.349 V |
| mirror vdsat, and VDS at OUT = 1.65 V | 0.151 V, 0.249 V |
| cascode vdsat | 0.085 V |

The mirror devices meet the 0.15 V target for the saturation voltage. An ideal 1:1 mirror gives IOUT = IREF, and the simulated 20.016 uA lies 0.08% above it. A second deck, a flat transistor-level netlist written apart from the netlist writers, with each mirror unit as its own instance (4 fingers of 7 um, the same total width), gave 19.994, 20.016 and 20.029 uA and a vdsat of 0.151 V at the same points.

## Layout

The cell measures 58.4 um by 28.1 um (1660.9 um2 in the sign-off's area figure). Every gate strap, drain strap and source strap is a met2 bar on a routing track, and the cell's own wiring runs on met3 with via2 at the bars. IREF, OUT and VCASN are labelled on met2 and VSS on the ring's met1.

## Not covered yet

Mismatch has not been simulated. The kit's models scale their mismatch with the instance parameter mult, and the netlists give fingers as m only, so a Monte Carlo run of these netlists would overstate the mismatch of a multi-finger device. This is settled with the Pelgrom measurement of the sizing step. Corners other than tt, and the sink's behaviour with the switches of the charge pump, are not simulated here.
