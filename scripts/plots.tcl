# Datasheet plots from one model and adc run at typical
#   tclsh scripts/plots.tcl RUN_FOLDER DOC_FOLDER
# RUN_FOLDER is the spec folder of `signoff sim signoff/noosar.toml model adc --corner typical`.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts deck.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/plots.tcl RUN_FOLDER DOC_FOLDER"
}
lassign $argv run doc
set work [file join $root build plots data]
file mkdir $work

if {[catch {
    # Spectrum, shaping on and off, in dB of a full-scale sine's bin
    set count 8192
    set rate 500e3
    set full [expr {pow(512.0 * $count / 2, 2)}]
    foreach enable {1 0} {
        set powers($enable) [spectrum::bins [spectrum::read_codes \
            [file join $run model typical sine_ns$enable.codes] $count]]
    }
    set channel [open [file join $work spectrum.dat] w]
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        puts $channel [format "%.1f %.2f %.2f" [expr {$bin * $rate / $count}] \
            [expr {10 * log10([lindex $powers(1) $bin] / $full + 1e-30)}] \
            [expr {10 * log10([lindex $powers(0) $bin] / $full + 1e-30)}]]
    }
    close $channel

    # Residue and V_NS after each share, transistors and model
    set values [deck::values [deck::read_file [file join $run adc typical command.log]]]
    set trace [split [string trim [deck::read_file [file join $run adc typical eight.trace]]] \n]
    set channel [open [file join $work share.dat] w]
    for {set conversion 1} {$conversion <= 8} {incr conversion} {
        lassign [lindex $trace [expr {$conversion - 1}]] index level code model_vns model_residue
        if {![string is double -strict $model_residue]} {
            error "eight.trace line $conversion is garbled"
        }
        puts $channel [format "%d %.4f %.4f %.4f %.4f" $conversion \
            [expr {1e3 * [deck::value $values share_residue$conversion]}] \
            [expr {1e3 * [deck::value $values share_vns$conversion]}] \
            [expr {1e3 * $model_residue}] [expr {1e3 * $model_vns}]]
    }
    close $channel
} message]} {
    fail $message
}

# gnuplot
set script [string map [list @WORK@ $work @DOC@ $doc] {
set terminal pngcairo size 720,420 font "sans,10" noenhanced
set grid

set output "@DOC@/spectrum.png"
set logscale x
set xrange [100:250000]
set yrange [-150:0]
set xlabel "frequency (Hz)"
set ylabel "power (dBFS)"
set arrow from 25000, graph 0 to 25000, graph 1 nohead dashtype 2
set label "25 kHz" at 26000, -10
plot "@WORK@/spectrum.dat" using 1:3 with lines lw 1 lc rgb "#a0a0a0" title "ns_en low", \
     "" using 1:2 with lines lw 1 lc rgb "#1f4e9a" title "ns_en high"

unset logscale x
unset arrow
unset label
set output "@DOC@/share.png"
set xrange [0.5:8.5]
set autoscale y
set xlabel "conversion"
set ylabel "differential voltage at the top node (mV)"
plot "@WORK@/share.dat" using 1:2 with points pt 7 ps 1.2 lc rgb "#1f4e9a" title "residue r(n), transistors", \
     "" using 1:4 with points pt 6 ps 1.8 lc rgb "#1f4e9a" title "residue r(n), model", \
     "" using 1:3 with points pt 5 ps 1.2 lc rgb "#b03030" title "V_NS(n), transistors", \
     "" using 1:5 with points pt 4 ps 1.8 lc rgb "#b03030" title "V_NS(n), model"
}]
set channel [open [file join $work plots.gp] w]
puts $channel $script
close $channel
if {[catch {exec gnuplot [file join $work plots.gp]} message]} {
    fail "gnuplot failed: $message"
}
