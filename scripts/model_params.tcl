# Block parameters of the real-number model, simulated at the present corner

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    # MIM matching constant in %um for a record, empty to keep the kit's own
    variable mim_matching {}
}

# A bench deck on this corner's header and cells, without its title line
proc model_params::deck {title header netlist bench {edits {}}} {
    variable root
    variable mim_matching
    set kit [deck::kit]
    set body [deck::body [file join $root $bench] $root]
    foreach {pattern replacement} $edits {
        if {![regsub -all -line $pattern $body $replacement body]} {
            error "$bench has no line matching '$pattern'"
        }
    }
    set models ".include \"$header\"\n"
    if {$mim_matching ne ""} {
        append models [mim_line $header $mim_matching]\n
    }
    return "$title\n$models.include \"$kit\"\n.include \"$netlist\"\n$body\n"
}

# The combined models scale each cap_mim_m3_1's area by a draw times sw_mm_cmim / sqrt(area),
# so a later .param of sw_mm_cmim sets the matching constant. The header's MIM model is read
# first, because a kit that names the constant otherwise would keep its own figure unnoticed.
proc model_params::mim_line {header matching} {
    if {![string is double -strict $matching] || $matching <= 0} {
        error "MIM matching constant must be a positive number in %um, got '$matching'"
    }
    set found 0
    foreach line [split [deck::read_file $header] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]*models_capacitors\.spice)"?} $line -> path]} {
            set text [deck::read_file $path]
            if {[regexp -nocase {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s[^\n]*\n(.*?)\.ends} $text -> body]
                    && [string match -nocase "*sw_mm_cmim*" $body]} {
                set found 1
            }
        }
    }
    if {!$found} {
        error "the MIM model in $header does not take its mismatch from sw_mm_cmim"
    }
    return ".param sw_mm_cmim = [format %g [expr {$matching / 100.0}]]"
}

# Runs a deck in the folder and returns every 'name = number' that it printed
proc model_params::simulate {folder name text wanted} {
    set log [deck::run $folder $name $text]
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    foreach key $wanted {
        if {![dict exists $values $key]} {
            error "$name.log printed no $key"
        }
        if {![string is double -strict [dict get $values $key]]} {
            error "$key in $name.log is not a number: [dict get $values $key]"
        }
    }
    return $values
}

proc model_params::positive {values keys source} {
    foreach key $keys {
        if {[dict get $values $key] <= 0} {
            error "$key from $source is not positive: [dict get $values $key]"
        }
    }
}

# Share coefficients, ns pair gain and the residue's coupling onto ns
proc model_params::coefficients {folder header netlist} {
    set values [simulate $folder coefficients \
        [deck "model: coefficients" $header $netlist benches/coefficients.sp] {a b g top_to_ns}]
    positive $values {a b g} coefficients
    return [dict create a [dict get $values a] b [dict get $values b] g [dict get $values g] \
        coupling [dict get $values top_to_ns]]
}

# Top-node attenuation and C_NS leakage
# The droop lanes start at 0.5 LSB differential, so the lost fraction is twice droop_lsb.
# VREF is read back from the lane's LSB, so it is the one that this corner's deck used.
proc model_params::droop {folder header netlist} {
    set values [simulate $folder droop [deck "model: droop" $header $netlist benches/droop.sp] \
        {droop_lsb top_attenuation lsb_top_mv}]
    positive $values {top_attenuation lsb_top_mv} droop
    set gamma [dict get $values top_attenuation]
    set vref [expr {[dict get $values lsb_top_mv] * 1e-3 * 512 / $gamma}]
    return [dict create gamma $gamma leak [expr {[dict get $values droop_lsb] / 0.5}] vref $vref]
}

# Systematic comparator trip point
# The deck turns mismatch on for its own samples, so that line is dropped and the header's
# switch, off at a corner run, holds.
proc model_params::offset {folder header netlist} {
    set values [simulate $folder offset \
        [deck "model: offset" $header $netlist benches/offset.sp {{^\.param mc_mm_switch=1$} {}}] \
        {offset_mv}]
    return [dict create offset [expr {[dict get $values offset_mv] * 1e-3}]]
}

# Paths of the preamp's two load resistors below its instance, as ngspice names their noise
# The extraction renumbers devices, so each load is found as the one res_high_po from vdd to its
# output. The kit's fixed-width resistors wrap sky130_fd_pr__res_high_po as x0.
proc model_params::load_paths {text} {
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase {\n\.subckt\s+preamp\s[^\n]*\n(.*?)\n\.ends} \n$text -> body]} {
        error "the cells hold no preamp"
    }
    set paths {}
    foreach output {outp outn} {
        set found {}
        foreach line [split $body \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[llength $words] < 5 || ![string match x* [lindex $words 0]]} {
                continue
            }
            lassign $words name first second substrate model
            if {![string match sky130_fd_pr__res_high_po* $model]} {
                continue
            }
            if {[lsort [list $first $second]] eq [lsort [list vdd $output]]} {
                lappend found [list $name $model]
            }
        }
        if {[llength $found] != 1} {
            error "expected one res_high_po from vdd to $output in the preamp, found [llength $found]"
        }
        lassign [lindex $found 0] name model
        if {$model eq "sky130_fd_pr__res_high_po"} {
            lappend paths $name
        } elseif {[regexp {^sky130_fd_pr__res_high_po_\d+p\d+$} $model]} {
            lappend paths $name.x0
        } else {
            error "the load on $output is a $model, which has no known noise source"
        }
    }
    return $paths
}

# Comparator input noise, an estimate from .noise of the preamp
proc model_params::noise {folder header netlist} {
    lassign [load_paths [deck::read_file $netlist]] path_p path_n
    set edits [list {xpreamp\.xloadp\.} "xpreamp.$path_p." {xpreamp\.xloadn\.} "xpreamp.$path_n."]
    set values [simulate $folder comparator_noise \
        [deck "model: comparator noise" $header $netlist benches/comparator_noise.sp $edits] \
        {noise_mv preamp_gain load_noise_p load_noise_n}]
    positive $values {noise_mv preamp_gain} comparator_noise
    if {[dict get $values load_noise_p] <= 0 || [dict get $values load_noise_n] <= 0} {
        error "the preamp's poly loads make no noise in comparator_noise.log"
    }
    return [dict create noise [expr {[dict get $values noise_mv] * 1e-3}]]
}

# The weights are only those of the drawn array when the cells hold its extraction, which is a
# flat cdac_array with wiring capacitors and no cdac_side.
proc model_params::check_extracted {netlist} {
    set text [deck::read_file $netlist]
    if {![regexp -nocase {\n\.subckt\s+cdac_array\s[^\n]*\n(.*?)\n\.ends} $text -> body]} {
        error "$netlist holds no cdac_array"
    }
    if {[regexp -nocase -line {^\s*x\S*\s.*\mcdac_side\s*$} $body]
        || ![regexp -nocase -line {^\s*c\S*\s} $body]} {
        error "cdac_array in $netlist is the schematic, not the layout's extraction"
    }
}

# Bit weights, DAC shift and kT/C noise from the node capacitances of the extracted array
# (benches/array.sp). On each side an MSB bit k steps top by C_k / C_eff, and an LSB bit, the
# termination included, by ratio C_k / C_eff, where ratio = C_B / C_topl is the bridge's
# division with topl floating. C_topl holds the LSB half, the termination, the 30-unit ballast,
# the bridge and topl's parasitic, so that parasitic lowers the LSB half. C_eff is the array's
# C_top plus the loads outside it, which the measured attenuation gamma fixes.
# The weights are scaled so that all eleven sum to 1024 LSB. The termination sits at ground on
# P and at VREF on N, and a side whose attenuation differs turns the input common mode into a
# DAC shift.
proc model_params::array {folder header netlist gamma vref vcm temp} {
    variable boltzmann
    check_extracted $netlist

    set bits {9 8 7 6 5 4 3 2 1 0 t}
    set wanted {}
    foreach side {p n} {
        lappend wanted c_top_${side}_ff c_ns_${side}_ff bridge_ratio_$side
        foreach bit $bits {
            lappend wanted c${bit}_${side}_ff
        }
    }
    set values [simulate $folder array [deck "model: array" $header $netlist benches/array.sp] $wanted]
    positive $values $wanted array

    foreach side {p n} {
        set ratio [dict get $values bridge_ratio_$side]
        set signal($side) 0.0
        foreach bit $bits {
            set capacitance [expr {[dict get $values c${bit}_${side}_ff] * 1e-15}]
            if {$bit in {9 8 7 6 5}} {
                set charge($bit,$side) $capacitance
            } else {
                set charge($bit,$side) [expr {$ratio * $capacitance}]
            }
            set signal($side) [expr {$signal($side) + $charge($bit,$side)}]
        }
        set top($side) [expr {[dict get $values c_top_${side}_ff] * 1e-15}]
        set ns($side) [expr {[dict get $values c_ns_${side}_ff] * 1e-15}]
    }

    # loads outside the array, from the measured attenuation
    set outside [expr {($signal(p) + $signal(n)) / 2 / $gamma - ($top(p) + $top(n)) / 2}]
    foreach side {p n} {
        set attenuation($side) [expr {$signal($side) / ($top($side) + $outside)}]
    }
    set sum [expr {$attenuation(p) + $attenuation(n)}]

    set result [dict create]
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        set weight [expr {1024 * ($charge($bit,p) / ($top(p) + $outside)
            + $charge($bit,n) / ($top(n) + $outside)) / $sum}]
        dict set result w$bit $weight
    }
    dict set result dac_offset [expr {512 * ($attenuation(p) - $attenuation(n)) / $sum
        * (1 - 2 * $vcm / $vref) + 0.0}]

    # kT/C, both sides: the sampled capacitance, and the share of C_top onto C_NS
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set sample 0.0
    set share 0.0
    foreach side {p n} {
        set sample [expr {$sample + $kt / $signal($side)}]
        set share [expr {$share + $kt * $top($side) / ($ns($side) * ($top($side) + $ns($side)))}]
    }
    dict set result ktc_sample [expr {sqrt($sample)}]
    dict set result ktc_share [expr {sqrt($share)}]
    return $result
}

# Bit weights w9 to w0 in LSB from the differential top step of each bit as its code rises
# (benches/weights.sp), scaled so that the eleven weights sum to 1024. The termination's driver
# input is tied in the cell, so it has no step of its own. It is one unit on topl, as bit 0 is,
# and takes bit 0's step.
proc model_params::step_weights {steps} {
    set total 0.0
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        if {![dict exists $steps step$bit]} {
            error "no step of bit $bit"
        }
        set step [dict get $steps step$bit]
        if {![string is double -strict $step]} {
            error "the step of bit $bit is not a number: '$step'"
        }
        if {$step <= 0} {
            error "the step of bit $bit is not positive: $step"
        }
        set total [expr {$total + $step}]
    }
    set total [expr {$total + [dict get $steps step0]}]

    set weights [dict create]
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        dict set weights w$bit [expr {1024.0 * [dict get $steps step$bit] / $total}]
    }
    return $weights
}

# Bit weights from a step of each driver's input on the sampler, drivers and array, so that
# any coupling from a net that moves with the code onto top is in them
proc model_params::weights {folder header netlist} {
    set wanted {step9 step8 step7 step6 step5 step4 step3 step2 step1 step0}
    set values [simulate $folder weights [deck "model: weights" $header $netlist benches/weights.sp] $wanted]
    set steps [dict create]
    foreach key $wanted {
        dict set steps $key [dict get $values $key]
    }
    return [step_weights $steps]
}

# Every plusarg of noosar_analog but the seed
# The model takes its bit weights from the weights bench. With compared set, the array bench's
# weights go into that variable beside each bit's difference from them (w9_array, w9_delta_lsb).
proc model_params::measure {folder header netlist {compared {}}} {
    foreach name {SIGNOFF_TEMP SIGNOFF_VCM} {
        if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
            error "$name is not set to a number"
        }
    }
    set params [coefficients $folder $header $netlist]
    set params [dict merge $params [droop $folder $header $netlist]]
    set params [dict merge $params [offset $folder $header $netlist]]
    set params [dict merge $params [noise $folder $header $netlist]]
    set params [dict merge $params [array $folder $header $netlist [dict get $params gamma] \
        [dict get $params vref] $::env(SIGNOFF_VCM) $::env(SIGNOFF_TEMP)]]

    set stepped [weights $folder $header $netlist]
    set comparison [dict create]
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        dict set comparison w${bit}_array [dict get $params w$bit]
    }
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        dict set comparison w${bit}_delta_lsb \
            [expr {[dict get $stepped w$bit] - [dict get $params w$bit]}]
    }
    set params [dict merge $params $stepped]
    if {$compared ne ""} {
        upvar 1 $compared reference
        set reference $comparison
    }
    return $params
}
