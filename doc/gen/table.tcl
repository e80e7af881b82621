# table.tcl -- generates the datasheet's electrical-characteristics table (Markdown, on stdout) from a
# sign-off run's spec/values.csv and the specification's rows.
#
#   tclsh doc/gen/table.tcl ?--run DIR? ?--limits "FILE ..."? ?--source TEXT? ?--commit ID?
#
# --run: the run folder (default build/signoff/wing_tune); --limits: the files whose [[spec]] rows
# make the table, in order (default signoff/wing_tune.limits.toml, the specification's locked rows,
# then signoff/wing_tune.toml, the project's own rows); --source: the netlist the figures come from,
# printed in each row's source column (default "extracted core"); --commit: the commit the run was
# made from, printed with the run folder. `make table` runs it.
#
# One line per row: the row's words (its `about`), its name, then over the corners it ran at the
# least, the value at tt and the greatest; for a mismatch row (values.csv "tt sample N") the least,
# the mean and the greatest over its samples. Then the unit, the limit (min and/or max; "stretch"
# for a stretch row), where the figures come from (corners or samples) and the source. The table
# states the figures and the limits; it does not judge them (the sign-off's spec/table.md does).
# A row of the specification with no value in values.csv prints "not measured" (and says so on
# stderr); a line of values.csv for a row that no limits file names, a unit that differs from the
# row's, a corner given twice or a garbled line fails (exit 1).

set here [file dirname [file normalize [info script]]]
source [file join $here sheet.tcl]

namespace eval table {
    variable opt [dict create run build/signoff/wing_tune \
        limits {signoff/wing_tune.limits.toml signoff/wing_tune.toml} source "extracted core" commit ""]
}

proc table::num {x} {
    if {$x eq ""} { return "" }
    set s [format %.5g $x]
    if {[string match *e* $s]} { return $s }
    if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    return $s
}

proc table::limit {spec} {
    set out {}
    if {[dict exists $spec min]} { lappend out "at least [num [dict get $spec min]]" }
    if {[dict exists $spec max]} { lappend out "at most [num [dict get $spec max]]" }
    if {[llength $out] == 0} { error "spec [dict get $spec name]: no min and no max" }
    set s [join $out ", "]
    if {[dict exists $spec stretch] && [dict get $spec stretch]} { set s "stretch: $s" }
    return $s
}

proc table::cell {s} { string map {| \\|} $s }

proc table::build {} {
    variable opt
    set run [sheet::run_dir [dict get $opt run]]
    set csv [file join $run spec values.csv]
    set specs {}
    foreach f [dict get $opt limits] {
        foreach t [sheet::toml_tables $f spec] {
            set d [lindex $t 1]
            foreach k {name figure about} {
                if {![dict exists $d $k]} { error "$f: a \[\[spec\]\] without $k" }
            }
            set n [dict get $d name]
            if {[dict exists $specs $n]} { error "$f: spec $n named twice" }
            dict set specs $n $d
        }
    }
    if {[dict size $specs] == 0} { error "no \[\[spec\]\] in [dict get $opt limits]" }
    set vals {}
    foreach r [sheet::values_csv $csv] {
        lassign $r row where value unit
        if {![dict exists $specs $row]} { error "$csv: row '$row' is in no limits file ([dict get $opt limits])" }
        set su [expr {[dict exists $specs $row unit] ? [dict get $specs $row unit] : ""}]
        if {$unit ne $su} { error "$csv: row $row at $where in '$unit', the specification's unit is '$su'" }
        if {[dict exists $vals $row $where]} { error "$csv: row $row at '$where' given twice" }
        if {$value eq ""} { error "$csv: row $row at '$where' has no value" }
        dict set vals $row $where $value
    }
    set lines {}
    set src [cell [dict get $opt source]]
    lappend lines "| Parameter | Row | Min | Typ | Max | Unit | Limit | Over | Source |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    dict for {n spec} $specs {
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set lim [limit $spec]
        if {![dict exists $vals $n]} {
            puts stderr "table: row $n: no value in $csv (not measured)"
            lappend lines "| [cell [dict get $spec about]] | $n | not measured | | | $unit | $lim | | $src |"
            continue
        }
        set w [dict get $vals $n]
        set samples [lsearch -all -inline -glob [dict keys $w] "* sample *"]
        if {[llength $samples] > 0} {
            if {[llength $samples] != [dict size $w]} { error "$csv: row $n mixes corners and samples" }
            set where [lsort -unique [lmap s $samples {lindex $s 0}]]
            set v [dict values $w]
            set mean [expr {[tcl::mathop::+ {*}$v] / double([llength $v])}]
            set typ "[num $mean] (mean)"
            set over "[llength $v] samples at [join $where {, }]"
        } else {
            set v [dict values $w]
            set typ [expr {[dict exists $w tt] ? [num [dict get $w tt]] : "(no tt)"}]
            set over [expr {[dict size $w] == 1 ? [lindex [dict keys $w] 0] : "[dict size $w] corners"}]
        }
        lappend lines "| [cell [dict get $spec about]] | $n | [num [tcl::mathfunc::min {*}$v]] | $typ | [num [tcl::mathfunc::max {*}$v]] | $unit | $lim | $over | $src |"
    }
    set head "Run: $run"
    if {[dict get $opt commit] ne ""} { append head ", commit [dict get $opt commit]" }
    append head " (spec/values.csv; limits: [join [dict get $opt limits] {, }]). Generated by doc/gen/table.tcl."
    join [concat [list $head ""] $lines] \n
}

proc table::main {argv} {
    variable opt
    foreach {k v} $argv {
        if {$k ni {--run --limits --source --commit} || ($v eq "" && $k ne "--commit")} {
            error "usage: tclsh doc/gen/table.tcl ?--run DIR? ?--limits \"FILE ...\"? ?--source TEXT? ?--commit ID?"
        }
        dict set opt [string range $k 2 end] $v
    }
    if {[llength $argv] % 2} { error "usage: an option without its value" }
    puts [build]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {table::main $::argv} msg]} {
        puts stderr "table: $msg"
        exit 1
    }
}
