vco_map: the VCO with its bias and tuning amplifier, VTUNE swept over the 0.05 V grid at DC

* supplies, enable and the pin's resistor, bench elements only
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 0.6
rbias rbias 0 {rbias}

xvco vddc vdd 0 en vtune rbias outp outn vco
cloadp outp 0 {c_load}
cloadn outn 0 {c_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save all @n.xvco.xcore.xmlp.nsg13_lv_pmos[ids] @n.xvco.xbuf.xmtp.nsg13_lv_nmos[ids] @n.xvco.xtune.xmrep.nsg13_lv_nmos[ids]
+ @n.xvco.xbias.xmal.nsg13_lv_nmos[ids] @n.xvco.xbias.xmls.nsg13_lv_nmos[ids]
* pair copy
dc vtune 0.1 1.1 0.05
let vctrl_v = v(xvco.vctrl)
let i_load_ma = abs(@n.xvco.xcore.xmlp.nsg13_lv_pmos[ids]) * 1e3
let i_tail_ma = abs(@n.xvco.xbuf.xmtp.nsg13_lv_nmos[ids]) * 1e3
let i_replica_ma = abs(@n.xvco.xtune.xmrep.nsg13_lv_nmos[ids]) * 1e3
let i_vtune_na = abs(i(vtune)) * 1e9
let i_load_loop_ma = abs(@n.xvco.xbias.xmal.nsg13_lv_nmos[ids]) * 1e3
let i_load_sink_ma = abs(@n.xvco.xbias.xmls.nsg13_lv_nmos[ids]) * 1e3
* pair copy current
wrdata map.txt vctrl_v i_load_ma i_tail_ma i_replica_ma i_vtune_na i_load_loop_ma i_load_sink_ma i_pair_copy_ma
let map_points = length(vctrl_v)
echo "map_points = $&map_points"
.endc
.end
