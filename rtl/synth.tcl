yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set excluded [concat {*}[lmap cell $dont_use {list -dont_use $cell}]]
set out build/ctrl

# delay-driven mapping and sizing in abc, for 700 ps at typical
# abc's default script maps for area, which left the counter's reload path 0.3 ns further from
# meeting setup at the slow corner
set target 700
set mapping "+strash;dch;map,-D,$target;topo;stime,-c;buffer,-c;upsize,-c,-D,$target;dnsize,-c,-D,$target"

read_slang rtl/stork_ctrl.sv
read_liberty -lib $liberty
synth -top stork_ctrl -flatten

dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty -D $target -script $mapping {*}$excluded
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
stat -liberty $liberty

# the gate-level netlist with the rtl's ports for icarus, then one net a bit for the spice writer
file mkdir $out
write_verilog -noattr -noexpr $out/stork_ctrl.v
splitnets -ports
opt_clean -purge
write_verilog -noattr -noexpr $out/stork_ctrl_bits.v
