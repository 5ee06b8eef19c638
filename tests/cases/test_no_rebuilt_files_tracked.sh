# No GDS, lyrdb, lvsdb, ext or raw file is tracked.
! git ls-files | grep -E -i '\.(gds|gds2|oas|oasis|raw|ext|sim|lvsdb|lyrdb|vcd|fst|odb|def)$'
