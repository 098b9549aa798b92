yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir [file join $root build seq]
file mkdir $out_dir

read_liberty -lib $liberty
read_slang [file join $root rtl cedtick_seq.sv]
hierarchy -check -top cedtick_seq

synth -top cedtick_seq -flatten

# single-output flops only, so that no cell pin is left unconnected
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf*
abc -liberty $liberty
opt_clean

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge
autoname
check -assert

tee -o [file join $out_dir synth_stat.txt] stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec [file join $out_dir cedtick_seq.v]
