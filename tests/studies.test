# Tests of the device-table studies (studies/device_tables)
source [file join [file dirname [file normalize [info script]]] records.tcl]
source [file join $root studies device_tables direct_op.tcl]

set studies [file join $root studies device_tables]

# A small table set in which every figure of a corner and temperature is
# scaled by one factor, so a larger factor is a slower and less leaky device. corners
# and temps are {name factor ...}. The narrow tables of narrow.tcl scale the
# factor by W / 10 um once more.
set narrow_sizes {
    pfet_01v8_lvt 0.35 {0.42 1}
    pfet_01v8_lvt 1 {0.42 1}
    nfet_01v8_lvt 0.35 {0.42 2}
}

proc synthetic_set {name corners {temps {-40 1.0 27 1.1 85 1.2}}} {
    set folder [file join $::scratch $name]
    foreach device [empis::kit::device_names] {
        foreach length [empis::kit::device $device lengths] {
            synthetic_tables $folder $device $length 10 $corners $temps
        }
    }
    foreach {device length widths} $::narrow_sizes {
        foreach width $widths {
            synthetic_tables $folder $device $length $width $corners $temps
        }
    }
    return $folder
}

proc synthetic_tables {folder device length width corners temps} {
    foreach {corner corner_factor} $corners {
        foreach {temp temp_factor} $temps {
            set factor [expr {$corner_factor * $temp_factor * $width / 10.0}]
            set text "# synthetic table of tests/studies.test\n"
            append text [join [empis::sweep::columns] \t] \n
            foreach vin {0.00 0.70 1.40} {
                foreach vgs {-0.70 0.00 0.70 1.40} {
                    foreach vsb {0.00 0.60 1.00} {
                        set ron [expr {$factor * 1e4 * exp(-3.0 * $vgs) * (1.0 + $vsb)}]
                        set ioff [expr {1e-9 * exp(3.0 * $vgs) / $factor}]
                        append text [join [list $corner $temp $length $width $vin $vgs $vsb \
                            $ron 1e-15 1e-16 [expr {0.5 * $ioff}] $ioff [expr {2 * $ioff}] \
                            [expr {2.2 * $ioff}]] \t] \n
                    }
                }
            }
            set table_width [expr {$width == 10 ? "" : $width}]
            empis::sweep::write_file [empis::table::path $folder $device $length $corner $temp $table_width] $text
        }
    }
}

# Run a data script: {exit stdout stderr {files written}}
proc run_study {script tables} {
    set out [file join $::scratch out-[incr ::runs]]
    file mkdir $out
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::studies $script] -tables $tables -out $out \
            >$out.stdout 2>$out.stderr} message options]} {
        set status 1
    }
    set result [list $status [viewFile $out.stdout] [viewFile $out.stderr] \
        [lsort [lmap path [glob -nocomplain -directory $out *] {file tail $path}]]]
    return $result
}

# Cells of a markdown column, by header name, each once
proc column {text header} {
    set lines [split $text \n]
    set cells {}
    set index -1
    foreach line $lines next [lrange $lines 1 end] {
        if {![string match |* $line] || [string match |---* $line]} {
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[string match |---* $next]} {
            set index [lsearch -exact $fields $header]
        } elseif {$index >= 0} {
            lappend cells [lindex $fields $index]
        }
    }
    lsort -unique $cells
}

set runs 0
set order_a {tt 1.0 ss 2.0 ff 0.5 sf 0.8 fs 3.0}
set order_b {tt 1.0 ss 0.8 ff 3.0 sf 2.0 fs 0.5}

# picks

test studies-1.1 {greatest takes the second of two unequal values} -body {
    study::greatest {a 1.0 b 2.0}
} -result {b 2.0}

test studies-1.2 {greatest takes the first of two unequal values} -body {
    study::greatest {b 2.0 a 1.0}
} -result {b 2.0}

test studies-1.3 {least takes the second of two unequal values} -body {
    study::least {a 2.0 b 1.0}
} -result {b 1.0}

test studies-1.4 {least takes the first of two unequal values} -body {
    study::least {b 1.0 a 2.0}
} -result {b 1.0}

test studies-1.5 {an earlier pair wins a tie} -body {
    list [study::greatest {a 1.0 b 1.0}] [study::least {b 1.0 a 1.0}]
} -result {{a 1.0} {b 1.0}}

test studies-1.6 {nothing to pick from fails} -body {
    study::greatest {}
} -returnCodes error -result {nothing to choose from}

test studies-1.7 {a value that is not a number fails} -body {
    study::least {a 1.0 b 2.0x}
} -returnCodes error -result {b: '2.0x' is not a number}

test studies-1.8 {a nan fails} -body {
    study::greatest {a nan b 2.0}
} -returnCodes error -result {a: 'nan' is not a number}

test studies-1.9 {an overflowing value fails} -body {
    study::greatest {a 1.0 b 1e400}
} -returnCodes error -result {b: '1e400' is not a number}

test studies-1.10 {a label without a value fails} -body {
    study::greatest {a 1.0 b}
} -returnCodes error -match glob -result {*is not a list of label value pairs}

test studies-1.11 {an unknown sense fails} -body {
    study::pick worst {a 1.0}
} -returnCodes error -result {sense must be greatest or least, not 'worst'}

test studies-2.1 {peak of a curve that rises to its end} -body {
    study::peak {0.1 10 0.2 20 0.3 30}
} -result {0.3 30}

test studies-2.2 {peak of a curve that falls from its start} -body {
    study::peak {0.1 30 0.2 20 0.3 10}
} -result {0.1 30}

test studies-2.3 {peak inside a curve} -body {
    study::peak {0.1 10 0.2 40 0.3 30}
} -result {0.2 40}

test studies-2.4 {a garbled Ron fails the peak} -body {
    study::peak {0.1 10 0.2 4o 0.3 30}
} -returnCodes error -result {0.2: '4o' is not a number}

# comparison

test studies-3.1 {5.1 % above the direct figure is outside 5 %} -body {
    lindex [study::compare {0.1 105.1} {0.1 100.0} 0.05] 0 4
} -result 0

test studies-3.2 {4.9 % above the direct figure is inside 5 %} -body {
    lindex [study::compare {0.1 104.9} {0.1 100.0} 0.05] 0 4
} -result 1

test studies-3.3 {5.1 % below the direct figure is outside 5 %} -body {
    lindex [study::compare {0.1 94.9} {0.1 100.0} 0.05] 0 4
} -result 0

test studies-3.4 {4.9 % below the direct figure is inside 5 %} -body {
    lindex [study::compare {0.1 95.1} {0.1 100.0} 0.05] 0 4
} -result 1

test studies-3.5 {the error is relative to the direct figure} -body {
    lassign [lindex [study::compare {0.3 110.0} {0.1 50.0 0.3 100.0} 0.05] 0] vin table direct error
    list $vin $table $direct [format %.3f $error]
} -result {0.3 110.0 100.0 0.100}

test studies-3.6 {a table input missing from the direct curve fails} -body {
    study::compare {0.25 100.0} {0.2 100.0 0.3 100.0} 0.05
} -returnCodes error -result {the direct curve has no point at vin 0.25}

test studies-3.7 {a garbled direct figure fails} -body {
    study::compare {0.2 100.0} {0.2 1OO} 0.05
} -returnCodes error -result {the direct curve has the point '0.2 1OO'}

test studies-3.8 {an empty table curve fails} -body {
    study::compare {} {0.2 100.0} 0.05
} -returnCodes error -match glob -result {the table curve * is not a list of vin ron pairs}

test studies-3.9 {a zero Ron fails} -body {
    study::compare {0.2 0.0} {0.2 100.0} 0.05
} -returnCodes error -result {the table curve has the point '0.2 0.0'}

# slowest corner of the gate

test studies-4.1 {slowest gate corner, the slower corner listed last} -setup {
    set folder [synthetic_set slow-a {tt 1.0 ss 2.0}]
} -body {
    lrange [study::slowest_tgate $folder {tt ss} {-40 27 85} 0.7] 0 1
} -result {ss 85}

test studies-4.2 {slowest gate corner, the slower corner listed first} -setup {
    set folder [synthetic_set slow-b {tt 2.0 ss 1.0}]
} -body {
    lrange [study::slowest_tgate $folder {tt ss} {-40 27 85} 0.7] 0 1
} -result {tt 85}

test studies-4.3 {slowest gate temperature when the cold end is slower} -setup {
    set folder [synthetic_set slow-c {tt 1.0} {-40 1.5 27 1.1 85 1.2}]
} -body {
    lrange [study::slowest_tgate $folder {tt} {-40 27 85} 0.7] 0 1
} -result {tt -40}

test studies-4.4 {slowest gate corner with a missing table fails} -setup {
    set folder [synthetic_set slow-d {tt 1.0}]
} -body {
    study::slowest_tgate $folder {tt ss} {27} 0.7
} -returnCodes error -match glob -result {missing table *0.35um_ss_27C.tsv (make tables builds it)}

test studies-4.5 {slowest gate corner with a garbled table fails} -setup {
    set folder [synthetic_set slow-e {tt 1.0 ss 2.0}]
    set path [empis::table::path $folder pfet_01v8_lvt 0.35 ss 27]
    set text [viewFile $path]
    empis::sweep::write_file $path [string map {1e-15 1x-15} $text]\n
} -body {
    study::slowest_tgate $folder {tt ss} {27} 0.7
} -returnCodes error -match glob -result {*0.35um_ss_27C.tsv: line 3: cgg_f_um is '1x-15', not a number}

# data scripts on synthetic tables

test studies-5.1 {corner order names the slowest, fastest and leakiest corner, order a} -body {
    lassign [run_study corner_order.tcl [synthetic_set order-a $order_a]] status out err files
    set note [viewFile [file join $scratch out-$runs corner_order.md]]
    list $status $files [column $note Slowest] [column $note Fastest] [column $note Leakiest]
} -result {0 corner_order.md fs ff ff}

test studies-5.2 {corner order names the slowest, fastest and leakiest corner, order b} -body {
    lassign [run_study corner_order.tcl [synthetic_set order-b $order_b]] status out err files
    set note [viewFile [file join $scratch out-$runs corner_order.md]]
    list $status $files [column $note Slowest] [column $note Fastest] [column $note Leakiest]
} -result {0 corner_order.md ff fs fs}

test studies-5.3 {drivers name the weaker cold corner and the leakiest hot one, order a} -body {
    lassign [run_study drivers.tcl [synthetic_set order-a $order_a]] status out err files
    set note [viewFile [file join $scratch out-$runs drivers.md]]
    list $status $files [column $note Weaker] [lsort -unique [lmap cell [column $note {Leakiest at 85 °C}] {lindex [split $cell ,] 0}]]
} -result {0 {drivers.dat drivers.md} ss ff}

test studies-5.4 {drivers name the weaker cold corner and the leakiest hot one, order b} -body {
    lassign [run_study drivers.tcl [synthetic_set order-b $order_b]] status out err files
    set note [viewFile [file join $scratch out-$runs drivers.md]]
    list $status $files [column $note Weaker] [lsort -unique [lmap cell [column $note {Leakiest at 85 °C}] {lindex [split $cell ,] 0}]]
} -result {0 {drivers.dat drivers.md} sf fs}

test studies-5.5 {native hold leakage names the leakiest corner, order a} -body {
    lassign [run_study native.tcl [synthetic_set order-a $order_a]] status out err files
    set note [viewFile [file join $scratch out-$runs native.md]]
    list $status $files [regexp -all {µm ff\.} $note]
} -result {0 {native.dat native.md} 3}

test studies-5.6 {native hold leakage names the leakiest corner, order b} -body {
    lassign [run_study native.tcl [synthetic_set order-b $order_b]] status out err files
    set note [viewFile [file join $scratch out-$runs native.md]]
    list $status $files [regexp -all {µm fs\.} $note]
} -result {0 {native.dat native.md} 3}

test studies-5.7 {the gate curves take the slowest corner, order a} -body {
    lassign [run_study tgate.tcl [synthetic_set order-a $order_a]] status out err files
    set data [viewFile [file join $scratch out-$runs tgate.dat]]
    list $status $files [regexp -all {"gate, 0.7 V, fs 85 °C"} $data]
} -result {0 {tgate.dat tgate.md} 1}

test studies-5.8 {the gate curves take the slowest corner, order b} -body {
    lassign [run_study tgate.tcl [synthetic_set order-b $order_b]] status out err files
    set data [viewFile [file join $scratch out-$runs tgate.dat]]
    list $status $files [regexp -all {"gate, 0.7 V, ff 85 °C"} $data]
} -result {0 {tgate.dat tgate.md} 1}

# missing and garbled tables

foreach script {corner_order.tcl drivers.tcl native.tcl tgate.tcl narrow.tcl} {
    test studies-6.[incr case] "$script with no tables fails and writes nothing" -body {
        file mkdir [file join $scratch empty]
        lassign [run_study $script [file join $scratch empty]] status out err files
        list $status $files [regexp {missing table .* \(make (tables|plots) builds it\)} $err]
    } -result {1 {} 1}

    test studies-6.[incr case] "$script with one table missing fails and writes nothing" -setup {
        set folder [synthetic_set missing-$script $order_a]
        file delete [empis::table::path $folder pfet_01v8_lvt 0.35 fs 85]
        file delete [empis::table::path $folder nfet_03v3_nvt 0.9 tt 85]
    } -body {
        lassign [run_study $script $folder] status out err files
        list $status $files [regexp {missing table .*_85C.tsv} $err]
    } -result {1 {} 1}

    test studies-6.[incr case] "$script with a garbled table fails and writes nothing" -setup {
        set folder [synthetic_set garbled-$script $order_a]
        foreach {device length} {pfet_01v8_lvt 0.35 nfet_01v8_lvt 0.35 nfet_03v3_nvt 0.9} {
            set path [empis::table::path $folder $device $length fs 85]
            empis::sweep::write_file $path [string map {"\t1e-16\t" "\t1e-16x\t"} [viewFile $path]]\n
        }
    } -body {
        lassign [run_study $script $folder] status out err files
        list $status $files [regexp {fs_85C.tsv: line \d+: cgb_f_um is '1e-16x', not a number} $err]
    } -result {1 {} 1}
}

test studies-6.[incr case] {a table folder that does not exist fails} -body {
    lassign [run_study tgate.tcl [file join $scratch nowhere]] status out err files
    list $status $files [regexp {no table folder} $err]
} -result {1 {} 1}

# parser of the driver operating points

set op_circuits {{pfet_0.35_single pfet_01v8_lvt 10 0.35 0 off} {pfet_0.35_stack pfet_01v8_lvt 10 0.35 1 off}}

test studies-7.1 {operating points are read by label} -body {
    study::op_parse "op pfet_0.35_stack 5.08E-07 0.635\nop pfet_0.35_single 1.94E-06 0\nop done\n" $op_circuits
} -result {pfet_0.35_single {1.94E-06 0} pfet_0.35_stack {5.08E-07 0.635}}

test studies-7.2 {a missing operating point fails} -body {
    study::op_parse "op pfet_0.35_single 1.94E-06 0\nop done\n" $op_circuits
} -returnCodes error -result {no reading of pfet_0.35_stack}

test studies-7.3 {a garbled operating point fails} -body {
    study::op_parse "op pfet_0.35_single 1.94E-O6 0\nop pfet_0.35_stack 5.08E-07 0.635\nop done\n" $op_circuits
} -returnCodes error -result {garbled line: op pfet_0.35_single 1.94E-O6 0}

test studies-7.4 {a log that stops early fails} -body {
    study::op_parse "op pfet_0.35_single 1.94E-06 0\nop pfet_0.35_stack 5.08E-07 0.635\n" $op_circuits
} -returnCodes error -result {the deck stopped before its last line}

test studies-7.5 {a stack deck puts both devices between the ends and reads the middle node} -body {
    set deck [study::op_deck fs 85 [lrange $op_circuits 1 1]]
    list [regexp -line {^Xpfet_0.35_stack_top m_pfet_0.35_stack vdd vdd vdd } $deck] \
        [regexp -line {^Xpfet_0.35_stack_bottom d_pfet_0.35_stack vdd m_pfet_0.35_stack vdd } $deck] \
        [regexp -line {^let middle = v\(m_pfet_0.35_stack\)$} $deck] \
        [regexp -line {^\.lib \S+sky130.lib.spice fs$} $deck]
} -result {1 1 1 1}

test studies-7.6 {every device of a driver deck has the drawn diffusion of the sweep} -body {
    set circuits [study::op_circuits off]
    set deck [study::op_deck fs 85 $circuits]
    set count 0
    set wrong {}
    foreach line [split $deck \n] {
        if {![string match X* $line]} {
            continue
        }
        incr count
        regexp {w=(\S+) l=(\S+)} $line -> width length
        if {![string match "* [study::size $width $length]" $line]} {
            lappend wrong $line
        }
    }
    list $count $wrong
} -result {28 {}}

test studies-7.7 {the off run holds the PMOS of every driver width and of the narrow tables} -body {
    lsort [lmap circuit [study::op_circuits off] {
        if {![string match pfet_*_w* [lindex $circuit 0]]} continue
        lindex $circuit 0
    }]
} -result {pfet_0.35_w0.42 pfet_0.35_w0.84 pfet_0.35_w1 pfet_0.35_w1.5 pfet_0.35_w3 pfet_0.35_w4 pfet_0.35_w6 pfet_0.35_w8 pfet_1_w0.42 pfet_1_w1}

# drawn diffusion of the direct decks

test studies-8.1 {instance sizes at 10 um} -body {
    study::size 10 0.35
} -result {w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58}

test studies-8.2 {the direct size is the one the sweep deck gives, at 10 um and at 0.42 um} -body {
    list [string first " [study::size 10 0.35]\n" [empis::sweep::deck sky130A nfet_01v8_lvt 0.35 tt 27]] \
        [string first " [study::size 0.42 1]\n" [empis::sweep::deck sky130A pfet_01v8_lvt 1 tt 27 0.42]]
} -match glob -result {[1-9]* [1-9]*}

# tables and their labels

test studies-8.3 {a narrow table loads from its own folder} -setup {
    set folder [synthetic_set labels-a {fs 1.0} {85 1.0}]
} -body {
    set handle [study::table $folder pfet_01v8_lvt 0.35 fs 85 0.42]
    set width [empis::table::property $handle w_um]
    empis::table::free $handle
    set width
} -result 0.42

test studies-8.4 {a 10 um table in a narrow folder fails} -setup {
    set folder [synthetic_set labels-b {fs 1.0} {85 1.0}]
    file copy -force [empis::table::path $folder pfet_01v8_lvt 0.35 fs 85] \
        [empis::table::path $folder pfet_01v8_lvt 0.35 fs 85 1]
} -body {
    study::table $folder pfet_01v8_lvt 0.35 fs 85 1
} -returnCodes error -match glob -result {*w1um/0.35um_fs_85C.tsv holds fs 85 C, L 0.35 um, W 10 um, not fs 85 C, L 0.35 um, W 1 um}

test studies-8.5 {a table of another corner fails} -setup {
    set folder [synthetic_set labels-c {tt 1.0 ss 1.0} {27 1.0}]
    file copy -force [empis::table::path $folder nfet_01v8_lvt 0.5 tt 27] \
        [empis::table::path $folder nfet_01v8_lvt 0.5 ss 27]
} -body {
    study::table $folder nfet_01v8_lvt 0.5 ss 27
} -returnCodes error -match glob -result {*0.5um_ss_27C.tsv holds tt 27 C, L 0.5 um, W 10 um, not ss 27 C, L 0.5 um, W 10 um}

test studies-8.6 {a missing narrow table names make plots} -body {
    study::table [file join $scratch nowhere] pfet_01v8_lvt 1 sf -40 0.42
} -returnCodes error -match glob -result {missing table *w0.42um/1um_sf_-40C.tsv (make plots builds it)}

# hold bias of the native study

source [file join $studies native.tcl]

proc hold {input} {
    lmap value [study::hold_point $input] {format %.3f $value}
}

test studies-9.1 {below VCM the input is the source} -body {
    list [hold 0.1] [hold 0.34]
} -result {{0.100 -0.100 0.100 0.250} {0.340 -0.340 0.340 0.010}}

test studies-9.2 {above VCM the top plate is the source} -body {
    list [hold 0.6] [hold 0.36]
} -result {{0.350 -0.350 0.350 0.250} {0.350 -0.350 0.350 0.010}}

test studies-9.3 {at VCM nothing is across} -body {
    hold 0.35
} -result {0.350 -0.350 0.350 0.000}

test studies-9.4 {a VDS on a column reads that column} -body {
    list [study::hold_column [expr {0.35 - 0.1}]] [study::hold_column 1.4]
} -result {{ioff_0v25_a_um 0} {ioff_1v4_a_um 0}}

test studies-9.5 {a VDS just under a column reads it as a bound} -body {
    study::hold_column 0.2499
} -result {ioff_0v25_a_um 1}

test studies-9.6 {a VDS just over a column reads the next one as a bound} -body {
    study::hold_column 0.2501
} -result {ioff_0v7_a_um 1}

test studies-9.7 {a VDS above the last column fails} -body {
    study::hold_column 1.4001
} -returnCodes error -result {no leakage column at or above 1.4001 V}

test studies-9.8 {the hold table reads the 0.25 V column and marks the bounds} -body {
    lassign [run_study native.tcl [synthetic_set hold-a $order_a]] status out err files
    set note [viewFile [file join $scratch out-$runs native.md]]
    list $status [regexp -inline -line {^\| nfet_03v3_nvt \| 0.5 \| tt \|.*$} $note]
} -result {0 {{| nfet_03v3_nvt | 0.5 | tt | 3.09e-10 | ≤ 2.29e-10 | ≤ 1.69e-10 | ≤ 1.46e-10 | ≤ 1.46e-10 | 1.46e-10 |}}}

# narrow devices

test studies-10.1 {narrow figures against the 10 um table} -body {
    lassign [run_study narrow.tcl [synthetic_set narrow-a $order_a]] status out err files
    set note [viewFile [file join $scratch out-$runs narrow.md]]
    list $status $files [column $note {Against 10 µm}]
} -result {0 narrow.md {{0.04 ×} {0.20 ×} {1.00 ×} {10.00 ×} {23.81 ×}}}

test studies-10.2 {a missing narrow table fails and writes nothing} -setup {
    set folder [synthetic_set narrow-b $order_a]
    file delete [empis::table::path $folder nfet_01v8_lvt 0.35 fs -40 2]
} -body {
    lassign [run_study narrow.tcl $folder] status out err files
    list $status $files [regexp {missing table .*w2um/0.35um_fs_-40C.tsv \(make plots builds it\)} $err]
} -result {1 {} 1}

test studies-10.3 {a garbled narrow table fails and writes nothing} -setup {
    set folder [synthetic_set narrow-c $order_a]
    set path [empis::table::path $folder pfet_01v8_lvt 1 sf -40 0.42]
    empis::sweep::write_file $path [string map {"\t1e-16\t" "\t1e-16x\t"} [viewFile $path]]\n
} -body {
    lassign [run_study narrow.tcl $folder] status out err files
    list $status $files [regexp {w0.42um/1um_sf_-40C.tsv: line \d+: cgb_f_um is '1e-16x', not a number} $err]
} -result {1 {} 1}

finish
