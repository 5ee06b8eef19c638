# The states that another state covers in the Liberty (views/liberty/liberty.conf merge_tol, noted in
# each cell) were run only at the table's four corners; here every covered state gets a fresh ngspice
# run (tests/cases/liberty_spot.py covered=1: its own bench) at tt, ss and ff, at the table's middle
# point (slew 4, load 4: no probe there) and at its slowest-input, lightest-load corner (slew 7,
# load 1), and must not be slower than the table by more than 2 %: merge_tol (1 %) plus the spot
# bench's own difference from the characterisation bench (within 0.6 % on the covering states).
# Measured 2026-12-16: 141 covered states (tt, ss, ff), none over the table by more than 0.1 %. With merge_tol 100 (every
# don't-care group merged into its first state) the same check on that tt Liberty fails (S0 -> X of
# gsl_mux4_1 up to +5.4 % at slew 7, load 1).
set -e; T=$1
python3 tests/cases/liberty_spot.py out=$T/spot tol=0.02 covered=1 "points=3,3;6,0" \
  libs=lib/gaslice_tt_1p20V_25C.lib:mos_tt:res_typ,lib/gaslice_ss_1p08V_125C.lib:mos_ss:res_wcs,lib/gaslice_ff_1p32V_m40C.lib:mos_ff:res_bcs | tee $T/out.txt
n=$(grep -c '^ok' $T/out.txt)
[ "$n" -ge 8 ] || { echo "only $n values compared: no covered state in the Liberty?"; exit 1; }
