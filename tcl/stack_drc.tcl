# Magic batch script: Magic's full DRC of a column of slices (written by epsilon_rail.stack),
# flattened so that the junctions between slices are checked as one layout. Generation
# feedback for the rule table, not sign-off.
# Run: CELL=name MAGDIR=dir magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/stack_drc.tcl
set cell $env(CELL)
addpath $env(MAGDIR)
if {[catch {load $cell -silent} err]} {
    puts "STACK ERROR $cell: $err"
    quit -noprompt
}
flatten ${cell}_flat
load ${cell}_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set count [drc list count total]
puts "STACK DRC $cell: $count"
foreach {why boxes} [drc listall why] {
    puts "STACK DRC $cell: $why ([llength $boxes])"
}
puts "STACK DONE $cell"
quit -noprompt
