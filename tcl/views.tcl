# Magic batch script: read one generated slice, print its DRC count, write its LEF and a GDS.
# Run: CELL=name MAGDIR=build/views/layout LEFDIR=build/views/lef GDSDIR=build/gds \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/views.tcl
# The DRC count is generation feedback for the placer, not sign-off: sign-off DRC is signoff's.
# Prints `VIEWS DONE name` last; anything wrong is one `VIEWS ERROR name: why` line instead.
set cell $env(CELL)

proc fail {cell why} {
    puts "VIEWS ERROR $cell: $why"
    quit -noprompt
}

# Magic reads a garbled .mag without a Tcl error: it prints "contained format error" or
# "Unrecognized layer", drops what it could not parse and goes on, and a missing file becomes
# a new empty cell. Either way a LEF would be written from a cell that is not the file. So the
# file is read here first against the forms that mag.py (and Magic, for subcells) writes, and
# any other line is an error naming its number.
proc check_mag {cell path} {
    if {![file readable $path]} {
        fail $cell "no readable layout $path"
    }
    set fh [open $path]
    set lines [split [read $fh] "\n"]
    close $fh
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set sections {labels properties end checkpaint error_p error_s error_ps}
    set section ""
    set n 0
    foreach line $lines {
        incr n
        set bad ""
        if {$n == 1} {
            if {$line ne "magic"} { set bad "first line is not `magic`" }
        } elseif {$section eq "end"} {
            set bad "text after << end >>"
        } elseif {[regexp {^#} $line]} {
            # mag.py's header: generator and inputs
        } elseif {[regexp {^<< ([A-Za-z0-9_]+) >>$} $line -> name]} {
            if {[lsearch -exact $sections $name] < 0 && [tech layers $name] eq ""} {
                set bad "no layer $name in this technology"
            }
            set section $name
        } elseif {$section eq ""} {
            # header lines, or subcell uses (epsilon_rail.stack writes them before any paint)
            if {![regexp {^(tech [A-Za-z0-9_]+|magscale [0-9]+ [0-9]+|timestamp [0-9]+)$} $line]
                    && ![regexp {^(use|array|transform|box) } $line]} {
                set bad "not a header or subcell line (tech, magscale, timestamp, use, transform, box)"
            }
        } elseif {[lsearch -exact $sections $section] < 0} {
            if {![regexp {^rect -?[0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+$} $line]} {
                set bad "not `rect x0 y0 x1 y1` under << $section >>"
            }
        } elseif {$section eq "labels"} {
            if {![regexp {^(flabel|rlabel|port) } $line]} {
                set bad "not a label or port line"
            }
        } elseif {$section eq "properties"} {
            if {![regexp {^string [A-Za-z_][A-Za-z0-9_]* } $line]} {
                set bad "not a `string NAME value` property"
            }
        } elseif {![regexp {^(use|array|transform|box|timestamp) } $line]} {
            set bad "not a subcell line (use, array, transform, box, timestamp)"
        }
        if {$bad ne ""} {
            fail $cell "$path line $n: $bad: [string range $line 0 60]"
        }
    }
    if {$section ne "end"} {
        fail $cell "$path does not end with << end >> (cut short?)"
    }
}

if {[catch {
    set path [file join $env(MAGDIR) $cell.mag]
    check_mag $cell $path
    addpath $env(MAGDIR)
    load $path -silent
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "VIEWS DRC $cell: $count"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "VIEWS DRC $cell: $why ([llength $boxes])"
        }
    }
    # LEF: the slice box from FIXED_BBOX; each port's connected shapes on every layer make its
    # PIN, every other shape an obstruction. Not -hide: it cut the via1 pads out of the
    # obstruction but left them out of the PIN too, so a router saw no metal there.
    set lef [file join $env(LEFDIR) $cell.lef]
    file delete -force $lef
    lef write $lef
    gds write [file join $env(GDSDIR) $cell.gds]
    if {![file exists $lef]} {
        fail $cell "Magic wrote no $lef"
    }
} err]} {
    fail $cell $err
}
puts "VIEWS DONE $cell"
quit -noprompt
