kaot_ctest capacitance from the AC current at 1 MHz
* model section, temperature and the netlist under test, written by make into the run folder
.include conditions.spice

* three copies: TOP driven with BOT on ground, BOT driven with TOP on ground, and both driven;
* the substrate node of an extracted netlist is tied to ground inside it
xtop top 0 kaot_ctest
vtop top 0 dc 0 ac 1
xbot 0 bot kaot_ctest
vbot bot 0 dc 0 ac 1
xboth both both kaot_ctest
vboth both 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6

* a source's current flows from its + node through it, so a capacitive load draws -jwC
let top_pf = -imag(i(vtop)) / (2 * pi * 1e6) * 1e12
let bot_pf = -imag(i(vbot)) / (2 * pi * 1e6) * 1e12
let both_pf = -imag(i(vboth)) / (2 * pi * 1e6) * 1e12

* top = Ctb + Cts, bot = Ctb + Cbs, both = Cts + Cbs
let c_top_pf = top_pf
let c_top_bot_pf = (top_pf + bot_pf - both_pf) / 2
let c_top_sub_ff = (top_pf - bot_pf + both_pf) / 2 * 1000
let c_bot_sub_ff = (bot_pf - top_pf + both_pf) / 2 * 1000
print c_top_pf c_top_bot_pf c_top_sub_ff c_bot_sub_ff
.endc
.end
