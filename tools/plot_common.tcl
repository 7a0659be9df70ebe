# datasheet plot helpers

source [file join [file dirname [info script]] bench.tcl]

namespace eval plot {}

# text of a file that must exist and hold something
proc plot::text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set file [open $path]
    set text [read $file]
    close $file
    if {[string trim $text] eq ""} { error "$path is empty" }
    return $text
}

# figure that a bench printed as 'name = value' in its run folder's command log
proc plot::logged_figure {folder name} {
    set path [file join $folder command.log]
    foreach line [split [text $path] \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            return [measure::number $name $value]
        }
    }
    error "no figure $name in $path"
}

# parameter of the corner header that signoff writes into a run folder (temp or vdd)
proc plot::corner_setting {folder name} {
    set path [file join $folder header.spice]
    set text [text $path]
    if {$name eq "temp"} {
        set found [regexp -line {^\.temp\s+(\S+)\s*$} $text -> value]
    } else {
        set found [regexp -line "^\\.param\\s+$name=(\\S+)\\s*\$" $text -> value]
    }
    if {!$found} { error "no $name in $path" }
    return [measure::number $name $value]
}

# sweep points as quad, vctrl, gain in dB and phase in degrees
proc plot::sweep_points {folder} {
    set logs [lsort [glob -nocomplain [file join $folder sweep_grid.log] [file join $folder sweep_round*.log]]]
    if {[llength $logs] == 0} { error "no sweep logs in $folder" }
    set points {}
    foreach log $logs {
        foreach row [ngspice::records [text $log] point 10] {
            lassign $row quad vctrl i_re i_im q_re q_im o_re o_im
            if {$quad ni {0 1 2 3}} { error "quadrant '$quad' in $log" }
            lappend points [list $quad $vctrl {*}[bench::insertion $o_re $o_im]]
        }
    }

    # The bench counts its points, so a log left out or read twice shows here.
    set expected [plot::logged_figure $folder points]
    if {[llength $points] != $expected} {
        error "[llength $points] sweep points in $folder, the bench reported [format %g $expected]"
    }
    return $points
}

# noise figure of each phase state as quad, vctrl and dB, checked against the bench's worst
proc plot::noise_states {folder} {
    set log [file join $folder noise_states.log]
    set temp [corner_setting $folder temp]
    set states {}
    set worst {}
    foreach row [ngspice::records [text $log] state 3] {
        lassign $row quad vctrl density
        set figure [measure::noise_figure_db $density $temp $bench::rs]
        lappend states [list $quad $vctrl $figure]
        if {$worst eq {} || $figure > $worst} { set worst $figure }
    }
    if {[llength $states] != 12} { error "[llength $states] noise states in $log, 12 expected" }
    set logged [logged_figure $folder nf_db]
    if {abs($worst - $logged) > 1e-3} {
        error "worst noise figure [format %.4f $worst] dB from $log, the bench reported $logged dB"
    }
    return $states
}

# calibration trace as time, detector difference, comparator, done and code bits 4 to 0
proc plot::cal_trace {path} {
    set header {time trace_det v(xdut.cmp) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)}
    set rows {}
    set names {}
    foreach line [split [text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[string index $line 0] eq "#"} {
            if {[lindex $line 1] eq "time"} { set names [lrange $line 1 end] }
            continue
        }
        if {[llength $line] != [llength $header]} { error "garbled trace line in $path: '$line'" }
        foreach value $line { measure::number trace $value }
        lappend rows $line
    }
    if {$names ne $header} { error "trace columns '$names' in $path, '$header' expected" }
    if {[llength $rows] < 2} { error "no trace rows in $path" }
    return $rows
}

# model samples as sample, code, imbalance and band imbalance in dB
proc plot::model_samples {path} {
    set lines [split [string trim [text $path]] \n]
    set header [string trim [lindex $lines 0]]
    if {$header ne "sample,code,imbalance_db,imbalance_band_db"} { error "unexpected header '$header' in $path" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 4} { error "garbled sample line in $path: '$line'" }
        lassign $fields sample code imbalance band
        if {![string is integer -strict $sample] || ![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "garbled sample line in $path: '$line'"
        }
        if {[measure::number imbalance_db $imbalance] < 0 || [measure::number imbalance_band_db $band] < 0} {
            error "negative imbalance in $path: '$line'"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} { error "no samples in $path" }
    return $rows
}

# run gnuplot and check that every image came out
proc plot::draw {script images} {
    foreach image $images { file delete $image }
    exec gnuplot << $script
    foreach image $images {
        if {![file isfile $image] || [file size $image] == 0} { error "gnuplot wrote no $image" }
        puts "wrote $image ([file size $image] bytes)"
    }
}

# common terminal settings
proc plot::terminal {width height} {
    return "set terminal pngcairo size $width,$height font ',10'\nset grid"
}
