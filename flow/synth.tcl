yosys -import

set liberty $::env(LIBERTY)
set output  $::env(NETLIST)
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}

# READ
read_liberty -lib $liberty
read_slang {*}[lsort [glob rtl/*.sv]] --top rx_top
hierarchy -check -top rx_top

# GENERIC SYNTHESIS
synth -top rx_top -flatten
opt_clean -purge

# MAPPING
# The library's only flop has an asynchronous clear, so enables become muxes and preset flops inverted clears.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty {*}$dont_use
# The delay-oriented balancing (&if -g) keeps the adders and incrementers as trees, which area
# recovery alone turns into chains. ABC then buffers and sizes as the resizer would, flop outputs
# included, because a state or enable flop can drive a hundred selects. Its inputs are taken as
# driven by a small buffer.
set delay $::env(ABC_DELAY_PS)
set script "+read_constr,flow/abc.constr;strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;&get,-n;&dch,-f;&if,-g,-K,6;&st;&nf,-D,$delay;&put;"
append script "topo;buffer,-p,-N,8;upsize,-D,$delay;dnsize,-D,$delay;stime,-p"
abc -D $delay -constr flow/abc.constr -script $script -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge
check -assert

tee -o $::env(STATISTICS) stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
