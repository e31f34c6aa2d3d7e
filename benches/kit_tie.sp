TIEHI and TIELO beside sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__conb_1
.option gmin=1e-15 abstol=1e-15 method=gear
.csparam supply={vdd}

* supplies
vhold hold 0 {vdd}
vaglet_hi_idle aglet_hi_idle_supply 0 {vdd}
vaglet_hi_load aglet_hi_load_supply 0 {vdd}
vinv1_hi_idle inv1_hi_idle_supply 0 {vdd}
vinv1_hi_load inv1_hi_load_supply 0 {vdd}
vconb_hi_idle conb_hi_idle_supply 0 {vdd}
vconb_hi_load conb_hi_load_supply 0 {vdd}
vaglet_lo_idle aglet_lo_idle_supply 0 {vdd}
vaglet_lo_load aglet_lo_load_supply 0 {vdd}
vinv1_lo_idle inv1_lo_idle_supply 0 {vdd}
vinv1_lo_load inv1_lo_load_supply 0 {vdd}
vconb_lo_idle conb_lo_idle_supply 0 {vdd}
vconb_lo_load conb_lo_load_supply 0 {vdd}

* high outputs
xaglet_hi_idle hi_aglet_idle 0 0 aglet_hi_idle_supply aglet_hi_idle_supply TIEHI
xaglet_hi_load hi_aglet_load 0 0 aglet_hi_load_supply aglet_hi_load_supply TIEHI
xinv1_hi_idle 0 0 0 inv1_hi_idle_supply inv1_hi_idle_supply hi_inv1_idle sky130_fd_sc_hd__inv_1
xinv1_hi_load 0 0 0 inv1_hi_load_supply inv1_hi_load_supply hi_inv1_load sky130_fd_sc_hd__inv_1
xconb_hi_idle 0 0 conb_hi_idle_supply conb_hi_idle_supply hi_conb_idle spare_hi_idle sky130_fd_sc_hd__conb_1
xconb_hi_load 0 0 conb_hi_load_supply conb_hi_load_supply hi_conb_load spare_hi_load sky130_fd_sc_hd__conb_1

* low outputs
xaglet_lo_idle lo_aglet_idle 0 0 aglet_lo_idle_supply aglet_lo_idle_supply TIELO
xaglet_lo_load lo_aglet_load 0 0 aglet_lo_load_supply aglet_lo_load_supply TIELO
xinv1_lo_idle hold 0 0 inv1_lo_idle_supply inv1_lo_idle_supply lo_inv1_idle sky130_fd_sc_hd__inv_1
xinv1_lo_load hold 0 0 inv1_lo_load_supply inv1_lo_load_supply lo_inv1_load sky130_fd_sc_hd__inv_1
xconb_lo_idle 0 0 conb_lo_idle_supply conb_lo_idle_supply spare_lo_idle lo_conb_idle sky130_fd_sc_hd__conb_1
xconb_lo_load 0 0 conb_lo_load_supply conb_lo_load_supply spare_lo_load lo_conb_load sky130_fd_sc_hd__conb_1

* loads
* each high output sources 100 uA and each low output sinks it
iaglet_hi hi_aglet_load 0 100u
iinv1_hi hi_inv1_load 0 100u
iconb_hi hi_conb_load 0 100u
iaglet_lo 0 lo_aglet_load 100u
iinv1_lo 0 lo_inv1_load 100u
iconb_lo 0 lo_conb_load 100u

.control
set num_threads=1
op

foreach cell aglet inv1 conb
  let {$cell}_hi_load_v = v(hi_{$cell}_load)
  let {$cell}_hi_drop_mv = (supply - v(hi_{$cell}_load))*1e3
  let {$cell}_hi_idle_v = v(hi_{$cell}_idle)
  let {$cell}_hi_leak_pa = -i(v{$cell}_hi_idle)*1e12
  let {$cell}_lo_load_v = v(lo_{$cell}_load)
  let {$cell}_lo_drop_mv = v(lo_{$cell}_load)*1e3
  let {$cell}_lo_idle_v = v(lo_{$cell}_idle)
  let {$cell}_lo_leak_pa = -i(v{$cell}_lo_idle)*1e12
end

* ratios
* with no load every output lies within a few nV of its rail, and conb_1's exactly on
* it, so the idle ratios compare the swing from the other rail
* the tie cells and conb_1 bias no junction or channel with no load, so their supply
* current is solver residue below abstol and is given no ratio
foreach kit inv1 conb
  let ratio_{$kit}_hi_drop = aglet_hi_drop_mv/{$kit}_hi_drop_mv
  let ratio_{$kit}_hi_idle = aglet_hi_idle_v/{$kit}_hi_idle_v
  let ratio_{$kit}_lo_drop = aglet_lo_drop_mv/{$kit}_lo_drop_mv
  let ratio_{$kit}_lo_idle = (supply - aglet_lo_idle_v)/(supply - {$kit}_lo_idle_v)
end

print aglet_hi_load_v aglet_hi_drop_mv aglet_hi_idle_v aglet_hi_leak_pa
print aglet_lo_load_v aglet_lo_drop_mv aglet_lo_idle_v aglet_lo_leak_pa
print inv1_hi_load_v inv1_hi_drop_mv inv1_hi_idle_v inv1_hi_leak_pa
print inv1_lo_load_v inv1_lo_drop_mv inv1_lo_idle_v inv1_lo_leak_pa
print conb_hi_load_v conb_hi_drop_mv conb_hi_idle_v conb_hi_leak_pa
print conb_lo_load_v conb_lo_drop_mv conb_lo_idle_v conb_lo_leak_pa
print ratio_inv1_hi_drop ratio_inv1_hi_idle ratio_inv1_lo_drop ratio_inv1_lo_idle
print ratio_conb_hi_drop ratio_conb_hi_idle ratio_conb_lo_drop ratio_conb_lo_idle
.endc
.end
