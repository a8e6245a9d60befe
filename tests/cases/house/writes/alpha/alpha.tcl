
# zibel::alpha::copy --
#	Writes a file of its own, not through zibel::file.
proc zibel::alpha::copy {file} {
    set f [open [file join [file dirname $file] copy.txt] w]
    puts $f [hello $file]
    close $f
}
