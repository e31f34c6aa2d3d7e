SYNC2R_X1 beside two sky130_fd_sc_hd__dfrtp_1 in series
* gear integration, because the trapezoidal rule leaves a decaying error of up to
* hundreds of pA in the supply current for tens of ns after an edge
* a charge tolerance of 1e-17 C, as the characteriser's, so that the steps shrink at
* every edge, as in benches/kit_dffr.sp
.option gmin=1e-15 abstol=1e-15 method=gear chgtol=1e-17
.csparam supply={vdd}
.csparam half={vdd/2}

* leakage holds, after the sixteenth clock edge
.param hold=10m first={27n+hold} second={29n+2*hold}
.csparam first={first}
.csparam second={second}

* data offsets of the setup and hold tests, set by the search
.param sync_setup_rise=0 sync_setup_fall=0 sync_hold_rise=0 sync_hold_fall=0
.param kit_setup_rise=0 kit_setup_fall=0 kit_hold_rise=0 kit_hold_fall=0

* supplies
vdriver driver_supply 0 {vdd}
vsync sync_supply 0 {vdd}
vkit kit_supply 0 {vdd}

* sources
* each source is the complement of its pins, since the drivers invert
* CLK rises every 1.5 ns from 3 ns, 16 times, and then stays low
* 3 to 15 ns: a preset edge and a test edge for each setup and hold test, judged at
* the first stage's output; each side has its own D source
* 15 to 18 ns: RESET_B falls with both stages high and CLK low, and rises again while
* CLK is high
* 18 to 25.5 ns: D changes 0.375 ns after every edge, so both stages toggle, Q an edge
* after q1, and D is high for the last two edges
* from 27 ns: Q high and then, after a RESET_B pulse, Q low, each for one hold
* RESET_B is low at the start, so that the operating point is the reset state, and its
* source has a corner at each leakage reading, so that a time step ends there
vclock clock 0 pulse({vdd} 0 3n 100p 100p 0.65n 1.5n 16)
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 16n 0 16.1n {vdd} 16.875n {vdd} 16.975n 0
+ {first} 0 {first+1n} 0 {first+1.1n} {vdd} {first+1.5n} {vdd} {first+1.6n} 0 {second} 0)
vdata_sync data_sync 0 pwl(0 {vdd}
+ {4.5n-sync_setup_rise} {vdd} {4.6n-sync_setup_rise} 0
+ {7.5n-sync_setup_fall} 0 {7.6n-sync_setup_fall} {vdd}
+ 7.875n {vdd} 7.975n 0 9.375n 0 9.475n {vdd}
+ {10.5n+sync_hold_rise} {vdd} {10.6n+sync_hold_rise} 0
+ 10.875n 0 10.975n {vdd} 12.375n {vdd} 12.475n 0
+ {13.5n+sync_hold_fall} 0 {13.6n+sync_hold_fall} {vdd}
+ 13.875n {vdd} 13.975n 0 15.375n 0 15.475n {vdd}
+ 16.875n {vdd} 16.975n 0 18.375n 0 18.475n {vdd} 19.875n {vdd} 19.975n 0
+ 21.375n 0 21.475n {vdd} 22.875n {vdd} 22.975n 0
+ {first+0.5n} 0 {first+0.6n} {vdd})
vdata_kit data_kit 0 pwl(0 {vdd}
+ {4.5n-kit_setup_rise} {vdd} {4.6n-kit_setup_rise} 0
+ {7.5n-kit_setup_fall} 0 {7.6n-kit_setup_fall} {vdd}
+ 7.875n {vdd} 7.975n 0 9.375n 0 9.475n {vdd}
+ {10.5n+kit_hold_rise} {vdd} {10.6n+kit_hold_rise} 0
+ 10.875n 0 10.975n {vdd} 12.375n {vdd} 12.475n 0
+ {13.5n+kit_hold_fall} 0 {13.6n+kit_hold_fall} {vdd}
+ 13.875n {vdd} 13.975n 0 15.375n 0 15.475n {vdd}
+ 16.875n {vdd} 16.975n 0 18.375n 0 18.475n {vdd} 19.875n {vdd} 19.975n 0
+ 21.375n 0 21.475n {vdd} 22.875n {vdd} 22.975n 0
+ {first+0.5n} 0 {first+0.6n} {vdd})

* drivers
* each flip-flop has its own clock and reset driver, and each side one data driver
xclock_sync clock 0 0 driver_supply driver_supply clk_sync sky130_fd_sc_hd__inv_1
xdata_sync data_sync 0 0 driver_supply driver_supply d_sync sky130_fd_sc_hd__inv_1
xreset_sync reset 0 0 driver_supply driver_supply reset_b_sync sky130_fd_sc_hd__inv_1
xclock_kit clock 0 0 driver_supply driver_supply clk_kit sky130_fd_sc_hd__inv_1
xclock_kit2 clock 0 0 driver_supply driver_supply clk_kit2 sky130_fd_sc_hd__inv_1
xdata_kit data_kit 0 0 driver_supply driver_supply d_kit sky130_fd_sc_hd__inv_1
xreset_kit reset 0 0 driver_supply driver_supply reset_b_kit sky130_fd_sc_hd__inv_1
xreset_kit2 reset 0 0 driver_supply driver_supply reset_b_kit2 sky130_fd_sc_hd__inv_1

* cells
xsync clk_sync d_sync reset_b_sync 0 0 sync_supply sync_supply q_sync SYNC2R_X1
xkit clk_kit d_kit reset_b_kit 0 0 kit_supply kit_supply q1_kit sky130_fd_sc_hd__dfrtp_1
xkit2 clk_kit2 q1_kit reset_b_kit2 0 0 kit_supply kit_supply q_kit sky130_fd_sc_hd__dfrtp_1

* loads
* 10 fF stands for four inv_1 inputs, 2.3 fF each in the kit's liberty
cload_sync q_sync 0 10f
cload_kit q_kit 0 10f

.control
set num_threads=1

* largest step of the searches
let step_limit = 5p

* brackets of the data offset, as in benches/kit_dffr.sp, whose flops are the stages here
let low_setup_rise = -0.15n
let low_setup_fall = -0.1n
let low_hold_rise = -0.3n
let low_hold_fall = -0.3n

* test slots
* a test is judged at the first stage's output, SYNC2R_X1's q1 or the first dfrtp_1's Q,
* as benches/kit_dffr.sp judges Q: it passes when the output is past half supply 1.1
* times its settled clock-to-Q after CLK, stays past half from then until 1.125 ns
* after the edge and ends within a tenth of the supply of its rail
let rising_setup_rise = 1
let rising_setup_fall = 0
let rising_hold_rise = 0
let rising_hold_fall = 1
let ahead_setup_rise = 1
let ahead_setup_fall = 1
let ahead_hold_rise = 0
let ahead_hold_fall = 0
foreach side sync kit
  let next_edge = 4.5n
  foreach test setup_rise setup_fall hold_rise hold_fall
    set name = {$side}_{$test}
    let edge_$name = next_edge
    let low_$name = low_$test
    let high_$name = low_$test + 0.5n
    let broken_$name = 0
    let next_edge = next_edge + 3n
  end
end

* searches
* step 0 checks the high ends and takes the other figures, step 1 checks the low ends,
* and steps 2 to 10 halve each bracket nine times, to 0.98 ps
* a figure is the offset at the pins in the last run that passed
* a run that stops early marks every search it holds broken rather than failed, as
* does a measure that fails and so leaves its vector as it was, and a broken search
* prints no figure
* a run's plot must not set a vector named as one in const, because let writes to
* the one in const
let step = 0
repeat 11
  foreach side sync kit
    foreach test setup_rise setup_fall hold_rise hold_fall
      set name = {$side}_{$test}
      let now = (low_$name + high_$name)/2
      if step eq 0
        let now = high_$name
      end
      if step eq 1
        let now = low_$name
      end
      let now_$name = now
      alterparam $name = $&now
    end
  end
  reset
  let end_time = 14.75n
  if step eq 0
    let end_time = 24n
  end
  tran $&step_limit $&end_time
  set run = $curplot
  let complete = time[length(time) - 1] gt end_time - 1p
  let stage_sync = v(xsync.q1)
  let stage_kit = v(q1_kit)

  * the first stages rise at 21 ns and fall at 22.5 ns, and Q an edge later
  if step eq 0
    foreach side sync kit
      meas tran stage_rise_$side trig v(clk_$side) val=$&half rise=1 td=21n targ stage_$side val=$&half rise=1 td=21n > /dev/null
      meas tran stage_fall_$side trig v(clk_$side) val=$&half rise=1 td=22.5n targ stage_$side val=$&half fall=1 td=22.5n > /dev/null
      meas tran clkq_fall_$side trig v(clk_$side) val=$&half rise=1 td=21n targ v(q_$side) val=$&half fall=1 td=21n > /dev/null
      meas tran clkq_rise_$side trig v(clk_$side) val=$&half rise=1 td=22.5n targ v(q_$side) val=$&half rise=1 td=22.5n > /dev/null
      meas tran reset_$side trig v(reset_b_$side) val=$&half fall=1 td=15.5n targ v(q_$side) val=$&half fall=1 td=15.5n > /dev/null
      meas tran charge_$side integ i(v$side) from=20.75n to=23.75n > /dev/null
    end
    setplot const
    foreach side sync kit
      let settled_rise_$side = {$run}.stage_rise_$side
      let settled_fall_$side = {$run}.stage_fall_$side
      let {$side}_clkq_rise_ps = {$run}.clkq_rise_$side*1e12
      let {$side}_clkq_fall_ps = {$run}.clkq_fall_$side*1e12
      let {$side}_clkq_avg_ps = ({$run}.clkq_rise_$side + {$run}.clkq_fall_$side)*0.5e12
      let {$side}_reset_ps = {$run}.reset_$side*1e12
      let {$side}_energy_fj = -{$run}.charge_$side*supply*0.5e15
    end
    setplot $run
  end

  * each measure is first set to a value that it cannot return
  foreach side sync kit
    foreach test setup_rise setup_fall hold_rise hold_fall
      set name = {$side}_{$test}
      let test_edge = edge_$name
      let since = test_edge - 0.9n
      let until = test_edge + 1.125n
      let clock_time = -1
      let data_time = -1
      let settled = -1
      let level_late = -1
      let level_end = -1
      let lowest = -1
      let highest = -1
      meas tran clock_time when v(clk_$side)=$&half rise=1 td=$&test_edge > /dev/null
      meas tran data_time when v(d_$side)=$&half cross=1 td=$&since > /dev/null
      let settled = rising_$test*settled_rise_$side + (1 - rising_$test)*settled_fall_$side
      let late = clock_time + 1.1*settled
      meas tran level_late find stage_$side at=$&late > /dev/null
      meas tran level_end find stage_$side at=$&until > /dev/null
      meas tran lowest min stage_$side from=$&late to=$&until > /dev/null
      meas tran highest max stage_$side from=$&late to=$&until > /dev/null
      let measured_$name = complete*(clock_time gt 0)*(data_time gt 0)*(settled gt 0)
      let measured_$name = measured_$name*(level_late gt -1)*(level_end gt -1)*(lowest gt -1)*(highest gt -1)
      let high_pass = (level_late gt half)*(lowest gt half)*(level_end gt 0.9*supply)
      let low_pass = (level_late lt half)*(highest lt half)*(level_end lt 0.1*supply)
      let pass_$name = rising_$test*high_pass + (1 - rising_$test)*low_pass
      let offset_$name = ahead_$test*(clock_time - data_time) + (1 - ahead_$test)*(data_time - clock_time)
    end
  end

  setplot const
  foreach side sync kit
    foreach test setup_rise setup_fall hold_rise hold_fall
      set name = {$side}_{$test}
      let pass = {$run}.pass_$name
      let sound = 0
      let sound = {$run}.measured_$name
      if sound eq 0
        let broken_$name = 1
      end
      if step eq 0
        let bracketed_$name = pass
        let found_$name = {$run}.offset_$name
      end
      if step eq 1
        let bracketed_$name = bracketed_$name*(1 - pass)
      end
      if step gt 1
        if pass
          let high_$name = now_$name
          let found_$name = {$run}.offset_$name
        else
          let low_$name = now_$name
        end
      end
    end
  end
  destroy $run
  let step = step + 1
end

* leakage
* the steps may grow to a fiftieth of the run, so that the nodes between off fets,
* which take hundreds of microseconds to settle, reach their DC levels within a hold
let longest = second/50
let finish = second + 1n
tran 1n $&finish 0 $&longest
set run = $curplot
foreach side sync kit
  let qhigh_$side = -1
  let qlow_$side = 2*supply
  meas tran high_$side find i(v$side) at=$&first > /dev/null
  meas tran low_$side find i(v$side) at=$&second > /dev/null
  meas tran qhigh_$side find v(q_$side) at=$&first > /dev/null
  meas tran qlow_$side find v(q_$side) at=$&second > /dev/null
end
setplot const
foreach side sync kit
  let {$side}_leak1_pa = -{$run}.high_$side*1e12
  let {$side}_leak0_pa = -{$run}.low_$side*1e12
  let held = ({$run}.qhigh_$side gt 0.9*supply)*({$run}.qlow_$side lt 0.1*supply)
  if held eq 0
    echo Error: Q of $side was not at its rail at a leakage reading
  end
end
destroy $run

* setup and hold figures
* a search that is broken or whose ends do not hold its boundary prints no figure and
* an error line
foreach side sync kit
  foreach test setup_rise setup_fall hold_rise hold_fall
    set name = {$side}_{$test}
    let figured_$name = 0
    if broken_$name
      echo Error: a run of the $test search of $side stopped early or lost a measure
    else
      if bracketed_$name
        let {$side}_{$test}_ps = found_$name*1e12
        let figured_$name = 1
      else
        echo Error: the $test search of $side has no boundary between its ends
      end
    end
  end
end

let ratio_clkq_rise = sync_clkq_rise_ps/kit_clkq_rise_ps
let ratio_clkq_fall = sync_clkq_fall_ps/kit_clkq_fall_ps
let ratio_clkq_avg = sync_clkq_avg_ps/kit_clkq_avg_ps
let ratio_reset = sync_reset_ps/kit_reset_ps
let ratio_energy = sync_energy_fj/kit_energy_fj
let ratio_leak1 = sync_leak1_pa/kit_leak1_pa
let ratio_leak0 = sync_leak0_pa/kit_leak0_pa
foreach test setup_rise setup_fall hold_rise hold_fall
  if figured_sync_$test & figured_kit_$test
    let ratio_$test = sync_{$test}_ps/kit_{$test}_ps
  end
end

print sync_clkq_rise_ps sync_clkq_fall_ps sync_clkq_avg_ps sync_reset_ps
print sync_setup_rise_ps sync_setup_fall_ps sync_hold_rise_ps sync_hold_fall_ps
print sync_energy_fj sync_leak1_pa sync_leak0_pa
print kit_clkq_rise_ps kit_clkq_fall_ps kit_clkq_avg_ps kit_reset_ps
print kit_setup_rise_ps kit_setup_fall_ps kit_hold_rise_ps kit_hold_fall_ps
print kit_energy_fj kit_leak1_pa kit_leak0_pa
print ratio_clkq_rise ratio_clkq_fall ratio_clkq_avg ratio_reset
print ratio_setup_rise ratio_setup_fall ratio_hold_rise ratio_hold_fall
print ratio_energy ratio_leak1 ratio_leak0
.endc
.end
