
# zibel::beta::shown --
#	Public (lowercase) but not exported.
proc zibel::beta::shown {} {
    return 1
}
