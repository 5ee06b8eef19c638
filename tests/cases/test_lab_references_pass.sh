# Every lab's reference passes its own lab: one reference per gradable lab through
# `build/gaslice check <lab>` (4 at a time), the placer lab with every constraint family, and every
# reference cell in each labs/<lab>/expected.md (written by make with the same grading code) at
# full score. Labs without a reference answer "not yet available" with exit 2, never a pass.
# Each sheet's generated section is what `build/gaslice lab <lab>` prints now (not retyped, not stale).
set -e; source tests/cases/lib.sh; T=$1
for f in Act.b M1.b Gat.b M1.d M1.c1 V1.c1; do echo "require $f"; done > $T/all.conf
printf '%s\n' "mux build/gds/gsl_mux2_1.gds" "tristate build/gds/gsl_ebufn_1.gds" "template build/gds/gsl_tiehi.gds" \
  "placer $T/all.conf" "segment build/gds/gsl_segpu.gds" "predriver build/gds/gsl_pdrv.gds" "segment_delay build/gds/gsl_dly_1.gds" \
  "serialiser build/gds/gsl_ser2_1.gds" "tiled_driver build/gds/gsl_drv8.gds" | xargs -P 4 -L 1 sh -c 'build/gaslice check "$0" "$1" --json '$T'/"$0".json > '$T'/"$0".out 2>&1; echo "$0 exit $?" >> '$T'/rc.txt'
cat $T/*.out
cat $T/rc.txt
[ $(grep -c "exit 0" $T/rc.txt) -eq 9 ]
for l in labs/*/; do
  l=$(basename $l)
  [ -f labs/$l/lab.conf ] || continue
  build/gaslice lab $l > $T/sheet_$l.md
  python3 - labs/$l/README.md $T/sheet_$l.md <<'PY'
import sys
readme, sheet = open(sys.argv[1]).read(), open(sys.argv[2]).read()
assert sheet in readme, sys.argv[1] + ": generated section is stale (run make)"
PY
  if grep -q "^cells" labs/$l/lab.conf; then
    grep -q "^| gsl_" labs/$l/expected.md
    ! grep -E "FAIL|not built" labs/$l/expected.md
    python3 - labs/$l/expected.md <<'PY'
import re, sys
for line in open(sys.argv[1]):
    m = re.match(r"\| (gsl_\w+) \| (\d+)/(\d+) \|", line)
    if m:
        assert m.group(2) == m.group(3), line
        print("expected:", m.group(1), m.group(2) + "/" + m.group(3))
PY
  else
    expect_exit 2 build/gaslice check $l build/gds/gsl_inv_1.gds || exit 1
    grep -q "Not yet available" labs/$l/expected.md
  fi
done
