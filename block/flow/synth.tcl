yosys -import

set top $::env(BLOCK_TOP)
set lib $::env(BLOCK_LIB)

read_verilog -sv $::env(BLOCK_RTL)
synth -flatten -top $top
dfflibmap -liberty $lib

# ABC's default mapper (&nf) stops on a library without a buffer, which this
# one does not hold yet; the older map needs none
abc -liberty $lib -script {+strash;dc2;map;topo}
opt_clean -purge

# TIEHI and TIELO are not drawn yet, so a constant fails at link_design
hilomap -singleton -hicell TIEHI HI -locell TIELO LO
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(BLOCK_NETLIST)
