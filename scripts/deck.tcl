# Deck assembly and ngspice runs for the command benches

namespace eval deck {}

proc deck::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A deck's text with $ROOT set and every .include of the project inlined
# signoff flattens decks the same way, so the kit's cells and models come only from the header
# and netlist that the bench includes itself.
# Substitutions (a string map list) apply to every file's text before its includes are read.
proc deck::flatten {path root {substitutions {}} {depth 0}} {
    if {$depth > 8} {
        error "includes nested too deep at $path"
    }
    set text [string map $substitutions [string map [list {$ROOT} $root] [read_file $path]]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend lines "* from [file tail $name]" [flatten $name $root $substitutions [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The deck's body without its title line
proc deck::body {path root {substitutions {}}} {
    set text [flatten $path $root $substitutions]
    return [string range $text [expr {[string first \n $text] + 1}] end]
}

# The kit's sky130_fd_sc_hd transistor netlists, for the cells between logic and analog blocks
proc deck::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}

# Links the logic into the run folder and points d_cosim at the link, because ngspice
# lowers the case of sim_args and the project may sit under a path with capitals.
proc deck::cosim {text folder root} {
    set target [file join $root build rtl sar_ctrl.vvp]
    if {![file readable $target]} {
        error "build/rtl/sar_ctrl.vvp is missing (make rtl)"
    }
    file delete [file join $folder sar_ctrl.vvp]
    file link -symbolic [file join $folder sar_ctrl.vvp] $target
    return [string map [list $target ./sar_ctrl.vvp] $text]
}

# Runs ngspice in batch in folder on NAME.sp, returns the log, fails on an error line
proc deck::run {folder name text} {
    write_file [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice failed on $name.sp ($message)"
    }
    set output [read_file $log]
    errors $output $name
    return $output
}

proc deck::errors {output name} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed!|aborted} $line]} {
            error "'[string trim $line]' in $name.log"
        }
    }
}

# name = number lines of a log, the last one of each name
proc deck::values {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc deck::value {values name} {
    if {![dict exists $values $name]} {
        error "no value of $name"
    }
    return [dict get $values $name]
}
