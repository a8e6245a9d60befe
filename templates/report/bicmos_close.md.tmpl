  Rows within 0.2 % of each other are
not told apart by runs of this time step.
