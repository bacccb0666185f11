# Count lines of the logic testbenches' logs

namespace eval logic_log {}

# The value of the one "NAME = N" line of a log, which must equal the number of MARKER lines
proc logic_log::count {text name marker} {
    foreach line [split $text \n] {
        if {[regexp {^(FATAL|ERROR|VVP)\M} $line]} {
            error "simulator error '[string trim $line]'"
        }
    }
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "no '$name = N' line, so the testbench ended early"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] '$name' lines"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$name\\s*=\\s*(\\d+)\$" $line -> digits]} {
        error "garbled count line '$line'"
    }

    # The count is checked against the listed lines, so a cut or mangled log can't pass as clean
    set value [scan $digits %d]
    set listed [regexp -all -line "^$marker " $text]
    if {$listed != $value} {
        error "$name = $value with $listed $marker lines"
    }
    return $value
}
