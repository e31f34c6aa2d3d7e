* SYNC2R_X1's first stage near its balance point, D rising
* RESET_B clears both stages before CLK rises at 0.6 ns. D is a tanh step, as in
* benches/meta_dffr.sp, so that its lead moves no breakpoint.
vsupply supply 0 {vdd}
vreset reset_b 0 pwl(0 0 0.1n 0 0.15n {vdd})
vclock clk 0 pwl(0 0 0.55n 0 0.65n {vdd})
vlead lead 0 0
bdata d 0 v={vdd/2}*(1 + tanh((time - 0.6n + v(lead)*1n)/30p))
xsync clk d reset_b 0 0 supply supply q SYNC2R_X1
cload q 0 10f
