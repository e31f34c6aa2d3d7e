yosys -import

set top $::env(BLOCK_TOP)
set lib $::env(BLOCK_LIB)

read_liberty -lib $lib
read_verilog -sv $::env(BLOCK_RTL)
synth -flatten -top $top
dfflibmap -liberty $lib

# dfflibmap gives each falling-edge flop its own clock inverter
opt_merge

# ABC's default mapper (&nf) stopped on the library before it held a buffer;
# the older map maps for area, so the logic takes the X1 cells
abc -liberty $lib -script {+strash;dc2;map;topo}
opt_clean -purge

# one tie cell for each constant
hilomap -singleton -hicell TIEHI HI -locell TIELO LO
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(BLOCK_NETLIST)
