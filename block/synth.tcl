# Synthesis of a block onto nest-twig cells, for `yosys -c block/synth.tcl`.
# OpenROAD-flow-scripts' own synthesis has no tribuf pass and stops on a net with several
# drivers, and abc finds no cell for an AND or OR node in this library. So we map with techmap
# alone and hand the netlist to the flow through SYNTH_NETLIST_FILES.
#
# Environment: DESIGN_NAME, VERILOG_FILES, LIB_FILES (the cells, read as black boxes) and
# SYNTH_NETLIST (the netlist written).

package require json

set script_dir [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

foreach name {DESIGN_NAME VERILOG_FILES LIB_FILES SYNTH_NETLIST} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "$name is not set"
    }
}
set top $::env(DESIGN_NAME)

# library cells
set library_cells {}
foreach lib $::env(LIB_FILES) {
    if {![file isfile $lib]} {
        fail "no Liberty file $lib"
    }
    set handle [open $lib]
    set text [read $handle]
    close $handle
    foreach {match name} [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
        lappend library_cells $name
    }
    yosys read_liberty -lib $lib
}
if {[llength $library_cells] == 0} {
    fail "no cell in $::env(LIB_FILES)"
}

# The design as Yosys's JSON, one module. Signal bits are numbers from 2 on, and constants are
# the strings 0, 1, x and z, which Tcl does not tell apart from numbers.
proc design_json {} {
    set path [file join [file dirname $::env(SYNTH_NETLIST)] $::env(DESIGN_NAME).check.json]
    yosys write_json $path
    set handle [open $path]
    set design [::json::json2dict [read $handle]]
    close $handle
    file delete $path
    return [dict get $design modules $::env(DESIGN_NAME)]
}

proc bit_names {module} {
    set names {}
    dict for {name net} [dict get $module netnames] {
        set bits [dict get $net bits]
        set width [llength $bits]
        set hidden [expr {[dict exists $net hide_name] && [dict get $net hide_name]}]
        for {set i 0} {$i < $width} {incr i} {
            set bit [lindex $bits $i]
            if {$bit in {0 1 x z}} {
                continue
            }
            set label [expr {$width == 1 ? $name : "$name\[$i\]"}]
            if {![dict exists $names $bit] || (!$hidden && [string index [dict get $names $bit] 0] eq "\$")} {
                dict set names $bit $label
            }
        }
    }
    return $names
}

# A net may have several drivers only if every one is a three-state output ($tribuf). An input
# port counts as an ordinary driver. Inout ports are where a bus leaves the block, and their
# drivers outside it are not seen here. A cell output that Yosys shows as a constant bit shares
# its net with a constant driver, which opt would later resolve in the constant's favour.
proc check_drivers {module} {
    set drivers {}
    set faults {}
    dict for {name port} [dict get $module ports] {
        if {[dict get $port direction] eq "input"} {
            foreach bit [dict get $port bits] {
                dict lappend drivers $bit [list "input port $name" 0]
            }
        }
    }
    set names [bit_names $module]
    dict for {name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {![dict exists $cell port_directions]} {
            fail "cell $name ($type) has no port directions"
        }
        dict for {pin direction} [dict get $cell port_directions] {
            if {$direction ni {output inout}} {
                continue
            }
            set bits [dict get $cell connections $pin]
            for {set i 0} {$i < [llength $bits]} {incr i} {
                set bit [lindex $bits $i]
                set driver "$pin\[$i\] of $name ($type)"
                if {$bit in {0 1 x z}} {
                    lappend faults "[constant_net $module $bits $i] is tied to $bit and also driven by $driver"
                    continue
                }
                dict lappend drivers $bit [list $driver [expr {$type in {$tribuf $_TBUF_}}]]
            }
        }
    }
    dict for {bit list} $drivers {
        if {[llength $list] < 2} {
            continue
        }
        set ordinary {}
        foreach driver $list {
            if {![lindex $driver 1]} {
                lappend ordinary [lindex $driver 0]
            }
        }
        if {[llength $ordinary] > 0} {
            set net [expr {[dict exists $names $bit] ? [dict get $names $bit] : "bit $bit"}]
            lappend faults "net $net has [llength $list] drivers, and these are not three-state outputs: [join $ordinary {, }]"
        }
    }
    if {[llength $faults] > 0} {
        fail [join [lsort $faults] "\nsynth: "]
    }
}

# The name of bit i of a signal that holds a constant: the net whose bits are the same signal,
# a named one before one that Yosys made.
proc constant_net {module bits i} {
    set found ""
    dict for {name net} [dict get $module netnames] {
        if {[dict get $net bits] ne $bits} {
            continue
        }
        set label [expr {[llength $bits] == 1 ? "net $name" : "net $name\[$i\]"}]
        if {!([dict exists $net hide_name] && [dict get $net hide_name])} {
            return $label
        }
        set found $label
    }
    return [expr {$found eq "" ? "bit $i of a net" : $found}]
}

proc check_mapped {module library_cells} {
    set faults {}
    dict for {name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {$type ni $library_cells} {
            lappend faults "cell $name is a $type, which is not a cell of the library"
        }
    }
    if {[llength $faults] > 0} {
        fail [join [lsort $faults] "\nsynth: "]
    }
}

# read and elaborate
foreach file $::env(VERILOG_FILES) {
    if {![file isfile $file]} {
        fail "no Verilog file $file"
    }
    if {[catch {yosys read_verilog -sv $file} message]} {
        fail "reading $file: $message"
    }
}
if {[catch {yosys hierarchy -check -top $top} message]} {
    fail $message
}
yosys proc
yosys flatten
yosys tribuf
check_drivers [design_json]

# fine gates, then the three-state drivers
yosys opt
yosys wreduce
yosys opt_clean
yosys techmap
yosys opt -fast
yosys techmap -map [file join $script_dir tbuf_map.v]
yosys techmap
yosys opt

# cells, then the constants
yosys techmap -map [file join $script_dir cells_map.v]
yosys opt_clean
yosys hilomap -hicell ne_conb_1 HI -locell ne_conb_1 LO
yosys opt_clean
check_mapped [design_json] $library_cells

yosys stat
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(SYNTH_NETLIST)
