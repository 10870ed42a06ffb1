* stand-ins of ideal elements for the four cells of the refs bench. The wrapper sets vdd, the UP
* current iup, the trim unit and the coefficients dn0 dn1 dn2 of the DN current in V(OUT).
.subckt kaot_cp_bias VDD VSS IREF VCASN VCASP IOPAMP
rref IREF VSS 10k
rcasn VCASN VSS 1meg
rcasp VCASP VSS 1meg
ropamp IOPAMP VSS 1meg
.ends kaot_cp_bias

.subckt kaot_cp_sink IREF VCASN OUT IREFP VSS
gout OUT VSS poly(1) OUT VSS {dn0} {dn1} {dn2}
rrefp IREFP VSS 1meg
.ends kaot_cp_sink

* the trim's current joins the UP output through vjoin
.subckt kaot_cp_source IREF VCASP OUT TRIM VDD
iout VDD OUT {iup}
vjoin TRIM OUT 0
.ends kaot_cp_source

.subckt kaot_cp_trim VDD VSS VBP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT
g0 VDD OUT TRIM0 VSS {1 * unit / vdd}
g1 VDD OUT TRIM1 VSS {2 * unit / vdd}
g2 VDD OUT TRIM2 VSS {4 * unit / vdd}
g3 VDD OUT TRIM3 VSS {8 * unit / vdd}
g4 VDD OUT TRIM4 VSS {16 * unit / vdd}
.ends kaot_cp_trim
