
# zibel::gamma::count --
#	Reads a variable of beta.
proc zibel::gamma::count {} {
    set ::zibel::beta::count
}
