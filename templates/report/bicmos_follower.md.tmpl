  MN2 is a source follower from the
output, so Q2 hardly conducts at @VDD@ V: MN4 carries the pull-down.
