namespace eval plotting {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable stamp_commit ""
}

proc plotting::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# COMMIT OF THE RUN
# The PNGs under doc/ are left out of the dirty check, since the scripts rewrite them
# while they run.
proc plotting::commit {} {
    variable root
    variable stamp_commit
    if {$stamp_commit eq ""} {
        set hash [exec git -C $root rev-parse --short HEAD]
        set changes [exec git -C $root status --porcelain -- . {:(exclude)doc/*.png}]
        set stamp_commit $hash
        if {$changes ne ""} {
            append stamp_commit " + changes"
        }
    }
    return $stamp_commit
}

proc plotting::stamp {command} {
    return "$command on commit [commit]"
}

# SIMULATION
# Runs one bench through signoff sim and returns a dict with the command, the run
# folder of each corner and the figures that each corner printed. Any failed run,
# missing corner or run without plot_valid = 1 stops the script.
proc plotting::simulate {config bench corners args} {
    variable root
    commit
    cd $root
    set command [list signoff sim $config $bench --corner [join $corners ,] --samples 0 -j 4 {*}$args]
    set log [file join $root build plots $bench.log]
    file mkdir [file dirname $log]
    puts "== [join $command]"

    set started [clock seconds]
    if {[catch {exec {*}$command |& tee $log >@ stdout}]} {
        fail "$bench: signoff sim failed, see $log"
    }

    set text [read_text $log]
    if {![regexp {runs in (\S+)} $text -> spec_folder]} {
        fail "$bench: no run folder in $log"
    }
    set runs {}
    foreach line [split $text \n] {
        if {[regexp "^$bench (\[^:\]+):" $line -> run]} {
            lappend runs $run
        }
    }

    set result [dict create command [join $command] runs [dict create]]
    foreach corner $corners {
        set matches {}
        foreach name $runs {
            if {[lindex $name 0] eq $corner} {
                lappend matches $name
            }
        }
        if {[llength $matches] != 1} {
            fail "$bench: expected one run of corner $corner in $log, found [llength $matches]"
        }
        set run [lindex $matches 0]
        set folder [file join $root $spec_folder $bench [string map {" " _ = _} $run]]
        set run_log [file join $folder run.log]
        if {![file exists $run_log] || [file mtime $run_log] < $started} {
            fail "$bench $run: no fresh run folder at $folder"
        }

        # signoff prints only the first few figures of a run, so they are read from its log.
        set figures [dict create]
        foreach line [split [read_text $run_log] \n] {
            if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        if {![dict exists $figures plot_valid] || [dict get $figures plot_valid] != 1} {
            fail "$bench $run: plot_valid is not 1, see $run_log"
        }
        dict set result runs $corner [dict create folder $folder figures $figures started $started]
    }
    return $result
}

proc plotting::figure {run corner name} {
    set figures [dict get $run runs $corner figures]
    if {![dict exists $figures $name]} {
        fail "no figure $name at $corner"
    }
    return [dict get $figures $name]
}

# WRDATA TABLES
# Reads a table written by wrdata (with or without wr_vecnames) into a list of rows. A
# file older than since (clock seconds) or holding nan or inf stops the script.
proc plotting::read_wrdata {path {since 0}} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    if {[file mtime $path] < $since} {
        fail "$path is older than its run"
    }
    set rows {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $rows] == 0 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                fail "$path: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path holds no table"
    }
    return $rows
}

# one corner's table from a simulate result
proc plotting::run_table {run corner name} {
    set folder [dict get $run runs $corner folder]
    return [read_wrdata [file join $folder $name] [dict get $run runs $corner started]]
}

proc plotting::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# GNUPLOT
# Cold corners are blue and hot ones red, ss solid and ff dashed.
proc plotting::corner_style {corner} {
    set styles {
        tt      {#000000 1}
        ss_cold {#1f4e9c 1}
        ss_hot  {#b22222 1}
        ff_cold {#3c9be0 2}
        ff_hot  {#f08020 2}
    }
    if {![dict exists $styles $corner]} {
        return "linecolor rgb \"#808080\""
    }
    lassign [dict get $styles $corner] colour dash
    return "linecolor rgb \"$colour\" dashtype $dash"
}

proc plotting::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

# Writes the script next to the bench logs, runs gnuplot and puts the footer at the
# bottom left of the image. A multiplot should unset label 99 after its first panel.
proc plotting::render {png footer body {width 640} {height 400}} {
    variable root
    set png [file normalize [file join $root $png]]
    set script [file join $root build plots [file rootname [file tail $png]].gp]
    file mkdir [file dirname $script]

    set text "set terminal pngcairo noenhanced size $width,$height font \"sans,9\"\n"
    append text "set output \"$png\"\n"
    append text "set label 99 \"[string map {\" \\\"} $footer]\" at screen 0.01,0.02 left font \",7\" textcolor rgb \"#555555\"\n"
    append text $body
    append text "\nunset output\n"

    set channel [open $script w]
    puts -nonewline $channel $text
    close $channel

    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $png]} {
        fail "gnuplot wrote no $png"
    }
    puts "wrote $png"
}
