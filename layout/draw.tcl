set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "storc_stage"}]
set out [file join $root build layout]
file mkdir $out
cd $out
# Every cell is drawn from scratch: a .mag left by an earlier run would be loaded under the new one.
foreach f [glob -nocomplain -directory $out *.mag] { file delete $f }
source [file join $here common.tcl]
foreach f [lsort [glob -directory $here *.tcl]] {
    if {[file tail $f] ni {draw.tcl common.tcl}} { source $f }
}
if {[info procs draw_$cell] eq ""} {
    puts stderr "layout: no proc draw_$cell in layout/"
    exit 1
}
if {[catch {draw_$cell} err]} {
    puts stderr "layout: draw_$cell failed: $err"
    exit 1
}
load $cell
select top cell
writeall force
gds write [file join $out $cell.gds]
puts "layout: wrote [file join $out $cell.gds]"
quit -noprompt
