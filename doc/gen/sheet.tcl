# sheet.tcl -- readers shared by the datasheet's generators (namespace sheet): plots.tcl, table.tcl
# and pushing.tcl in this folder. They read what a sign-off run leaves (its post logs, values.csv,
# the .par files) and the limits' TOML. Every failure raises a Tcl error whose message starts with
# the file concerned; a missing, empty or garbled input is never skipped or read as zero.
#
#   sheet::slurp FILE             -> the file's text (meas/wave.tcl: it exists, holds something,
#                                    ends in a newline)
#   sheet::tune_log FILE          -> dict b0|b1 -> {vt {V...} f {Hz...} k {Hz/V...}} from the lines
#                                    "tune: bN vtune/V: ...", "tune: bN f/GHz: ..." and
#                                    "tune: bN K/(MHz/V): ..." of meas/tune.tcl (each once, every
#                                    value a number, as many f as vtune, one K fewer)
#   sheet::pn_log FILE            -> dict CASE -> {q ps_w f fc_hz leeson fm_tune fm_vb fm_tail total}
#                                    from the lines "pn: CASE: Q = ..." of meas/pn.tcl (all six cases)
#   sheet::model_log FILE         -> dict b0|b1 -> {vt {V...} err {%...}}, f_err_pct X, max_err Y
#                                    from meas/model.tcl's command.log (bench model): the 22 lines
#                                    "model:   bN V.V  FMODEL FTR ERR  AMODEL ATR AERR" after the line
#                                    "model: band vtune/V  f_model/GHz ..." (every line after it that
#                                    starts "model: " up to the first that does not; band 0 then 1,
#                                    vtune 0.4 to 1.4 V in 0.1 V steps, in that order) and the line
#                                    "f_err_pct = X". Each ERR must equal (FMODEL - FTR) / FTR x 100 to
#                                    1e-3 (the log prints it to 3 decimals), and the largest |ERR| (Y)
#                                    must equal X to 1e-3, in %
#   sheet::toml_tables FILE TABLES -> list of {TABLE dict} for each [[TABLE]] of TABLES, in order;
#                                    keys of those tables must read as "key = value" with a string,
#                                    a number, true/false or a one-line array of those
#   sheet::corners FILE           -> list of the [[corner]] dicts (name, process, vdd, temp, ...)
#   sheet::values_csv FILE        -> list of {row where value unit netlist}, value "" where the run
#                                    printed none; the header must be row,where,value,unit,netlist
#   sheet::run_dir DIR            -> DIR normalized; fails unless DIR/spec exists

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas wave.tcl]

namespace eval sheet {
    variable pn_cases {b0_v04 b0_v09 b0_v14 b1_v04 b1_v09 b1_v14}
    variable num $::wave::num
    variable model_head {model: band vtune/V  f_model/GHz f_tr/GHz err/%   amp_model/V amp_tr/V err/%}
}

proc sheet::slurp {file} { wave::slurp $file }

proc sheet::run_dir {dir} {
    set dir [file normalize $dir]
    if {![file isdirectory [file join $dir spec]]} {
        error "$dir: not a sign-off run folder (no spec/ in it)"
    }
    return $dir
}

# Numbers of one log line's list; every token must be a decimal number.
proc sheet::numbers {file what text} {
    variable num
    set out {}
    foreach x [regexp -all -inline {\S+} $text] {
        if {![regexp "^$num\$" $x]} { error "$file: $what: '$x' is not a number" }
        lappend out [expr {double($x)}]
    }
    if {[llength $out] == 0} { error "$file: $what: no values" }
    return $out
}

# The one line of TEXT that starts with PREFIX; its rest.
proc sheet::line {file text prefix} {
    set hit {}
    foreach l [split $text \n] {
        if {[string first $prefix $l] == 0} { lappend hit [string range $l [string length $prefix] end] }
    }
    if {[llength $hit] == 0} { error "$file: no line '$prefix'" }
    if {[llength $hit] > 1} { error "$file: line '$prefix' appears [llength $hit] times" }
    lindex $hit 0
}

proc sheet::tune_log {file} {
    set text [slurp $file]
    set out {}
    foreach b {0 1} {
        set vt [numbers $file "b$b vtune" [line $file $text "tune: b$b vtune/V:"]]
        set f [numbers $file "b$b f" [line $file $text "tune: b$b f/GHz:"]]
        set k [numbers $file "b$b K" [line $file $text "tune: b$b K/(MHz/V):"]]
        if {[llength $vt] < 2} { error "$file: b$b: fewer than two vtune steps" }
        if {[llength $f] != [llength $vt]} {
            error "$file: b$b: [llength $f] frequencies for [llength $vt] vtune steps"
        }
        if {[llength $k] != [llength $vt] - 1} {
            error "$file: b$b: [llength $k] K values for [llength $vt] vtune steps (need one fewer)"
        }
        foreach v [lrange $vt 1 end] p [lrange $vt 0 end-1] {
            if {!($v > $p)} { error "$file: b$b: vtune does not rise ($p then $v)" }
        }
        foreach x $f {
            if {!($x > 0)} { error "$file: b$b: frequency $x GHz is not positive" }
        }
        dict set out b$b [dict create vt $vt f [lmap x $f {expr {$x * 1e9}}] k [lmap x $k {expr {$x * 1e6}}]]
    }
    return $out
}

proc sheet::pn_log {file} {
    variable pn_cases
    variable num
    set text [slurp $file]
    set n "($num)"
    set re "^pn: (b\[01\]_v\[0-9\]+): Q = $n, Ps = $n mW, F = $n, fc = $n Hz; at 1 MHz: Leeson $n, FM vtune $n, FM vb $n, FM tail $n, total $n dBc/Hz\$"
    set out {}
    foreach l [split $text \n] {
        if {![string match "pn: b*: Q = *" $l]} continue
        if {![regexp $re $l -> c q ps f fc le ft fb fi tot]} { error "$file: garbled line '$l'" }
        if {[dict exists $out $c]} { error "$file: case $c given twice" }
        dict set out $c [dict create q $q ps_w [expr {$ps * 1e-3}] f $f fc_hz $fc leeson $le \
            fm_tune $ft fm_vb $fb fm_tail $fi total $tot]
    }
    foreach c $pn_cases {
        if {![dict exists $out $c]} { error "$file: no line 'pn: $c: Q = ...'" }
    }
    if {[dict size $out] != [llength $pn_cases]} {
        error "$file: cases [dict keys $out], expected $pn_cases"
    }
    return $out
}

proc sheet::model_log {file} {
    variable num
    variable model_head
    set text [slurp $file]
    set lines [split $text \n]
    set at [lsearch -all -exact $lines $model_head]
    if {[llength $at] != 1} {
        error "$file: the table's header line '$model_head' appears [llength $at] times, expected once"
    }
    set n "($num)"
    set re "^model:\\s+b(\[01\])\\s+$n\\s+$n\\s+$n\\s+$n\\s+$n\\s+$n\\s+$n\$"
    set rows {}
    foreach l [lrange $lines [expr {[lindex $at 0] + 1}] end] {
        if {[string first "model: " $l] != 0} break
        if {![regexp $re $l -> b v fm ftr e am atr ae]} { error "$file: garbled line '$l'" }
        lappend rows [list $b $v $fm $ftr $e $l]
    }
    if {[llength $rows] != 22} {
        error "$file: [llength $rows] lines in the model's table, expected 22 (band 0 then 1, vtune 0.4 to 1.4 V)"
    }
    set out [dict create b0 {vt {} err {}} b1 {vt {} err {}}]
    set emax 0.0
    set i 0
    foreach r $rows {
        lassign $r b v fm ftr e l
        set wb [expr {$i / 11}]
        set wv [expr {0.4 + 0.1 * ($i % 11)}]
        if {$b != $wb || abs($v - $wv) > 1e-6} {
            error "$file: line [expr {$i + 1}] of the table is band $b, vtune $v V; expected band $wb, vtune [format %.1f $wv] V: '$l'"
        }
        if {!($fm > 0 && $ftr > 0)} { error "$file: band $b, vtune $v V: a frequency is not positive: '$l'" }
        set want [expr {($fm - $ftr) / $ftr * 100.0}]
        if {abs($e - $want) > 1e-3} {
            error "$file: band $b, vtune $v V: err $e % is not (f_model - f_tr) / f_tr = [format %+.4f $want] %"
        }
        dict with out b$b {
            lappend vt [expr {double($v)}]
            lappend err [expr {double($e)}]
        }
        set emax [expr {max($emax, abs($e))}]
        incr i
    }
    set fe [numbers $file f_err_pct [line $file $text "f_err_pct = "]]
    if {[llength $fe] != 1} { error "$file: f_err_pct: [llength $fe] values, expected one" }
    set fe [lindex $fe 0]
    if {abs($emax - $fe) > 1e-3} {
        error "$file: largest |err| of the table [format %.3f $emax] % against f_err_pct = $fe %"
    }
    dict set out f_err_pct $fe
    dict set out max_err $emax
    return $out
}

# One TOML value (string, number, true/false, one-line array of those) -> Tcl value.
proc sheet::toml_value {file lno v} {
    variable num
    set v [string trim $v]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $v -> s]} {
        return [string map {\\" \" \\\\ \\ \\n \n \\t \t} $s]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $v -> body]} {
        set out {}
        set body [string trim $body]
        while {$body ne ""} {
            if {[regexp {^("(?:[^"\\]|\\.)*"|[^,"]+)\s*(?:,\s*|$)(.*)$} $body -> item body]} {
                lappend out [toml_value $file $lno $item]
            } else {
                error "$file: line $lno: unreadable array '$v'"
            }
        }
        return $out
    }
    regsub {\s*#.*$} $v {} v
    if {$v in {true false}} { return [expr {$v eq "true"}] }
    if {[regexp "^$num\$" $v]} { return [expr {double($v)}] }
    if {[regexp {^\{.*\}$} $v]} { return $v }
    error "$file: line $lno: unreadable value '$v'"
}

proc sheet::toml_tables {file tables} {
    set out {}
    set cur ""
    set d {}
    set lno 0
    foreach l [split [slurp $file] \n] {
        incr lno
        set s [string trim $l]
        if {$s eq "" || [string index $s 0] eq "#"} continue
        if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]\s*(#.*)?$} $s -> name] ||
            [regexp {^\[\s*([A-Za-z_.]+)\s*\]\s*(#.*)?$} $s -> name]} {
            if {$cur ne ""} { lappend out [list $cur $d] }
            set cur [expr {[string match {\[\[*} $s] && $name in $tables ? $name : ""}]
            set d {}
            continue
        }
        if {$cur eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $s -> k v]} {
            error "$file: line $lno: unreadable line '$s' in \[\[$cur\]\]"
        }
        if {[dict exists $d $k]} { error "$file: line $lno: $k given twice in one \[\[$cur\]\]" }
        dict set d $k [toml_value $file $lno $v]
    }
    if {$cur ne ""} { lappend out [list $cur $d] }
    return $out
}

proc sheet::corners {file} {
    set out {}
    foreach t [toml_tables $file corner] {
        set d [lindex $t 1]
        foreach k {name process vdd temp} {
            if {![dict exists $d $k]} { error "$file: a \[\[corner\]\] without $k" }
        }
        lappend out $d
    }
    if {[llength $out] == 0} { error "$file: no \[\[corner\]\]" }
    return $out
}

proc sheet::values_csv {file} {
    variable num
    set lines [split [string trimright [slurp $file] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$file: header '[lindex $lines 0]', expected 'row,where,value,unit,netlist'"
    }
    set out {}
    set lno 1
    foreach l [lrange $lines 1 end] {
        incr lno
        set f [split $l ,]
        if {[llength $f] != 5} { error "$file: line $lno: [llength $f] fields, expected 5: '$l'" }
        lassign $f row where value unit netlist
        if {$row eq "" || $where eq ""} { error "$file: line $lno: no row or no corner: '$l'" }
        if {$value ne ""} {
            if {![regexp "^$num\$" $value]} { error "$file: line $lno: value '$value' is not a number" }
            set value [expr {double($value)}]
        }
        lappend out [list $row $where $value $unit $netlist]
    }
    if {[llength $out] == 0} { error "$file: no rows" }
    return $out
}
