# Tests of empis figures
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases figures]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require empis

# scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run bin/empis. Returns {status stdout stderr}.
proc run_empis {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin empis] {*}$args >$out 2>$err} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    set result [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $result
}

set boltzmann 1.380649e-23
set limits [file join $root signoff sampler.limits.toml]
set corners [empis::figures::read_corners $limits]
set header row,where,value,unit,netlist

# A values.csv of the rows given, one string a row
proc values_file {name args} {
    write_file $name.csv [join [linsert $args 0 $::header] \n]\n
}

# A limits file of one [[corner]] table a line, each given as its lines
# joined by semicolons
proc limits_file {name args} {
    set text "kind = \"analog\"\n"
    foreach table $args {
        append text "\n\[\[corner\]\]\n[join [split $table ";"] \n]\n"
    }
    write_file $name.toml $text
}

# Sign-off rows as read_values returns them
proc rows {args} {
    lmap row $args {
        lassign [split $row ,] name where value unit netlist
        list $name $where [expr {double($value)}] $unit $netlist
    }
}

proc predictions {args} {
    dict merge {noise_temp 85 noise_cap low noise_uvrms 17.0 current_process fs current_temp 85 current_cap low current_ua 4.5} $args
}

# Drawn Cs of 380.9 fF at nom, with other values at low and high
set drawn {nom 380.9e-15 low 329.7e-15 high 436.5e-15}

# Rows of comparisons as {what corner result}, with the corner's name only
proc results {rows} {
    lmap row $rows {
        list [lindex $row 0] [lindex [lindex $row 1] 0] [lindex $row end]
    }
}

# read_values

test figures-1.1 {a good values file reads, a mismatch place kept whole} -body {
    empis::figures::read_values [values_file good noise,tt,14.9,uVrms,layout {noise,tt sample 3,15,uVrms,layout} \
        boost_current,fs_hot,4.63184,uA,schematic]
} -result {{noise tt 14.9 uVrms layout} {noise {tt sample 3} 15.0 uVrms layout} {boost_current fs_hot 4.63184 uA schematic}}

test figures-1.2 {a wrong header fails on the first line} -body {
    set path [write_file header.csv "row,where,value,unit\nnoise,tt,14.9,uVrms\n"]
    empis::figures::read_values $path
} -returnCodes error -match glob -result {*header.csv: the first line is 'row,where,value,unit', not 'row,where,value,unit,netlist'}

test figures-1.3 {a row with a missing field fails naming its line} -body {
    empis::figures::read_values [values_file short noise,tt,14.9,uVrms,layout noise,ff_hot,15.2,uVrms]
} -returnCodes error -match glob -result {*short.csv: line 3 has 4 fields, not 5: 'noise,ff_hot,15.2,uVrms'}

test figures-1.4 {a row with an extra field fails naming its line} -body {
    empis::figures::read_values [values_file long noise,tt,14.9,uVrms,layout,extra]
} -returnCodes error -match glob -result {*long.csv: line 2 has 6 fields, not 5: *}

foreach {number value} {1 14.9u 2 nan 3 inf 4 -Inf 5 {}} {
    test figures-1.5.$number "a value of '$value' fails naming its line" -body {
        empis::figures::read_values [values_file value$number noise,tt,14.9,uVrms,layout noise,ff_hot,$value,uVrms,layout]
    } -returnCodes error -match glob -result "*value$number.csv: line 3: the value of noise at ff_hot is '$value', not a number"
}

test figures-1.6 {a file of the header only fails} -body {
    empis::figures::read_values [values_file empty]
} -returnCodes error -match glob -result {*empty.csv: no rows}

test figures-1.7 {a missing file fails} -body {
    empis::figures::read_values [file join $scratch nothing.csv]
} -returnCodes error -match glob -result {*nothing.csv: no such file*}

# read_corners

test figures-2.1 {the sign-off's six corners read with process, temperature and cap} -body {
    set corners
} -result {tt {tt 27.0 nom} fs_cold {fs -40.0 low} ss_cold {ss -40.0 low} ff_hot {ff 85.0 low} fs_hot {fs 85.0 low} sf_cold {sf -40.0 high}}

foreach {number key} {1 name 2 process 3 temp} {
    test figures-2.2.$number "a corner without $key fails" -body {
        set table [join [lsearch -all -inline -not -glob {name="hot" process="ff" temp=85} $key=*] ";"]
        empis::figures::read_corners [limits_file no_$key {name = "tt";process = "tt";temp = 27} $table]
    } -returnCodes error -match glob -result "*no_$key.toml: the corner at line 8 has no $key"
}

test figures-2.3 {a garbled line inside a corner fails naming it} -body {
    empis::figures::read_corners [limits_file garbled {name = "tt";process = "tt";temp 27}]
} -returnCodes error -match glob -result {*garbled.toml: line 6 of a corner is not KEY = VALUE: 'temp 27'}

test figures-2.4 {a cap other than nom, low or high fails} -body {
    empis::figures::read_corners [limits_file cap {name = "tt";process = "tt";temp = 27;cap = "nominal"}]
} -returnCodes error -match glob -result {*cap.toml: the capacitor corner of tt is 'nominal', not nom, low or high}

test figures-2.5 {two corners of one name fail} -body {
    empis::figures::read_corners [limits_file twice {name = "hot";process = "ff";temp = 85} {name = "hot";process = "fs";temp = 85}]
} -returnCodes error -match glob -result {*twice.toml: two corners are named hot}

test figures-2.6 {lines of other tables and comments after values are ignored} -body {
    empis::figures::read_corners [write_file other.toml [join {
        {kind = "analog"}
        {[[corner]]}
        {name = "hot"  # the hot corner}
        {process = "ff"}
        {temp = 85 # C}
        {cap = "low"# kit's low}
        {}
        {[[spec]]}
        {name = "droop"}
        {at = {temp = [85]}}
        {about text without a key}
        {[[corner]]}
        {name = "cold"}
        {process = "ss"}
        {temp = -40}
        {[variables]}
        {temp = 300}
    } \n]\n]
} -result {hot {ff 85.0 low} cold {ss -40.0 nom}}

test figures-2.7 {a # inside a quoted value is part of the value, and one after it starts a comment} -body {
    empis::figures::read_corners [write_file hash.toml [join {
        {[[corner]]}
        {name = "tt#1" # first}
        {process = "tt"}
        {temp = 27}
    } \n]\n]
} -result {tt#1 {tt 27.0 nom}}

# matching

test figures-3.1 {noise matches every corner at its temperature and cap whatever the process} -body {
    list [empis::figures::matching $corners "" 85 low] [empis::figures::matching $corners "" -40 low] \
        [empis::figures::matching $corners "" -40 high] [empis::figures::matching $corners "" 27 nom]
} -result {{ff_hot fs_hot} {fs_cold ss_cold} sf_cold tt}

test figures-3.2 {current matches the process too} -body {
    list [empis::figures::matching $corners fs 85 low] [empis::figures::matching $corners ss 85 low] \
        [empis::figures::matching $corners fs 85 high]
} -result {fs_hot {} {}}

test figures-3.3 {a noise prediction at no signed-off corner fails naming its corner} -body {
    empis::figures::comparisons [predictions noise_cap high] $corners {} 100 $drawn
} -returnCodes error -result {no signed-off corner is at 85 C and cap high, the corner of the noise prediction}

test figures-3.4 {a current prediction at no signed-off corner fails naming its corner} -body {
    set values [rows noise,tt,14.9,uVrms,layout noise,ff_hot,17,uVrms,layout noise,fs_hot,17,uVrms,layout]
    empis::figures::comparisons [predictions current_process ss] $corners $values 100 $drawn
} -returnCodes error -result {no signed-off corner is at ss, 85 C and cap low, the corner of the current prediction}

# compare and the bound

test figures-4.1 {19.9 % over and under passes, 20.1 % over and under misses} -body {
    lmap prediction {11.99 8.01 12.01 7.99} {
        lindex [empis::figures::compare $prediction 10.0 0.20] 1
    }
} -result {pass pass MISS MISS}

test figures-4.2 {a prediction above the sign-off figure has a positive error} -body {
    lmap prediction {11.5 8.5} {
        format %+.3f [lindex [empis::figures::compare $prediction 10.0 0.20] 0]
    }
} -result {+0.150 -0.150}

test figures-4.3 {a sign-off figure of 0 fails} -body {
    empis::figures::compare 4.5 0 0.20
} -returnCodes error -result {the sign-off figure 0 is not positive}

test figures-4.4 {a negative sign-off figure fails} -body {
    empis::figures::compare 4.5 -4.5 0.20
} -returnCodes error -result {the sign-off figure -4.5 is not positive}

test figures-4.5 {comparisons hold the noise to 20 % and the current to 10 %} -body {
    set values [rows noise,tt,14.75,uVrms,layout noise,ff_hot,10,uVrms,layout noise,fs_hot,10,uVrms,layout \
        boost_current,fs_hot,10,uA,layout]
    list [results [empis::figures::comparisons [predictions noise_uvrms 11.99 current_ua 9.01] $corners $values 100 $drawn]] \
        [results [empis::figures::comparisons [predictions noise_uvrms 7.99 current_ua 11.01] $corners $values 100 $drawn]]
} -result {{{{kT/C noise} ff_hot pass} {{kT/C noise} fs_hot pass} {{boost current} fs_hot pass} {{2kT/(OSR Cs), drawn Cs 380.9 fF} tt pass}} {{{kT/C noise} ff_hot MISS} {{kT/C noise} fs_hot MISS} {{boost current} fs_hot MISS} {{2kT/(OSR Cs), drawn Cs 380.9 fF} tt pass}}}

test figures-4.6 {the current passes 9.9 % over and under and misses 10.1 % over and under, with its bound in the row} -body {
    set values [rows noise,tt,14.75,uVrms,layout noise,ff_hot,10,uVrms,layout noise,fs_hot,10,uVrms,layout \
        boost_current,fs_hot,10,uA,layout]
    lmap current {10.99 9.01 11.01 8.99} {
        set row [lindex [empis::figures::comparisons [predictions noise_uvrms 10 current_ua $current] $corners $values 100 $drawn] 2]
        list [lindex $row 0] [lindex $row 5] [lindex $row end]
    }
} -result {{{boost current} 0.10 pass} {{boost current} 0.10 pass} {{boost current} 0.10 MISS} {{boost current} 0.10 MISS}}

# comparisons against hand numbers

set hand [expr {1e6 * sqrt(2.0 * $boltzmann * (27 + 273.15) / (100 * 380.9e-15))}]

test figures-5.1 {the hand figure at tt, 27 C, OSR 100 and 380.9 fF is 14.75 uVrms} -body {
    set values [rows noise,tt,14.75,uVrms,layout noise,ff_hot,17,uVrms,layout noise,fs_hot,17,uVrms,layout \
        boost_current,fs_hot,4.5,uA,layout]
    set row [lindex [empis::figures::comparisons [predictions] $corners $values 100 $drawn] end]
    list [format %.2f $hand] [lindex $row 0] [expr {abs([lindex $row 2] / $hand - 1) < 1e-9}] [lindex $row 3] [lindex $row end]
} -result {14.75 {2kT/(OSR Cs), drawn Cs 380.9 fF} 1 14.75 pass}

test figures-5.2 {the hand figure takes the drawn Cs at tt's capacitor corner} -body {
    set high [empis::figures::read_corners [limits_file high {name = "tt";process = "tt";temp = 27;cap = "high"} \
        {name = "hot";process = "fs";temp = 85;cap = "low"}]]
    set values [rows noise,tt,14,uVrms,layout noise,hot,17,uVrms,layout boost_current,hot,4.5,uA,layout]
    set row [lindex [empis::figures::comparisons [predictions] $high $values 100 $drawn] end]
    set expected [expr {1e6 * sqrt(2.0 * $boltzmann * 300.15 / (100 * 436.5e-15))}]
    list [lindex $row 0] [expr {abs([lindex $row 2] / $expected - 1) < 1e-9}]
} -result {{2kT/(OSR Cs), drawn Cs 436.5 fF} 1}

test figures-5.3 {the hand figure follows the OSR} -body {
    set values [rows noise,tt,14.75,uVrms,layout noise,ff_hot,17,uVrms,layout noise,fs_hot,17,uVrms,layout \
        boost_current,fs_hot,4.5,uA,layout]
    set row [lindex [empis::figures::comparisons [predictions] $corners $values 400 $drawn] end]
    list [format %.3f [lindex $row 2]] [format %.3f [expr {$hand / 2}]] [lindex $row end]
} -result {7.375 7.375 MISS}

foreach {number order} {1 {ff_hot fs_hot} 2 {fs_hot ff_hot}} {
    test figures-5.4.$number "noise passing at ff_hot and missing at fs_hot gives one pass and one MISS, values in order $order" -body {
        set figure {ff_hot 15.2084 fs_hot 12.0}
        set lines [lmap name $order {format noise,%s,%s,uVrms,layout $name [dict get $figure $name]}]
        lappend lines noise,tt,14.75,uVrms,layout boost_current,fs_hot,4.63184,uA,layout
        set values [empis::figures::read_values [values_file order$number {*}$lines]]
        set rows [empis::figures::comparisons [predictions noise_uvrms 17.3189 current_ua 4.50742] $corners $values 100 $drawn]
        lmap row [lrange $rows 0 1] {
            format "%s %.4g %s" [lindex [lindex $row 1] 0] [lindex $row 3] [lindex $row end]
        }
    } -result {{ff_hot 15.21 pass} {fs_hot 12 MISS}}
}

# value

set signed [rows noise,tt,14.9,uVrms,layout {noise,tt sample 3,15.1,uVrms,layout} boost_current,tt,4.4,uA,layout \
    noise,ff_hot,15.2,uVrms,layout noise,ff_hot,15.3,uVrms,schematic]

test figures-6.1 {the one figure of a row at a corner, mismatch places apart} -body {
    list [empis::figures::value $signed noise tt] [empis::figures::value $signed boost_current tt] \
        [empis::figures::value $signed noise {tt sample 3}]
} -result {14.9 4.4 15.1}

test figures-6.2 {a row missing at a corner fails} -body {
    empis::figures::value $signed boost_current fs_hot
} -returnCodes error -result {the sign-off has no boost_current figure at fs_hot}

test figures-6.3 {a row given twice at one corner fails} -body {
    empis::figures::value $signed noise ff_hot
} -returnCodes error -result {the sign-off has 2 noise figures at ff_hot}

# drawn Cs

test figures-6.4 {the drawn Cs is cs_units unit capacitors of the table at each cap corner} -body {
    set cs [empis::figures::drawn_cs {cs_units 4 unit_w 6.75} [file join $cases tables]]
    set table [file join $cases tables cap_mim_m3_1.tsv]
    list [format %.1f [expr {[dict get $cs nom] * 1e15}]] \
        [expr {[dict get $cs low] == 4 * [empis::table::mim_unit $table low 6.75]}] \
        [expr {[dict get $cs high] == 4 * [empis::table::mim_unit $table high 6.75]}]
} -result {380.9 1 1}

# the command

# A sizing folder of the case with the line of one key replaced (an empty
# replacement drops it)
proc sizing_with {name key line} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::cases sizing sizes.tcl] $folder
    set lines [split [viewFile [file join $::cases sizing predictions.tcl]] \n]
    set index [lsearch -regexp $lines "^\\s+$key\\s"]
    set lines [expr {$line eq "" ? [lreplace $lines $index $index] : [lreplace $lines $index $index $line]}]
    write_file [file join $name predictions.tcl] [join $lines \n]\n
    return $folder
}

proc figures {args} {
    set options [dict create -sizing [file join $::cases sizing] -signoff [file join $::cases signoff] \
        -limits [file join $::cases limits.toml] -design [file join $::root designs sampler_0v7 design.tcl] \
        -tables [file join $::cases tables] -out [file join $::scratch figures.md]]
    run_empis figures {*}[dict merge $options $args]
}

# Rows of the table as {what corner result}, with the corner's name only
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] == 7 && [lindex $cells end] in {pass MISS}} {
            lappend rows [list [lindex $cells 0] [lindex [lindex $cells 1] 0] [lindex $cells end]]
        }
    }
    return $rows
}

test figures-7.1 {consistent inputs pass, and the table goes to stdout and to -out} -body {
    lassign [figures] status out err
    list $status [expr {$out eq [viewFile [file join $scratch figures.md]]}] [table_rows $out] $err
} -result {0 1 {{{kT/C noise} ff_hot pass} {{kT/C noise} fs_hot pass} {{boost current} fs_hot pass} {{2kT/(OSR Cs), drawn Cs 380.9 fF} tt pass}} {}}

test figures-7.2 {the table shows the figures and the signed error} -body {
    lassign [figures] status out err
    lsearch -all -inline -glob [split $out \n] {| boost current*}
} -result {{| boost current | fs_hot (fs, 85 C, cap low) | 4.507 uA | 4.632 uA | -2.7 % | 10 % | pass |}}

test figures-7.3 {a doubled current prediction exits 1 naming the boost current} -body {
    lassign [figures -sizing [sizing_with doubled current_ua "    current_ua 9.01484"]] status out err
    list $status [table_rows $out] [string trim $err]
} -result {1 {{{kT/C noise} ff_hot pass} {{kT/C noise} fs_hot pass} {{boost current} fs_hot MISS} {{2kT/(OSR Cs), drawn Cs 380.9 fF} tt pass}} {empis: 1 of 4 comparisons missed: boost current at fs_hot (fs, 85 C, cap low)}}

test figures-7.4 {a missing predictions.tcl exits 1 and leaves no table} -body {
    set folder [file join $scratch no_predictions]
    file mkdir $folder
    file copy -force [file join $cases sizing sizes.tcl] $folder
    write_file figures.md stale
    lassign [figures -sizing $folder] status out err
    list $status [file exists [file join $scratch figures.md]] [string match {empis: *no_predictions/predictions.tcl: no such file*} $err]
} -result {1 0 1}

test figures-7.5 {a predictions.tcl without current_ua exits 1} -body {
    lassign [figures -sizing [sizing_with no_current current_ua ""]] status out err
    list $status [string match {empis: *no_current/predictions.tcl: no current_ua in ::prediction*} $err]
} -result {1 1}

test figures-7.6 {a current_ua of 0 exits 1} -body {
    lassign [figures -sizing [sizing_with zero_current current_ua "    current_ua 0"]] status out err
    list $status [string match {empis: *zero_current/predictions.tcl: current_ua is 0, not positive*} $err]
} -result {1 1}

test figures-7.7 {a values.csv without the noise row exits 1} -body {
    set lines [lsearch -all -inline -not -glob [split [viewFile [file join $cases signoff spec values.csv]] \n] noise,*]
    write_file [file join no_noise spec values.csv] [join $lines \n]\n
    lassign [figures -signoff [file join $scratch no_noise]] status out err
    list $status [string trim $err]
} -result {1 {empis: the sign-off has no noise figure at ff_hot}}

test figures-7.8 {an unknown option exits 2} -body {
    lassign [run_empis figures -signof build/signoff/sampler] status out err
    list $status [string match {empis: figures: unknown option '-signof'*} $err]
} -result {2 1}

finish
