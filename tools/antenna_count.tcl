# ----------------------------------------------------------------------------
# antenna_count.tcl    Marker count of the kit's antenna reports
# ----------------------------------------------------------------------------

namespace eval antenna {}

# ============================================================================
# Report reader
# ============================================================================

proc antenna::text {raw} {
    string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $raw
}

# Splits a category path of an item, such as 'Ant.b_Metal1' or a.'b.c',
# into its names. KLayout quotes a name that holds a dot.
proc antenna::category_path {raw} {
    set path {}
    set rest $raw
    while {$rest ne ""} {
        if {[regexp {^'((?:[^'\\]|\\.)*)'(.*)$} $rest -> name rest]} {
            lappend path [regsub -all {\\(.)} $name {\1}]
        } elseif {[regexp {^([^.']+)(.*)$} $rest -> name rest]} {
            lappend path $name
        } else {
            error "bad category path $raw"
        }
        if {$rest eq ""} {
            break
        }
        if {![regexp {^\.(.+)$} $rest -> rest]} {
            error "bad category path $raw"
        }
    }
    if {[llength $path] == 0} {
        error "empty category path"
    }
    return $path
}

# Returns a dict with the keys count and rules (rule name -> markers) of
# one report. Errors on a report that is missing, empty, cut short, of
# another cell, or without rule categories.
proc antenna::read_report {path cell} {
    if {![file isfile $path]} {
        error "no report at $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set content [read $channel]
    close $channel

    set content [string trim $content]
    if {$content eq ""} {
        error "empty report $path"
    }
    regsub {^<\?xml[^<>]*\?>\s*} $content {} content
    regsub -all {<!--.*?-->} $content {} content

    # tag walk
    # The reports hold only plain tags without attributes, so anything else,
    # including a stray angle bracket, marks the file as garbled.
    set stack {}
    set roots 0
    set top_cell ""
    set categories {}
    set category_names {}
    set item_list 0
    set items {}
    set item_categories {}
    set at 0
    foreach span [regexp -all -indices -inline {<[^<>]*>} $content] {
        lassign $span first last
        set gap [string range $content $at [expr {$first - 1}]]
        set at [expr {$last + 1}]
        set tag [string range $content $first $last]
        if {[regexp {[<>]} $gap]
                || ([llength $stack] == 0 && [string trim $gap] ne "")
                || ![regexp {^<(/?)([A-Za-z][-A-Za-z0-9_]*)\s*(/?)>$} $tag -> closing name empty]
                || ($closing ne "" && $empty ne "")} {
            error "garbled report $path"
        }

        if {$closing eq ""} {
            if {[llength $stack] == 0} {
                if {$name ne "report-database" || $empty ne ""} {
                    error "garbled report $path"
                }
                incr roots
            }
            set where [join [concat $stack $name] /]
            switch -- $where {
                report-database/items {
                    incr item_list
                }
                report-database/items/item {
                    set item_categories {}
                }
            }
            if {$empty eq ""} {
                lappend stack $name
            }
            continue
        }

        if {[lindex $stack end] ne $name} {
            error "garbled report $path"
        }
        set where [join $stack /]
        set value [string trim [antenna::text $gap]]
        switch -- $where {
            report-database/top-cell {
                set top_cell $value
            }
            report-database/items/item/category {
                lappend item_categories $value
            }
            report-database/items/item {
                if {[llength $item_categories] != 1} {
                    error "item without exactly one category in $path"
                }
                lappend items [lindex $item_categories 0]
            }
        }
        if {[regexp {^report-database((?:/categories/category)+)/name$} $where -> nesting]} {
            set depth [regexp -all {/category} $nesting]
            set category_names [lrange $category_names 0 [expr {$depth - 2}]]
            lappend category_names $value
            lappend categories $category_names
        }
        set stack [lrange $stack 0 end-1]
    }
    if {[string trim [string range $content $at end]] ne "" || [llength $stack] > 0 || $roots != 1} {
        error "garbled report $path"
    }

    # contents
    if {$top_cell ne $cell} {
        error "report $path is of cell '$top_cell', not $cell"
    }
    if {[llength $categories] == 0} {
        error "no rule categories in $path"
    }
    if {$item_list != 1} {
        error "no single item list in $path"
    }
    set rules [dict create]
    foreach raw $items {
        set category [antenna::category_path $raw]
        if {$category ni $categories} {
            error "item of unknown rule $raw in $path"
        }
        dict incr rules [join $category .]
    }
    return [dict create count [llength $items] rules $rules]
}

# ============================================================================
# Command line
# ============================================================================

# Prints one line per cell and the total. Exits 1 on any marker and 2 when
# a report cannot be read, in which case no total is printed.
proc antenna::main {arguments} {
    if {[llength $arguments] == 0 || [llength $arguments] % 2 != 0} {
        puts stderr "usage: antenna_count.tcl CELL REPORT ?CELL REPORT ...?"
        return 2
    }
    set total 0
    set unreadable 0
    set width [tcl::mathfunc::max {*}[lmap {cell path} $arguments {string length $cell}]]
    foreach {cell path} $arguments {
        if {[catch {antenna::read_report $path $cell} result]} {
            puts [format "%-*s  error  %s" $width $cell $result]
            incr unreadable
            continue
        }
        set rules [lmap {rule count} [dict get $result rules] {format "%s (%d)" $rule $count}]
        puts [string trimright [format "%-*s  %5d  %s" $width $cell [dict get $result count] [join [lsort $rules] ", "]]]
        incr total [dict get $result count]
    }
    if {$unreadable > 0} {
        puts "antenna markers unknown, $unreadable of [expr {[llength $arguments] / 2}] reports unreadable"
        return 2
    }
    puts "antenna markers = $total"
    return [expr {$total > 0}]
}

# A fault in this script exits 2 like an unreadable report, so that it can
# never be taken for the marker exit code 1.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antenna::main $argv} code]} {
        puts stderr "antenna_count: $code"
        exit 2
    }
    exit $code
}
