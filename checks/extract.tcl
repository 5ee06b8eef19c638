# gaslice checks: Magic extraction of one flat layout to a flat SPICE netlist with C, and with the
# wiring resistance when gsl_rc is 1 (extresist: the driver's segments, slice and arrays, issue 14).
# The caller writes a small script that sets these variables and then sources this file:
#   set gsl_gds  <flat layout .gds>   ;# tap | cell | tap, built by checks/tapped.py
#   set gsl_top  <top cell name>
#   set gsl_dir  <output folder>      ;# .ext files and the netlist stay here
#   set gsl_out  <netlist file name>  ;# written into gsl_dir
#   set gsl_rc   0 | 1                ;# 1: R+C (the .res.ext network stays in gsl_dir for checks/bus_r.py)
# Run: magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/ihp-sg13g2.magicrc <that script>
# The input is already flat, but 'flatten' is applied anyway so that no subcircuit (and no negative
# top-level coupling cap from hierarchical extraction) can appear in the netlist.
# Magic writes "inf" for the coupling of two nets at zero spacing (shapes of two nets that touch across
# a layer pair: a layout the kit DRC fails, e.g. a cell placed without M1.b), and ext2spice then never
# ends (measured 2026-12-17: gsl_buf_1 placed without M1.b, ext2spice still running after 30 min). Such a
# cap is written as 1 pF, so that the netlist comes out and the DRC check names the rule.
proc gsl_finite_caps {dir} {
  foreach f [glob -nocomplain -directory $dir *.ext] {
    set fh [open $f r]; set t [read $fh]; close $fh
    set n [regsub -all -line {^(cap "[^"]*" "[^"]*") inf$} $t {\1 1000000} t]
    if {$n} {
      set fh [open $f w]; puts -nonewline $fh $t; close $fh
      puts "gsl: $n coupling cap(s) of two nets at zero spacing in [file tail $f] written as 1 pF"
    }
  }
}
gds read $gsl_gds
load $gsl_top
select top cell
flatten gsl_flat
load gsl_flat
cellname rename gsl_flat ${gsl_top}_x
select top cell
extract path $gsl_dir
if {[info exists gsl_rc] && $gsl_rc} {
  # resistance: every net's wiring as a network between its device terminals and its port (the command
  # sequence of ../shared/toolchain.md); tolerance 10 is Magic's usual setting
  extract do resistance
  extract all
  gsl_finite_caps $gsl_dir
  ext2sim labels on
  ext2sim -p $gsl_dir
  extresist tolerance 10
  # the core supply (the Metal1 rails and the substrate / well ties, 3 Mohm per square in Magic's IHP
  # tech) carries no driver current: its network kept each operating point of the 40-slice zcode bench
  # over 60 s against 5 s without it (measured), so VDD and VSS stay lumped, with their capacitance
  extresist ignore VDD
  extresist ignore VSS
  extresist all
  ext2spice lvs            ;# 'lvs' sets cthresh to infinity, so override it afterwards
  ext2spice cthresh 0
  ext2spice extresist on
} else {
  extract all
  gsl_finite_caps $gsl_dir
  ext2spice lvs            ;# 'lvs' sets cthresh to infinity, so override it afterwards
  ext2spice cthresh 0
}
ext2spice -p $gsl_dir -o $gsl_dir/$gsl_out
quit -noprompt
