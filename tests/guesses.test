# Tests of scripts/gen_guesses.tcl
# (ASCII raw files are kept as .txt, since the repository ignores *.raw)
package require tcltest
namespace import tcltest::*
tcltest::configure -verbose e {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gen_guesses.tcl]
set cases [file join $root tests cases]

test raw-first-point {the first point of a raw file, not the second} -body {
    set voltages [guesses::read_raw [file join $cases op_point_small.txt]]
    list [dict get $voltages v(clk)] [dict get $voltages v(xtop.xcg.xcore.z)] [dict get $voltages i(vdd)]
} -result {1.200000000000000e+00 6.712345000000000e-01 -2.500000000000000e-04}

test nodesets-top-level-only {bench nodes, model nodes, cells, numbered nets and currents get no guess} -body {
    guesses::nodesets [guesses::read_raw [file join $cases op_point_small.txt]]
} -result {{.nodeset v(xtop.xcg.xcore.z)=0.671}}

test file-low-first {the 1.08 V set comes under the supply test, the 1.2 V set after .else} -body {
    set high [dict create v(xtop.zrst) 1.2]
    set low [dict create v(xtop.zrst) 1.08]
    lrange [split [guesses::file_text $high $low] "\n"] 3 6
} -result {{.if (vdd < 1.14)} {.nodeset v(xtop.zrst)=1.080} .else {.nodeset v(xtop.zrst)=1.200}}

test raw-cut {a raw file that ends inside its first point fails} -body {
    guesses::read_raw [file join $cases op_point_cut.txt]
} -returnCodes error -match glob -result {*no complete first point*}

test raw-garbled {a value that is no number fails} -body {
    guesses::read_raw [file join $cases op_point_garbled.txt]
} -returnCodes error -match glob -result {*holds no number*}

test raw-missing {a missing raw file fails} -body {
    guesses::read_raw [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no raw file*}

test nodesets-none {a raw file without circuit nodes fails} -body {
    guesses::nodesets [dict create v(vdd) 1.2 v(clk) 0.0 i(vdd) 0.0]
} -returnCodes error -match glob -result {*no circuit node*}

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
