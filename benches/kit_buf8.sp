BUF_X8 beside sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_8
* gear integration, because the trapezoidal rule leaves a decaying error of up to
* hundreds of pA in the supply current for tens of ns after an edge
.option gmin=1e-15 abstol=1e-15 method=gear
.csparam supply={vdd}
.csparam half={vdd/2}

* supplies
vdriver driver_supply 0 {vdd}
vaglet_10f aglet_10f_supply 0 {vdd}
vaglet_80f aglet_80f_supply 0 {vdd}
vinv1_10f inv1_10f_supply 0 {vdd}
vinv1_80f inv1_80f_supply 0 {vdd}
vbuf8_10f buf8_10f_supply 0 {vdd}
vbuf8_80f buf8_80f_supply 0 {vdd}

* shared ramp
vramp ramp 0 pwl(0 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd})

* drivers
xdriver_aglet_10f ramp 0 0 driver_supply driver_supply a_aglet_10f sky130_fd_sc_hd__inv_1
xdriver_aglet_80f ramp 0 0 driver_supply driver_supply a_aglet_80f sky130_fd_sc_hd__inv_1
xdriver_inv1_10f ramp 0 0 driver_supply driver_supply a_inv1_10f sky130_fd_sc_hd__inv_1
xdriver_inv1_80f ramp 0 0 driver_supply driver_supply a_inv1_80f sky130_fd_sc_hd__inv_1
xdriver_buf8_10f ramp 0 0 driver_supply driver_supply a_buf8_10f sky130_fd_sc_hd__inv_1
xdriver_buf8_80f ramp 0 0 driver_supply driver_supply a_buf8_80f sky130_fd_sc_hd__inv_1

* cells
xaglet_10f a_aglet_10f 0 0 aglet_10f_supply aglet_10f_supply x_aglet_10f BUF_X8
xaglet_80f a_aglet_80f 0 0 aglet_80f_supply aglet_80f_supply x_aglet_80f BUF_X8
xinv1_10f a_inv1_10f 0 0 inv1_10f_supply inv1_10f_supply x_inv1_10f sky130_fd_sc_hd__inv_1
xinv1_80f a_inv1_80f 0 0 inv1_80f_supply inv1_80f_supply x_inv1_80f sky130_fd_sc_hd__inv_1
xbuf8_10f a_buf8_10f 0 0 buf8_10f_supply buf8_10f_supply x_buf8_10f sky130_fd_sc_hd__buf_8
xbuf8_80f a_buf8_80f 0 0 buf8_80f_supply buf8_80f_supply x_buf8_80f sky130_fd_sc_hd__buf_8

* loads
* 10 fF stands for four inv_1 inputs, 2.3 fF each in the kit's liberty, and 80 fF
* for eight times as many
cload_aglet_10f x_aglet_10f 0 10f
cload_aglet_80f x_aglet_80f 0 80f
cload_inv1_10f x_inv1_10f 0 10f
cload_inv1_80f x_inv1_80f 0 80f
cload_buf8_10f x_buf8_10f 0 10f
cload_buf8_80f x_buf8_80f 0 80f

.control
set num_threads=1
tran 5p 232n

* inv_1's output rises on A's fall, the buffers' on A's rise
let inverting_aglet = 0
let inverting_inv1 = 1
let inverting_buf8 = 0
foreach cell aglet inv1 buf8
  foreach load 10f 80f
    set side = {$cell}_$load
    meas tran after_rise_$side trig v(a_$side) val=$&half rise=1 targ v(x_$side) val=$&half cross=1 td=115n > /dev/null
    meas tran after_fall_$side trig v(a_$side) val=$&half fall=1 targ v(x_$side) val=$&half cross=1 td=105n > /dev/null
    meas tran charge_$side integ i(v$side) from=105n to=125n > /dev/null
    let rise = inverting_$cell*after_fall_$side + (1 - inverting_$cell)*after_rise_$side
    let fall = inverting_$cell*after_rise_$side + (1 - inverting_$cell)*after_fall_$side
    let {$cell}_rise_{$load}_ps = rise*1e12
    let {$cell}_fall_{$load}_ps = fall*1e12
    let {$cell}_avg_{$load}_ps = (rise+fall)*0.5e12
    let {$cell}_energy_{$load}_fj = -charge_$side*supply*1e15
  end

  * the load does not change the leakage, so only the 10 fF copy is read
  meas tran high_$cell find i(v{$cell}_10f) at=100n > /dev/null
  meas tran low_$cell find i(v{$cell}_10f) at=231n > /dev/null
  let {$cell}_leak1_pa = -high_$cell*1e12
  let {$cell}_leak0_pa = -low_$cell*1e12
end

foreach kit inv1 buf8
  foreach load 10f 80f
    let ratio_{$kit}_rise_$load = aglet_rise_{$load}_ps/{$kit}_rise_{$load}_ps
    let ratio_{$kit}_fall_$load = aglet_fall_{$load}_ps/{$kit}_fall_{$load}_ps
    let ratio_{$kit}_avg_$load = aglet_avg_{$load}_ps/{$kit}_avg_{$load}_ps
    let ratio_{$kit}_energy_$load = aglet_energy_{$load}_fj/{$kit}_energy_{$load}_fj
  end
  let ratio_{$kit}_leak1 = aglet_leak1_pa/{$kit}_leak1_pa
  let ratio_{$kit}_leak0 = aglet_leak0_pa/{$kit}_leak0_pa
end

print aglet_rise_10f_ps aglet_fall_10f_ps aglet_avg_10f_ps aglet_energy_10f_fj
print aglet_rise_80f_ps aglet_fall_80f_ps aglet_avg_80f_ps aglet_energy_80f_fj
print aglet_leak1_pa aglet_leak0_pa
print inv1_rise_10f_ps inv1_fall_10f_ps inv1_avg_10f_ps inv1_energy_10f_fj
print inv1_rise_80f_ps inv1_fall_80f_ps inv1_avg_80f_ps inv1_energy_80f_fj
print inv1_leak1_pa inv1_leak0_pa
print buf8_rise_10f_ps buf8_fall_10f_ps buf8_avg_10f_ps buf8_energy_10f_fj
print buf8_rise_80f_ps buf8_fall_80f_ps buf8_avg_80f_ps buf8_energy_80f_fj
print buf8_leak1_pa buf8_leak0_pa
print ratio_inv1_rise_10f ratio_inv1_fall_10f ratio_inv1_avg_10f ratio_inv1_energy_10f
print ratio_inv1_rise_80f ratio_inv1_fall_80f ratio_inv1_avg_80f ratio_inv1_energy_80f
print ratio_inv1_leak1 ratio_inv1_leak0
print ratio_buf8_rise_10f ratio_buf8_fall_10f ratio_buf8_avg_10f ratio_buf8_energy_10f
print ratio_buf8_rise_80f ratio_buf8_fall_80f ratio_buf8_avg_80f ratio_buf8_energy_80f
print ratio_buf8_leak1 ratio_buf8_leak0
.endc
.end
