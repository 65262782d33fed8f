package require tcltest 2
namespace import ::tcltest::*

# The summary goes through a file as well, so that the plain count can be
# read back from it.
set here [file dirname [file normalize [info script]]]
set summary [file join [file dirname $here] build tests summary.txt]
file mkdir [file dirname $summary]
file delete $summary
configure -testdir $here -tmpdir [file dirname $summary] -outfile $summary {*}$argv
runAllTests
flush [outputChannel]

set in [open $summary]
set text [read $in]
close $in
puts -nonewline $text

set pattern {^all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
if {![regexp -line $pattern $text -> total passed skipped failed]} {
    puts "0 passed, 1 failed"
    exit 1
}

# A test file that stops with an error counts as one failure
if {[regexp {Test files exiting with errors} $text]} {
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
