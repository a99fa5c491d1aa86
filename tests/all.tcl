# Each test file runs in its own tclsh. A file that dies before its summary
# line counts as one failure, so a crash never reads as a pass.

set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test file under $here, counted as one failure"
    dict incr totals failed
}

foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output options]
    set summary [regexp -line -inline {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    puts $output
    if {[llength $summary] == 0} {
        puts "$name: no summary line, counted as one failure"
        dict incr totals failed
        continue
    }
    lassign $summary -> total passed skipped failed
    if {$passed + $skipped + $failed != $total} {
        puts "$name: summary does not add up, counted as one failure"
        dict incr totals failed
        continue
    }
    if {$status && $failed == 0} {
        puts "$name: tclsh exited with an error, counted as one failure"
        dict incr totals failed
    }
    dict incr totals passed $passed
    dict incr totals failed $failed
    dict incr totals skipped $skipped
}

set line "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped] > 0} {
    append line ", [dict get $totals skipped] skipped"
}
puts $line
exit [expr {[dict get $totals failed] > 0 ? 1 : 0}]
