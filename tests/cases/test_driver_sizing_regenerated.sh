# The driver sizing that `make` regenerated (build/gaslice size) equals the committed report and design file.
set -e
for f in docs/driver-sizing.md driver/sizing.conf; do
  test -s "$f"
  git diff --exit-code HEAD -- "$f"
  echo "$f: regenerated = committed"
done
