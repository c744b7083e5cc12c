# The sampler symbol, its schematic netlist and the testbenches agree on the port order
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# pins of an xschem symbol, in the order that xschem netlists them
proc symbol_pins {path} {
    set pins {}
    foreach line [split [viewFile $path] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=} $line -> name]} {
            lappend pins $name
        }
    }
    if {![llength $pins]} {
        error "$path: no pins"
    }
    return $pins
}

proc subckt_ports {path cell} {
    foreach line [split [viewFile $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [string trim $ports]
        }
    }
    error "$path: no .subckt $cell"
}

# nodes of the device-under-test line of a bench deck
proc dut_nodes {path cell} {
    foreach line [split [viewFile $path] \n] {
        if {[regexp -nocase "^(x\\S+)\\s+(.*)\\s+$cell\\s*$" $line -> name nodes]} {
            return $nodes
        }
    }
    error "$path: no instance of $cell"
}

proc check_order {pins ports} {
    if {[string toupper $pins] ne [string toupper $ports]} {
        error "port order differs: symbol '$pins', other '$ports'"
    }
    return ok
}

set symbol [file join $root xschem sampler.sym]
set netlist [file join $root build netlist sampler.spice]

test symbol-1 {symbol pins match the schematic netlist} -body {
    check_order [symbol_pins $symbol] [subckt_ports $netlist sampler]
} -result ok

test symbol-2 {symbol pins match the ports given to sign-off} -body {
    regexp {ports = "([^"]+)"} [viewFile [file join $root signoff sampler.toml]] -> ports
    check_order [symbol_pins $symbol] $ports
} -result ok

foreach bench {thd boost settle} {
    test symbol-bench-$bench "the $bench deck wires the symbol pins to nets of the same names" -body {
        check_order [symbol_pins $symbol] [dut_nodes [file join $root build benches $bench.spice] sampler]
    } -result ok
}

test symbol-3 {two pins swapped are caught} -body {
    set pins [symbol_pins $symbol]
    set swapped [lreplace $pins 2 3 [lindex $pins 3] [lindex $pins 2]]
    check_order $pins $swapped
} -returnCodes error -match glob -result {port order differs*}

test symbol-4 {a symbol with no pins is an error} -setup {
    set empty [makeFile "v {xschem version=3.4.7 file_version=1.2}\n" empty.sym]
} -body {
    symbol_pins $empty
} -returnCodes error -match glob -result {*no pins}

test symbol-5 {a netlist without the cell is an error} -setup {
    set other [makeFile ".subckt other A B\n.ends\n" other.spice]
} -body {
    subckt_ports $other sampler
} -returnCodes error -match glob -result {*no .subckt sampler}

cleanupTests
