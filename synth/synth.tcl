# Sequencer onto sg13g2_stdcell, run from the repository root as: yosys -c synth/synth.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)]} { set pdk_root $::env(PDK_ROOT) }
set cells $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/rtl
file mkdir $out

# elaborate
yosys read_slang $root/rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten

# map
yosys splitnets -ports
yosys rename -wire t:*DFF*
yosys dfflibmap -liberty $liberty

# dfflibmap gives every flip-flop its own reset inverter, merge them before ABC
yosys opt
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# check
yosys read_liberty -lib $liberty
yosys hierarchy -check -top sequencer
yosys check -assert
yosys tee -o $out/sequencer_stat.txt stat -liberty $liberty

# write
yosys write_verilog -noattr -noexpr -nohex -nodec $out/sequencer_synth.v
source $root/scripts/spice_from_yosys.tcl
set count [spice_from_yosys $out/sequencer_synth.v $cells/spice/sg13g2_stdcell.spice $liberty \
    $out/sequencer.spice VDD_CORE VSS]
puts "wrote $out/sequencer.spice: $count instances"
