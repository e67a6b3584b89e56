#!/usr/bin/env tclsh
# makes doc/datasheet_tuning.png, doc/datasheet_output.png, doc/datasheet_model.png and
# doc/datasheet_sensitivity.png from the run folder of one signoff run of signoff/stork.toml

package require json
package require csv
package require sha256

set corners {tt slow_cold fast_hot slow_hot fast_cold}
set ranges {wide fine}
set tuning_points {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
set output_points {0.2 0.6 1.0}
set model_points {0.2 0.4 0.6 0.8 1.0}
set colours {tt "#1f5fa8" slow_cold "#2a8a3a" fast_hot "#c0392b" slow_hot "#8e44ad" fast_cold "#d68910"}
set range_titles {wide "wide range, RANGE low" fine "fine range, RANGE high"}
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

proc point_label {vtune} {
    string map {. p} [format %.2f $vtune]
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {value what} {
    if {![string is double -strict $value]} {
        fail "$what is not a number: $value"
    }
    return $value
}

proc read_csv {path header} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne $header} {
        fail "$path does not start with the header $header"
    }
    set width [llength [split $header ,]]
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != $width} {
            fail "$path has a garbled line: $line"
        }
        lappend records $fields
    }
    if {![llength $records]} {
        fail "$path holds no data"
    }
    return $records
}

# the run and its commit
proc check_run {run commit} {
    if {![file exists [file join $run .signoff]]} {
        fail "$run is not a folder that signoff wrote"
    }
    if {![file exists [file join $run report.json]]} {
        puts "plots.tcl: $run holds no report.json, so it is taken as a signoff sim of commit $commit"
        return "signoff sim"
    }

    set path [file join $run report.json]
    if {[catch {json::json2dict [read_text $path]} report]} {
        fail "$path is not JSON: $report"
    }
    foreach key {name verdict inputs} {
        if {![dict exists $report $key]} {
            fail "$path has no $key"
        }
    }
    if {[dict get $report name] ne "stork"} {
        fail "$path is a run of [dict get $report name], not of signoff/stork.toml"
    }
    if {[dict get $report verdict] eq "PARTIAL"} {
        fail "$path is a partial run (--only), which leaves rows out"
    }

    # a committed input that differs means the run was not made on that commit
    global root
    set tracked [split [exec git -C $root ls-tree -r --name-only $commit] \n]
    set compared 0
    dict for {input digest} [dict get $report inputs] {
        if {$input ni $tracked} {
            continue
        }
        set channel [open "|git -C $root show $commit:$input" rb]
        set content [read $channel]
        close $channel
        if {[sha2::sha256 -hex $content] ne $digest} {
            fail "$input of the run differs from commit $commit"
        }
        incr compared
    }
    if {!$compared} {
        fail "no input of $path is tracked at commit $commit"
    }
    return "signoff run"
}

# rows of the run, one line per corner, point and sample
proc read_values {run} {
    set values {}
    foreach record [read_csv [file join $run spec values.csv] "row,where,value,unit,netlist"] {
        lassign $record row where value
        dict lappend values $row $where [number $value "$row at $where"]
    }
    return $values
}

proc row_value {values row where} {
    if {![dict exists $values $row]} {
        fail "values.csv has no row $row"
    }
    set found [dict get $values $row]
    if {![dict exists $found $where]} {
        fail "values.csv has no value of $row at '$where'"
    }
    return [dict get $found $where]
}

# figures that are not rows, as the bench printed them in its run folder
proc bench_figures {run bench point} {
    set folder [file join $run spec $bench $point]
    foreach log {post.log command.log run.log} {
        if {[file isfile [file join $folder $log]]} {
            set figures {}
            foreach line [split [read_text [file join $folder $log]] \n] {
                if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                    dict set figures $name [number $value "$name in $folder/$log"]
                }
            }
            return $figures
        }
    }
    fail "$folder holds no post.log, command.log or run.log"
}

proc figure {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where printed no $name"
    }
    return [dict get $figures $name]
}

# the row and the printed figure must be the same number, or the logs are not this run's
proc same_run {row_value printed what} {
    if {abs($row_value - $printed) > 1e-6 * max(1.0, abs($printed))} {
        fail "$what is $row_value in values.csv but $printed in the bench log"
    }
}

# gnuplot
proc datablock {name rows} {
    return "\$$name << EOD\n[join $rows \n]\nEOD\n"
}

proc style {corner} {
    global colours
    return "lc rgb '[dict get $colours $corner]'"
}

proc gnuplot {path script} {
    set preamble "set terminal pngcairo size 640,400 font 'Sans,9' noenhanced\nset output '$path'\n"
    append preamble "set grid lc rgb '#d0d0d0'\nset key top left samplen 2 spacing 1.1\n"
    if {[catch {exec -ignorestderr gnuplot << "$preamble$script\nunset output\n"} message]} {
        fail "gnuplot could not make $path: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        fail "gnuplot left no $path"
    }
    puts "plots.tcl: wrote $path ([file size $path] bytes)"
}

proc two_panels {title} {
    return "set multiplot layout 1,2 title '$title'\nset xlabel 'VTUNE (V)'\nset ylabel 'carrier (GHz)'\nset xrange \[0.15:1.05\]\n"
}

# carrier against vtune
proc plot_tuning {run values source path} {
    global corners ranges tuning_points range_titles
    set script ""
    foreach corner $corners {
        set printed [bench_figures $run tuning $corner]
        same_run [row_value $values wide_range $corner] [figure $printed wide_range_pct tuning/$corner] "wide_range at $corner"
        same_run [row_value $values fine_range $corner] [figure $printed fine_range_mhz tuning/$corner] "fine_range at $corner"
        foreach range $ranges {
            set rows {}
            foreach vtune $tuning_points {
                lappend rows "$vtune [figure $printed ${range}_ghz_[point_label $vtune] tuning/$corner]"
            }
            append script [datablock ${range}_$corner $rows]
        }
    }

    append script [two_panels "Carrier against VTUNE, tuning bench, $source, extracted core"]
    foreach range $ranges {
        set curves {}
        foreach corner $corners {
            lappend curves "\$${range}_$corner with linespoints pt 7 ps 0.6 [style $corner] title '$corner'"
        }
        append script "set title '[dict get $range_titles $range]'\nplot [join $curves {, }]\nunset key\n"
    }
    append script "unset multiplot\n"
    gnuplot $path $script
}

# output power against vtune, from the output rows
proc plot_output {run values source path} {
    global corners ranges output_points
    set script ""
    foreach range $ranges {
        foreach corner $corners {
            set rows {}
            foreach vtune $output_points {
                lappend rows "$vtune [row_value $values output_$range "$corner vtune=$vtune"]"
            }
            append script [datablock ${range}_$corner $rows]
        }
    }

    append script "set title 'Output into 50 ohm, output bench, $source, extracted core'\n"
    append script "set xlabel 'VTUNE (V)'\nset ylabel 'output (dBm)'\nset xrange \[0.15:1.05\]\nset key bottom right\n"
    set curves {}
    foreach range $ranges dash {1 2} {
        foreach corner $corners {
            lappend curves "\$${range}_$corner with linespoints pt 7 ps 0.6 dt $dash [style $corner] title '$range, $corner'"
        }
    }
    append script "plot [join $curves {, }]\n"
    gnuplot $path $script
}

# model against the extracted transistors
proc plot_model {run values source path} {
    global root corners ranges model_points range_titles
    set curves_path [file join $root build model curves.csv]
    set records [read_csv $curves_path "corner,range,vtune_v,carrier_ghz,gain_mhz_per_v"]
    set curves {}
    foreach record $records {
        lassign $record corner range vtune carrier
        dict lappend curves "$range $corner" "[number $vtune "vtune in $curves_path"] [number $carrier "carrier in $curves_path"]"
    }

    set script ""
    foreach corner $corners {
        set printed [bench_figures $run model $corner]
        foreach range $ranges {
            if {![dict exists $curves "$range $corner"]} {
                fail "$curves_path has no $range curve at $corner"
            }
            # a 10 mV grid from 0.2 to 1.0 V has 81 points
            if {[llength [dict get $curves "$range $corner"]] != 81} {
                fail "$curves_path holds [llength [dict get $curves "$range $corner"]] points of $range at $corner, not 81"
            }
            append script [datablock curve_${range}_$corner [dict get $curves "$range $corner"]]

            same_run [row_value $values model_$range $corner] [figure $printed ${range}_error_pct model/$corner] "model_$range at $corner"
            set rows {}
            foreach vtune $model_points {
                set label [point_label $vtune]
                lappend rows "$vtune [figure $printed ${range}_transistor_ghz_$label model/$corner] [figure $printed ${range}_model_ghz_$label model/$corner]"
            }
            append script [datablock points_${range}_$corner $rows]
        }
    }

    append script [two_panels "Model (lines) against extracted transistors (points), $source"]
    foreach range $ranges {
        set plots {}
        foreach corner $corners {
            set error [format %.2f [row_value $values model_$range $corner]]
            lappend plots "\$curve_${range}_$corner with lines [style $corner] title '$corner model, error $error %'"
            lappend plots "\$points_${range}_$corner using 1:2 with points pt 6 ps 0.9 [style $corner] notitle"
        }
        append script "set title '[dict get $range_titles $range]'\nplot [join $plots {, }]\n"
    }
    append script "unset multiplot\n"
    gnuplot $path $script
}

# least clock that the first divider stage still divides, against its frequency
# the sign-off runs the row's band alone, so the curve comes from make sensitivity-curve
proc plot_sensitivity {run values source path} {
    global root corners
    set curve_run [file join $root build sensitivity runs]
    if {![file exists [file join $curve_run .signoff]]} {
        fail "$curve_run is not a folder that signoff wrote: run make sensitivity-curve"
    }
    set points {8 9 10 10p5 11 12 13 13p5 14 15 16}
    set script ""
    foreach corner $corners {
        set found [glob -nocomplain -tails -directory [file join $curve_run spec divider_sensitivity] ${corner}_sensitivity_curve_*]
        if {[llength $found] != 1} {
            fail "$curve_run holds [llength $found] sensitivity curves at $corner, one needed"
        }
        set folder [lindex $found 0]
        set printed [bench_figures $curve_run divider_sensitivity $folder]
        same_run [row_value $values first_stage_sensitivity $corner] [figure $printed sens_band_mv divider_sensitivity/$folder] \
            "first_stage_sensitivity at $corner"
        set rows {}
        foreach point $points {
            lappend rows "[string map {p .} $point] [figure $printed sens_${point}ghz_mv divider_sensitivity/$corner]"
        }
        append script [datablock sensitivity_$corner $rows]
    }

    append script "set title 'First divider stage, 300 ohm source, make sensitivity-curve, band from the $source'\n"
    append script "set xlabel 'clock (GHz)'\nset ylabel 'peak per side (mV)'\nset xrange \[7.5:16.5\]\nset key top left\n"
    append script "set object 1 rect from 10.5,0 to 13.5,150 fc rgb '#e8f0e8' fs solid 0.5 noborder behind\n"
    set curves {}
    foreach corner $corners {
        lappend curves "\$sensitivity_$corner with linespoints pt 7 ps 0.6 [style $corner] title '$corner'"
    }
    append script "plot [join $curves {, }]\n"
    gnuplot $path $script
}

# main
if {[llength $argv] < 2} {
    fail "usage: tclsh doc/plots.tcl RUN_FOLDER COMMIT ?tuning? ?output? ?model? ?sensitivity?"
}
set plots [lrange $argv 2 end]
if {![llength $plots]} {
    set plots {tuning output model sensitivity}
}
foreach plot $plots {
    if {$plot ni {tuning output model sensitivity}} {
        fail "no plot named $plot: tuning, output, model or sensitivity"
    }
}

set run [lindex $argv 0]
set commit [lindex $argv 1]
if {[catch {exec git -C $root rev-parse --short $commit^{commit}} commit]} {
    fail "[lindex $argv 1] is not a commit: $commit"
}
set source "[check_run $run $commit] of commit $commit"
set values [read_values $run]
foreach plot $plots {
    plot_$plot $run $values $source [file join $root doc datasheet_$plot.png]
}
