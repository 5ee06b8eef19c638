# For one arc of every cell that has one, a fresh ngspice run (its own bench: PWL input, .meas,
# 1 ps step) on the extracted netlist lands within 10 % of the Liberty table value, at tt and ss.
set -e; T=$1
python3 tests/cases/liberty_spot.py out=$T/spot tol=0.10 \
  libs=lib/gaslice_tt_1p20V_25C.lib:mos_tt:res_typ,lib/gaslice_ss_1p08V_125C.lib:mos_ss:res_wcs
