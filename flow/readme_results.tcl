# README results table
# Usage: tclsh flow/readme_results.tcl   (after a whole signoff run of signoff/stebra.toml)
set table_path build/signoff/stebra/spec/table.md
set readme_path README.md
foreach path [list $table_path $readme_path] {
    if {![file isfile $path]} {
        puts stderr "readme_results: no $path"
        exit 1
    }
}

# Read the sign-off table and name the run
set handle [open $table_path]
set table [string trim [read $handle]]
close $handle
if {![string match "| Row |*" $table]} {
    puts stderr "readme_results: $table_path does not start with the table's header"
    exit 1
}
set commit [string trim [exec git rev-parse --short HEAD]]
set stamp [clock format [file mtime $table_path] -format "%Y-%m-%d" -gmt 1]
set block [join [list "<!-- results: written by flow/readme_results.tcl from $table_path -->" "" \
    "Run: \`signoff run signoff/stebra.toml\` on commit $commit, $stamp. The last column says whether each figure comes from the schematic, an extracted layout or the model." \
    "" $table "" "<!-- results end -->"] \n]

# Replace the block between the markers
set handle [open $readme_path]
set readme [read $handle]
close $handle
if {![regexp -indices {<!-- results:.*?<!-- results end -->} $readme span]} {
    puts stderr "readme_results: README.md has no results markers"
    exit 1
}
set readme [string replace $readme [lindex $span 0] [lindex $span 1] $block]
set handle [open $readme_path w]
puts -nonewline $handle $readme
close $handle
puts "readme_results: README.md table from $table_path ([llength [split $table \n]] lines)"
