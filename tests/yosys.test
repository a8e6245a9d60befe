# yosys.test --
#
#	Tests of zibel::yosys on Liberty files written afresh by Zibel (the
#	spine at typ, plain view: sg13g2_inv_1, sg13g2_buf_8,
#	sg13g2_nand2_2), with Yosys itself: the three libraries map
#	synth/small.v with their cells only, the mapped netlist
#	computes the design's function (evaluated here over every input
#	with the cells' Liberty functions), the area is the cells' Liberty
#	areas; without the NAND or the inverter library the mapping is not
#	ok and names the gate left over; a design with no cell is not ok;
#	missing inputs, a failing, missing or crashing Yosys are errors; a
#	mapping without a run folder runs in a fresh /tmp/zibel-yosys-*
#	(zibel::sim rundir).

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel
package require zibel::liberty
package require zibel::yosys

namespace eval yosystest {
    variable here [file dirname [file normalize [info script]]]
    variable tmp [file join /tmp zibel-yosys-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    variable out [file join $tmp out]
    variable corner; variable written; variable plain
    variable inv; variable buf; variable nand
    # The Liberty files that write wrote of char's results.
    zibeltest::threecells $out
    variable libs [list [zibel::flow libraryfile $out typ plain]]
    variable small [file join [file dirname $here] synth small.v]
    variable runs 0
}

# yosystest::Run --
# Result: a fresh run folder under the test's folder.
proc yosystest::Run {} {
    variable tmp
    variable runs
    file join $tmp run[incr runs]
}

# yosystest::Write --
#	Writes a file in the test's folder.
# Result: its path.
proc yosystest::Write {name text} {
    variable tmp
    set file [file join $tmp $name]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# yosystest::FakeYosys --
#	A folder holding a shell script named yosys.
# Result: the folder.
proc yosystest::FakeYosys {name body} {
    variable tmp
    zibeltest::fakeprogram [file join $tmp $name] yosys $body
}

# yosystest::Functions --
#	The output functions of the cells of Liberty files, as Tcl
#	expressions over an array pv of pin values (0 or 1).
# Result: dict cell -> {outpin expr}.
proc yosystest::Functions {libfiles} {
    set out {}
    foreach file $libfiles {
	foreach c [zibel::liberty groups [zibel::liberty read $file] cell] {
	    foreach p [zibel::liberty groups $c pin] {
		if {[zibel::liberty attr $p direction] ne "output"} {
		    continue
		}
		set f [zibel::liberty attr $p function]
		if {![regexp {^[A-Za-z0-9_!&*|+^() ]+$} $f]} {
		    error "function \"$f\" of [lindex $c 1 0] is not read here"
		}
		set f [string map {* && & && + || | ||} $f]
		regsub -all {[A-Za-z_][A-Za-z0-9_]*} $f {$pv(&)} e
		dict set out [lindex $c 1 0] [list [lindex $p 1 0] $e]
	    }
	}
    }
    return $out
}

# yosystest::Simulate --
#	Evaluates a module of a netlist written by write_verilog -noexpr:
#	cell instances "TYPE NAME (.P(net), ...);" and "assign a = b;".
# Arguments: file; top; functions (Functions); inputs, dict port ->
#	0 or 1; outputs, the ports to return.
# Result: list of the outputs' values.
proc yosystest::Simulate {file top functions inputs outputs} {
    set text [zibeltest::slurp $file]
    if {![regexp "module \\\\?$top \\(\[^;\]*\\);(.*?)\nendmodule" $text -> body]} {
	error "no module $top in $file"
    }
    regsub -all {\s+} $body { } body
    set cells {}
    foreach {- type conns -} [regexp -all -inline {(\S+) +\S+ +\((( *\.\w+\([^)]*\),?)+) *\);} $body] {
	set c {}
	foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $conns] {
	    dict set c $pin [string trim $net]
	}
	lappend cells [list $type $c]
    }
    set assigns [regexp -all -inline {assign (\S+) = (\S+);} $body]
    set val $inputs
    dict set val 1'h1 1
    dict set val 1'h0 0
    for {set pass 0} {$pass < 100} {incr pass} {
	foreach c $cells {
	    lassign $c type conns
	    lassign [dict get $functions $type] opin e
	    set ready 1
	    array unset pv
	    dict for {pin net} $conns {
		if {$pin eq $opin} {
		    continue
		}
		if {![dict exists $val $net]} {
		    set ready 0
		    break
		}
		set pv($pin) [dict get $val $net]
	    }
	    if {$ready} {
		dict set val [dict get $conns $opin] [expr {[expr $e] ? 1 : 0}]
	    }
	}
	foreach {- a b} $assigns {
	    if {[dict exists $val $b]} {
		dict set val $a [dict get $val $b]
	    }
	}
    }
    lmap o $outputs {dict get $val $o}
}

# yosystest::Small --
#	The function of synth/small.v, written out here.
# Result: {y z}.
proc yosystest::Small {a b c d} {
    list [expr {($a & $b) | (1 - ($c ^ $d))}] [expr {(1 - ($a | $c)) ^ ($b & $d)}]
}

namespace eval yosystest {
    variable mapDir [Run]
    variable mapped [zibel::yosys map $libs $small small $mapDir]
}

test yosys-1.1 {the three written libraries map the small design with their cells only} -body {
    set cells [dict get $yosystest::mapped cells]
    set n 0
    dict for {name k} $cells {
	incr n $k
    }
    list [dict get $yosystest::mapped ok] [dict get $yosystest::mapped unknown] \
	[expr {$n > 0}] \
	[lsort -unique [lmap name [dict keys $cells] {expr {$name in {sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_2}}}]]
} -result {1 {} 1 1}

test yosys-1.2 {the mapped netlist computes the design's function on every input} -body {
    set fn [yosystest::Functions $yosystest::libs]
    set bad {}
    foreach a {0 1} {
	foreach b {0 1} {
	    foreach c {0 1} {
		foreach d {0 1} {
		    set got [yosystest::Simulate [dict get $yosystest::mapped netlist] small $fn \
			[dict create a $a b $b c $c d $d] {y z}]
		    if {$got ne [yosystest::Small $a $b $c $d]} {
			lappend bad [list $a $b $c $d $got]
		    }
		}
	    }
	}
    }
    set bad
} -result {}

test yosys-1.3 {the area that stat -liberty reports is the cells' Liberty areas} -body {
    set area 0.0
    dict for {name k} [dict get $yosystest::mapped cells] {
	foreach f $yosystest::libs {
	    foreach c [zibel::liberty groups [zibel::liberty read $f] cell $name] {
		set area [expr {$area + $k * [zibel::liberty attr $c area]}]
	    }
	}
    }
    expr {abs([dict get $yosystest::mapped area] - $area) < 1e-4}
} -result 1

test yosys-1.4 {the run folder holds the log and the netlist; ABC runs with TMPDIR /tmp} -body {
    set dir $yosystest::mapDir
    list [lsort [glob -tails -directory $dir *]] \
	[expr {[dict get $yosystest::mapped netlist] eq [file join $dir mapped.v]}] \
	[string match "*TMPDIR=/tmp*" [zibeltest::slurp [file join $dir command.txt]]] \
	[regexp {End of script} [zibeltest::slurp [file join $dir yosys.log]]]
} -result {{command.txt mapped.v yosys.log} 1 1 1}

# yosystest::Library --
#	A library of some of the spine's cells, written by Zibel's writer
#	from the characterisation results.
# Result: its path.
proc yosystest::Library {name cells} {
    variable out
    variable tmp
    set rs [lmap c $cells {zibel::flow load $out typ $c plain}]
    set head [zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]]
    zibel::liberty write [file join $tmp $name.lib] \
	[zibel::liberty text $name $head [zibel::spec corner typ] $rs]
}

test yosys-1.5 {a library without the NAND: ABC refuses it, an error naming the log} -body {
    set lib [yosystest::Library no_nand {sg13g2_inv_1 sg13g2_buf_8}]
    set dir [yosystest::Run]
    lassign [zibeltest::failure {zibel::yosys map [list $lib] $yosystest::small small $dir}] code msg
    list [lrange $code 0 1] [regexp {yosys\.log} $msg] \
	[regexp {Library with only 2 cell classes cannot be used} [zibeltest::slurp [file join $dir yosys.log]]]
} -result {{ZIBEL YOSYS} 1 1}

test yosys-1.6 {a library without the inverter: ABC refuses it, an error naming the log} -body {
    set lib [yosystest::Library no_inv {sg13g2_buf_8 sg13g2_nand2_2}]
    set dir [yosystest::Run]
    lassign [zibeltest::failure {zibel::yosys map [list $lib] $yosystest::small small $dir}] code msg
    list [lrange $code 0 1] [regexp {yosys\.log} $msg] \
	[regexp {Library with only 2 cell classes cannot be used} [zibeltest::slurp [file join $dir yosys.log]]]
} -result {{ZIBEL YOSYS} 1 1}

test yosys-1.7 {a design that maps to no cell is not ok} -body {
    set v [yosystest::Write wire.v "module wire1 (a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"]
    set r [zibel::yosys map $yosystest::libs $v wire1 [yosystest::Run]]
    list [dict get $r ok] [dict get $r cells] [dict get $r unknown]
} -result {0 {} {}}

test yosys-1.8 {a top module that is not in the design: an error naming the log, with Yosys's ERROR} -body {
    set dir [yosystest::Run]
    lassign [zibeltest::failure {zibel::yosys map $yosystest::libs $yosystest::small nosuch $dir}] code msg
    list [expr {$code eq [list ZIBEL YOSYS [file join $dir yosys.log]]}] \
	[string match "*exited with status 1*ERROR: Module `nosuch' not found!*" $msg]
} -result {1 1}

test yosys-1.9 {a design that does not parse is an error} -body {
    set v [yosystest::Write broken.v [string map {endmodule {}} [zibeltest::slurp $yosystest::small]]]
    lrange [lindex [zibeltest::failure {zibel::yosys map $yosystest::libs $v small [yosystest::Run]}] 0] 0 1
} -result {ZIBEL YOSYS}

test yosys-1.10 {a truncated Liberty file is an error of Yosys's reader} -body {
    set text [zibeltest::slurp $yosystest::nand]
    set f [yosystest::Write truncated.lib [string range $text 0 [expr {[string length $text] / 2}]]]
    lassign [zibeltest::failure {
	zibel::yosys map [list $yosystest::inv $yosystest::buf $f] $yosystest::small small [yosystest::Run]
    }] code msg
    list [lrange $code 0 1] [string match "*ERROR*" $msg]
} -result {{ZIBEL YOSYS} 1}

test yosys-1.11 {a missing Liberty file is an error naming it} -body {
    set f [file join $yosystest::tmp nofile.lib]
    lassign [zibeltest::failure {zibel::yosys map [list $yosystest::inv $f] $yosystest::small small}] code msg
    list [expr {$code eq [list ZIBEL YOSYS $f]}] [expr {[string first $f $msg] >= 0}]
} -result {1 1}

test yosys-1.12 {no Liberty file is an error} -body {
    zibel::yosys map {} $yosystest::small small
} -returnCodes error -errorCode {ZIBEL YOSYS} -result {zibel::yosys map: no Liberty file}

test yosys-1.13 {yosys not on PATH is an error ZIBEL TOOL yosys} -body {
    set empty [file join $yosystest::tmp emptybin]
    file mkdir $empty
    zibeltest::withpath $empty {
	lindex [zibeltest::failure {zibel::yosys map $yosystest::libs $yosystest::small small [yosystest::Run]}] 0
    }
} -result {ZIBEL TOOL yosys}

test yosys-1.14 {yosys that crashes is an error naming the log} -body {
    set bin [yosystest::FakeYosys crash {kill -SEGV $$}]
    set dir [yosystest::Run]
    zibeltest::withpath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::yosys map $yosystest::libs $yosystest::small small $dir}] code msg
    }
    list [expr {$code eq [list ZIBEL YOSYS [file join $dir yosys.log]]}] [string match "*killed by SIGSEGV*" $msg]
} -result {1 1}

test yosys-1.15 {yosys that ends well but writes no netlist is an error} -body {
    set bin [yosystest::FakeYosys silent {exit 0}]
    zibeltest::withpath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::yosys map $yosystest::libs $yosystest::small small [yosystest::Run]}] code msg
    }
    list [lrange $code 0 1] [string match "*wrote no netlist*" $msg]
} -result {{ZIBEL YOSYS} 1}

test yosys-1.16 {instances are counted in the top module only, escaped names unescaped} -body {
    set f [yosystest::Write counted.v [join {
	{module \$_NAND_ (A, B, Y);}
	{  sg13g2_inv_1 _1_ (}
	{    .A(A),}
	{    .Y(Y)}
	{  );}
	{endmodule}
	{module \top (a, y);}
	{  \$_NAND_  _2_ (}
	{    .A(a),}
	{    .B(a),}
	{    .Y(n)}
	{  );}
	{  sg13g2_inv_1 _3_ (}
	{    .A(n),}
	{    .Y(y)}
	{  );}
	{  sg13g2_inv_1 _4_ (}
	{    .A(n),}
	{    .Y(m)}
	{  );}
	{endmodule}
    } \n]\n]
    zibel::yosys::Instances $f top
} -result {{$_NAND_} 1 sg13g2_inv_1 2}

test yosys-1.17 {a netlist without the top module is an error naming it} -body {
    set f [yosystest::Write other.v "module other (a);\n  input a;\nendmodule\n"]
    zibel::yosys::Instances $f top
} -returnCodes error -errorCode {ZIBEL YOSYS /tmp/zibel-yosys-test-*/other.v} \
    -match glob -result {mapped netlist * has no module top}

test yosys-1.18 {without a run folder, map runs in a fresh folder /tmp/zibel-yosys-*} -body {
    set r [zibel::yosys map $yosystest::libs $yosystest::small small]
    set dir [file dirname [dict get $r netlist]]
    set res [list [dict get $r ok] [string match /tmp/zibel-yosys-* $dir] \
	[lsort [glob -tails -directory $dir *]]]
    file delete -force $dir
    set res
} -result {1 1 {command.txt mapped.v yosys.log}}

namespace eval yosystest {
    file delete -force $tmp
}
cleanupTests
