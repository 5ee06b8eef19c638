# The only contact of a node removed: gsl_buf_1's inner node net1 reaches the output stage's gate
# through one Cont (the gate contact); erasing it leaves that gate floating. LVS must fail, named.
# caught-by: lvs
set -e; source tests/cases/lib.sh; T=$1
P=build/place/gsl_buf_1.json
# the placer drew exactly one Cont for net1 (the PCells draw no gate contacts)
test "$(python3 -c "import json;print(sum(r['layer']=='Cont' and r['net']=='net1' for r in json.load(open('$P'))['rects']))")" = 1
damage build/gds/gsl_buf_1.gds $T/buf1_nocont.gds erase_net Cont:net1 -rd place=$P | tee $T/damage.txt
grep -q "erased 1" $T/damage.txt
expect_caught gsl_buf_1 $T/buf1_nocont.gds "lvs"
