# Standby power from a run log: supplies of the analog core and of the logic, each in uW

namespace eval standby_power {
    variable analog_supplies {vdd vref vcm}
}

# name = number lines, the last one of each name
proc standby_power::values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)(\s|$)} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Each supply's power is taken as drawn whatever its sign, so a sinking mid-rail never offsets
# the rest. The log must hold NAME_current and NAME_level for every analog supply and for logic.
proc standby_power::parts {values} {
    variable analog_supplies
    set parts [dict create]
    set analog 0.0
    foreach supply [concat $analog_supplies logic] {
        foreach kind {current level} {
            if {![dict exists $values ${supply}_$kind]} {
                error "no ${supply}_$kind in the run log"
            }
        }
        set power [expr {abs([dict get $values ${supply}_current] * [dict get $values ${supply}_level]) * 1e6}]
        dict set parts ${supply}_uw $power
        if {$supply ne "logic"} {
            set analog [expr {$analog + $power}]
        }
    }
    dict set parts analog_uw $analog
    dict set parts total_uw [expr {$analog + [dict get $parts logic_uw]}]
    return $parts
}
