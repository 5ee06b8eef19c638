# The placer lab: a constraint file without M1.b makes the regenerated cells break M1.b, and the lab
# names the kit DRC and the rule. A file that is not a constraint file exits 2.
set -e; source tests/cases/lib.sh; T=$1
for f in Act.b Gat.b M1.d M1.c1 V1.c1; do echo "require $f"; done > $T/no_m1b.conf
expect_caught placer $T/no_m1b.conf "drc" | tee $T/out.txt
grep -E "why: M1\.b x[0-9]+; first M1\.b in cell gsl_" $T/out.txt
echo "require M1.x" > $T/bad.conf
expect_exit 2 build/gaslice check placer $T/bad.conf || exit 1
expect_exit 2 build/gaslice check placer build/gds/gsl_inv_1.gds || exit 1
