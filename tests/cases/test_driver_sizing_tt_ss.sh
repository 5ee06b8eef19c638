# The chosen driver design has some code within one LSB of the target at every tt and ss corner, pull-up and
# pull-down separately: read from the program's own per-corner output (best rows of build/reports/driver-sizing.tsv).
set -e
T=build/reports/driver-sizing.tsv
test -s "$T"
target=$(awk '$1=="target_ohm"{print $2}' driver/sizing.conf)
for side in pu pd; do
  for mos in mos_tt mos_ss; do
    # best <side> <mos> <res> <temp> <vdd> <code> <z> <err> <lsb>
    awk -v s=$side -v m=$mos -v t="$target" '
      $1=="best" && $2==s && $3==m { n++; if ($9 > $10 || $8 - t > $10 || t - $8 > $10) { bad++; print "outside 1 LSB:", $0 } }
      END { printf "%s %s: %d corners, %d outside one LSB\n", s, m, n, bad; exit !(n >= 9 && bad == 0) }' "$T"
  done
done
