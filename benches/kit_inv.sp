INV_X1 beside sky130_fd_sc_hd__inv_1
* gear integration, because the trapezoidal rule leaves a decaying error of up to
* hundreds of pA in the supply current for tens of ns after an edge
.option gmin=1e-15 abstol=1e-15 method=gear
.csparam supply={vdd}
.csparam half={vdd/2}

* supplies
vdriver driver_supply 0 {vdd}
vaglet aglet_supply 0 {vdd}
vkit kit_supply 0 {vdd}

* shared ramp
vramp ramp 0 pwl(0 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd})

* drivers
xdriver_aglet ramp 0 0 driver_supply driver_supply a_aglet sky130_fd_sc_hd__inv_1
xdriver_kit ramp 0 0 driver_supply driver_supply a_kit sky130_fd_sc_hd__inv_1

* cells
xaglet a_aglet 0 0 aglet_supply aglet_supply y_aglet INV_X1
xkit a_kit 0 0 kit_supply kit_supply y_kit sky130_fd_sc_hd__inv_1

* loads
* 10 fF stands for four inv_1 inputs, 2.3 fF each in the kit's liberty
cload_aglet y_aglet 0 10f
cload_kit y_kit 0 10f

.control
set num_threads=1
tran 5p 232n

foreach side aglet kit
  meas tran rise_$side trig v(a_$side) val=$&half fall=1 targ v(y_$side) val=$&half rise=1 > /dev/null
  meas tran fall_$side trig v(a_$side) val=$&half rise=1 targ v(y_$side) val=$&half fall=1 > /dev/null
  meas tran charge_$side integ i(v$side) from=105n to=125n > /dev/null
  meas tran high_$side find i(v$side) at=100n > /dev/null
  meas tran low_$side find i(v$side) at=231n > /dev/null
  let {$side}_rise_ps = rise_$side*1e12
  let {$side}_fall_ps = fall_$side*1e12
  let {$side}_avg_ps = (rise_$side+fall_$side)*0.5e12
  let {$side}_energy_fj = -charge_$side*supply*1e15
  let {$side}_leak1_pa = -high_$side*1e12
  let {$side}_leak0_pa = -low_$side*1e12
end

let ratio_rise = aglet_rise_ps/kit_rise_ps
let ratio_fall = aglet_fall_ps/kit_fall_ps
let ratio_avg = aglet_avg_ps/kit_avg_ps
let ratio_energy = aglet_energy_fj/kit_energy_fj
let ratio_leak1 = aglet_leak1_pa/kit_leak1_pa
let ratio_leak0 = aglet_leak0_pa/kit_leak0_pa

print aglet_rise_ps aglet_fall_ps aglet_avg_ps aglet_energy_fj aglet_leak1_pa aglet_leak0_pa
print kit_rise_ps kit_fall_ps kit_avg_ps kit_energy_fj kit_leak1_pa kit_leak0_pa
print ratio_rise ratio_fall ratio_avg ratio_energy ratio_leak1 ratio_leak0
.endc
.end
