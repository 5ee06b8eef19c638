# gaslice checks: Magic extraction of one flat layout to a flat SPICE netlist with C (no R).
# The caller writes a small script that sets these variables and then sources this file:
#   set gsl_gds  <flat layout .gds>   ;# tap | cell | tap, built by checks/tapped.py
#   set gsl_top  <top cell name>
#   set gsl_dir  <output folder>      ;# .ext files and the netlist stay here
#   set gsl_out  <netlist file name>  ;# written into gsl_dir
# Run: magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/ihp-sg13g2.magicrc <that script>
# The input is already flat, but 'flatten' is applied anyway so that no subcircuit (and no negative
# top-level coupling cap from hierarchical extraction) can appear in the netlist.
gds read $gsl_gds
load $gsl_top
select top cell
flatten gsl_flat
load gsl_flat
cellname rename gsl_flat ${gsl_top}_x
select top cell
extract path $gsl_dir
extract all
ext2spice lvs              ;# 'lvs' sets cthresh to infinity, so override it afterwards
ext2spice cthresh 0
ext2spice -p $gsl_dir -o $gsl_dir/$gsl_out
quit -noprompt
