# alpha.tcl --
#	A package with one public and one private command.

package provide zibel::alpha 0.1

namespace eval zibel::alpha {
    namespace export hello
    namespace ensemble create
}

# zibel::alpha::hello --
# Result: a greeting, read from a file.
proc zibel::alpha::hello {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return [Hidden $t]
}

# zibel::alpha::Hidden --
proc zibel::alpha::Hidden {t} {
    string trim $t
}
