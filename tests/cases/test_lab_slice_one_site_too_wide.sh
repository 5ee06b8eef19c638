# A driver segment (the slice's repeated cell) one site too wide: its prBoundary grown by one site
# (the template's site_width, read from tech/gaslice.tmpl) must fail the segment lab with "width".
set -e; source tests/cases/lib.sh; T=$1
site=$(awk '$1=="site_width"{print $2}' tech/gaslice.tmpl)
damage build/gds/gsl_segpd.gds $T/segpd_wide.gds grow_boundary $site
expect_caught segment $T/segpd_wide.gds "width" | tee $T/wide.txt
grep -E "^  pitch +PASS" $T/wide.txt
