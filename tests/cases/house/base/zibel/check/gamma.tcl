# gamma.tcl --
#	The sign-off's package: unlike zibel::beta it has a writer of its
#	own, which appends.  A comment that names zibel::alpha::Hidden or
#	zibel::beta greet is no use of them.

package provide zibel::gamma 0.1

namespace eval zibel::gamma {
    namespace export log

    # log --
    #	Appends a line to a log of the sign-off's own.
    proc log {file line} {
	set out [open $file a]
	puts $out $line
	close $out
    }
}
