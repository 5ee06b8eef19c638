# No GDS, lyrdb, lvsdb, ext or raw file is tracked, and nothing under the rebuilt folders (build/, the
# project-local venv .venv, as a folder or as a link).
bad=$(git ls-files | grep -E -i '\.(gds|gds2|oas|oasis|raw|ext|sim|lvsdb|lyrdb|vcd|fst|odb|def)$|^(build|\.venv)(/|$)')
[ -z "$bad" ] || { echo "tracked but rebuilt: $bad"; exit 1; }
