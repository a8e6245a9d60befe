# internal.tcl --
#
#	Runs bin/zibel with one command of zibel::cli replaced, for the cases
#	of tests/cli.test that the command line itself cannot make:
#	    tclsh internal.tcl MODE ?WORD ...?
#	MODE
#	    uncoded  zibel::cli::help fails with a message of two lines and no
#	             error code: an internal error
#	    arith    zibel::cli::help divides by zero (error code ARITH): an
#	             internal error
#	    posix    zibel::cli::help opens a file that does not exist (error
#	             code POSIX ENOENT): an error of the environment
#	    stamp    zibel::cli::main prints the command that bin/zibel gave
#	             the stamp (zibel::stamp command) and returns 0
#	    env      prints the environment, one NAME=VALUE a line, sorted,
#	             and exits 0 (bin/zibel is not run)
#	WORD ...: the words given to bin/zibel.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require zibel::stamp
package require zibel::cli
set mode [lindex $argv 0]
set argv [lrange $argv 1 end]
switch -- $mode {
    uncoded {
	proc zibel::cli::help {args} {
	    error "first line of an internal error\nsecond line of it"
	}
    }
    arith {
	proc zibel::cli::help {args} {
	    expr {1 / 0}
	}
    }
    posix {
	proc zibel::cli::help {args} {
	    open /nonexistent-zibel-cli-case/file r
	}
    }
    stamp {
	proc zibel::cli::main {argv} {
	    puts [zibel::stamp command]
	    return 0
	}
    }
    env {
	foreach name [lsort [array names env]] {
	    puts "$name=$env($name)"
	}
	exit 0
    }
    default {
	puts stderr "internal.tcl: unknown mode \"$mode\""
	exit 3
    }
}
source [file join $root bin zibel]
