# chain.tcl --
#
#	zibel::check: the stages of a timed path read from its structural
#	Verilog netlist (sta/chain4.v, sta/chain8.v), for the path checks
#	and the power check of zibel::rulecheck.

# zibel::check::chain --
#	The stages of a structural Verilog netlist of kit cells (sg13g2_*)
#	and the project's own cells (those with a netlist under cells/) with
#	named port connections; 1'b1 and 1'b0 become the supply nodes.
#	Every statement of the module must be a port or wire declaration or
#	such an instance.
# Arguments: file.
# Result: dict top (the module's name) stages {{inst cell conn} ...},
#	conn a dict pin -> net.
# Errors: ZIBEL CHECK VERILOG naming the file (and line) for anything
#	else.
proc zibel::check::chain {file} {
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL CHECK VERILOG $file] \
	    "Verilog file $file cannot be read"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {\mmodule\s+(\w+)} $text -> top]} {
	return -code error -errorcode [list ZIBEL CHECK VERILOG $file] \
	    "Verilog file $file holds no module"
    }
    set stages {}
    set at 0
    foreach stmt [split $text ";"] {
	set line [expr {1 + [regexp -all \n [string range $text 0 [expr {$at - 1}]]]}]
	incr at [expr {[string length $stmt] + 1}]
	set st [string trim $stmt]
	if {$st eq {} || [regexp {^(module|input|output|wire|endmodule)\M} $st]} {
	    continue
	}
	if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $st -> cell inst body]
	    || !([string match sg13g2_* $cell] || [Own $cell])} {
	    incr line [regexp -all \n [string range $stmt 0 [expr {[string length $stmt] - [string length [string trimleft $stmt]]}]]]
	    return -code error -errorcode [list ZIBEL CHECK VERILOG $file $line] \
		"Verilog file $file, line $line: cannot read \"[regsub -all {\s+} $st { }]\"\
		as an instance of a kit cell or of one of the project's cells"
	}
	set conn {}
	foreach {m pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]+)\s*\)} $body] {
	    switch -- $net {
		1'b1 { set net vdd }
		1'b0 { set net vss }
	    }
	    dict set conn $pin $net
	}
	lappend stages [list $inst $cell $conn]
    }
    if {![llength $stages]} {
	return -code error -errorcode [list ZIBEL CHECK VERILOG $file] \
	    "Verilog file $file holds no cell instance"
    }
    dict create top $top stages $stages
}
