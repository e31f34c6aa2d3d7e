Metastability of DFFR_X1, DFFRH_X1, sky130_fd_sc_hd__dfrtp_1 and the first stage of SYNC2R_X1
.option gmin=1e-15 abstol=1e-15 method=gear
.csparam supply={vdd}
.csparam half={vdd/2}

* supplies
vdriver driver_supply 0 {vdd}
vaglet aglet_supply 0 {vdd}
vhigh high_supply 0 {vdd}
vkit kit_supply 0 {vdd}
vsync sync_supply 0 {vdd}
vreset reset_b 0 {vdd}

* each cell has one copy for D rising and one for D falling
* each source is the complement of its pin, since the drivers invert
* CLK rises at 0.25 ns, which sets Q to the old value of D, and again at 2.25 ns for the test
vclock clock 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1.7n 0 1.8n {vdd} 2.2n {vdd} 2.3n 0)

* data leads ahead of the test edge, in ns, set by the control block
vlead_aglet_rise lead_aglet_rise 0 0
vlead_aglet_fall lead_aglet_fall 0 0
vlead_high_rise lead_high_rise 0 0
vlead_high_fall lead_high_fall 0 0
vlead_kit_rise lead_kit_rise 0 0
vlead_kit_fall lead_kit_fall 0 0
vlead_sync_rise lead_sync_rise 0 0
vlead_sync_fall lead_sync_fall 0 0

* D edges are tanh steps (10% to 90% in 66 ps at the source) rather than pwl corners,
* because a corner is a breakpoint that moves the time steps with the lead, and that
* scatters the balance point by tenths of a picosecond
bdata_aglet_rise data_aglet_rise 0 v={vdd/2}*(1 - tanh((time - 2.25n + v(lead_aglet_rise)*1n)/30p))
bdata_aglet_fall data_aglet_fall 0 v={vdd/2}*(1 + tanh((time - 2.25n + v(lead_aglet_fall)*1n)/30p))
bdata_high_rise data_high_rise 0 v={vdd/2}*(1 - tanh((time - 2.25n + v(lead_high_rise)*1n)/30p))
bdata_high_fall data_high_fall 0 v={vdd/2}*(1 + tanh((time - 2.25n + v(lead_high_fall)*1n)/30p))
bdata_kit_rise data_kit_rise 0 v={vdd/2}*(1 - tanh((time - 2.25n + v(lead_kit_rise)*1n)/30p))
bdata_kit_fall data_kit_fall 0 v={vdd/2}*(1 + tanh((time - 2.25n + v(lead_kit_fall)*1n)/30p))
bdata_sync_rise data_sync_rise 0 v={vdd/2}*(1 - tanh((time - 2.25n + v(lead_sync_rise)*1n)/30p))
bdata_sync_fall data_sync_fall 0 v={vdd/2}*(1 + tanh((time - 2.25n + v(lead_sync_fall)*1n)/30p))

* drivers
xclock_aglet_rise clock 0 0 driver_supply driver_supply clk_aglet_rise sky130_fd_sc_hd__inv_1
xclock_aglet_fall clock 0 0 driver_supply driver_supply clk_aglet_fall sky130_fd_sc_hd__inv_1
xclock_high_rise clock 0 0 driver_supply driver_supply clk_high_rise sky130_fd_sc_hd__inv_1
xclock_high_fall clock 0 0 driver_supply driver_supply clk_high_fall sky130_fd_sc_hd__inv_1
xclock_kit_rise clock 0 0 driver_supply driver_supply clk_kit_rise sky130_fd_sc_hd__inv_1
xclock_kit_fall clock 0 0 driver_supply driver_supply clk_kit_fall sky130_fd_sc_hd__inv_1
xclock_sync_rise clock 0 0 driver_supply driver_supply clk_sync_rise sky130_fd_sc_hd__inv_1
xclock_sync_fall clock 0 0 driver_supply driver_supply clk_sync_fall sky130_fd_sc_hd__inv_1
xdata_aglet_rise data_aglet_rise 0 0 driver_supply driver_supply d_aglet_rise sky130_fd_sc_hd__inv_1
xdata_aglet_fall data_aglet_fall 0 0 driver_supply driver_supply d_aglet_fall sky130_fd_sc_hd__inv_1
xdata_high_rise data_high_rise 0 0 driver_supply driver_supply d_high_rise sky130_fd_sc_hd__inv_1
xdata_high_fall data_high_fall 0 0 driver_supply driver_supply d_high_fall sky130_fd_sc_hd__inv_1
xdata_kit_rise data_kit_rise 0 0 driver_supply driver_supply d_kit_rise sky130_fd_sc_hd__inv_1
xdata_kit_fall data_kit_fall 0 0 driver_supply driver_supply d_kit_fall sky130_fd_sc_hd__inv_1
xdata_sync_rise data_sync_rise 0 0 driver_supply driver_supply d_sync_rise sky130_fd_sc_hd__inv_1
xdata_sync_fall data_sync_fall 0 0 driver_supply driver_supply d_sync_fall sky130_fd_sc_hd__inv_1

* cells
xaglet_rise clk_aglet_rise d_aglet_rise reset_b 0 0 aglet_supply aglet_supply q_aglet_rise DFFR_X1
xaglet_fall clk_aglet_fall d_aglet_fall reset_b 0 0 aglet_supply aglet_supply q_aglet_fall DFFR_X1
xhigh_rise clk_high_rise d_high_rise reset_b 0 0 high_supply high_supply q_high_rise DFFRH_X1
xhigh_fall clk_high_fall d_high_fall reset_b 0 0 high_supply high_supply q_high_fall DFFRH_X1
xkit_rise clk_kit_rise d_kit_rise reset_b 0 0 kit_supply kit_supply q_kit_rise sky130_fd_sc_hd__dfrtp_1
xkit_fall clk_kit_fall d_kit_fall reset_b 0 0 kit_supply kit_supply q_kit_fall sky130_fd_sc_hd__dfrtp_1
xsync_rise clk_sync_rise d_sync_rise reset_b 0 0 sync_supply sync_supply q_sync_rise SYNC2R_X1
xsync_fall clk_sync_fall d_sync_fall reset_b 0 0 sync_supply sync_supply q_sync_fall SYNC2R_X1

* loads
cload_aglet_rise q_aglet_rise 0 10f
cload_aglet_fall q_aglet_fall 0 10f
cload_high_rise q_high_rise 0 10f
cload_high_fall q_high_fall 0 10f
cload_kit_rise q_kit_rise 0 10f
cload_kit_fall q_kit_fall 0 10f
cload_sync_rise q_sync_rise 0 10f
cload_sync_fall q_sync_fall 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Q is read 4.5 ns after the test edge, because dfrtp_1 0.01 fs from its balance point
* at ss takes about 3.5 ns to resolve. A Q that is not within a tenth of the supply
* of a rail by then stops the bench. SYNC2R_X1 is judged at q1, its first stage's
* output, since its own Q follows a clock later.
let since = 1.5n
let finish = 6.8n
let undecided = 0
let step_max = 3p
let halvings = 26
let steps = halvings + 2

* brackets of the lead, in ns
* the balance points at tt and ss lie between 0 and 0.15 ns
foreach side aglet high kit sync
  foreach edge rise fall
    set name = {$side}_{$edge}
    let low_$name = -0.2
    let high_$name = 0.3
    let tried_$name = vector(steps)*0
    let passed_$name = vector(steps)*0
    let lows_$name = vector(steps)*0
    let highs_$name = vector(steps)*0
  end
end

* search
* step 0 tries the high ends and step 1 the low ends; steps 2 to 27 halve each
* bracket 26 times, from 0.5 ns to 0.0075 fs
* a run passes when Q has taken the new value of D by the end
let step = 0
repeat 28
  foreach side aglet high kit sync
    foreach edge rise fall
      set name = {$side}_{$edge}
      let now_$name = (low_$name + high_$name)/2
      if step eq 0
        let now_$name = high_$name
      end
      if step eq 1
        let now_$name = low_$name
      end
      alter @vlead_{$name}[dc] = now_$name
    end
  end
  tran 1p $&finish 0 $&step_max
  set run = $curplot

  * outputs, q1 for SYNC2R_X1
  foreach side aglet high kit
    let out_{$side}_rise = v(q_{$side}_rise)
    let out_{$side}_fall = v(q_{$side}_fall)
  end
  let out_sync_rise = v(xsync_rise.q1)
  let out_sync_fall = v(xsync_fall.q1)

  foreach side aglet high kit sync
    meas tran clock_{$side}_rise when v(clk_{$side}_rise)=$&half rise=1 td=$&since > /dev/null
    meas tran data_{$side}_rise when v(d_{$side}_rise)=$&half rise=1 td=$&since > /dev/null
    meas tran level_{$side}_rise find out_{$side}_rise at=$&finish > /dev/null
    meas tran clock_{$side}_fall when v(clk_{$side}_fall)=$&half rise=1 td=$&since > /dev/null
    meas tran data_{$side}_fall when v(d_{$side}_fall)=$&half fall=1 td=$&since > /dev/null
    meas tran level_{$side}_fall find out_{$side}_fall at=$&finish > /dev/null
    let pass_{$side}_rise = level_{$side}_rise gt half
    let pass_{$side}_fall = level_{$side}_fall lt half
    let open_{$side}_rise = (level_{$side}_rise gt 0.1*supply) & (level_{$side}_rise lt 0.9*supply)
    let open_{$side}_fall = (level_{$side}_fall gt 0.1*supply) & (level_{$side}_fall lt 0.9*supply)
  end
  let master_aglet_rise = v(xaglet_rise.m1) - v(xaglet_rise.m2)
  let master_aglet_fall = v(xaglet_fall.m1) - v(xaglet_fall.m2)
  let master_high_rise = v(xhigh_rise.m1) - v(xhigh_rise.m2)
  let master_high_fall = v(xhigh_fall.m1) - v(xhigh_fall.m2)
  let master_kit_rise = v(xkit_rise.a_543_47) - v(xkit_rise.a_761_289)
  let master_kit_fall = v(xkit_fall.a_543_47) - v(xkit_fall.a_761_289)
  let master_sync_rise = v(xsync_rise.x1.m1) - v(xsync_rise.x1.m2)
  let master_sync_fall = v(xsync_fall.x1.m1) - v(xsync_fall.x1.m2)

  * the master's differential voltage in the passing run nearest the balance point
  foreach side aglet high kit sync
    foreach edge rise fall
      set name = {$side}_{$edge}
      let lead_$name = clock_$name - data_$name
      let master = master_$name
      if pass_$name
        wrdata meta_master_{$name}.txt master
      end
    end
  end

  setplot const
  foreach side aglet high kit sync
    foreach edge rise fall
      set name = {$side}_{$edge}
      let pass = {$run}.pass_$name
      let undecided = undecided + {$run}.open_$name
      let tried_{$name}[step] = now_$name
      let passed_{$name}[step] = pass
      if step eq 0
        let ends_$name = pass
        let t0_$name = {$run}.lead_$name
        let edge_$name = {$run}.clock_$name
      end
      if step eq 1
        let ends_$name = ends_$name*(1 - pass)
      end
      if step gt 1
        if pass
          let high_$name = now_$name
          let t0_$name = {$run}.lead_$name
          let edge_$name = {$run}.clock_$name
        else
          let low_$name = now_$name
        end
      end
      let lows_{$name}[step] = low_$name
      let highs_{$name}[step] = high_$name
    end
  end
  destroy $run
  let step = step + 1
end

* clock-to-Q past the balance point
* 21 leads a quarter decade apart, from 1 fs to 100 ps past the middle of each bracket
let points = 21
foreach side aglet high kit sync
  foreach edge rise fall
    set name = {$side}_{$edge}
    let centre_$name = (low_$name + high_$name)/2
    let past_$name = vector(points)*0
    let delay_$name = vector(points)*0
  end
end
let point = 0
repeat 21
  let beyond = 1e-6*10^(point/4)
  foreach side aglet high kit sync
    foreach edge rise fall
      set name = {$side}_{$edge}
      let now_$name = centre_$name + beyond
      alter @vlead_{$name}[dc] = now_$name
    end
  end
  tran 1p $&finish 0 $&step_max
  set run = $curplot

  * outputs, q1 for SYNC2R_X1
  foreach side aglet high kit
    let out_{$side}_rise = v(q_{$side}_rise)
    let out_{$side}_fall = v(q_{$side}_fall)
  end
  let out_sync_rise = v(xsync_rise.q1)
  let out_sync_fall = v(xsync_fall.q1)

  foreach side aglet high kit sync
    meas tran clkq_{$side}_rise trig v(clk_{$side}_rise) val=$&half rise=1 td=$&since targ out_{$side}_rise val=$&half rise=1 td=$&since > /dev/null
    meas tran clkq_{$side}_fall trig v(clk_{$side}_fall) val=$&half rise=1 td=$&since targ out_{$side}_fall val=$&half fall=1 td=$&since > /dev/null
  end

  setplot const
  foreach side aglet high kit sync
    foreach edge rise fall
      set name = {$side}_{$edge}
      let past_{$name}[point] = beyond*1n
      let delay_{$name}[point] = {$run}.clkq_$name
    end
  end
  destroy $run
  let point = point + 1
end

if undecided
  echo Error: Q of a search run was not near a rail when read
end

* records for the fit
* a search whose ends do not hold its balance point writes no record, so the fit fails
setplot new
let step = vector(steps)
setscale step
foreach side aglet high kit sync
  foreach edge rise fall
    set name = {$side}_{$edge}
    let ok = const.ends_$name
    if ok
      let tried = const.tried_$name*1n
      let passed = const.passed_$name
      let low = const.lows_$name*1n
      let high = const.highs_$name*1n
      wrdata meta_search_{$name}.txt tried passed low high
    else
      echo Error: the $edge search of $side has no balance point between its ends
    end
  end
end

setplot new
let point = vector(points)
setscale point
foreach side aglet high kit sync
  foreach edge rise fall
    set name = {$side}_{$edge}
    let past = const.past_$name
    let delay = const.delay_$name
    wrdata meta_clkq_{$name}.txt past delay
  end
end

setplot new
let index = vector(1)
setscale index
foreach side aglet high kit sync
  foreach edge rise fall
    set name = {$side}_{$edge}
    let t0 = const.t0_$name
    let edge = const.edge_$name
    let steps = const.steps
    wrdata meta_balance_{$name}.txt t0 edge steps
  end
end
.endc
.end
