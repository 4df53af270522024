# ISSRA sequencer synthesis
yosys -import

set pdk  $::env(PDK_ROOT)
set lib  "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
set out  [expr {[info exists ::env(SEQ_OUT)] ? $::env(SEQ_OUT) : "build/sequencer"}]
set rtl  [expr {[info exists ::env(SEQ_RTL)] ? $::env(SEQ_RTL) : "rtl/issra_sequencer.sv"}]
set top  issra_sequencer
file mkdir $out

# kit cells as black boxes, so the instantiated clock gate is known
read_liberty -lib $lib
read_slang $rtl --top $top
hierarchy -check -top $top

synth -top $top -flatten -nofsm
# flip-flops and logic onto the kit cells (all of which have transistor netlists)
dfflibmap -liberty $lib -dont_use sg13g2_dfrbpq_*
abc -liberty $lib
opt_clean
# constants onto tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean

check -assert
tee -o $out/stat.txt stat -liberty $lib
write_json $out/$top.json
write_verilog -noattr -noexpr $out/${top}_syn.v
