# Magic in batch (make block, through python -m epsilon_rail.block): the block's GDS from the
# cells' own GDS, read and written as they are, and the DEF's rows, pins and wires.
# Prints `MERGE DONE` last; anything wrong is one `MERGE ERROR: why` line instead.
proc fail {why} {
    puts "MERGE ERROR: $why"
    quit -noprompt
}

if {[catch {
    foreach name {BLOCK BLOCK_DEF BLOCK_GDS CELL_GDS TECH_LEF} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    # READ
    # readonly keeps each cell's GDS as it is, implants and all, for the output
    gds readonly true
    gds rescale false
    foreach gds $::env(CELL_GDS) {
        if {![file readable $gds]} {
            fail "no readable $gds"
        }
        gds read $gds
    }
    lef read $::env(TECH_LEF)
    def read $::env(BLOCK_DEF)

    # WRITE
    load $::env(BLOCK)
    select top cell
    gds write $::env(BLOCK_GDS)
} err]} {
    fail $err
}
puts "MERGE DONE"
quit -noprompt
