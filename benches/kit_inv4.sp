INV_X4 beside sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__inv_4
* gear integration, because the trapezoidal rule leaves a decaying error of up to
* hundreds of pA in the supply current for tens of ns after an edge
.option gmin=1e-15 abstol=1e-15 method=gear
.csparam supply={vdd}
.csparam half={vdd/2}

* supplies
vdriver driver_supply 0 {vdd}
vaglet_10f aglet_10f_supply 0 {vdd}
vaglet_40f aglet_40f_supply 0 {vdd}
vinv1_10f inv1_10f_supply 0 {vdd}
vinv1_40f inv1_40f_supply 0 {vdd}
vinv4_10f inv4_10f_supply 0 {vdd}
vinv4_40f inv4_40f_supply 0 {vdd}

* shared ramp
vramp ramp 0 pwl(0 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd})

* drivers
xdriver_aglet_10f ramp 0 0 driver_supply driver_supply a_aglet_10f sky130_fd_sc_hd__inv_1
xdriver_aglet_40f ramp 0 0 driver_supply driver_supply a_aglet_40f sky130_fd_sc_hd__inv_1
xdriver_inv1_10f ramp 0 0 driver_supply driver_supply a_inv1_10f sky130_fd_sc_hd__inv_1
xdriver_inv1_40f ramp 0 0 driver_supply driver_supply a_inv1_40f sky130_fd_sc_hd__inv_1
xdriver_inv4_10f ramp 0 0 driver_supply driver_supply a_inv4_10f sky130_fd_sc_hd__inv_1
xdriver_inv4_40f ramp 0 0 driver_supply driver_supply a_inv4_40f sky130_fd_sc_hd__inv_1

* cells
xaglet_10f a_aglet_10f 0 0 aglet_10f_supply aglet_10f_supply y_aglet_10f INV_X4
xaglet_40f a_aglet_40f 0 0 aglet_40f_supply aglet_40f_supply y_aglet_40f INV_X4
xinv1_10f a_inv1_10f 0 0 inv1_10f_supply inv1_10f_supply y_inv1_10f sky130_fd_sc_hd__inv_1
xinv1_40f a_inv1_40f 0 0 inv1_40f_supply inv1_40f_supply y_inv1_40f sky130_fd_sc_hd__inv_1
xinv4_10f a_inv4_10f 0 0 inv4_10f_supply inv4_10f_supply y_inv4_10f sky130_fd_sc_hd__inv_4
xinv4_40f a_inv4_40f 0 0 inv4_40f_supply inv4_40f_supply y_inv4_40f sky130_fd_sc_hd__inv_4

* loads
* 10 fF stands for four inv_1 inputs, 2.3 fF each in the kit's liberty, and 40 fF
* for four times as many
cload_aglet_10f y_aglet_10f 0 10f
cload_aglet_40f y_aglet_40f 0 40f
cload_inv1_10f y_inv1_10f 0 10f
cload_inv1_40f y_inv1_40f 0 40f
cload_inv4_10f y_inv4_10f 0 10f
cload_inv4_40f y_inv4_40f 0 40f

.control
set num_threads=1
tran 5p 232n

foreach cell aglet inv1 inv4
  foreach load 10f 40f
    set side = {$cell}_$load
    meas tran rise_$side trig v(a_$side) val=$&half fall=1 targ v(y_$side) val=$&half rise=1 > /dev/null
    meas tran fall_$side trig v(a_$side) val=$&half rise=1 targ v(y_$side) val=$&half fall=1 > /dev/null
    meas tran charge_$side integ i(v$side) from=105n to=125n > /dev/null
    let {$cell}_rise_{$load}_ps = rise_$side*1e12
    let {$cell}_fall_{$load}_ps = fall_$side*1e12
    let {$cell}_avg_{$load}_ps = (rise_$side+fall_$side)*0.5e12
    let {$cell}_energy_{$load}_fj = -charge_$side*supply*1e15
  end

  * the load does not change the leakage, so only the 10 fF copy is read
  meas tran high_$cell find i(v{$cell}_10f) at=100n > /dev/null
  meas tran low_$cell find i(v{$cell}_10f) at=231n > /dev/null
  let {$cell}_leak1_pa = -high_$cell*1e12
  let {$cell}_leak0_pa = -low_$cell*1e12
end

foreach kit inv1 inv4
  foreach load 10f 40f
    let ratio_{$kit}_rise_$load = aglet_rise_{$load}_ps/{$kit}_rise_{$load}_ps
    let ratio_{$kit}_fall_$load = aglet_fall_{$load}_ps/{$kit}_fall_{$load}_ps
    let ratio_{$kit}_avg_$load = aglet_avg_{$load}_ps/{$kit}_avg_{$load}_ps
    let ratio_{$kit}_energy_$load = aglet_energy_{$load}_fj/{$kit}_energy_{$load}_fj
  end
  let ratio_{$kit}_leak1 = aglet_leak1_pa/{$kit}_leak1_pa
  let ratio_{$kit}_leak0 = aglet_leak0_pa/{$kit}_leak0_pa
end

print aglet_rise_10f_ps aglet_fall_10f_ps aglet_avg_10f_ps aglet_energy_10f_fj
print aglet_rise_40f_ps aglet_fall_40f_ps aglet_avg_40f_ps aglet_energy_40f_fj
print aglet_leak1_pa aglet_leak0_pa
print inv1_rise_10f_ps inv1_fall_10f_ps inv1_avg_10f_ps inv1_energy_10f_fj
print inv1_rise_40f_ps inv1_fall_40f_ps inv1_avg_40f_ps inv1_energy_40f_fj
print inv1_leak1_pa inv1_leak0_pa
print inv4_rise_10f_ps inv4_fall_10f_ps inv4_avg_10f_ps inv4_energy_10f_fj
print inv4_rise_40f_ps inv4_fall_40f_ps inv4_avg_40f_ps inv4_energy_40f_fj
print inv4_leak1_pa inv4_leak0_pa
print ratio_inv1_rise_10f ratio_inv1_fall_10f ratio_inv1_avg_10f ratio_inv1_energy_10f
print ratio_inv1_rise_40f ratio_inv1_fall_40f ratio_inv1_avg_40f ratio_inv1_energy_40f
print ratio_inv1_leak1 ratio_inv1_leak0
print ratio_inv4_rise_10f ratio_inv4_fall_10f ratio_inv4_avg_10f ratio_inv4_energy_10f
print ratio_inv4_rise_40f ratio_inv4_fall_40f ratio_inv4_avg_40f ratio_inv4_energy_40f
print ratio_inv4_leak1 ratio_inv4_leak0
.endc
.end
