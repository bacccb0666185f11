# Conversions with the real-number model (build/model/model_run.vvp)

namespace eval model_run {}

# Codes of the model for a list of levels in LSB, with the block figures of params (a dict
# of the model's plusargs); with trace set, NAME.trace gets V_NS and the residue of each share
proc model_run::convert {folder root name levels params ns_en seed {trace 0}} {
    set program [file join $root build model model_run.vvp]
    if {![file readable $program]} {
        error "build/model/model_run.vvp is missing (make model)"
    }
    if {[llength $levels] == 0} {
        error "no levels to convert"
    }
    set level_file [file join $folder $name.levels]
    set code_file [file join $folder $name.codes]
    set channel [open $level_file w]
    foreach level $levels {
        puts $channel $level
    }
    close $channel
    file delete $code_file

    set arguments [list +levels=$level_file +codes=$code_file +ns_en=$ns_en +seed=$seed]
    if {$trace} {
        lappend arguments +trace=[file join $folder $name.trace]
    }
    dict for {key value} $params {
        if {![string is double -strict $value]} {
            error "model parameter $key is not a number: '$value'"
        }
        lappend arguments +$key=$value
    }
    if {[catch {exec vvp -n $program {*}$arguments} message]} {
        error "model run $name failed: $message"
    }
    if {![file readable $code_file]} {
        error "model run $name wrote no codes"
    }
    set channel [open $code_file]
    set codes {}
    foreach line [split [string trim [read $channel]] \n] {
        if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
            close $channel
            error "model run $name gave '$line' as a code"
        }
        lappend codes $line
    }
    close $channel
    if {[llength $codes] != [llength $levels]} {
        error "model run $name gave [llength $codes] codes for [llength $levels] levels"
    }
    return $codes
}

# Worst |model code - transistor code|
proc model_run::worst_difference {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model codes against [llength $transistor] transistor codes"
    }
    set worst 0
    foreach first $model second $transistor {
        set difference [expr {abs($first - $second)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}
