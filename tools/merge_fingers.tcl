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

# Drop the nets that touch only capacitors and the extraction's 1e15 ohm ties (Rfloat). Magic
# leaves such a piece inside each of the kit's rhigh cells; tied only through a teraohm it makes
# the operating point matrix singular. Returns the lines kept and the capacitance dropped in F.
proc fingers::drop_floating {lines} {
    set wired {}
    foreach line $lines {
        if {[regexp {^\s*[*.+]} $line] || [string trim $line] eq ""} { continue }
        if {[string match -nocase C* $line] || [string match Rfloat* $line]} { continue }
        set words [lrange [split [regsub -all {\s+} [string trim $line] " "] " "] 1 end]
        foreach word $words {
            if {[string first = $word] >= 0} { break }
            dict set wired $word 1
        }
    }
    set kept {}
    set dropped 0.0
    foreach line $lines {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[string match -nocase C* $line] || [string match Rfloat* $line]} {
            if {[llength $words] < 4} { error "garbled element '$line'" }
            lassign $words name a b text
            set ground {0 vss}
            set a_wired [expr {[dict exists $wired $a] || $a in $ground}]
            set b_wired [expr {[dict exists $wired $b] || $b in $ground}]
            if {!($a_wired && $b_wired)} {
                if {[string match -nocase C* $name]} { set dropped [expr {$dropped + [value $text]}] }
                continue
            }
        }
        lappend kept $line
    }
    return [list $kept $dropped]
}

# Join the segments of drawn poly resistors in series, as LVS does: a net that touches two
# resistors of one model, width and bulk and nothing else but capacitors, and is no port,
# goes, and the lengths add. The kit's r3_cmc segments of a 600 kohm chain lose their
# conductance when a Newton step puts volts across one of them, so the chain's inner nets
# made the operating point singular. A capacitor on an inner net is split between the two
# ends, half to each.
proc fingers::join_series {lines} {
    set ports {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} { lappend ports {*}$names }
    }
    while 1 {
        # elements on each net
        set users [dict create]
        set index 0
        foreach line $lines {
            if {![regexp {^\s*[*.+]} $line] && [string trim $line] ne ""} {
                set words [split [regsub -all {\s+} [string trim $line] " "] " "]
                if {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(rhigh|rppd|rsil)\s} $line]} {
                    set nets [lrange $words 1 2]
                } elseif {[string match -nocase C* $line]} {
                    set nets {}
                } else {
                    set nets {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} { break }
                        lappend nets $word
                    }
                    # a device's nets are never inner nets of a chain
                    foreach net $nets { dict lappend users $net [list other $index] }
                    set nets {}
                }
                foreach net $nets { dict lappend users $net [list resistor $index] }
            }
            incr index
        }
        set joined 0
        dict for {net list} $users {
            if {$net in $ports || $net in {0 vss vdd} || [llength $list] != 2} { continue }
            lassign $list first second
            if {[lindex $first 0] ne "resistor" || [lindex $second 0] ne "resistor"} { continue }
            set a [lindex $lines [lindex $first 1]]
            set b [lindex $lines [lindex $second 1]]
            regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $a -> name_a a1 a2 bulk_a model_a rest_a
            regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $b -> name_b b1 b2 bulk_b model_b rest_b
            if {![regexp {(?:^|\s)w=(\S+)} $rest_a -> w_a] || ![regexp {(?:^|\s)w=(\S+)} $rest_b -> w_b]} { error "resistor with no width '$a'" }
            if {![regexp {(?:^|\s)l=(\S+)} $rest_a -> l_a] || ![regexp {(?:^|\s)l=(\S+)} $rest_b -> l_b]} { error "resistor with no length '$a'" }
            if {$model_a ne $model_b || $bulk_a ne $bulk_b || abs([value $w_a] - [value $w_b]) > 1e-12} { continue }
            set end_a [expr {$a1 eq $net ? $a2 : $a1}]
            set end_b [expr {$b1 eq $net ? $b2 : $b1}]
            set length [format %.6gu [expr {([value $l_a] + [value $l_b]) * 1e6}]]
            set merged "$name_a $end_a $end_b $bulk_a $model_a [regsub {(^|\s)l=\S+} $rest_a "\\1l=$length"]"
            set out {}
            set index 0
            foreach line $lines {
                if {$index == [lindex $first 1]} {
                    lappend out $merged
                } elseif {$index == [lindex $second 1]} {
                } elseif {[string match -nocase C* $line] && [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> cname c1 c2 cvalue crest] && ($c1 eq $net || $c2 eq $net)} {
                    set other [expr {$c1 eq $net ? $c2 : $c1}]
                    set half [format %.6g [expr {[value $cvalue] / 2.0}]]
                    foreach end [list $end_a $end_b] suffix {a b} {
                        if {$end ne $other} { lappend out "${cname}_$suffix $end $other $half" }
                    }
                } else {
                    lappend out $line
                }
                incr index
            }
            set lines $out
            set joined 1
            break
        }
        if {!$joined} { return $lines }
    }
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
        lassign [fingers::drop_floating [fingers::merge $lines]] merged dropped
        set segments [llength [lsearch -all -regexp $merged {^X\S*\s+\S+\s+\S+\s+\S+\s+(rhigh|rppd|rsil)\s}]]
        set merged [fingers::join_series $merged]
        set resistors [llength [lsearch -all -regexp $merged {^X\S*\s+\S+\s+\S+\s+\S+\s+(rhigh|rppd|rsil)\s}]]
        file mkdir [file dirname $target]
        set file [open $target w]
        puts $file "* written by tools/merge_fingers.tcl from $source"
        puts -nonewline $file [join $merged \n]
        close $file
        set before [llength [lsearch -all -regexp $lines {sg13_lv_[np]mos}]]
        set after [llength [lsearch -all -regexp $merged {sg13_lv_[np]mos}]]
        puts "merged $before transistor fingers of $source into $after devices in $target"
        puts "dropped [format %.3f [expr {$dropped * 1e15}]] fF on nets with no device"
        puts "joined $segments resistor segments in series into $resistors resistors"
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}
