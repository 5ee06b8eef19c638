# No GDS, lyrdb, lvsdb, ext or raw file is tracked, and nothing under the rebuilt folders (build/, the
# project-local venv .venv, as a folder or as a link).
! git ls-files | grep -E -i '\.(gds|gds2|oas|oasis|raw|ext|sim|lvsdb|lyrdb|vcd|fst|odb|def)$'
! git ls-files | grep -E '^(build|\.venv)(/|$)'
