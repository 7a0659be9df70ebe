# parallel transistor fingers of an extracted netlist merged into multi-finger devices

source [file join [file dirname [info script]] measure.tcl]

namespace eval fingers {}

# SPICE number with an optional scale suffix
proc fingers::value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> number suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {[measure::number value $number] * $scale}]
}

# merge the lines of one netlist; fingers share gate, bulk, model, length and the drain and
# source pair in either order
proc fingers::merge {lines} {
    set order {}
    set out {}
    foreach line $lines {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> drain gate source bulk model rest]} {
            if {[regexp {sg13_lv_[np]mos} $line] && [string match X* $line]} { error "unparsed transistor '$line'" }
            lappend out [list line $line]
            continue
        }
        set params {}
        foreach pair $rest {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name text]} { error "garbled parameter '$pair' in '$line'" }
            dict set params $name $text
        }
        foreach name {w l} {
            if {![dict exists $params $name]} { error "no $name in '$line'" }
        }
        set key [list $gate $bulk $model [value [dict get $params l]] [lsort [list $drain $source]]]
        if {![dict exists $order $key]} {
            dict set order $key [dict create drain $drain source $source params $params count 0 sums {}]
            lappend out [list device $key]
        }
        set entry [dict get $order $key]
        set count [expr {[dict get $entry count] + ([dict exists $params ng] ? [dict get $params ng] : 1)}]
        dict set entry count $count
        foreach name {w ad as pd ps} {
            if {[dict exists $params $name]} {
                set sum [expr {([dict exists $entry sums $name] ? [dict get $entry sums $name] : 0.0) + [value [dict get $params $name]]}]
                dict set entry sums $name $sum
            }
        }
        dict set order $key $entry
    }

    # write each merged device where its first finger stood
    set merged {}
    set index 0
    foreach item $out {
        lassign $item kind text
        if {$kind eq "line"} { lappend merged $text; continue }
        set entry [dict get $order $text]
        lassign $text gate bulk model
        set params [dict get $entry params]
        foreach {name sum} [dict get $entry sums] { dict set params $name [format %.6g $sum] }
        dict set params ng [dict get $entry count]
        set words [list XF$index [dict get $entry drain] $gate [dict get $entry source] $bulk $model]
        dict for {name text} $params { lappend words $name=$text }
        lappend merged [join $words]
        incr index
    }
    return $merged
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set file [open $source]
        set lines [split [read $file] \n]
        close $file
        set merged [fingers::merge $lines]
        file mkdir [file dirname $target]
        set file [open $target w]
        puts $file "* written by tools/merge_fingers.tcl from $source"
        puts -nonewline $file [join $merged \n]
        close $file
        set before [llength [lsearch -all -regexp $lines {sg13_lv_[np]mos}]]
        set after [llength [lsearch -all -regexp $merged {sg13_lv_[np]mos}]]
        puts "merged $before transistor fingers of $source into $after devices in $target"
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}
