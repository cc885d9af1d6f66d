# ------------------------------------------------------------------------------------------
# seq_synth.tcl  Yosys synthesis of the sequencer to sg13g2_stdcell
# ------------------------------------------------------------------------------------------
# Run as: yosys -c scripts/seq_synth.tcl, with LIBERTY, RTL and NETLIST in the environment.

yosys -import

set liberty $::env(LIBERTY)
set script_dir [file dirname [info script]]

read_liberty -lib $liberty
read_slang $::env(RTL) --top sequencer

synth -top sequencer -flatten

# reset and set flops, the set ones onto dfrbp_1 read at Q_N
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
techmap -map [file join $script_dir sg13g2_set_dff_map.v]
techmap
opt -purge
dfflibmap -liberty $liberty

# logic
abc -liberty $liberty
setundef -zero
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o [file rootname $::env(NETLIST)].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)
