# docs/not-met.md, the one list of figures not yet met (goal, measured value, why), is what `make` wrote from
# its own results: committed = regenerated. CI prints it.
set -e
git diff --exit-code HEAD -- docs/not-met.md
test -z "$(git status --porcelain -- docs/not-met.md)"
cat docs/not-met.md
